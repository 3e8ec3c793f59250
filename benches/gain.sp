* BASIM gain: residue gain from two inputs within code 0, before trim
.include ../circuits/basim_mdac.sp
.include ../build/logic/basim_logic.sp

.param tck={1/(8*fsample)} trst={0.8*tck} supply_start=1 supply_ramp=1n
.param trim2=1 trim1=0 trim0=0 vc=0.6
.csparam tstop={33*tck}
.include stage_fixture.sp

* inputs, two warm-up conversions first
.param v0=0.3 v1=-0.3 v2=-0.08 v3=0.08
vinp inp_s 0 pwl(0 {vc+v0/2}
+ {6.5*tck} {vc+v0/2} {6.5*tck+100p} {vc+v1/2}
+ {14.5*tck} {vc+v1/2} {14.5*tck+100p} {vc+v2/2}
+ {22.5*tck} {vc+v2/2} {22.5*tck+100p} {vc+v3/2})
vinn inn_s 0 pwl(0 {vc-v0/2}
+ {6.5*tck} {vc-v0/2} {6.5*tck+100p} {vc-v1/2}
+ {14.5*tck} {vc-v1/2} {14.5*tck+100p} {vc-v2/2}
+ {22.5*tck} {vc-v2/2} {22.5*tck+100p} {vc-v3/2})

.options reltol=1e-4 vntol=1e-7 method=gear
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save v(inp) v(inn) v(outp) v(outn) v(xdut.p1) v(xdut.p2) v(code0) v(code1)
tran 20p $&tstop 0 50p
let vin = v(inp) - v(inn)
let res = v(outp) - v(outn)
let p1 = v(xdut.p1)
let p2 = v(xdut.p2)
let code0 = v(code0)
let code1 = v(code1)
wrdata gain_0 vin res p1 p2 code0 code1
.endc
.end
