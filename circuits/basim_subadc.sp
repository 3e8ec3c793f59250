* basim_subadc: ladder and two StrongARM comparators

* One StrongARM with two equal input pairs. dec_n falls when
* v(ina1) + v(ina2) > v(inb1) + v(inb2).
.subckt basim_subadc_cmp ina1 ina2 inb1 inb2 strobe dec_n vdd vss

* tail and inputs
xtail tail strobe vss vss sg13_lv_nmos w=2.5u l=0.13u ng=1 ad=0.85p as=0.85p pd=5.68u ps=5.68u  ; low current keeps the inputs near weak inversion, more gain ahead of the latch, 1.1 ns at 1 mV slow
xa1 xa ina1 tail vss sg13_lv_nmos w=8u l=0.4u ng=2 ad=1.52p as=2.72p pd=8.76u ps=17.36u  ; sigma(Vt) 2.2 mV, four devices give 4.4 mV at the input
xa2 xa ina2 tail vss sg13_lv_nmos w=8u l=0.4u ng=2 ad=1.52p as=2.72p pd=8.76u ps=17.36u  ; equal to xa1, so the tap sets the threshold
xb1 xb inb1 tail vss sg13_lv_nmos w=8u l=0.4u ng=2 ad=1.52p as=2.72p pd=8.76u ps=17.36u  ; matched to xa1
xb2 xb inb2 tail vss sg13_lv_nmos w=8u l=0.4u ng=2 ad=1.52p as=2.72p pd=8.76u ps=17.36u  ; matched to xa1

* latch
xna outa outb xa vss sg13_lv_nmos w=4u l=0.8u ng=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u  ; largest offset term, 4x the area of the first cut
xnb outb outa xb vss sg13_lv_nmos w=4u l=0.8u ng=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u  ; matched to xna
xpa outa outb vdd vdd sg13_lv_pmos w=2u l=0.3u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u  ; sigma(Vt) 2.8 mV, offset share about 1 mV
xpb outb outa vdd vdd sg13_lv_pmos w=2u l=0.3u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u  ; matched to xpa

* reset
xra outa strobe vdd vdd sg13_lv_pmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u  ; outa to vdd well within the 25 ns of p1
xrb outb strobe vdd vdd sg13_lv_pmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u  ; matched to xra
xrxa xa strobe vdd vdd sg13_lv_pmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u  ; clears xa so no memory is left from the last decision
xrxb xb strobe vdd vdd sg13_lv_pmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u  ; matched to xrxa

* output buffers
* The first inverters switch low (near 0.4 V), so the common-mode dip of both
* outputs before regeneration never reaches dec_n. outb carries the same load
* as outa to keep the latch balanced.
xia_n ya outa vss vss sg13_lv_nmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u  ; strong pull-down, threshold low
xia_p ya outa vdd vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u  ; weak pull-up, threshold low
xib_n yb outb vss vss sg13_lv_nmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u  ; dummy load, equal to xia_n
xib_p yb outb vdd vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u  ; dummy load, equal to xia_p
xoa_n dec_n ya vss vss sg13_lv_nmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u  ; drives the logic gates and wire
xoa_p dec_n ya vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u  ; rise about equal to the fall
xob_n zb yb vss vss sg13_lv_nmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u  ; keeps yb loaded like ya
xob_p zb yb vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u  ; keeps yb loaded like ya

* wire
cw_outa outa vss 1.5f  ; wire 30 um * 0.05 fF/um
cw_outb outb vss 1.5f  ; wire 30 um * 0.05 fF/um
cw_xa xa vss 1f  ; wire 20 um * 0.05 fF/um
cw_xb xb vss 1f  ; wire 20 um * 0.05 fF/um
cw_tail tail vss 1f  ; wire 20 um * 0.05 fF/um
cw_dec dec_n vss 5f  ; wire 100 um * 0.05 fF/um to the logic
.ends basim_subadc_cmp

.subckt basim_subadc inp inn vrefp vrefn strobe hi_n lo_n vtrp vtrn vdd vss

* ladder
* Sixteen equal segments of 31.25 mV. The comparators take t6 and t10
* (vcm -+ VDAC/8), the trim bank takes t7 and t9 (vcm -+ VDAC/16).
xr1 t1 vrefn vss rppd w=1u l=6u b=0  ; 6 squares, 1.6 kohm, 20 uA through 25 kohm
xr2 t2 t1 vss rppd w=1u l=6u b=0  ; equal to xr1
xr3 t3 t2 vss rppd w=1u l=6u b=0  ; equal to xr1
xr4 t4 t3 vss rppd w=1u l=6u b=0  ; equal to xr1
xr5 t5 t4 vss rppd w=1u l=6u b=0  ; equal to xr1
xr6 t6 t5 vss rppd w=1u l=6u b=0  ; equal to xr1
xr7 t7 t6 vss rppd w=1u l=6u b=0  ; equal to xr1
xr8 t8 t7 vss rppd w=1u l=6u b=0  ; equal to xr1
xr9 t9 t8 vss rppd w=1u l=6u b=0  ; equal to xr1
xr10 t10 t9 vss rppd w=1u l=6u b=0  ; equal to xr1
xr11 t11 t10 vss rppd w=1u l=6u b=0  ; equal to xr1
xr12 t12 t11 vss rppd w=1u l=6u b=0  ; equal to xr1
xr13 t13 t12 vss rppd w=1u l=6u b=0  ; equal to xr1
xr14 t14 t13 vss rppd w=1u l=6u b=0  ; equal to xr1
xr15 t15 t14 vss rppd w=1u l=6u b=0  ; equal to xr1
xr16 vrefp t15 vss rppd w=1u l=6u b=0  ; equal to xr1

* taps out
* vtrp and vtrn are ladder taps, named apart for the core.
xr_vtrp t9 vtrp vss rppd w=2u l=0.5u b=0  ; about 100 ohm link, the trim bank draws no DC current
xr_vtrn t7 vtrn vss rppd w=2u l=0.5u b=0  ; equal to xr_vtrp

* tap decoupling
* The strobe edge kicks about 4 fC onto each threshold tap, and the ladder
* alone let t6 and t10 drop by 180 mV, which moved both thresholds by tens of
* mV. The MIMs hold the kick to a few mV and it settles within 6 ns.
xc_t6 t6 vss cap_cmim w=26u l=26u  ; 1.0 pF, kick below 5 mV
xc_t10 t10 vss cap_cmim w=26u l=26u  ; equal to xc_t6

* comparators
xhi inp t6 inn t10 strobe hi_n vdd vss basim_subadc_cmp
xlo inn t6 inp t10 strobe lo_n vdd vss basim_subadc_cmp

* wire
cw_t6 t6 vss 5f  ; wire 100 um * 0.05 fF/um to both comparators
cw_t10 t10 vss 5f  ; wire 100 um * 0.05 fF/um to both comparators
.ends basim_subadc
