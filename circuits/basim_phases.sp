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

.subckt basim_phases_nand3 a b c out vdd vss wn=1.5u wp=1u
xna out a m1 vss sg13_lv_nmos w=wn l=0.13u ng=1 ad={wn*0.34u} as={wn*0.34u} pd={2*(wn+0.34u)} ps={2*(wn+0.34u)}
xnb m1 b m2 vss sg13_lv_nmos w=wn l=0.13u ng=1 ad={wn*0.34u} as={wn*0.34u} pd={2*(wn+0.34u)} ps={2*(wn+0.34u)}
xnc m2 c vss vss sg13_lv_nmos w=wn l=0.13u ng=1 ad={wn*0.34u} as={wn*0.34u} pd={2*(wn+0.34u)} ps={2*(wn+0.34u)}
xpa out a vdd vdd sg13_lv_pmos w=wp l=0.13u ng=1 ad={wp*0.34u} as={wp*0.34u} pd={2*(wp+0.34u)} ps={2*(wp+0.34u)}
xpb out b vdd vdd sg13_lv_pmos w=wp l=0.13u ng=1 ad={wp*0.34u} as={wp*0.34u} pd={2*(wp+0.34u)} ps={2*(wp+0.34u)}
xpc out c vdd vdd sg13_lv_pmos w=wp l=0.13u ng=1 ad={wp*0.34u} as={wp*0.34u} pd={2*(wp+0.34u)} ps={2*(wp+0.34u)}
.ends basim_phases_nand3

.subckt basim_phases_nor2 a b out vdd vss wn=0.5u wp=2u
xna out a vss vss sg13_lv_nmos w=wn l=0.13u ng=1 ad={wn*0.34u} as={wn*0.34u} pd={2*(wn+0.34u)} ps={2*(wn+0.34u)}
xnb out b vss vss sg13_lv_nmos w=wn l=0.13u ng=1 ad={wn*0.34u} as={wn*0.34u} pd={2*(wn+0.34u)} ps={2*(wn+0.34u)}
xpa mid a vdd vdd sg13_lv_pmos w=wp l=0.13u ng=1 ad={wp*0.34u} as={wp*0.34u} pd={2*(wp+0.34u)} ps={2*(wp+0.34u)}
xpb out b mid vdd sg13_lv_pmos w=wp l=0.13u ng=1 ad={wp*0.34u} as={wp*0.34u} pd={2*(wp+0.34u)} ps={2*(wp+0.34u)}
.ends basim_phases_nor2

* flop
* Dynamic master-slave flop on the rising edge of ck, with the clock and reset
* buffers shared by the whole counter. rst_n low forces q low through the NAND
* in the master and the NOR in the slave, but the storage nodes are written only
* through the clock's transmission gates, so with ck stopped q returns at release to
* what the flops last held. Each latch holds its level on the gate of the next stage
* for half a clock period (6.25 ns), so the counter, and its reset, need a running
* clock. The keepers are left out because every time step of a whole-stage run
* evaluates their 32 devices.
.subckt basim_phases_dff d ckp ckn rst rst_n q qb vdd vss

* master, open while ck is low
xtm_n d ckn m vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ad={0.5u*0.34u} as={0.5u*0.34u} pd={2*(0.5u+0.34u)} ps={2*(0.5u+0.34u)}
xtm_p d ckp m vdd sg13_lv_pmos w=0.5u l=0.13u ng=1 ad={0.5u*0.34u} as={0.5u*0.34u} pd={2*(0.5u+0.34u)} ps={2*(0.5u+0.34u)}
xnm m rst_n mb vdd vss basim_phases_nand2 wn=1u wp=1u

* slave, open while ck is high
xts_n mb ckp s vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ad={0.5u*0.34u} as={0.5u*0.34u} pd={2*(0.5u+0.34u)} ps={2*(0.5u+0.34u)}
xts_p mb ckn s vdd sg13_lv_pmos w=0.5u l=0.13u ng=1 ad={0.5u*0.34u} as={0.5u*0.34u} pd={2*(0.5u+0.34u)} ps={2*(0.5u+0.34u)}
xns s rst q vdd vss basim_phases_nor2 wn=0.5u wp=2u  ; series PMOS doubled for an even edge
xis q qb vdd vss basim_phases_inv wn=0.5u wp=1u
.ends basim_phases_dff

* delay cell
* Two long-channel inverters, about 0.33 ns at typical and 0.4 ns at slow with
* l = 0.5 um. The delay grows near the square of l, because the current falls and
* the next gate grows with it.
.subckt basim_phases_delay in out vdd vss l=0.5u
xi1 in mid vdd vss basim_phases_inv wn=0.3u wp=0.6u l=l  ; long L sets the delay, not the load
xi2 mid out vdd vss basim_phases_inv wn=0.3u wp=0.6u l=l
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
xck1 ck ckn vdd vss basim_phases_inv wn=1u wp=2u  ; eight TG gates
xck2 ckn ckp vdd vss basim_phases_inv wn=1u wp=2u  ; eight TG gates
xrs1 rst_n rst vdd vss basim_phases_inv wn=1u wp=2u  ; four NOR inputs
xrs2 rst rsti_n vdd vss basim_phases_inv wn=1u wp=2u  ; four NAND inputs

* Johnson counter
* Four flops step through 0000, 1000, 1100, 1110, 1111, 0111, 0011 and 0001, and
* only one bit changes on each edge, so the decode below cannot glitch. p1 takes
* counts 0 and 1 (q1 and q3 low), pd counts 2 and 3 (q1 high, q3 low), p2 counts 4 to 7
* (q3 high). Reset gives count 0 with p1 requested.
xf0 q3b ckp ckn rst rsti_n q0 q0b vdd vss basim_phases_dff
xf1 q0 ckp ckn rst rsti_n q1 q1b vdd vss basim_phases_dff
xf2 q1 ckp ckn rst rsti_n q2 q2b vdd vss basim_phases_dff
xf3 q2 ckp ckn rst rsti_n q3 q3b vdd vss basim_phases_dff

* decode and non-overlap gates
* Each phase rises only after the phase before it, delayed, has fallen.
* pd waits for p1d, and p2 waits for pdd and a long delay, so the DAC selects
* (gated by pdd in the logic) are off before p2.
* pd has two slots, because the selects rise 2 to 3.3 ns into pd at slow and the
* DAC level then settles on C2 and C4 through the DAC switch and the gp/gn reset.
* With one slot x3 was left 1.6 mV off vrefn at slow. Sampling needs far less than
* the two slots that p1 keeps.
xg1 q1b q3b p2dl_b p1_n vdd vss basim_phases_nand3
xgd q1 q3b p1ddl_b pd_n vdd vss basim_phases_nand3
xg2 q3 pddl_b p2_n vdd vss basim_phases_nand2

* drivers
xo1 p1_n p1 p1_b p1_e vdd vss basim_phases_driver
xod pd_n pd pd_b pd_e vdd vss basim_phases_driver
xo2 p2_n p2 p2_b p2_e vdd vss basim_phases_driver
* The strobe follows p1d, not p1. The comparators kick the input pins by up to
* 14 mV, and fired as p1 fell they did so while C1 and C3 were still sampling.
xos p1d_e strobe strobe_b strobe_e vdd vss basim_phases_driver

* delayed phases
xdl1a p1_e p1e_1 vdd vss basim_phases_delay
xdl1b p1e_1 p1d_n vdd vss basim_phases_inv
xo1d p1d_n p1d p1d_b p1d_e vdd vss basim_phases_driver
xdlda pd_e pde_1 vdd vss basim_phases_delay
xdldb pde_1 pdd_n vdd vss basim_phases_inv
xodd pdd_n pdd pdd_b pdd_e vdd vss basim_phases_driver

* gap delays
xgp1d p1d_e p1d_g vdd vss basim_phases_delay l=0.8u  ; about 0.7 ns after p1d, so pd follows p1 by 1.1 ns or more
xgp1di p1d_g p1ddl_b vdd vss basim_phases_inv
xgpdd pdd_e pdd_g vdd vss basim_phases_delay l=1.3u  ; about 1.3 ns, the selects fall well before p2
xgpddi pdd_g pddl_b vdd vss basim_phases_inv
xgp2 p2_e p2_g vdd vss basim_phases_delay l=1.3u  ; as xgpdd
xgp2i p2_g p2dl_b vdd vss basim_phases_inv
.ends basim_phases
