* basim_core: series-capacitor stack, DAC, reset and trim

* Small gates for the local controls
.subckt basim_core_inv a y vdd vss
xn y a vss vss sg13_lv_nmos w=0.5u l=0.13u ad=0.17p as=0.17p pd=1.68u ps=1.68u ; drives a few um of gate
xp y a vdd vdd sg13_lv_pmos w=1u l=0.13u ad=0.34p as=0.34p pd=2.68u ps=2.68u ; 2x for equal edges
.ends basim_core_inv

.subckt basim_core_buf_inv a y vdd vss
xn y a vss vss sg13_lv_nmos w=2u l=0.13u ad=0.68p as=0.68p pd=4.68u ps=4.68u ; drives about 50 fF of switch gate in 50 ps
xp y a vdd vdd sg13_lv_pmos w=4u l=0.13u ad=1.36p as=1.36p pd=8.68u ps=8.68u ; 2x for equal edges
.ends basim_core_buf_inv

.subckt basim_core_buf_nand2 a b y vdd vss
xna y a mid vss sg13_lv_nmos w=4u l=0.13u ad=1.36p as=1.36p pd=8.68u ps=8.68u ; stack of two, as the buffer inverter
xnb mid b vss vss sg13_lv_nmos w=4u l=0.13u ad=1.36p as=1.36p pd=8.68u ps=8.68u ; stack of two
xpa y a vdd vdd sg13_lv_pmos w=4u l=0.13u ad=1.36p as=1.36p pd=8.68u ps=8.68u ; as the buffer inverter
xpb y b vdd vdd sg13_lv_pmos w=4u l=0.13u ad=1.36p as=1.36p pd=8.68u ps=8.68u ; as the buffer inverter
.ends basim_core_buf_nand2

.subckt basim_core_nand2 a b y vdd vss
xna y a mid vss sg13_lv_nmos w=1u l=0.13u ad=0.34p as=0.34p pd=2.68u ps=2.68u ; stack of two, 2x inverter
xnb mid b vss vss sg13_lv_nmos w=1u l=0.13u ad=0.34p as=0.34p pd=2.68u ps=2.68u ; stack of two
xpa y a vdd vdd sg13_lv_pmos w=1u l=0.13u ad=0.34p as=0.34p pd=2.68u ps=2.68u ; as inverter
xpb y b vdd vdd sg13_lv_pmos w=1u l=0.13u ad=0.34p as=0.34p pd=2.68u ps=2.68u ; as inverter
.ends basim_core_nand2

.subckt basim_core_nand4 a b c d y vdd vss
xna y a m1 vss sg13_lv_nmos w=2u l=0.13u ad=0.68p as=0.68p pd=4.68u ps=4.68u ; stack of four, 4x inverter
xnb m1 b m2 vss sg13_lv_nmos w=2u l=0.13u ad=0.68p as=0.68p pd=4.68u ps=4.68u ; stack of four
xnc m2 c m3 vss sg13_lv_nmos w=2u l=0.13u ad=0.68p as=0.68p pd=4.68u ps=4.68u ; stack of four
xnd m3 d vss vss sg13_lv_nmos w=2u l=0.13u ad=0.68p as=0.68p pd=4.68u ps=4.68u ; stack of four
xpa y a vdd vdd sg13_lv_pmos w=1u l=0.13u ad=0.34p as=0.34p pd=2.68u ps=2.68u ; as inverter
xpb y b vdd vdd sg13_lv_pmos w=1u l=0.13u ad=0.34p as=0.34p pd=2.68u ps=2.68u ; as inverter
xpc y c vdd vdd sg13_lv_pmos w=1u l=0.13u ad=0.34p as=0.34p pd=2.68u ps=2.68u ; as inverter
xpd y d vdd vdd sg13_lv_pmos w=1u l=0.13u ad=0.34p as=0.34p pd=2.68u ps=2.68u ; as inverter
.ends basim_core_nand4

* Free-plate drive for one group of step units, both halves
* fp is the group's free plate on x1 and fn its mirror on x3. The plate leaves
* vcm only in pd with its bit set, and the return to vcm waits for p2, so the
* step lands on x1 after the DAC switch has let go of it.
.subckt basim_core_plate bit sp sn sz_b p1_b p2_b vtrp vtrn vcm fp fn vdd vss

* controls
xnand_sp sp bit sp_off vdd vss basim_core_nand2
xinv_sp sp_off sp_on vdd vss basim_core_inv
xnand_sn sn bit sn_off vdd vss basim_core_nand2
xinv_sn sn_off sn_on vdd vss basim_core_inv
xnand_cm p1_b p2_b sz_b bit cm_on vdd vss basim_core_nand4
xinv_cm cm_on cm_off vdd vss basim_core_inv

* x1 side, vtrn for sp and vtrp for sn
xnp_trn fp sp_on vtrn vss sg13_lv_nmos w=2u l=0.35u ad=0.68p as=0.68p pd=4.68u ps=4.68u ; 0.35 um beats minimum length mid-rail, 4x for slow and cold
xpp_trn fp sp_off vtrn vdd sg13_lv_pmos w=4u l=0.13u ad=1.36p as=1.36p pd=8.68u ps=8.68u ; TG about 1.8k tt, 12k slow, so the plate reaches vtrn within pd at slow
xnp_trp fp sn_on vtrp vss sg13_lv_nmos w=2u l=0.35u ad=0.68p as=0.68p pd=4.68u ps=4.68u ; as xnp_trn
xpp_trp fp sn_off vtrp vdd sg13_lv_pmos w=4u l=0.13u ad=1.36p as=1.36p pd=8.68u ps=8.68u ; as xpp_trn
xnp_cm fp cm_on vcm vss sg13_lv_nmos w=2u l=0.35u ad=0.68p as=0.68p pd=4.68u ps=4.68u ; as xnp_trn
xpp_cm fp cm_off vcm vdd sg13_lv_pmos w=4u l=0.13u ad=1.36p as=1.36p pd=8.68u ps=8.68u ; as xpp_trn

* x3 side, mirrored
xnn_trp fn sp_on vtrp vss sg13_lv_nmos w=2u l=0.35u ad=0.68p as=0.68p pd=4.68u ps=4.68u ; as xnp_trn
xpn_trp fn sp_off vtrp vdd sg13_lv_pmos w=4u l=0.13u ad=1.36p as=1.36p pd=8.68u ps=8.68u ; as xpp_trn
xnn_trn fn sn_on vtrn vss sg13_lv_nmos w=2u l=0.35u ad=0.68p as=0.68p pd=4.68u ps=4.68u ; as xnp_trn
xpn_trn fn sn_off vtrn vdd sg13_lv_pmos w=4u l=0.13u ad=1.36p as=1.36p pd=8.68u ps=8.68u ; as xpp_trn
xnn_cm fn cm_on vcm vss sg13_lv_nmos w=2u l=0.35u ad=0.68p as=0.68p pd=4.68u ps=4.68u ; as xnp_trn
xpn_cm fn cm_off vcm vdd sg13_lv_pmos w=4u l=0.13u ad=1.36p as=1.36p pd=8.68u ps=8.68u ; as xpp_trn
.ends basim_core_plate

.subckt basim_core o1 x1 o3 x3 gp gn outp outn vrefp vcm vrefn vtrp vtrn sp sz sn trim0 trim1 trim2
+ p1 p1_b pd pd_b pdd pdd_b p2 p2_b vdd vss

* Stack
* Bottom plates (MINUS) go on x1 and x3, which hold their level from pd into p2,
* so their parasitics cost nothing to first order.
* Each is four units of the common-centroid array, 4 x 125.1 fF = 500.5 fF, set by kT/C.
xc1_1 o1 x1 cap_cmim w=9.08u l=9.08u
xc1_2 o1 x1 cap_cmim w=9.08u l=9.08u
xc1_3 o1 x1 cap_cmim w=9.08u l=9.08u
xc1_4 o1 x1 cap_cmim w=9.08u l=9.08u
xc2_1 gn x1 cap_cmim w=9.08u l=9.08u
xc2_2 gn x1 cap_cmim w=9.08u l=9.08u
xc2_3 gn x1 cap_cmim w=9.08u l=9.08u
xc2_4 gn x1 cap_cmim w=9.08u l=9.08u
xc3_1 o3 x3 cap_cmim w=9.08u l=9.08u
xc3_2 o3 x3 cap_cmim w=9.08u l=9.08u
xc3_3 o3 x3 cap_cmim w=9.08u l=9.08u
xc3_4 o3 x3 cap_cmim w=9.08u l=9.08u
xc4_1 gp x3 cap_cmim w=9.08u l=9.08u
xc4_2 gp x3 cap_cmim w=9.08u l=9.08u
xc4_3 gp x3 cap_cmim w=9.08u l=9.08u
xc4_4 gp x3 cap_cmim w=9.08u l=9.08u

* Input-path compensation
* o1 floats in pd while it moves by Vin/2 - D VDAC/2, and its own load Cx to fixed
* nodes loses charge. C1' from x1 to outn returns that charge in p2 and cancels the
* input-gain error -Cx/2C. A DAC-gain error of +Cx/2C is left.
* Cx is junction, overlap and channel charge of the main and stack switches, and the
* drawn wiring on o1, none of which follows the MIM corner (+-10 %), so a MIM-only C1'
* moved the input gain by +-0.13 %. Most of C1' is therefore the gate overlap of an NMOS
* whose channel stays off (gate on x1, source and drain on outn, within 0.375 V of each
* other), and a MIM takes the rest. The mix keeps the gain flat over process, and both
* were sized on the drawn core (extracted), with its wiring between x1 and outn.
xc1c outn x1 outn vss sg13_lv_nmos w=6.36u l=0.13u ng=4 ad=1.208p as=1.685p pd=7.88u ps=11.66u ; overlap share of C1', set on the input gain at tt
xc1m outn x1 cap_cmim w=2.0u l=1.33u ; 4.26 fF, 2 um wide to hold the TopVia2 of its strap
xc3c outp x3 outp vss sg13_lv_nmos w=6.36u l=0.13u ng=4 ad=1.208p as=1.685p pd=7.88u ps=11.66u ; as xc1c
xc3m outp x3 cap_cmim w=2.0u l=1.33u ; as xc1m

* DAC-path compensation and trim (C2', C4')
* Every unit is a MIM with one plate on x1 (x3) and a free plate that goes
* to vtrn (vtrp) in pd for sp, to vtrp (vtrn) for sn, and back to vcm in p2. The
* return injects Cu D VDAC/16 into the floating x1, which adds Cu/8C to the DAC
* gain, about 0.06% for one minimum unit. trim0..2 add 2, 4 and 8 minimum units
* (about 0.12% a step, 0.83% range).
* The fixed group's plates swing to vrefn and vrefp instead, eight times as far, so
* that it needs an eighth of the capacitance, which x1 carries as load in p2 and which
* the ladder's 6.3 kohm would have to charge within pd. It cancels the Cx/2C left above
* and what the DAC switches and their dummies leave on x1.
* 4 fixed units of 1.08 minimum units each (35 units at the trim levels' swing)
* put the best code of the extracted core near the middle of the range.
xplate_fixed vdd sp sn sz_b p1_b p2_b vrefp vrefn vcm fp_fixed fn_fixed vdd vss basim_core_plate
xplate_trim0 trim0 sp sn sz_b p1_b p2_b vtrp vtrn vcm fp_trim0 fn_trim0 vdd vss basim_core_plate
xplate_trim1 trim1 sp sn sz_b p1_b p2_b vtrp vtrn vcm fp_trim1 fn_trim1 vdd vss basim_core_plate
xplate_trim2 trim2 sp sn sz_b p1_b p2_b vtrp vtrn vcm fp_trim2 fn_trim2 vdd vss basim_core_plate

* fixed step units
xunit_x1_fixed_1 fp_fixed x1 cap_cmim w=1.25u l=1.14u ; 1.08 minimum units
xunit_x1_fixed_2 fp_fixed x1 cap_cmim w=1.25u l=1.14u ; 1.08 minimum units
xunit_x1_fixed_3 fp_fixed x1 cap_cmim w=1.25u l=1.14u ; 1.08 minimum units
xunit_x1_fixed_4 fp_fixed x1 cap_cmim w=1.25u l=1.14u ; 1.08 minimum units

* trim0, 2 units
xunit_x1_trim0_1 fp_trim0 x1 cap_cmim w=1.15u l=1.14u ; minimum MIM
xunit_x1_trim0_2 fp_trim0 x1 cap_cmim w=1.15u l=1.14u ; minimum MIM

* trim1, 4 units
xunit_x1_trim1_1 fp_trim1 x1 cap_cmim w=1.15u l=1.14u ; minimum MIM
xunit_x1_trim1_2 fp_trim1 x1 cap_cmim w=1.15u l=1.14u ; minimum MIM
xunit_x1_trim1_3 fp_trim1 x1 cap_cmim w=1.15u l=1.14u ; minimum MIM
xunit_x1_trim1_4 fp_trim1 x1 cap_cmim w=1.15u l=1.14u ; minimum MIM

* trim2, 8 units
xunit_x1_trim2_1 fp_trim2 x1 cap_cmim w=1.15u l=1.14u ; minimum MIM
xunit_x1_trim2_2 fp_trim2 x1 cap_cmim w=1.15u l=1.14u ; minimum MIM
xunit_x1_trim2_3 fp_trim2 x1 cap_cmim w=1.15u l=1.14u ; minimum MIM
xunit_x1_trim2_4 fp_trim2 x1 cap_cmim w=1.15u l=1.14u ; minimum MIM
xunit_x1_trim2_5 fp_trim2 x1 cap_cmim w=1.15u l=1.14u ; minimum MIM
xunit_x1_trim2_6 fp_trim2 x1 cap_cmim w=1.15u l=1.14u ; minimum MIM
xunit_x1_trim2_7 fp_trim2 x1 cap_cmim w=1.15u l=1.14u ; minimum MIM
xunit_x1_trim2_8 fp_trim2 x1 cap_cmim w=1.15u l=1.14u ; minimum MIM

* fixed step units
xunit_x3_fixed_1 fn_fixed x3 cap_cmim w=1.25u l=1.14u ; 1.08 minimum units
xunit_x3_fixed_2 fn_fixed x3 cap_cmim w=1.25u l=1.14u ; 1.08 minimum units
xunit_x3_fixed_3 fn_fixed x3 cap_cmim w=1.25u l=1.14u ; 1.08 minimum units
xunit_x3_fixed_4 fn_fixed x3 cap_cmim w=1.25u l=1.14u ; 1.08 minimum units

* trim0, 2 units
xunit_x3_trim0_1 fn_trim0 x3 cap_cmim w=1.15u l=1.14u ; minimum MIM
xunit_x3_trim0_2 fn_trim0 x3 cap_cmim w=1.15u l=1.14u ; minimum MIM

* trim1, 4 units
xunit_x3_trim1_1 fn_trim1 x3 cap_cmim w=1.15u l=1.14u ; minimum MIM
xunit_x3_trim1_2 fn_trim1 x3 cap_cmim w=1.15u l=1.14u ; minimum MIM
xunit_x3_trim1_3 fn_trim1 x3 cap_cmim w=1.15u l=1.14u ; minimum MIM
xunit_x3_trim1_4 fn_trim1 x3 cap_cmim w=1.15u l=1.14u ; minimum MIM

* trim2, 8 units
xunit_x3_trim2_1 fn_trim2 x3 cap_cmim w=1.15u l=1.14u ; minimum MIM
xunit_x3_trim2_2 fn_trim2 x3 cap_cmim w=1.15u l=1.14u ; minimum MIM
xunit_x3_trim2_3 fn_trim2 x3 cap_cmim w=1.15u l=1.14u ; minimum MIM
xunit_x3_trim2_4 fn_trim2 x3 cap_cmim w=1.15u l=1.14u ; minimum MIM
xunit_x3_trim2_5 fn_trim2 x3 cap_cmim w=1.15u l=1.14u ; minimum MIM
xunit_x3_trim2_6 fn_trim2 x3 cap_cmim w=1.15u l=1.14u ; minimum MIM
xunit_x3_trim2_7 fn_trim2 x3 cap_cmim w=1.15u l=1.14u ; minimum MIM
xunit_x3_trim2_8 fn_trim2 x3 cap_cmim w=1.15u l=1.14u ; minimum MIM

* DAC select complements
xinv_sp sp sp_b vdd vss basim_core_buf_inv
xinv_sz sz sz_b vdd vss basim_core_buf_inv
xinv_sn sn sn_b vdd vss basim_core_buf_inv

* DAC switches on x1
* Their injection lands on the floating x1 and is D-dependent, so they are kept
* small. The NMOS (x1, D=+1) and PMOS (x3, D=+1) charges swap halves with D,
* which leaves only a DAC-gain error that the trim takes up.
* The reset's opening kicks x1 and x3 by about 10 mV through C2 and C4 only 0.8 ns
* before the selects fall. Both sides must settle that kick equally, or what is left
* is a differential error of sign D, so the NMOS and the PMOS are sized for equal
* on resistance over the corners. They are no wider than that because the NMOS
* dummy sits on through p2 and its gate current, about 0.4 nA at ff and 85 C, charges x1.
* Of the NMOS switch's channel charge, which follows vdd - vrefn, x1 takes less than
* half, because vrefn is the stiffer side. A half-size NMOS dummy then takes more off
* x1 than the switch leaves there, and the DAC gain rose by about 0.12 % from 1.2 to
* 1.32 V at ff, so the NMOS dummy is 3/8 of its switch. The PMOS channel charge is set
* by vrefp against a grounded gate, so only its overlap follows vdd, which a half-size
* dummy cancels.
xdn1 x1 sp vrefn vss sg13_lv_nmos w=4u l=0.25u ad=1.36p as=1.36p pd=8.68u ps=8.68u ; Ron 0.41k tt, 0.63k slow, 0.78k ss 85 C at 0.35 V
xdp1 x1 sn_b vrefp vdd sg13_lv_pmos w=8u l=0.13u ad=2.72p as=2.72p pd=16.68u ps=16.68u ; Ron 0.52k tt, 0.62k slow, 0.62k ss 85 C at 0.85 V
xdzn1 x1 sz vcm vss sg13_lv_nmos w=18u l=0.35u ng=6 ad=3.42p as=4.32p pd=20.28u ps=26.88u ; with xdzp1, TG 1.0k at slow and 0.6 V, so C2 settles within pd at D = 0
xdzp1 x1 sz_b vcm vcm sg13_lv_pmos w=12u l=0.13u ng=2 ad=2.28p as=4.08p pd=12.76u ps=25.36u ; well on vcm, removes body effect

* dummies, driven by the opposite select edge
xdn1_dummy x1 sp_b x1 vss sg13_lv_nmos w=1.5u l=0.25u ad=0.51p as=0.51p pd=3.68u ps=3.68u ; 3/8 of xdn1, see above
xdp1_dummy x1 sn x1 vdd sg13_lv_pmos w=4u l=0.13u ad=1.36p as=1.36p pd=8.68u ps=8.68u ; half of xdp1

* DAC switches on x3
xdn3 x3 sn vrefn vss sg13_lv_nmos w=4u l=0.25u ad=1.36p as=1.36p pd=8.68u ps=8.68u ; as xdn1
xdp3 x3 sp_b vrefp vdd sg13_lv_pmos w=8u l=0.13u ad=2.72p as=2.72p pd=16.68u ps=16.68u ; as xdp1
xdzn3 x3 sz vcm vss sg13_lv_nmos w=18u l=0.35u ng=6 ad=3.42p as=4.32p pd=20.28u ps=26.88u ; as xdzn1
xdzp3 x3 sz_b vcm vcm sg13_lv_pmos w=12u l=0.13u ng=2 ad=2.28p as=4.08p pd=12.76u ps=25.36u ; as xdzp1
xdn3_dummy x3 sn_b x3 vss sg13_lv_nmos w=1.5u l=0.25u ad=0.51p as=0.51p pd=3.68u ps=3.68u ; as xdn1_dummy
xdp3_dummy x3 sp x3 vdd sg13_lv_pmos w=4u l=0.13u ad=1.36p as=1.36p pd=8.68u ps=8.68u ; as xdp1_dummy

* Reset of gn and gp, on for p1 or pd
* It opens with pd, before pdd removes the DAC selects, so its charge stays common mode.
xnand_rst p1_b pd_b rst vdd vss basim_core_buf_nand2
xinv_rst rst rst_b vdd vss basim_core_buf_inv
xrn_gn gn rst vcm vss sg13_lv_nmos w=8u l=0.35u ng=2 ad=1.52p as=2.72p pd=8.76u ps=17.36u ; with xrp_gn, TG 0.3k tt, 1.0k slow, pd tau < 1.3 ns with the DAC switch
xrp_gn gn rst_b vcm vcm sg13_lv_pmos w=16u l=0.13u ng=4 ad=3.04p as=4.24p pd=17.52u ps=26.12u ; PMOS carries vcm at slow
xrn_gp gp rst vcm vss sg13_lv_nmos w=8u l=0.35u ng=2 ad=1.52p as=2.72p pd=8.76u ps=17.36u ; as xrn_gn
xrp_gp gp rst_b vcm vcm sg13_lv_pmos w=16u l=0.13u ng=4 ad=3.04p as=4.24p pd=17.52u ps=26.12u ; as xrp_gn

* Stack to output in p2
* The middle diffusion faces o1 (o3) because these junctions are part of Cx.
xsn1 o1 p2 outp vss sg13_lv_nmos w=3u l=0.35u ng=2 ad=0.57p as=1.02p pd=3.76u ps=7.36u ; with xsp1, TG < 0.86k tt, < 3.4k slow, pole near 190 MHz at slow
xsp1 o1 p2_b outp outp sg13_lv_pmos w=6u l=0.13u ng=2 ad=1.14p as=2.04p pd=6.76u ps=13.36u ; well on outp
xsn3 o3 p2 outn vss sg13_lv_nmos w=3u l=0.35u ng=2 ad=0.57p as=1.02p pd=3.76u ps=7.36u ; as xsn1
xsp3 o3 p2_b outn outn sg13_lv_pmos w=6u l=0.13u ng=2 ad=1.14p as=2.04p pd=6.76u ps=13.36u ; as xsp1

* Output short outside p2
* Both outputs sit at vcm here. The PMOS well is on vcm, so it sees no body effect.
* The kick of x1 through C1' at the start of pd must be gone before p2.
xon outp p2_b outn vss sg13_lv_nmos w=8u l=0.35u ng=2 ad=1.52p as=2.72p pd=8.76u ps=17.36u ; with xop, 0.24k tt, 0.74k slow at vcm
xop outp p2 outn vcm sg13_lv_pmos w=24u l=0.13u ng=4 ad=4.56p as=6.36p pd=25.52u ps=38.12u ; 2.75k for 8 um at slow with the well on vcm, 8.6k on vdd

.ends basim_core
