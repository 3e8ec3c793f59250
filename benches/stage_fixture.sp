* Whole-stage testbench surroundings: the stage, its supply, references, bias, clock, reset and load.
* The including deck defines tck, trst, tshift, supply_start, supply_ramp, servo_end, servo_fade and
* trim0 to trim2, and drives inp_s and inn_s. tshift is the whole number of clock periods that
* reset adds before the first conversion.

* stage
xdut inp inn outp outn vrefp vcm vrefn ibias ck rst_n trim0 trim1 trim2 code0 code1 vdd 0 basim_mdac
vtrim0 trim0 0 {trim0*vdd}
vtrim1 trim1 0 {trim1*vdd}
vtrim2 trim2 0 {trim2*vdd}

* inputs through 50 ohm
rinp inp_s inp 50
rinn inn_s inn 50

* supply and bias
vvdd vdd 0 pwl(0 {supply_start*vdd} {supply_ramp} {vdd})
ibias vdd ibias 10u

* references, 10 ohm each with 20 pF at the pins, rising with the supply
vrefp_src vrefp_s 0 pwl(0 {supply_start*0.85} {supply_ramp} 0.85)
vcm_src vcm_s 0 pwl(0 {supply_start*0.6} {supply_ramp} 0.6)
vrefn_src vrefn_s 0 pwl(0 {supply_start*0.35} {supply_ramp} 0.35)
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
* The load lets go 0.3 to 0.5 ns after p2 falls, as it does in the core testbench. Released
* 1.5 ns before p2 fell, its switches kicked the outputs just before the residue was read,
* which read as -0.07 % of input-path gain at tt.
.include next_stage.sp
vload p2l 0 pulse(0 {vdd} {4.5*tck+3.5n+tshift} 100p 100p {4*tck-2.5n} {8*tck})
vloadb p2l_b 0 pulse({vdd} 0 {4.5*tck+3.5n+tshift} 100p 100p {4*tck-2.5n} {8*tck})
xnext1 outp outn p2l p2l_b vdd 0 next_sampler
xnext3 outn outp p2l p2l_b vdd 0 next_sampler
cwire_p outp 0 20f
cwire_n outn 0 20f

* The CMFB node holds only charge, so the stage would start with its output common mode
* far from vcm. Until servo_end a bench-only servo pulls that node to the level that gives
* an output common mode of vcm; its current then fades to zero over servo_fade.
bservo xdut.xota.cmfb cmfb_servo i='v(xdut.xota.cmfb, cmfb_servo) / 1k * max(0, min(1, (servo_end - time) / servo_fade))'
eservo cmfb_servo 0 vol='v(xdut.xota.cmsense) + 3*((v(outp)+v(outn))/2 - 0.6)'
