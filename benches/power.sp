* BASIM power: supply, references and bias over ten conversions at the corner's rate
.include ../circuits/basim_mdac.sp
.include ../build/logic/basim_logic.sp

.param tck={1/(8*fsample)} trst={0.8*tck} supply_start=1 supply_ramp=1n
.param trim2=1 trim1=0 trim0=0 vc=0.6
.csparam tstop={97*tck}
.include stage_fixture.sp
.csparam t_from={16.5*tck} t_to={96.5*tck}

* inputs spread over the full scale, two warm-up conversions first
.param v0=0.3 v1=-0.3 v2=-0.45 v3=-0.3 v4=-0.15 v5=-0.05 v6=0.0 v7=0.05 v8=0.15 v9=0.3 v10=0.45 v11=0.2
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
+ {86.5*tck} {vc+v10/2} {86.5*tck+100p} {vc+v11/2})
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
+ {86.5*tck} {vc-v10/2} {86.5*tck+100p} {vc-v11/2})

.options reltol=1e-4 vntol=1e-7 method=gear
.control
set num_threads=1
save v(vdd) i(vvdd) v(vrefp_s) v(vcm_s) v(vrefn_s) i(vrefp_src) i(vcm_src) i(vrefn_src)
tran 20p $&tstop 0 50p

* delivered power; ibias is drawn from vdd, so it is in the supply term
let supply = -v(vdd) * i(vvdd)
let refs = -v(vrefp_s) * i(vrefp_src) - v(vcm_s) * i(vcm_src) - v(vrefn_s) * i(vrefn_src)
let total = supply + refs
meas tran supply_avg avg supply from=$&t_from to=$&t_to
meas tran refs_avg avg refs from=$&t_from to=$&t_to
meas tran total_avg avg total from=$&t_from to=$&t_to
let supply_mw = supply_avg * 1e3
let refs_mw = refs_avg * 1e3
let total_mw = total_avg * 1e3
echo "supply_mw = $&supply_mw"
echo "refs_mw = $&refs_mw"
echo "total_mw = $&total_mw"
.endc
.end
