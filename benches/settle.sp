* BASIM settle: end of p2 against the same conversions with every phase four times longer
.include ../circuits/basim_mdac.sp
.include ../build/logic/basim_logic.sp

.param tck={1/(8*fsample)} trst={0.8*tck} supply_start=1 supply_ramp=1n
.param trim2=1 trim1=0 trim0=0 vc=0.6
.csparam tstop={65*tck}
.include stage_fixture.sp
.csparam tck_fast={1/(8*fsample)}

* inputs: largest residues of both signs, after two warm-up conversions
.param v0=0.3 v1=-0.3 v2=0.49 v3=-0.49 v4=0.49 v5=-0.13 v6=0.13 v7=-0.49
vinp inp_s 0 pwl(0 {vc+v0/2}
+ {6.5*tck} {vc+v0/2} {6.5*tck+100p} {vc+v1/2}
+ {14.5*tck} {vc+v1/2} {14.5*tck+100p} {vc+v2/2}
+ {22.5*tck} {vc+v2/2} {22.5*tck+100p} {vc+v3/2}
+ {30.5*tck} {vc+v3/2} {30.5*tck+100p} {vc+v4/2}
+ {38.5*tck} {vc+v4/2} {38.5*tck+100p} {vc+v5/2}
+ {46.5*tck} {vc+v5/2} {46.5*tck+100p} {vc+v6/2}
+ {54.5*tck} {vc+v6/2} {54.5*tck+100p} {vc+v7/2})
vinn inn_s 0 pwl(0 {vc-v0/2}
+ {6.5*tck} {vc-v0/2} {6.5*tck+100p} {vc-v1/2}
+ {14.5*tck} {vc-v1/2} {14.5*tck+100p} {vc-v2/2}
+ {22.5*tck} {vc-v2/2} {22.5*tck+100p} {vc-v3/2}
+ {30.5*tck} {vc-v3/2} {30.5*tck+100p} {vc-v4/2}
+ {38.5*tck} {vc-v4/2} {38.5*tck+100p} {vc-v5/2}
+ {46.5*tck} {vc-v5/2} {46.5*tck+100p} {vc-v6/2}
+ {54.5*tck} {vc-v6/2} {54.5*tck+100p} {vc-v7/2})

.options reltol=1e-4 vntol=1e-7 method=gear
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save v(inp) v(inn) v(outp) v(outn) v(xdut.p1) v(xdut.p2) v(code0) v(code1)

* run 1 is the reference, its clock four times slower
foreach run 0 1
  let scale = 1 + 3 * ($run = 1)
  let tck_now = scale * tck_fast
  let tstop_now = scale * tstop
  let tmax_now = scale * 50p
  alterparam tck=$&tck_now
  reset
  tran 20p $&tstop_now 0 $&tmax_now
  let vin = v(inp) - v(inn)
  let res = v(outp) - v(outn)
  let p1 = v(xdut.p1)
  let p2 = v(xdut.p2)
  let code0 = v(code0)
  let code1 = v(code1)
  wrdata settle_$run vin res p1 p2 code0 code1
end
.endc
.end
