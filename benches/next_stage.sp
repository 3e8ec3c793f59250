* Next pipeline stage's sampling network: this stage's own sampler at half size, one capacitor of it
* The top plate samples through a copy of basim_sampler_boost with the main switch, its
* dummy and the boost capacitor at half size; the bottom plate through a copy of
* basim_sampler_bottom at half size. In the testbenches both switches follow clk, as the next stage's p1 and p1d.

.subckt next_sampler_boost in out p1 p1_b vdd vss
xmain out g in vss sg13_lv_nmos w=1.5u l=0.13u ng=2 ad=0.285p as=0.51p pd=2.26u ps=4.36u
xboost bt bb cap_cmim w=5.66u l=5.66u
xcharge vdd g bt bt sg13_lv_pmos w=1u l=0.13u ad=0.34p as=0.34p pd=2.68u ps=2.68u
xbottom bb p1_b vss vss sg13_lv_nmos w=1u l=0.13u ad=0.34p as=0.34p pd=2.68u ps=2.68u
xinput bb g in vss sg13_lv_nmos w=1u l=0.13u ad=0.34p as=0.34p pd=2.68u ps=2.68u
xtop g h bt bt sg13_lv_pmos w=2u l=0.13u ad=0.68p as=0.68p pd=4.68u ps=4.68u
xhold h g bt bt sg13_lv_pmos w=0.5u l=0.13u ad=0.17p as=0.17p pd=1.68u ps=1.68u
xstart h p1 bb vss sg13_lv_nmos w=1u l=0.13u ad=0.34p as=0.34p pd=2.68u ps=2.68u
xlift h p1 vdd vdd sg13_lv_pmos w=1u l=0.13u ad=0.34p as=0.34p pd=2.68u ps=2.68u
xguard g vdd gk vss sg13_lv_nmos w=1u l=0.13u ad=0.34p as=0.34p pd=2.68u ps=2.68u
xoff gk p1_b vss vss sg13_lv_nmos w=1u l=0.13u ad=0.34p as=0.34p pd=2.68u ps=2.68u
cbb bb vss 0.39f ; boost bottom plate 32 um2 * 5 aF/um2 + 22.6 um * 10 aF/um
cbt bt vss 0.11f ; boost top plate fringe 22.6 um * 5 aF/um
cg g vss 0.5f ; gate wire 10 um * 0.05 fF/um
.ends next_sampler_boost

.subckt next_sampler_bottom in out p1 p1_b vdd vss
xmain out g in vss sg13_lv_nmos w=6u l=0.13u ng=4 ad=1.14p as=1.59p pd=7.52u ps=11.12u
xboost bt bb cap_cmim w=8u l=8u
xcharge vdd g bt bt sg13_lv_pmos w=1u l=0.13u ad=0.34p as=0.34p pd=2.68u ps=2.68u
xbottom bb p1_b vss vss sg13_lv_nmos w=1u l=0.13u ad=0.34p as=0.34p pd=2.68u ps=2.68u
xinput bb g in vss sg13_lv_nmos w=1u l=0.13u ad=0.34p as=0.34p pd=2.68u ps=2.68u
xtop g h bt bt sg13_lv_pmos w=2u l=0.13u ad=0.68p as=0.68p pd=4.68u ps=4.68u
xhold h g bt bt sg13_lv_pmos w=0.5u l=0.13u ad=0.17p as=0.17p pd=1.68u ps=1.68u
xstart h p1 bb vss sg13_lv_nmos w=1u l=0.13u ad=0.34p as=0.34p pd=2.68u ps=2.68u
xlift h p1 vdd vdd sg13_lv_pmos w=1u l=0.13u ad=0.34p as=0.34p pd=2.68u ps=2.68u
xguard g vdd gk vss sg13_lv_nmos w=1u l=0.13u ad=0.34p as=0.34p pd=2.68u ps=2.68u
xoff gk p1_b vss vss sg13_lv_nmos w=1u l=0.13u ad=0.34p as=0.34p pd=2.68u ps=2.68u
cbb bb vss 0.64f ; boost bottom plate 64 um2 * 5 aF/um2 + 32 um * 10 aF/um
cbt bt vss 0.16f ; boost top plate fringe 32 um * 5 aF/um
cg g vss 0.5f ; gate wire 10 um * 0.05 fF/um
.ends next_sampler_bottom

.subckt next_sampler top bottom clk clk_b vdd vss
xboost top plate_top clk clk_b vdd vss next_sampler_boost
xdummy plate_top clk_b plate_top vss sg13_lv_nmos w=0.75u l=0.13u ad=0.255p as=0.255p pd=2.18u ps=2.18u
xbottom bottom plate_bottom clk clk_b vdd vss next_sampler_bottom
xcs plate_top plate_bottom cap_cmim w=12.9u l=12.9u
.ends next_sampler
