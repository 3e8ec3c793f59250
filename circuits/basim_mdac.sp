* basim_mdac: first pipeline stage, top level (wiring only)
.subckt basim_mdac inp inn outp outn vrefp vcm vrefn ibias ck rst_n trim0 trim1 trim2 code0 code1 vdd vss

* phases
xphases ck rst_n p1 p1_b p1d p1d_b pd pd_b pdd pdd_b p2 p2_b strobe strobe_b vdd vss basim_phases

* input switches
xsampler inp inn o1 x1 o3 x3 p1 p1_b p1d p1d_b vdd vss basim_sampler

* sub-ADC and decision logic
xsubadc inp inn vrefp vrefn strobe hi_n lo_n vtrp vtrn vdd vss basim_subadc
xlogic hi_n lo_n pd pdd p2 rst_n sp sz sn code0 code1 vdd vss basim_logic

* capacitor core and amplifier
xcore o1 x1 o3 x3 gp gn outp outn vrefp vcm vrefn vtrp vtrn sp sz sn trim0 trim1 trim2
+ p1 p1_b pd pd_b pdd pdd_b p2 p2_b vdd vss basim_core
xota gp gn outp outn vcm ibias p2 p2_b vdd vss basim_ota
xcore_wires o1 x1 o3 x3 gp gn outp outn vss basim_core_wires
.ends basim_mdac
