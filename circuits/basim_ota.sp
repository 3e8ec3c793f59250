* basim_ota: two-stage fully differential Miller OTA

.subckt basim_ota gp gn outp outn vcm ibias p2 p2_b vdd vss

* bias from ibias
xmn_bias ibias ibias vss vss sg13_lv_nmos w=4u l=1u ng=1
+ ad=1.36p as=1.36p pd=8.68u ps=8.68u  ; 2.5 uA/um, weak inversion so every mirror runs near 0.1 V Vdsat
xmn_tail tail ibias vss vss sg13_lv_nmos w=72u l=1u ng=18
+ ad=13.68p as=14.88p pd=78.84u ps=87.44u  ; 18 x 10 uA, only 0.19 V Vds at slow and cold
xmn_leg_pbias pbias ibias vss vss sg13_lv_nmos w=4u l=1u ng=1
+ ad=1.36p as=1.36p pd=8.68u ps=8.68u  ; 10 uA
xmn_leg_pcasc pcasc ibias vss vss sg13_lv_nmos w=4u l=1u ng=1
+ ad=1.36p as=1.36p pd=8.68u ps=8.68u  ; 10 uA
xmp_pbias pbias pbias vdd vdd sg13_lv_pmos w=5u l=1u ng=1
+ ad=1.7p as=1.7p pd=10.68u ps=10.68u  ; one finger of mp_fold
xmp_leg_ncasc ncasc pbias vdd vdd sg13_lv_pmos w=5u l=1u ng=1
+ ad=1.7p as=1.7p pd=10.68u ps=10.68u  ; 10 uA

* cascode gates
* Each gate is a replica of its cascode near its current density plus 10 uA in an
* rppd, so the fold source and the sink keep about 0.25 V across corners.
xr_pcasc vdd pcasc_source vss rppd w=0.5u l=60u  ; 31 kohm
xmp_pcasc pcasc pcasc pcasc_source vdd sg13_lv_pmos w=7u l=0.7u ng=1
+ ad=2.38p as=2.38p pd=14.68u ps=14.68u  ; 10 uA, 0.8 of the density of mp_casc
xmn_ncasc ncasc ncasc ncasc_source vss sg13_lv_nmos w=7.5u l=1u ng=1
+ ad=2.55p as=2.55p pd=15.68u ps=15.68u  ; 10 uA, at the density of mn_casc
xr_ncasc ncasc_source vss vss rppd w=0.5u l=38u  ; 20 kohm

* input pair
xmn_in_p fold_p gp tail vss sg13_lv_nmos w=24u l=0.35u ng=6
+ ad=4.56p as=5.76p pd=26.28u ps=34.88u  ; gm 1.3 mS at 84 uA sets GBW with Cc, short for a light load on gp and gn
xmn_in_n fold_n gn tail vss sg13_lv_nmos w=24u l=0.35u ng=6
+ ad=4.56p as=5.76p pd=26.28u ps=34.88u  ; same as mn_in_p

* folded cascode
xmp_fold_p fold_p pbias vdd vdd sg13_lv_pmos w=75u l=1u ng=15
+ ad=15p as=15p pd=86u ps=86u  ; 15 x 10 uA, near the tail so slewing keeps the cascode on
xmp_casc_p stage1_p pcasc fold_p vdd sg13_lv_pmos w=42u l=0.7u ng=6
+ ad=7.98p as=10.08p pd=44.28u ps=58.88u  ; L = 0.7 um for gain, wider drops the fold pole below 500 MHz
xmn_casc_p stage1_p ncasc casc_p vss sg13_lv_nmos w=60u l=1u ng=6
+ ad=11.4p as=14.4p pd=62.28u ps=82.88u  ; wide for a Vdsat under 0.17 V, stage1 is only 0.38 V at fast and hot
xmn_sink_p casc_p cmctl vss vss sg13_lv_nmos w=72u l=2u ng=6
+ ad=13.68p as=17.28p pd=74.28u ps=98.88u  ; L = 2 um for output resistance, wide for 0.18 V Vdsat
xmp_fold_n fold_n pbias vdd vdd sg13_lv_pmos w=75u l=1u ng=15
+ ad=15p as=15p pd=86u ps=86u  ; 15 x 10 uA, near the tail so slewing keeps the cascode on
xmp_casc_n stage1_n pcasc fold_n vdd sg13_lv_pmos w=42u l=0.7u ng=6
+ ad=7.98p as=10.08p pd=44.28u ps=58.88u  ; L = 0.7 um for gain, wider drops the fold pole below 500 MHz
xmn_casc_n stage1_n ncasc casc_n vss sg13_lv_nmos w=60u l=1u ng=6
+ ad=11.4p as=14.4p pd=62.28u ps=82.88u  ; wide for a Vdsat under 0.17 V, stage1 is only 0.38 V at fast and hot
xmn_sink_n casc_n cmctl vss vss sg13_lv_nmos w=72u l=2u ng=6
+ ad=13.68p as=17.28p pd=74.28u ps=98.88u  ; L = 2 um for output resistance, wide for 0.18 V Vdsat

* first-stage common mode
* The sense devices copy the second-stage current at 1/23 into cmctl, and each sink,
* three times cmctl, takes whatever the fold leaves. So stage1_p and stage1_n settle
* where each output device draws about 3.8 times its sink current.
xmn_sense_p cmsense stage1_p vss vss sg13_lv_nmos w=2.2u l=1.1u ng=1
+ ad=0.748p as=0.748p pd=5.08u ps=5.08u  ; 1/20 of mn_out_p by width, 1/23 in current
xmn_sense_n cmsense stage1_n vss vss sg13_lv_nmos w=2.2u l=1.1u ng=1
+ ad=0.748p as=0.748p pd=5.08u ps=5.08u  ; same as mn_sense_p
xmp_cmsense cmsense cmsense vdd vdd sg13_lv_pmos w=10.9u l=0.8u ng=1
+ ad=3.706p as=3.706p pd=22.48u ps=22.48u  ; replica of the loads at their density, cmsense is their gate voltage
xmp_cmmirror cmctl cmsense vdd vdd sg13_lv_pmos w=10.9u l=0.8u ng=1
+ ad=3.706p as=3.706p pd=22.48u ps=22.48u  ; 1:1
xmn_cmctl cmctl cmctl vss vss sg13_lv_nmos w=24u l=2u ng=2
+ ad=4.56p as=8.16p pd=24.76u ps=49.36u  ; a third of a sink
xc_cmsense cmsense vdd cap_cmim w=12u l=12u  ; 220 fF against the refresh kick

* second stage
xmn_out_p outp stage1_p vss vss sg13_lv_nmos w=44u l=1.1u ng=8
+ ad=8.36p as=10.01p pd=47.04u ps=58.64u  ; 300 uA, gm 2.7 mS, L = 1.1 um for gain
xmp_load_p outp cmfb_gate vdd vdd sg13_lv_pmos w=128u l=0.8u ng=16
+ ad=24.32p as=26.72p pd=134.08u ps=150.68u  ; 0.22 V Vdsat for 0.85 V out at 1.08 V, L = 0.8 um for gain
xmn_out_n outn stage1_n vss vss sg13_lv_nmos w=44u l=1.1u ng=8
+ ad=8.36p as=10.01p pd=47.04u ps=58.64u  ; 300 uA, gm 2.7 mS, L = 1.1 um for gain
xmp_load_n outn cmfb_gate vdd vdd sg13_lv_pmos w=128u l=0.8u ng=16
+ ad=24.32p as=26.72p pd=134.08u ps=150.68u  ; 0.22 V Vdsat for 0.85 V out at 1.08 V, L = 0.8 um for gain

* first-stage equalizer
* Outside p2 the inputs are held at vcm and the loop is open, so the first stage
* would keep the last residue on its Miller capacitors and fight the output short.
* Joining stage1_p and stage1_n there lets every p2 start from zero. The nodes sit
* one output-device Vgs above vss (0.53 V at ss, 1.08 V, -40 C), where a PMOS has
* no overdrive left, so the switch is a wide NMOS alone.
xmn_eq stage1_p p2_b stage1_n vss sg13_lv_nmos w=60u l=0.13u ng=12
+ ad=11.4p as=12.9p pd=64.56u ps=75.16u  ; 0.57 kohm at ss, 1.08 V, -40 C, the Miller capacitors look six times larger here

* Half-size dummies on p2 take back the channel charge and gate kick of xmn_eq,
* which would otherwise drop stage1 by 60 mV and lift the outputs by 85 mV as p2 starts.
xmn_eq_dummy_p stage1_p p2 stage1_p vss sg13_lv_nmos w=30u l=0.13u ng=6
+ ad=5.7p as=7.2p pd=32.28u ps=42.88u  ; half of xmn_eq
xmn_eq_dummy_n stage1_n p2 stage1_n vss sg13_lv_nmos w=30u l=0.13u ng=6
+ ad=5.7p as=7.2p pd=32.28u ps=42.88u  ; half of xmn_eq

* Miller compensation
xr_zero_p stage1_p comp_p vss rppd w=1u l=3.3u  ; 0.86 kohm, zero near 135 MHz, more peaks the outputs near 400 MHz at slow
xc_comp_p comp_p outp cap_cmim w=30u l=30u  ; 1.37 pF, sets the noise of the first stage with GBW
xr_zero_n stage1_n comp_n vss rppd w=1u l=3.3u  ; as xr_zero_p
xc_comp_n comp_n outn cap_cmim w=30u l=30u  ; 1.37 pF, as xc_comp_p

* switched-capacitor CMFB
* The sense node drives the load gates through a kit resistor. It filters the refresh
* kick and is the break point where testbenches open the switched-capacitor CM loop.
xr_cmfb cmfb cmfb_gate vss rppd w=1u l=1.5u  ; 455 ohm, pole with the 1.5 pF of load gates near 230 MHz
* The refresh capacitors take vcm - cmsense outside p2 and sit across the sense
* capacitors in p2, so they are off the outputs when the core shorts them.
xc_sense_p outp cmfb cap_cmim w=10u l=10u  ; 150 fF
xc_refresh_p top_p bottom_p cap_cmim w=10u l=10u  ; 150 fF, halves the CM error each cycle
xc_sense_n outn cmfb cap_cmim w=10u l=10u  ; 150 fF
xc_refresh_n top_n bottom_n cap_cmim w=10u l=10u  ; 150 fF, halves the CM error each cycle

* refresh switches
xmn_top_p_on outp p2 top_p vss sg13_lv_nmos w=0.5u l=0.13u ng=1
+ ad=0.17p as=0.17p pd=1.68u ps=1.68u  ; minimum, 150 fF settles in 1 ns
xmp_top_p_on outp p2_b top_p vdd sg13_lv_pmos w=1u l=0.13u ng=1
+ ad=0.34p as=0.34p pd=2.68u ps=2.68u  ; 2x for the PMOS mobility
xmn_top_p_off vcm p2_b top_p vss sg13_lv_nmos w=0.5u l=0.13u ng=1
+ ad=0.17p as=0.17p pd=1.68u ps=1.68u  ; minimum
xmp_top_p_off vcm p2 top_p vdd sg13_lv_pmos w=1u l=0.13u ng=1
+ ad=0.34p as=0.34p pd=2.68u ps=2.68u  ; 2x for the PMOS mobility
xmn_bottom_p_on cmfb p2 bottom_p vss sg13_lv_nmos w=0.5u l=0.13u ng=1
+ ad=0.17p as=0.17p pd=1.68u ps=1.68u  ; minimum, 150 fF settles in 1 ns
xmp_bottom_p_on cmfb p2_b bottom_p vdd sg13_lv_pmos w=1u l=0.13u ng=1
+ ad=0.34p as=0.34p pd=2.68u ps=2.68u  ; 2x for the PMOS mobility
xmn_bottom_p_off cmsense p2_b bottom_p vss sg13_lv_nmos w=0.5u l=0.13u ng=1
+ ad=0.17p as=0.17p pd=1.68u ps=1.68u  ; minimum
xmp_bottom_p_off cmsense p2 bottom_p vdd sg13_lv_pmos w=1u l=0.13u ng=1
+ ad=0.34p as=0.34p pd=2.68u ps=2.68u  ; 2x for the PMOS mobility
xmn_top_n_on outn p2 top_n vss sg13_lv_nmos w=0.5u l=0.13u ng=1
+ ad=0.17p as=0.17p pd=1.68u ps=1.68u  ; minimum, 150 fF settles in 1 ns
xmp_top_n_on outn p2_b top_n vdd sg13_lv_pmos w=1u l=0.13u ng=1
+ ad=0.34p as=0.34p pd=2.68u ps=2.68u  ; 2x for the PMOS mobility
xmn_top_n_off vcm p2_b top_n vss sg13_lv_nmos w=0.5u l=0.13u ng=1
+ ad=0.17p as=0.17p pd=1.68u ps=1.68u  ; minimum
xmp_top_n_off vcm p2 top_n vdd sg13_lv_pmos w=1u l=0.13u ng=1
+ ad=0.34p as=0.34p pd=2.68u ps=2.68u  ; 2x for the PMOS mobility
xmn_bottom_n_on cmfb p2 bottom_n vss sg13_lv_nmos w=0.5u l=0.13u ng=1
+ ad=0.17p as=0.17p pd=1.68u ps=1.68u  ; minimum, 150 fF settles in 1 ns
xmp_bottom_n_on cmfb p2_b bottom_n vdd sg13_lv_pmos w=1u l=0.13u ng=1
+ ad=0.34p as=0.34p pd=2.68u ps=2.68u  ; 2x for the PMOS mobility
xmn_bottom_n_off cmsense p2_b bottom_n vss sg13_lv_nmos w=0.5u l=0.13u ng=1
+ ad=0.17p as=0.17p pd=1.68u ps=1.68u  ; minimum
xmp_bottom_n_off cmsense p2 bottom_n vdd sg13_lv_pmos w=1u l=0.13u ng=1
+ ad=0.34p as=0.34p pd=2.68u ps=2.68u  ; 2x for the PMOS mobility

* wiring
cw_outp outp vss 10f  ; 200 um * 0.05 fF/um
cw_outn outn vss 10f  ; 200 um * 0.05 fF/um
cw_stage1_p stage1_p vss 3f  ; 60 um * 0.05 fF/um
cw_stage1_n stage1_n vss 3f  ; 60 um * 0.05 fF/um
cw_cmfb cmfb vss 3f  ; 60 um * 0.05 fF/um
cw_cmfb_gate cmfb_gate vss 2f  ; 40 um * 0.05 fF/um

.ends basim_ota
