* basim_phases: phase generator

* gates
.subckt basim_phases_inv in out vdd vss wn=0.5u wp=1u l=0.13u
xn out in vss vss sg13_lv_nmos w=wn l=l ng=1 ad={wn*0.34u} as={wn*0.34u} pd={2*(wn+0.34u)} ps={2*(wn+0.34u)}
xp out in vdd vdd sg13_lv_pmos w=wp l=l ng=1 ad={wp*0.34u} as={wp*0.34u} pd={2*(wp+0.34u)} ps={2*(wp+0.34u)}
.ends basim_phases_inv

* Stacked devices are widened to keep rise and fall alike.
.subckt basim_phases_nand2 a b out vdd vss wn=1u wp=1u
xna out a mid vss sg13_lv_nmos w=wn l=0.13u ng=1 ad={wn*0.34u} as={wn*0.34u} pd={2*(wn+0.34u)} ps={2*(wn+0.34u)}
xnb mid b vss vss sg13_lv_nmos w=wn l=0.13u ng=1 ad={wn*0.34u} as={wn*0.34u} pd={2*(wn+0.34u)} ps={2*(wn+0.34u)}
xpa out a vdd vdd sg13_lv_pmos w=wp l=0.13u ng=1 ad={wp*0.34u} as={wp*0.34u} pd={2*(wp+0.34u)} ps={2*(wp+0.34u)}
xpb out b vdd vdd sg13_lv_pmos w=wp l=0.13u ng=1 ad={wp*0.34u} as={wp*0.34u} pd={2*(wp+0.34u)} ps={2*(wp+0.34u)}
.ends basim_phases_nand2

.subckt basim_phases_nor2 a b out vdd vss wn=0.5u wp=2u
xna out a vss vss sg13_lv_nmos w=wn l=0.13u ng=1 ad={wn*0.34u} as={wn*0.34u} pd={2*(wn+0.34u)} ps={2*(wn+0.34u)}
xnb out b vss vss sg13_lv_nmos w=wn l=0.13u ng=1 ad={wn*0.34u} as={wn*0.34u} pd={2*(wn+0.34u)} ps={2*(wn+0.34u)}
xpa mid a vdd vdd sg13_lv_pmos w=wp l=0.13u ng=1 ad={wp*0.34u} as={wp*0.34u} pd={2*(wp+0.34u)} ps={2*(wp+0.34u)}
xpb out b mid vdd sg13_lv_pmos w=wp l=0.13u ng=1 ad={wp*0.34u} as={wp*0.34u} pd={2*(wp+0.34u)} ps={2*(wp+0.34u)}
.ends basim_phases_nor2

.subckt basim_phases_nor3 a b c out vdd vss wn=0.5u wp=3u
xna out a vss vss sg13_lv_nmos w=wn l=0.13u ng=1 ad={wn*0.34u} as={wn*0.34u} pd={2*(wn+0.34u)} ps={2*(wn+0.34u)}
xnb out b vss vss sg13_lv_nmos w=wn l=0.13u ng=1 ad={wn*0.34u} as={wn*0.34u} pd={2*(wn+0.34u)} ps={2*(wn+0.34u)}
xnc out c vss vss sg13_lv_nmos w=wn l=0.13u ng=1 ad={wn*0.34u} as={wn*0.34u} pd={2*(wn+0.34u)} ps={2*(wn+0.34u)}
xpa m1 a vdd vdd sg13_lv_pmos w=wp l=0.13u ng=1 ad={wp*0.34u} as={wp*0.34u} pd={2*(wp+0.34u)} ps={2*(wp+0.34u)}
xpb m2 b m1 vdd sg13_lv_pmos w=wp l=0.13u ng=1 ad={wp*0.34u} as={wp*0.34u} pd={2*(wp+0.34u)} ps={2*(wp+0.34u)}
xpc out c m2 vdd sg13_lv_pmos w=wp l=0.13u ng=1 ad={wp*0.34u} as={wp*0.34u} pd={2*(wp+0.34u)} ps={2*(wp+0.34u)}
.ends basim_phases_nor3

* out = not(a1 a2 + b1 b2)
.subckt basim_phases_aoi22 a1 a2 b1 b2 out vdd vss wn=1u wp=2u
xna1 out a1 ma vss sg13_lv_nmos w=wn l=0.13u ng=1 ad={wn*0.34u} as={wn*0.34u} pd={2*(wn+0.34u)} ps={2*(wn+0.34u)}
xna2 ma a2 vss vss sg13_lv_nmos w=wn l=0.13u ng=1 ad={wn*0.34u} as={wn*0.34u} pd={2*(wn+0.34u)} ps={2*(wn+0.34u)}
xnb1 out b1 mb vss sg13_lv_nmos w=wn l=0.13u ng=1 ad={wn*0.34u} as={wn*0.34u} pd={2*(wn+0.34u)} ps={2*(wn+0.34u)}
xnb2 mb b2 vss vss sg13_lv_nmos w=wn l=0.13u ng=1 ad={wn*0.34u} as={wn*0.34u} pd={2*(wn+0.34u)} ps={2*(wn+0.34u)}
xpa1 mp a1 vdd vdd sg13_lv_pmos w=wp l=0.13u ng=1 ad={wp*0.34u} as={wp*0.34u} pd={2*(wp+0.34u)} ps={2*(wp+0.34u)}
xpa2 mp a2 vdd vdd sg13_lv_pmos w=wp l=0.13u ng=1 ad={wp*0.34u} as={wp*0.34u} pd={2*(wp+0.34u)} ps={2*(wp+0.34u)}
xpb1 out b1 mp vdd sg13_lv_pmos w=wp l=0.13u ng=1 ad={wp*0.34u} as={wp*0.34u} pd={2*(wp+0.34u)} ps={2*(wp+0.34u)}
xpb2 out b2 mp vdd sg13_lv_pmos w=wp l=0.13u ng=1 ad={wp*0.34u} as={wp*0.34u} pd={2*(wp+0.34u)} ps={2*(wp+0.34u)}
.ends basim_phases_aoi22

* out = not(a1 a2 a3 + b1 b2)
.subckt basim_phases_aoi32 a1 a2 a3 b1 b2 out vdd vss wn=1.5u wp=2u
xna1 out a1 ma1 vss sg13_lv_nmos w=wn l=0.13u ng=1 ad={wn*0.34u} as={wn*0.34u} pd={2*(wn+0.34u)} ps={2*(wn+0.34u)}
xna2 ma1 a2 ma2 vss sg13_lv_nmos w=wn l=0.13u ng=1 ad={wn*0.34u} as={wn*0.34u} pd={2*(wn+0.34u)} ps={2*(wn+0.34u)}
xna3 ma2 a3 vss vss sg13_lv_nmos w=wn l=0.13u ng=1 ad={wn*0.34u} as={wn*0.34u} pd={2*(wn+0.34u)} ps={2*(wn+0.34u)}
xnb1 out b1 mb vss sg13_lv_nmos w=wn l=0.13u ng=1 ad={wn*0.34u} as={wn*0.34u} pd={2*(wn+0.34u)} ps={2*(wn+0.34u)}
xnb2 mb b2 vss vss sg13_lv_nmos w=wn l=0.13u ng=1 ad={wn*0.34u} as={wn*0.34u} pd={2*(wn+0.34u)} ps={2*(wn+0.34u)}
xpa1 mp a1 vdd vdd sg13_lv_pmos w=wp l=0.13u ng=1 ad={wp*0.34u} as={wp*0.34u} pd={2*(wp+0.34u)} ps={2*(wp+0.34u)}
xpa2 mp a2 vdd vdd sg13_lv_pmos w=wp l=0.13u ng=1 ad={wp*0.34u} as={wp*0.34u} pd={2*(wp+0.34u)} ps={2*(wp+0.34u)}
xpa3 mp a3 vdd vdd sg13_lv_pmos w=wp l=0.13u ng=1 ad={wp*0.34u} as={wp*0.34u} pd={2*(wp+0.34u)} ps={2*(wp+0.34u)}
xpb1 out b1 mp vdd sg13_lv_pmos w=wp l=0.13u ng=1 ad={wp*0.34u} as={wp*0.34u} pd={2*(wp+0.34u)} ps={2*(wp+0.34u)}
xpb2 out b2 mp vdd sg13_lv_pmos w=wp l=0.13u ng=1 ad={wp*0.34u} as={wp*0.34u} pd={2*(wp+0.34u)} ps={2*(wp+0.34u)}
.ends basim_phases_aoi32

* flop
* Static master-slave flop on the rising edge of ck. rst_n low forces q low
* through the NAND in the master and the NOR in the slave.
.subckt basim_phases_dff d ck rst_n q qb vdd vss
xick ck ckb vdd vss basim_phases_inv wn=0.5u wp=1u  ; local clock, four TG gates
xick2 ckb cki vdd vss basim_phases_inv wn=0.5u wp=1u
xirst rst_n rst vdd vss basim_phases_inv wn=0.5u wp=1u

* master, open while ck is low
xtm_n d ckb m vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ad={0.5u*0.34u} as={0.5u*0.34u} pd={2*(0.5u+0.34u)} ps={2*(0.5u+0.34u)}
xtm_p d cki m vdd sg13_lv_pmos w=0.5u l=0.13u ng=1 ad={0.5u*0.34u} as={0.5u*0.34u} pd={2*(0.5u+0.34u)} ps={2*(0.5u+0.34u)}
xnm m rst_n mb vdd vss basim_phases_nand2 wn=1u wp=1u
xim mb mf vdd vss basim_phases_inv wn=0.3u wp=0.3u l=0.13u  ; weak keeper, the input TG wins
xfm_n mf cki m vss sg13_lv_nmos w=0.3u l=0.13u ng=1 ad={0.3u*0.34u} as={0.3u*0.34u} pd={2*(0.3u+0.34u)} ps={2*(0.3u+0.34u)}
xfm_p mf ckb m vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 ad={0.3u*0.34u} as={0.3u*0.34u} pd={2*(0.3u+0.34u)} ps={2*(0.3u+0.34u)}

* slave, open while ck is high
xts_n mb cki s vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ad={0.5u*0.34u} as={0.5u*0.34u} pd={2*(0.5u+0.34u)} ps={2*(0.5u+0.34u)}
xts_p mb ckb s vdd sg13_lv_pmos w=0.5u l=0.13u ng=1 ad={0.5u*0.34u} as={0.5u*0.34u} pd={2*(0.5u+0.34u)} ps={2*(0.5u+0.34u)}
xns s rst q vdd vss basim_phases_nor2 wn=0.5u wp=2u  ; series PMOS doubled for an even edge
xis q qb vdd vss basim_phases_inv wn=0.5u wp=1u
xif q sf vdd vss basim_phases_inv wn=0.3u wp=0.3u  ; weak keeper, the slave TG wins
xfs_n sf ckb s vss sg13_lv_nmos w=0.3u l=0.13u ng=1 ad={0.3u*0.34u} as={0.3u*0.34u} pd={2*(0.3u+0.34u)} ps={2*(0.3u+0.34u)}
xfs_p sf cki s vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 ad={0.3u*0.34u} as={0.3u*0.34u} pd={2*(0.3u+0.34u)} ps={2*(0.3u+0.34u)}
.ends basim_phases_dff

* delay cell
* Two long-channel inverters, about 0.33 ns at typical and 0.4 ns at slow.
.subckt basim_phases_delay in out vdd vss
xi1 in mid vdd vss basim_phases_inv wn=0.3u wp=0.6u l=0.5u  ; long L sets the delay, not the load
xi2 mid out vdd vss basim_phases_inv wn=0.3u wp=0.6u l=0.5u
cw_mid mid vss 1f  ; wire 20 um * 0.05 fF/um
.ends basim_phases_delay

* line driver
* in_n is the active-low phase. out follows in two stages and out_b three,
* so out_b lags by one small inverter.
.subckt basim_phases_driver in_n out out_b early vdd vss
xi1 in_n early vdd vss basim_phases_inv wn=1u wp=2u  ; feeds out_b, the delays and the strobe driver
xo in_n out vdd vss basim_phases_inv wn=4u wp=8u  ; edge near 0.1 ns into 340 fF
xob early out_b vdd vss basim_phases_inv wn=4u wp=8u  ; equal to xo
cw_out out vss 40f  ; wire 800 um * 0.05 fF/um to the switches
cw_out_b out_b vss 40f  ; wire 800 um * 0.05 fF/um to the switches
.ends basim_phases_driver

.subckt basim_phases ck rst_n p1 p1_b p1d p1d_b pd pd_b pdd pdd_b p2 p2_b strobe strobe_b vdd vss

* clock and reset buffers
xck1 ck ck_b vdd vss basim_phases_inv wn=1u wp=2u  ; small load on the bench clock
xck2 ck_b cki vdd vss basim_phases_inv wn=3u wp=6u  ; five flop clock inputs
xrs1 rst_n rst vdd vss basim_phases_inv wn=0.5u wp=1u
xrs2 rst rsti vdd vss basim_phases_inv wn=2u wp=4u  ; five flop reset inputs

* counter
xf0 q0b cki rsti q0 q0b vdd vss basim_phases_dff
xd1 q1 q0 q1b q0b d1 vdd vss basim_phases_aoi22
xf1 d1 cki rsti q1 q1b vdd vss basim_phases_dff
xc10 q1 q0 c10b vdd vss basim_phases_nand2
xc10i c10b c10 vdd vss basim_phases_inv
xd2 q2 c10 q2b c10b d2 vdd vss basim_phases_aoi22
xf2 d2 cki rsti q2 q2b vdd vss basim_phases_dff

* registered decode
* The phase requests come straight from flops, so a count change that
* moves several bits (3 to 4, 7 to 0) cannot glitch a phase. r1 is stored
* inverted so that reset gives count 0 with p1 requested.
xdr1 q2 q1 q0 q2b q1b dr1b vdd vss basim_phases_aoi32
xfr1 dr1b cki rsti r1b r1 vdd vss basim_phases_dff
xdrd q2 q1b q0 drd vdd vss basim_phases_nor3
xfrd drd cki rsti rd rdb vdd vss basim_phases_dff

* non-overlap gates
* Each phase rises only after the phase before it, delayed, has fallen.
* pd waits for p1d, and p2 waits for pdd and four more delay cells, so the
* DAC selects (gated by pdd in the logic) are off 1.1 ns or more before p2.
xg1 r1 p2dl_b p1_n vdd vss basim_phases_nand2
xgd rd p1ddl_b pd_n vdd vss basim_phases_nand2
xg2 q2 pddl_b p2_n vdd vss basim_phases_nand2

* drivers
xo1 p1_n p1 p1_b p1_e vdd vss basim_phases_driver
xod pd_n pd pd_b pd_e vdd vss basim_phases_driver
xo2 p2_n p2 p2_b p2_e vdd vss basim_phases_driver
xos p1_e strobe strobe_b strobe_e vdd vss basim_phases_driver

* delayed phases
xdl1a p1_e p1e_1 vdd vss basim_phases_delay
xdl1b p1e_1 p1d_n vdd vss basim_phases_inv
xo1d p1d_n p1d p1d_b p1d_e vdd vss basim_phases_driver
xdlda pd_e pde_1 vdd vss basim_phases_delay
xdldb pde_1 pdd_n vdd vss basim_phases_inv
xodd pdd_n pdd pdd_b pdd_e vdd vss basim_phases_driver

* gap delays
xgp1d1 p1d_e p1d_g1 vdd vss basim_phases_delay
xgp1d2 p1d_g1 p1d_g2 vdd vss basim_phases_delay
xgp1di p1d_g2 p1ddl_b vdd vss basim_phases_inv
xgpdd1 pdd_e pdd_g1 vdd vss basim_phases_delay
xgpdd2 pdd_g1 pdd_g2 vdd vss basim_phases_delay
xgpdd3 pdd_g2 pdd_g3 vdd vss basim_phases_delay
xgpdd4 pdd_g3 pdd_g4 vdd vss basim_phases_delay
xgpddi pdd_g4 pddl_b vdd vss basim_phases_inv
xgp21 p2_e p2_g1 vdd vss basim_phases_delay
xgp22 p2_g1 p2_g2 vdd vss basim_phases_delay
xgp23 p2_g2 p2_g3 vdd vss basim_phases_delay
xgp24 p2_g3 p2_g4 vdd vss basim_phases_delay
xgp2i p2_g4 p2dl_b vdd vss basim_phases_inv
.ends basim_phases
