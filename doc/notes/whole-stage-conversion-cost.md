# Where a whole-stage conversion spends its time

**Seen.** CI printed 109 core-minutes against its budget of 75, and most of it was spent in
whole-stage runs at 15 to 20 s of one core a conversion. On this machine, shared with six
other single-thread ngspice runs, the ramp at tt took 1074 s of CPU for its 18 conversions
(`signoff sim signoff/basim.toml ramp --corner tt`, extracted core, commit 5c6f034), about
60 s a conversion. Figures of seconds below compare runs made side by side on the same
loaded machine. Time points and iterations do not depend on the load.

**How we looked.** The deck that `signoff sim` wrote for the ramp at tt was cut to five
conversions after reset and run again with `rusage all` after the transient, once as it
stands and once with each block swapped for bench sources. Every ngspice MOS is a PSP
instance, and the matrix load (device evaluation) took 85 % of the analysis time in every
run, so the cost follows the iterations times the number of MOS.

| run (550 ns, tt) | MOS | accepted points | rejected | iterations | load time | analysis time |
|---|---|---|---|---|---|---|
| whole stage | 612 | 7872 | 2157 | 34486 | 241 s | 283 s |
| phase generator replaced by pulse sources | 434 | 5892 | 840 | 20958 | 120 s | 143 s |
| sub-ADC replaced by fixed comparator outputs | 570 | 7850 | 2123 | 34247 | 296 s | 347 s |
| KLU in place of the default solver | 612 | | | | | stopped at the first step |

KLU found the matrix singular at the start from all nodes at zero (uic) and the run
stopped with "timestep too small", so the whole-stage decks keep the default solver. The
sub-ADC's regeneration costs almost no time points of its own. The MOS split by block is:
core 206 (extracted), phase generator 178, logic cells 90, amplifier 46, sub-ADC 42, next
stage 26 and sampler 24.

**Where the time points fall.** In the 18-conversion ramp at tt there are 1460 accepted
points a conversion. Binned by their position in the conversion (from p1 falling), they
make up:

| part | points a conversion |
|---|---|
| the 200 ps step bound, 3 points in every 0.625 ns where nothing moves | 480 |
| the 16 clock edges, 25 to 33 points each | 420 |
| p1 falling, p1d, pd rising, strobe and decision (first 5 ns) | 230 |
| pd falling, pdd, selects, p2 rising and the next stage's clock | 220 |
| p2 falling, p1 rising and the next stage's clock | 235 |

The amplifier's settling in p2 needs fewer points than the step bound already gives. A
clock edge costs about 17 points even on a lone RC, where ngspice cuts its step at both
breakpoints of the pulse source and then doubles it back to the bound, so the clock's
16 edges are a floor that no block can remove. A smooth clock without breakpoints (a
tanh of a sine) cost as many points, and edges three times slower saved 5 %. On the lone
RC a 1 ns bound cut the points of 400 ns from 3085 to 1591.

The phase generator alone (with the logic cells, 52 clock periods, 200 ps bound) needs
8402 points and 34650 iterations. The same generator with dynamic counter flops (no
keepers) needs 8466 points and 34682 iterations, so the keepers cost devices but no time
points.

**Fix.**

| change | effect |
|---|---|
| counter flops without keepers (basim_phases_dff) | 32 fewer MOS in every whole-stage time step, 5 % of the evaluations; phase timing at tt, slow and fast moved by under 1 ps (`phases` testbench) |
| power, startup and the whole-stage trim runs bound their step at 400 ps | 13 % fewer time points (trim ramp at tt: 13370 against 15308 points) |
| startup runs 14 conversions instead of 24 | 17 instead of 27 conversion times with the supply ramp |

The ramp at tt after the flop change (same deck, 200 ps bound) gave the same figures within
0.2 ps (bad_points 0, min_gap_ns 1.4945, reset_lead_ns 1.0178) with 1478 points a
conversion against 1460, in 872 s of CPU against 1074 s, 48.2 s a conversion by ngspice's
own accounting. Part of that drop is the machine's load, which was lighter during the
second run, so we count the cut as the 5 % of evaluations.

**Step bound check.** The trim testbench's ramp at the chosen code at tt (whole stage, code
0, 27 C, 1.2 V, extracted core) was run at 200 ps and at 400 ps with nothing else changed.
No residue of the 9 points moved by more than 6.8 uV (0.0007 % FS), every digit stayed,
residue_err_pct_fs went from 0.10281 to 0.10308 % FS (a tenth of its limit is 0.01) and the
input-path gain from 1.994715 to 1.994697.

Power and startup were not run twice for the check. Against the clean-clone sign-off run
of 5177ad5 (200 ps, flops with keepers, 24 startup conversions), power at tt reads 1.3199
mW against 1.32 mW (a tenth of the limit is 0.36 mW), and startup reads 9, 10 and 10
conversions at tt, slow and fast against 10, 11 and 10 (a tenth is 2). The startup move
comes from the shorter run (design notes, startup common mode).

**Not reached.** The plan's target is 10 s a conversion. Scaled by the ramp's share in the
109-minute CI run (6.0 core-minutes a corner there against 17.9 minutes of CPU here before
the change), a whole-stage conversion still costs about 16 to 19 s in CI, because the
clock's 16 edges and the step bound set most of its time points and neither belongs to a
block. The ramp deck keeps its 200 ps bound. At 400 ps it would save about 240 of its 1460
points a conversion, and the same check would have to be run on its figures. The logic
cells (90 MOS, two of them kit flops) are the next largest block that every step
evaluates.

