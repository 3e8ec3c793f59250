* The stage frozen in p2 for small-signal decks: sampler, core, sub-ADC and amplifier at code 4, D = 0.
* The noise testbench moves the phase and select sources to freeze p1 or pd instead.
* The amplifier drives outp_a/outn_a; the including deck joins them to outp/outn through its probe.

* supply, bias and references
vvdd vdd 0 {vdd}
ibias vdd ibias 10u
vrefp_src vrefp_s 0 0.85
vcm_src vcm_s 0 0.6
vrefn_src vrefn_s 0 0.35
rrefp vrefp_s vrefp 10
rvcm vcm_s vcm 10
rrefn vrefn_s vrefn 10
cdrefp vrefp 0 20p
cdvcm vcm 0 20p
cdrefn vrefn 0 20p

* inputs at the common mode through 50 ohm
* The source resistance is noiseless because its noise belongs to the signal source.
vin_src in_s 0 0.6
rinp in_s inp 50 noisy=0
rinn in_s inn 50 noisy=0

* phases frozen in p2, no DAC select, trim code 4
vp1 p1 0 0
vp1_b p1_b 0 {vdd}
vp1d p1d 0 0
vp1d_b p1d_b 0 {vdd}
vpd pd 0 0
vpd_b pd_b 0 {vdd}
vpdd pdd 0 0
vpdd_b pdd_b 0 {vdd}
vp2 p2 0 {vdd}
vp2_b p2_b 0 0
vsel sel_off 0 0
vsz sel_zero 0 0
vtrim2 trim2 0 {vdd}
vstrobe strobe 0 0

* stage
xsampler inp inn o1 x1 o3 x3 p1 p1_b p1d p1d_b vdd 0 basim_sampler
xsubadc inp inn vrefp vrefn strobe hi_n lo_n vtrp vtrn vdd 0 basim_subadc
xcore o1 x1 o3 x3 gp gn outp outn vrefp vcm vrefn vtrp vtrn sel_off sel_zero sel_off sel_off sel_off trim2
+ p1 p1_b pd pd_b pdd pdd_b p2 p2_b vdd 0 basim_core
xota gp gn outp_a outn_a vcm ibias p2 p2_b vdd 0 basim_ota
xcore_wires o1 x1 o3 x3 gp gn outp outn 0 basim_core_wires

* next stage sampling in this p2
.include next_stage.sp
xnext1 outp outn vdd 0 vdd 0 next_sampler
xnext3 outn outp vdd 0 vdd 0 next_sampler
cwire_p outp 0 20f
cwire_n outn 0 20f

* Charge-held nodes get DC ties that are open at the frequencies of interest.
* Inductors are used, not 10 Gohm resistors, because junction leakage into the CMFB
* node (about 0.2 nA) would pull it 2 V off through 10 Gohm. The stack nodes sit at
* vcm for D = 0 and Vin = 0. The CMFB node is tied to a DC servo that holds the output
* common mode at vcm, which is where the switched-capacitor loop settles in transient.
* The servo starts from the refresh level cmsense and is clamped to the rails, so the
* operating point cannot settle with both output devices off.
ltie_x1 x1 vcm_tie {ltie}
ltie_x3 x3 vcm_tie {ltie}
ltie_gn gn vcm_tie {ltie}
ltie_gp gp vcm_tie {ltie}
ltie_o1 o1 vcm_tie {ltie}
ltie_o3 o3 vcm_tie {ltie}
vcm_tie vcm_tie 0 0.6
.param ltie=1e15

ltie_cmfb xota.cmfb cmfb_servo {ltie}
eservo cmfb_servo 0 vol='min(max(v(xota.cmsense) + 10*((v(outp)+v(outn))/2 - 0.6), 0), vdd)'

* Boost capacitors hold the gates of the boosted switches one boosted Vgs above their
* inputs while they sample: this stage's own in p1 and p1d (0.97 V at 1.2 V, the sampler's figure)
* and the next stage's always (0.80 V at 1.2 V on its top switch and 0.93 V on its bottom
* switch, from a transient of the two at typical with 0.6 V on both plates).
ltie_sampler_1 xsampler.xboost1.g sampler_1 {ltie}
ltie_sampler_3 xsampler.xboost3.g sampler_3 {ltie}
esampler_1 sampler_1 0 vol='v(inp) + 0.81*v(p1)'
esampler_3 sampler_3 0 vol='v(inn) + 0.81*v(p1)'
ltie_sampler_bottom_1 xsampler.xbottom1.g sampler_bottom_1 {ltie}
ltie_sampler_bottom_3 xsampler.xbottom3.g sampler_bottom_3 {ltie}
esampler_bottom_1 sampler_bottom_1 0 vol='v(inn) + 0.81*v(p1d)'
esampler_bottom_3 sampler_bottom_3 0 vol='v(inp) + 0.81*v(p1d)'
ltie_boost_1 xnext1.xboost.g boost_1 {ltie}
ltie_boost_3 xnext3.xboost.g boost_3 {ltie}
eboost_1 boost_1 0 vol='v(outp) + boost*vdd'
eboost_3 boost_3 0 vol='v(outn) + boost*vdd'
ltie_bottom_1 xnext1.xbottom.g bottom_1 {ltie}
ltie_bottom_3 xnext3.xbottom.g bottom_3 {ltie}
ebottom_1 bottom_1 0 vol='v(outn) + boost_bottom*vdd'
ebottom_3 bottom_3 0 vol='v(outp) + boost_bottom*vdd'
.param boost=0.67 boost_bottom=0.77
