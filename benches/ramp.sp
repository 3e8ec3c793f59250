* BASIM ramp: 17 points over the full scale, two warm-up conversions first
.include ../circuits/basim_mdac.sp
.include ../build/logic/basim_logic.sp

.param tck={1/(8*fsample)} trst={0.8*tck} supply_start=1 supply_ramp=1n
.param trim2=1 trim1=0 trim0=0 vc=0.6
.csparam tstop={153*tck}
.include stage_fixture.sp

* inputs, one value a conversion, changed in the previous p2
.param v0=0.3 v1=-0.3 v2=-0.5 v3=-0.4375 v4=-0.375 v5=-0.3125 v6=-0.25 v7=-0.1875 v8=-0.125 v9=-0.0625 v10=0.0 v11=0.0625 v12=0.125 v13=0.1875 v14=0.25 v15=0.3125 v16=0.375 v17=0.4375 v18=0.5
vinp inp_s 0 pwl(0 {vc+v0/2}
+ {6.5*tck} {vc+v0/2} {6.5*tck+100p} {vc+v1/2}
+ {14.5*tck} {vc+v1/2} {14.5*tck+100p} {vc+v2/2}
+ {22.5*tck} {vc+v2/2} {22.5*tck+100p} {vc+v3/2}
+ {30.5*tck} {vc+v3/2} {30.5*tck+100p} {vc+v4/2}
+ {38.5*tck} {vc+v4/2} {38.5*tck+100p} {vc+v5/2}
+ {46.5*tck} {vc+v5/2} {46.5*tck+100p} {vc+v6/2}
+ {54.5*tck} {vc+v6/2} {54.5*tck+100p} {vc+v7/2}
+ {62.5*tck} {vc+v7/2} {62.5*tck+100p} {vc+v8/2}
+ {70.5*tck} {vc+v8/2} {70.5*tck+100p} {vc+v9/2}
+ {78.5*tck} {vc+v9/2} {78.5*tck+100p} {vc+v10/2}
+ {86.5*tck} {vc+v10/2} {86.5*tck+100p} {vc+v11/2}
+ {94.5*tck} {vc+v11/2} {94.5*tck+100p} {vc+v12/2}
+ {102.5*tck} {vc+v12/2} {102.5*tck+100p} {vc+v13/2}
+ {110.5*tck} {vc+v13/2} {110.5*tck+100p} {vc+v14/2}
+ {118.5*tck} {vc+v14/2} {118.5*tck+100p} {vc+v15/2}
+ {126.5*tck} {vc+v15/2} {126.5*tck+100p} {vc+v16/2}
+ {134.5*tck} {vc+v16/2} {134.5*tck+100p} {vc+v17/2}
+ {142.5*tck} {vc+v17/2} {142.5*tck+100p} {vc+v18/2})
vinn inn_s 0 pwl(0 {vc-v0/2}
+ {6.5*tck} {vc-v0/2} {6.5*tck+100p} {vc-v1/2}
+ {14.5*tck} {vc-v1/2} {14.5*tck+100p} {vc-v2/2}
+ {22.5*tck} {vc-v2/2} {22.5*tck+100p} {vc-v3/2}
+ {30.5*tck} {vc-v3/2} {30.5*tck+100p} {vc-v4/2}
+ {38.5*tck} {vc-v4/2} {38.5*tck+100p} {vc-v5/2}
+ {46.5*tck} {vc-v5/2} {46.5*tck+100p} {vc-v6/2}
+ {54.5*tck} {vc-v6/2} {54.5*tck+100p} {vc-v7/2}
+ {62.5*tck} {vc-v7/2} {62.5*tck+100p} {vc-v8/2}
+ {70.5*tck} {vc-v8/2} {70.5*tck+100p} {vc-v9/2}
+ {78.5*tck} {vc-v9/2} {78.5*tck+100p} {vc-v10/2}
+ {86.5*tck} {vc-v10/2} {86.5*tck+100p} {vc-v11/2}
+ {94.5*tck} {vc-v11/2} {94.5*tck+100p} {vc-v12/2}
+ {102.5*tck} {vc-v12/2} {102.5*tck+100p} {vc-v13/2}
+ {110.5*tck} {vc-v13/2} {110.5*tck+100p} {vc-v14/2}
+ {118.5*tck} {vc-v14/2} {118.5*tck+100p} {vc-v15/2}
+ {126.5*tck} {vc-v15/2} {126.5*tck+100p} {vc-v16/2}
+ {134.5*tck} {vc-v16/2} {134.5*tck+100p} {vc-v17/2}
+ {142.5*tck} {vc-v17/2} {142.5*tck+100p} {vc-v18/2})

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
wrdata ramp_0 vin res p1 p2 code0 code1
.endc
.end
