* Core testbench surroundings: sampler, capacitor core and amplifier with bench-made phases.
* The including deck drives inp_s, inn_s and the phase sources p1_s to sn_s, and defines trim0 to trim2.

* block under test
xsampler inp inn o1 x1 o3 x3 p1 p1_b p1d p1d_b vdd 0 basim_sampler
xcore o1 x1 o3 x3 gp gn outp outn vrefp vcm vrefn vtrp vtrn sp sz sn trim0 trim1 trim2
+ p1 p1_b pd pd_b pdd pdd_b p2 p2_b vdd 0 basim_core
xota gp gn outp outn vcm ibias p2 p2_b vdd 0 basim_ota
xcore_wires o1 x1 o3 x3 gp gn outp outn 0 basim_core_wires
vtrim0 trim0 0 {trim0*vdd}
vtrim1 trim1 0 {trim1*vdd}
vtrim2 trim2 0 {trim2*vdd}

* inputs through 50 ohm
rinp inp_s inp 50
rinn inn_s inn 50

* phases and DAC selects through 50 ohm
rp1 p1_s p1 50
rp1_b p1_b_s p1_b 50
rp1d p1d_s p1d 50
rp1d_b p1d_b_s p1d_b 50
rpd pd_s pd 50
rpd_b pd_b_s pd_b 50
rpdd pdd_s pdd 50
rpdd_b pdd_b_s pdd_b 50
rp2 p2_s p2 50
rp2_b p2_b_s p2_b 50
rsp sp_s sp 50
rsz sz_s sz 50
rsn sn_s sn 50

* supply and bias
vvdd vdd 0 {vdd}
ibias vdd ibias 10u

* references, 10 ohm each with 20 pF at the pins
vrefp_src vrefp_s 0 0.85
vcm_src vcm_s 0 0.6
vrefn_src vrefn_s 0 0.35
rrefp vrefp_s vrefp 10
rvcm vcm_s vcm 10
rrefn vrefn_s vrefn 10
cdrefp vrefp 0 20p
cdvcm vcm 0 20p
cdrefn vrefn 0 20p

* trim levels as the ladder gives them, vcm +- VDAC/16 from about 6.3 kohm
vtrp_src vtrp_s 0 0.63125
vtrn_src vtrn_s 0 0.56875
rtrp vtrp_s vtrp 6.3k
rtrn vtrn_s vtrn 6.3k

* next stage at half scale, sampling in this p2
.include next_stage.sp
xnext1 outp outn p2 p2_b vdd 0 next_sampler
xnext3 outn outp p2 p2_b vdd 0 next_sampler
cwire_p outp 0 20f
cwire_n outn 0 20f

* The CMFB node holds only charge, so an operating point would leave it where leakage
* puts it, and the first conversions would start far from the steady common mode.
* For the operating point only, a servo sets its charge for an output common mode of
* vcm; its current fades to zero in the first nanosecond of the run.
bservo xota.cmfb cmfb_servo i='v(xota.cmfb, cmfb_servo) / 1k * max(0, 1 - time / 1n)'
eservo cmfb_servo 0 vol='v(xota.cmsense) + 3*((v(outp)+v(outn))/2 - 0.6)'

* The decks start in p1, where the boost capacitors float. Their level is held for the
* operating point at about what a hold phase leaves (0.8 vdd across), then released.
.ic v(xsampler.xboost1.bt)={vc+0.8*vdd} v(xsampler.xboost3.bt)={vc+0.8*vdd}
.ic v(xsampler.xbottom1.bt)={vc+0.8*vdd} v(xsampler.xbottom3.bt)={vc+0.8*vdd}
