* basim_sampler: input sampling switches

* Boosted-gate switch, out <- in while p1
* The boost capacitor hangs on bb, which follows in, so nothing of it loads out.
* The main device sees Vgs = vdd and Vgb up to vdd + in, which is usual for this circuit.
.subckt basim_sampler_boost in out p1 p1_b vdd vss

* main switch
* drain is the shared middle diffusion on out to halve the junction there
xmain out g in vss sg13_lv_nmos w=3u l=0.13u ng=2 ad=0.57p as=1.02p pd=3.76u ps=7.36u ; Ron < 0.46k tt, < 0.88k slow (1.08 V, -40 C), sample tau near 0.9 ns with the bottom switch

* boost capacitor and its charging
xboost bt bb cap_cmim w=8u l=8u ; 98.6 fF, gives Vgs 0.97 V tt, 0.87 V slow
xcharge vdd g bt bt sg13_lv_pmos w=1u l=0.13u ad=0.34p as=0.34p pd=2.68u ps=2.68u ; recharges 99 fF within the 12 ns hold
xbottom bb p1_b vss vss sg13_lv_nmos w=1u l=0.13u ad=0.34p as=0.34p pd=2.68u ps=2.68u ; grounds bb in hold

* track path
xinput bb g in vss sg13_lv_nmos w=1u l=0.13u ad=0.34p as=0.34p pd=2.68u ps=2.68u ; lifts bb to in, small load on in
xtop g h bt bt sg13_lv_pmos w=2u l=0.13u ad=0.68p as=0.68p pd=4.68u ps=4.68u ; connects bt to g, g rises in about 0.1 ns

* top device gate
* h is pulled to bb rather than to vss, so xtop never sees more than vdd across its oxide.
* xlift holds h at vdd through the whole hold. When p1 falls, bb drops and drags h below ground
* through xstart. Left to xhold alone, xtop then stays on, g hangs near 0.2 V and bt drains into it,
* and at slow and cold the switch latches off.
xhold h g bt bt sg13_lv_pmos w=0.5u l=0.13u ad=0.17p as=0.17p pd=1.68u ps=1.68u ; weak, loses to xstart at the p1 edge
xstart h p1 bb vss sg13_lv_nmos w=1u l=0.13u ad=0.34p as=0.34p pd=2.68u ps=2.68u ; 2x xhold drive
xlift h p1 vdd vdd sg13_lv_pmos w=1u l=0.13u ad=0.34p as=0.34p pd=2.68u ps=2.68u ; h back above 1 V within 0.2 ns of p1 falling at slow, -40 C

* gate discharge in hold
xguard g vdd gk vss sg13_lv_nmos w=1u l=0.13u ad=0.34p as=0.34p pd=2.68u ps=2.68u ; cascode, keeps vss device below vdd
xoff gk p1_b vss vss sg13_lv_nmos w=1u l=0.13u ad=0.34p as=0.34p pd=2.68u ps=2.68u ; g to 0 in about 0.1 ns

* estimated loads
cbb bb vss 0.64f ; boost bottom plate 64 um2 * 5 aF/um2 + 32 um * 10 aF/um
cbt bt vss 0.16f ; boost top plate fringe 32 um * 5 aF/um
cg g vss 0.5f ; gate wire 10 um * 0.05 fF/um
.ends basim_sampler_boost

* Boosted bottom-plate switch, out <- in while p1d
* A transmission gate here lagged the input by 0.1 to 0.9 ns with the signal at slow, because
* both its devices sit near threshold mid-rail. The boost capacitor hangs on bb, which follows
* in, so x1 still sees only the main device's drain.
.subckt basim_sampler_bottom in out p1 p1_b vdd vss
xmain out g in vss sg13_lv_nmos w=12u l=0.13u ng=8 ad=2.28p as=2.73p pd=15.04u ps=18.64u ; Ron near 0.2k at slow, tau 0.16 ns on x1
xboost bt bb cap_cmim w=11.3u l=11.3u ; 196 fF against the 4x gate, Vgs as the top switch's
xcharge vdd g bt bt sg13_lv_pmos w=2u l=0.13u ad=0.68p as=0.68p pd=4.68u ps=4.68u ; twice the top switch's, for twice the capacitor
xbottom bb p1_b vss vss sg13_lv_nmos w=2u l=0.13u ad=0.68p as=0.68p pd=4.68u ps=4.68u ; as xcharge
xinput bb g in vss sg13_lv_nmos w=2u l=0.13u ad=0.68p as=0.68p pd=4.68u ps=4.68u ; as xcharge
xtop g h bt bt sg13_lv_pmos w=4u l=0.13u ad=1.36p as=1.36p pd=8.68u ps=8.68u ; g rises in about 0.2 ns into the 4x gate
xhold h g bt bt sg13_lv_pmos w=0.5u l=0.13u ad=0.17p as=0.17p pd=1.68u ps=1.68u ; weak, loses to xstart at the p1d edge
xstart h p1 bb vss sg13_lv_nmos w=1u l=0.13u ad=0.34p as=0.34p pd=2.68u ps=2.68u ; 2x xhold drive
xlift h p1 vdd vdd sg13_lv_pmos w=1u l=0.13u ad=0.34p as=0.34p pd=2.68u ps=2.68u ; as in the top switch
xguard g vdd gk vss sg13_lv_nmos w=2u l=0.13u ad=0.68p as=0.68p pd=4.68u ps=4.68u ; cascode, keeps vss device below vdd
xoff gk p1_b vss vss sg13_lv_nmos w=2u l=0.13u ad=0.68p as=0.68p pd=4.68u ps=4.68u ; g to 0 in about 0.1 ns
cbb bb vss 1.09f ; boost bottom plate 128 um2 * 5 aF/um2 + 45 um * 10 aF/um
cbt bt vss 0.23f ; boost top plate fringe 45 um * 5 aF/um
cg g vss 0.5f ; gate wire 10 um * 0.05 fF/um
.ends basim_sampler_bottom

.subckt basim_sampler inp inn o1 x1 o3 x3 p1 p1_b p1d p1d_b vdd vss

* plate switches
* No dummy on o1. With its gate on p1_b and its channel at 0.35 to 0.85 V, a dummy sits
* near threshold at 1.08 V, and its signal-dependent charge moved the input gain with process.
* Boosted dummies did worse. Referenced to the plate, their boost network charges from o1
* just after it is let go, and referenced to the pin, their channel adds to Cx in pd.
xboost1 inp o1 p1 p1_b vdd vss basim_sampler_boost
xboost3 inn o3 p1 p1_b vdd vss basim_sampler_boost

* bottom-plate switches on p1d
xbottom1 inn x1 p1d p1d_b vdd vss basim_sampler_bottom
xbottom3 inp x3 p1d p1d_b vdd vss basim_sampler_bottom
.ends basim_sampler
