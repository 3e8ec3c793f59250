* BASIM startup: supply ramp from every node at zero, then conversions until the stage has settled
.include ../circuits/basim_mdac.sp
.include ../build/logic/basim_logic.sp

.param tck={1/(8*fsample)} trst=300n supply_start=0 supply_ramp=200n
.param trim2=1 trim1=0 trim0=0 vc=0.6 vstart=0.2
.csparam tstop={300n+177*tck}
.include stage_fixture.sp

* input held at 0.2 V, rising with the supply
vinp inp_s 0 pwl(0 0 {supply_ramp} {vc+vstart/2})
vinn inn_s 0 pwl(0 0 {supply_ramp} {vc-vstart/2})

.options reltol=1e-4 vntol=1e-7 method=gear
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save v(inp) v(inn) v(outp) v(outn) v(xdut.p1) v(xdut.p2) v(code0) v(code1)
tran 20p $&tstop 0 50p uic
let vin = v(inp) - v(inn)
let res = v(outp) - v(outn)
let p1 = v(xdut.p1)
let p2 = v(xdut.p2)
let code0 = v(code0)
let code1 = v(code1)
let cm = (v(outp) + v(outn)) / 2
wrdata startup_0 vin res p1 p2 code0 code1 cm
.endc
.end
