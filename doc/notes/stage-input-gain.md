# Whole-stage input-path gain below the core testbench's

**Seen.** The whole-stage ramp (basim_mdac with its own phases, sub-ADC and logic, extracted
core) read an input-path gain error of -0.33 % at tt and -0.64 % at slow, while the core
testbench read +0.002 % at tt. At slow the error depended on the digit (-0.93 % within
D = -1, -0.45 % within D = 0, -0.36 % within D = +1).

**Cause.** Three parts, found by changing one thing at a time in the whole-stage ramp deck.

The first is the strobe. Its driver took p1's early edge, so the comparators fired as p1
fell, while the bottom plates of C1 and C3 were still on the input pins through the p1d
switches. The kickback pulled the differential input by up to 14 mV about 0.2 ns after the
strobe, and part of that was sampled. Fed from p1d's early edge instead, the strobe rises
0.16 ns (tt) to 0.27 ns (slow) after p1d has crossed half supply. The pins still dip by
the same amount, but C1 and C3 have let go.

The second is the DAC level at slow. The selects rise 2.1 to 3.3 ns into pd at slow
(1.4 to 2.1 ns at tt), because the comparators now decide later, and the DAC level then
charges C2 and C4 through the DAC switch and the gp/gn reset with a time constant near
1.5 ns. With pd in one slot (10.55 ns at slow) we read, as pd fell at vin = -0.17 V
(D = -1), x3 1.6 mV above vrefn and gp 1.9 mV below vcm. Both grow with the step on x1,
so the error follows the input and is largest within D = -1. With pd over two slots both
read under 0.01 mV at every point.

Trials at tt and slow (ss, 1.08 V, -40 C), input-path gain error in %:

| change | tt | slow | slow, within D = -1 / 0 / +1 |
|---|---|---|---|
| none | -0.329 | -0.642 | -0.935 / -0.447 / -0.364 |
| strobe from p1d's early edge | -0.074 | -0.374 | -0.663 / -0.293 / -0.112 |
| that, and pd over counts 2 and 3 | -0.074 | +0.068 | +0.082 / +0.127 / +0.035 |
| that, with the strobe 0.7 ns later (from p1d's gap delay) | -0.074 | +0.068 | +0.081 / +0.127 / +0.035 |

The first row is the 17-point ramp testbench (`signoff sim signoff/basim.toml ramp`). The
others are the same deck cut to nine points (-0.45, -0.3, -0.17, -0.08, 0, 0.08, 0.17, 0.3
and 0.45 V after the warm-up) with the DAC-path nodes saved, copied into a folder under
build/. A later strobe changes nothing, so the kickback no longer reaches C1 and C3 once
p1d has fallen, and we kept the earlier one, which costs less of the redundancy. These
trials ran before the testbench's next stage was mended (below), so every figure in the
table carries its kick, about -0.08 % at tt and -0.01 % at slow.

The third is the testbench's next stage. Its sampling switches let go 1.5 ns (tt) to
1.7 ns (slow) before p2 fell, and their charge kicked the outputs 1 ns before the residue
was read (0.5 ns before p2 falls). The kick follows the output, so it read as gain. Read
from the same 17-point run at tt 1.7 ns or more before p2 falls, ahead of the kick, the
residues give -0.007 % instead of -0.084 %. A real next stage holds the residue as its
own switches open and never sees their kick, so the bench was wrong, not the stage. In
the core testbench the next stage samples on p2 itself and lets go after the reading.

**Fix.** The strobe driver takes p1d's early edge, and pd takes counts 2 and 3, with p1
in counts 0 and 1 and p2 in counts 4 to 7 as before. This is a change of the decode gates
only (q1 in place of q2). p1 still has 23.2 ns at slow, far more than the sampling
network's 1.4 ns time constant needs, and the outputs are still shorted for the 48 ns
outside p2. The whole-stage testbench's next stage now lets go 0.3 to 0.5 ns after p2
falls, as in the core testbench. The core testbench's phases follow the new timing at tt
(scripts/stage_decks.py), except that pd and p2 start later, so that neither is longer
than the stage's shortest (pd 22.9 ns, p2 47.2 ns).

**Results.** Ramp testbench, 17 points, extracted core with the other blocks from their
schematics (`signoff sim signoff/basim.toml ramp --corner CORNER`):

| figure | tt | slow | fast |
|---|---|---|---|
| input_gain_error_pct | -0.005 % | +0.066 % | -0.097 % |
| within D = -1 / 0 / +1 | -0.007 / +0.017 / -0.006 % | +0.075 / +0.062 / +0.057 % | -0.118 / -0.061 / -0.078 % |
| pd_width_min_ns | 23.52 | 23.05 | 23.76 |
| p2_width_min_ns | 47.82 | 47.31 | 48.10 |
| min_gap_ns | 1.49 | 1.75 | 1.27 |
| reset_lead_ns | 1.02 | 1.39 | 0.81 |
| p2_after_select_ns | 1.15 | 1.19 | 1.07 |
| bad_points | 0 | 0 | 0 |

What is left at slow and fast is the core's own. On the nine-point deck the stage reads
+0.078 % at slow and -0.075 % at fast, and the core testbench with the same inputs and the
new phases reads +0.060 % and -0.063 % (both run by hand on the extracted core). At fast
the 17-point figure is lower because its first judged point (-0.5 V) is still 0.8 mV off
the level that the same input gives later in the run. The stage starts from every node at
zero, and one warm-up conversion is not quite enough there. A deck by hand at fast with
the inputs 0.1 (warm-up), -0.5, 0, -0.5 and -0.45 V read residue errors of +2.01, -0.40,
+1.13 and +1.01 mV, so the first judged conversion is off and a later one after the same
digit change is not. Without its first point the 17-point run reads -0.054 % at fast,
against -0.055 % on the core testbench with the same 17 inputs. A second warm-up
conversion in the ramp deck would remove it, but it also changes the conversion count that
the datasheet plots and the CI budget take, and it is not made yet.
Note that the longer pd also moves the core testbench at slow: with one slot its input gain
there read -0.019 % (design notes, C2 left unsettled at D = 0 at slow and cold), because
C2 had not quite settled at D = 0.

The core testbench rows that the new phases move, rerun one point each
(`signoff sim signoff/basim.toml BENCH --corner CORNER --at temp=T`, extracted core). The
one-slot figures are those recorded after the vcm DAC switch was widened (design notes,
C2 left unsettled at D = 0 at slow and cold).

| bench, figure | corner and temperature | now | with one slot for pd |
|---|---|---|---|
| skew, input_gain_error_pct | slow, -40 C | +0.049 % | -0.019 % |
| skew, input_gain_error_pct | slow, 85 C | +0.008 % | +0.012 % |
| skew, input_gain_error_pct | tt, 85 C | -0.013 % | -0.007 % |
| skew, input_gain_error_pct | fast, -40 C | +0.005 % | +0.010 % |
| settle, error_pct_fs | slow, 85 C | 0.006 % FS | 0.043 % FS |
| settle, error_pct_fs | fast, 85 C | 0.039 % FS | 0.038 % FS |

The settling error at slow and 85 C had the sign of D, and the longer pd removes it.

Phase edges of the whole stage in ns from the rise of p1, at half supply (the strobe from
the nine-point runs, the rest from the 17-point runs):

| edge | tt | slow | fast |
|---|---|---|---|
| p1 falls | 23.47 | 23.21 | 23.60 |
| p1d falls | 24.04 | 23.98 | 24.07 |
| strobe rises | 24.21 | 24.25 | 24.18 |
| pd rises | 24.98 | 25.20 | 24.87 |
| pdd rises | 25.51 | 25.93 | 25.31 |
| selects rise | 26.41 to 27.11 | 27.33 to 28.45 | 25.93 to 26.40 |
| pd falls | 48.50 | 48.25 | 48.62 |
| pdd falls | 49.06 | 49.02 | 49.08 |
| selects fall | 49.52 | 49.72 | 49.44 |
| p2 rises | 50.68 | 50.94 | 50.54 |
| p2 falls | 98.50 | 98.25 | 98.64 |
| p1 rises (next conversion) | 100.00 | 100.00 | 100.00 |
| p1d rises | 100.54 | 100.73 | 100.44 |
| strobe falls | 100.71 | 100.99 | 100.57 |
