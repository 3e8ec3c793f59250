# Halving reltol on the testbenches

Each testbench below was run at tt twice, with reltol 1e-4 (as committed) and with 5e-5,
everything else equal: the deck that `signoff sim` wrote was run again by hand with only
the reltol changed, and measured by the same script (schematic). A figure passes when it
moves by less than a tenth of its row's limit.

| testbench | figure | reltol 1e-4 | reltol 5e-5 | move | tenth of the limit |
|---|---|---|---|---|---|
| gain | error_pct | 0.0277 % | 0.0263 % | -0.0014 % | 0.005 % |
| skew | input_gain_error_pct | -0.01286 % | -0.00997 % | +0.0029 % | 0.01 % |
| skew | gain_shift_pct | 0.00269 % | 0.00045 % | -0.0022 % | 0.005 % |
| skew | o1_gain_slope_pct_per_ff | -0.0473 | -0.0489 | -0.0016 | no row |
| skew | p2_start_mv | 0.1001 mV | 0.1008 mV | +0.0007 mV | 0.5 mV |
| settle, -40 C | error_pct_fs | 0.01970 % FS | 0.01928 % FS | -0.0004 % FS | 0.005 % FS |
| settle, 85 C | error_pct_fs | 0.03130 % FS | 0.03124 % FS | -0.0001 % FS | 0.005 % FS |
| settle, -40 C / 85 C | step_overshoot_pct | 1.1635 / 2.9590 | 1.1634 / 2.9624 | under 0.004 | no row |
| ramp | bad_points | 0 | 0 | 0 | |
| ramp | min_gap_ns | 1.5212 | 1.5183 | -0.003 ns | 0.08 ns |
| ramp | reset_lead_ns | 0.7258 | 0.7249 | -0.001 ns | 0.03 ns |
| ramp | p2_after_select_ns | 1.4531 | 1.4506 | -0.003 ns | 0.08 ns |

The gain row dates from the first core circuit; every other row comes from today's
circuit. On the ramp the residues of the 17 measured conversions moved by 26 uV at most
(0.0026 % FS), against the 1 % FS that makes a bad point. The other phase-timing figures
moved by under 1 ps. The ramp took 6 min 3 s of one core at 1e-4 and 7 min 20 s at 5e-5.
Every figure passes.
