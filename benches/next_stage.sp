* Next pipeline stage's sampling network at half scale, one capacitor of it
.subckt next_sampler top bottom clk clk_b vdd vss
xnt1 top clk a vss sg13_lv_nmos w=1u l=0.13u ad=0.34p as=0.34p pd=2.68u ps=2.68u
xpt1 top clk_b a vdd sg13_lv_pmos w=2u l=0.13u ad=0.68p as=0.68p pd=4.68u ps=4.68u
xnb1 bottom clk b vss sg13_lv_nmos w=1u l=0.13u ad=0.34p as=0.34p pd=2.68u ps=2.68u
xpb1 bottom clk_b b vdd sg13_lv_pmos w=2u l=0.13u ad=0.68p as=0.68p pd=4.68u ps=4.68u
xcs a b cap_cmim w=12.9u l=12.9u
.ends next_sampler
