* BASIM noise: input-referred noise from .noise of the stage frozen in p2, p1 and pd
.include p2_network.sp
vjoin_p outp_a outp 0
vjoin_n outn_a outn 0

* held by the next stage: half the difference of its two capacitor voltages
eheld_1 held_1 0 xnext1.plate_top xnext1.plate_bottom 0.5
eheld held held_1 xnext3.plate_top xnext3.plate_bottom -0.5

* Voltages whose noise the stage freezes, each referred to the input (doc/noise.rst):
* C1 and C3 as p1 falls, C2 and C4 as pd falls, x1 and x3 as pdd falls.
ec1_1 c1_1 0 o1 x1 0.5
ec1 c1 c1_1 o3 x3 -0.5
ec2_1 c2_1 0 gn x1 0.5
ec2 c2 c2_1 gp x3 -0.5
ex_1 x_1 0 x1 0 0.5
ex x x_1 x3 0 -0.5

* thermometer for kT, a resistor reports the run's temperature
rthermo thermo 0 1k noisy=0
vthermo thermo 0 0

* .noise wants an input source with an AC value; only the output noise is used
vnoise_ref noise_ref 0 dc 0 ac 1
rnoise_ref noise_ref 0 1k noisy=0

.options reltol=1e-4 vntol=1e-7
.control
set num_threads=1
op
let kt = 1.380649e-23 * (@rthermo[temp] + 273.15)
let vdd_now = v(vdd)
set kt = $&kt
set vdd_now = $&vdd_now

* p2: what the next stage holds, and the output to 1 GHz
* The lower end is a thousandth of the sample rate, because the reset of every
* conversion removes slower drift. The upper ends take every held frequency.
noise v(held) vnoise_ref dec 20 10k 100g 1

* density of the held noise, for the datasheet's plot
set wr_singlescale
set wr_vecnames
setplot previous
wrdata held_spectrum onoise_spectrum
setplot next

* Device parts of the held noise, from the run written out and read back, because
* only then can a loop name the vectors. Every thermal source of the amplifier and
* of the next stage is summed. The simulator names both 1/f sources of a device alike,
* so 1/f noise stays in the rest with the stage's own switches. The tests check these
* lists against the netlists.
set filetype=binary
write held_parts.raw all
load held_parts.raw
let to_out = v(onoise_total) / v(inoise_total)
let amp = 0
foreach device xmn_bias xmn_tail xmn_leg_pbias xmn_leg_pcasc xmn_ncasc xmn_in_p xmn_in_n xmn_casc_p xmn_sink_p xmn_casc_n xmn_sink_n xmn_sense_p xmn_sense_n xmn_cmctl xmn_out_p xmn_out_n xmn_eq xmn_eq_dummy_p xmn_eq_dummy_n xmn_top_p_on xmn_top_p_off xmn_bottom_p_on xmn_bottom_p_off xmn_top_n_on xmn_top_n_off xmn_bottom_n_on xmn_bottom_n_off
  let amp = amp + v(onoise_total_n.xota.{$device}.nsg13_lv_nmos_idid)^2 + v(onoise_total_n.xota.{$device}.nsg13_lv_nmos_igig)^2 + v(onoise_total_n.xota.{$device}.nsg13_lv_nmos_igd)^2 + v(onoise_total_n.xota.{$device}.nsg13_lv_nmos_igs)^2 + v(onoise_total_n.xota.{$device}.nsg13_lv_nmos_rgate)^2
end
foreach device xmp_pbias xmp_leg_ncasc xmp_pcasc xmp_fold_p xmp_casc_p xmp_fold_n xmp_casc_n xmp_cmsense xmp_cmmirror xmp_load_p xmp_load_n xmp_top_p_on xmp_top_p_off xmp_bottom_p_on xmp_bottom_p_off xmp_top_n_on xmp_top_n_off xmp_bottom_n_on xmp_bottom_n_off
  let amp = amp + v(onoise_total_n.xota.{$device}.nsg13_lv_pmos_idid)^2 + v(onoise_total_n.xota.{$device}.nsg13_lv_pmos_igig)^2 + v(onoise_total_n.xota.{$device}.nsg13_lv_pmos_igd)^2 + v(onoise_total_n.xota.{$device}.nsg13_lv_pmos_igs)^2 + v(onoise_total_n.xota.{$device}.nsg13_lv_pmos_rgate)^2
end
foreach device xr_pcasc xr_ncasc xr_zero_p xr_zero_n xr_cmfb
  let amp = amp + (to_out * v(onoise_total_n.xota.{$device}.nr1))^2
end
let next = 0
foreach device xnext1.xdummy xnext3.xdummy xnext1.xbottom.xmain xnext1.xbottom.xbottom xnext1.xbottom.xinput xnext1.xbottom.xstart xnext1.xbottom.xguard xnext1.xbottom.xoff xnext3.xbottom.xmain xnext3.xbottom.xbottom xnext3.xbottom.xinput xnext3.xbottom.xstart xnext3.xbottom.xguard xnext3.xbottom.xoff xnext1.xboost.xmain xnext1.xboost.xbottom xnext1.xboost.xinput xnext1.xboost.xstart xnext1.xboost.xguard xnext1.xboost.xoff xnext3.xboost.xmain xnext3.xboost.xbottom xnext3.xboost.xinput xnext3.xboost.xstart xnext3.xboost.xguard xnext3.xboost.xoff
  let next = next + v(onoise_total_n.{$device}.nsg13_lv_nmos_idid)^2 + v(onoise_total_n.{$device}.nsg13_lv_nmos_igig)^2 + v(onoise_total_n.{$device}.nsg13_lv_nmos_igd)^2 + v(onoise_total_n.{$device}.nsg13_lv_nmos_igs)^2 + v(onoise_total_n.{$device}.nsg13_lv_nmos_rgate)^2
end
foreach device xnext1.xbottom.xcharge xnext1.xbottom.xtop xnext1.xbottom.xhold xnext1.xbottom.xlift xnext3.xbottom.xcharge xnext3.xbottom.xtop xnext3.xbottom.xhold xnext3.xbottom.xlift xnext1.xboost.xcharge xnext1.xboost.xtop xnext1.xboost.xhold xnext1.xboost.xlift xnext3.xboost.xcharge xnext3.xboost.xtop xnext3.xboost.xhold xnext3.xboost.xlift
  let next = next + v(onoise_total_n.{$device}.nsg13_lv_pmos_idid)^2 + v(onoise_total_n.{$device}.nsg13_lv_pmos_igig)^2 + v(onoise_total_n.{$device}.nsg13_lv_pmos_igd)^2 + v(onoise_total_n.{$device}.nsg13_lv_pmos_igs)^2 + v(onoise_total_n.{$device}.nsg13_lv_pmos_rgate)^2
end
let parts = (amp gt 0) * (next gt 0)
set parts_found = $&parts
let amp_out = sqrt(amp)
let next_out = sqrt(next)
let switch_out = sqrt(v(onoise_total)^2 - amp - next)
let held_total = v(onoise_total)
set held_out = $&held_total
set amp_out = $&amp_out
set next_out = $&next_out
set switch_out = $&switch_out

noise v(outp, outn) vnoise_ref dec 20 10k 1g
set out_1ghz = $&onoise_total

* p1: C1 and C3 across both sampling switches
alter vp1 dc=$vdd_now
alter vp1_b dc=0
alter vp1d dc=$vdd_now
alter vp1d_b dc=0
alter vp2 dc=0
alter vp2_b dc=$vdd_now
op
noise v(c1) vnoise_ref dec 20 10k 100g
set c1_in = $&onoise_total

* end of pd: C2 and C4 between the gp/gn reset and the DAC switches
alter vp1 dc=0
alter vp1_b dc=$vdd_now
alter vp1d dc=0
alter vp1d_b dc=$vdd_now
alter vpd dc=$vdd_now
alter vpd_b dc=0
alter vpdd dc=$vdd_now
alter vpdd_b dc=0
alter vsz dc=$vdd_now
op
noise v(c2) vnoise_ref dec 20 10k 100g
set c2_in = $&onoise_total

* end of pdd: x1 and x3 on the DAC switches, gp, gn, o1 and o3 floating
* Whatever x1 sees besides C1 and C2 takes kT/Var(x1) of charge noise
* with it, which reaches the output over C1.
alter vpd dc=0
alter vpd_b dc=$vdd_now
op
noise v(x) vnoise_ref dec 20 10k 100g
let x_var = 2 * onoise_total^2
let x_in = sqrt($kt * ($kt / x_var) / (2 * 500e-15^2))
set x_in = $&x_in

* parts at the input, over the stage gain of 2
let amp_uv = 1e6 * $amp_out / 2
let switch_uv = 1e6 * $switch_out / 2
let next_uv = 1e6 * $next_out / 2
let c1_uv = 1e6 * $c1_in
let c2_uv = 1e6 * $c2_in
let x_uv = 1e6 * $x_in
let sampled_uv = sqrt(c1_uv^2 + c2_uv^2 + x_uv^2)
let in_uv = sqrt(($held_out * 1e6 / 2)^2 + sampled_uv^2)
let held_uv = 1e6 * $held_out
let out_1ghz_uv = 1e6 * $out_1ghz
* A device name that the simulator does not know leaves its part at zero, so the
* parts are printed only when both were found. The total does not use them.
if $parts_found
  echo "amp_uvrms = $&amp_uv"
  echo "switch_uvrms = $&switch_uv"
  echo "next_uvrms = $&next_uv"
else
  echo "device parts of the held noise not found"
end
echo "c1_uvrms = $&c1_uv"
echo "c2_uvrms = $&c2_uv"
echo "release_uvrms = $&x_uv"
echo "sampled_uvrms = $&sampled_uv"
echo "held_out_uvrms = $&held_uv"
echo "out_1ghz_uvrms = $&out_1ghz_uv"
echo "in_uvrms = $&in_uv"
.endc
.end
