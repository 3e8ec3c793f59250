* Whole-stage surroundings: supply, references, bias, clock, reset and the next stage's load.
* Included by every whole-stage deck after it defines tck (clock period) and trst (reset release).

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

* clock and reset through 50 ohm, 100 ps edges
vck ck_s 0 pulse(0 {vdd} {tck/2} 100p 100p {tck/2-100p} {tck})
rck ck_s ck 50
vrst rst_s 0 pwl(0 0 {trst} 0 {trst+100p} {vdd})
rrst rst_s rst_n 50

* next stage at half scale: 250 fF kit MIMs sampled across both outputs in this p2
vload p2l 0 pulse(0 {vdd} {4.5*tck+1.5n} 100p 100p {4*tck-2.5n} {8*tck})
vloadb p2l_b 0 pulse({vdd} 0 {4.5*tck+1.5n} 100p 100p {4*tck-2.5n} {8*tck})
xnext1 outp outn p2l p2l_b vdd 0 next_sampler
xnext3 outn outp p2l p2l_b vdd 0 next_sampler
cwire_p outp 0 20f
cwire_n outn 0 20f

.subckt next_sampler top bottom clk clk_b vdd vss
xnt1 top clk a vss sg13_lv_nmos w=1u l=0.13u ad=0.34p as=0.34p pd=2.68u ps=2.68u
xpt1 top clk_b a vdd sg13_lv_pmos w=2u l=0.13u ad=0.68p as=0.68p pd=4.68u ps=4.68u
xnb1 bottom clk b vss sg13_lv_nmos w=1u l=0.13u ad=0.34p as=0.34p pd=2.68u ps=2.68u
xpb1 bottom clk_b b vdd sg13_lv_pmos w=2u l=0.13u ad=0.68p as=0.68p pd=4.68u ps=4.68u
xcs a b cap_cmim w=12.9u l=12.9u
.ends next_sampler
