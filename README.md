# BASIM

BASIM is the first stage of a 10 MS/s pipelined ADC for the baseband of a low-IF receiver, built
on IHP SG13G2 at 1.2 V (1.08 to 1.32 V, -40 to 85 C). It is a fully differential 1.5-bit MDAC on
the series-capacitor, three-phase technique of "A High Speed 1.5-Bit Mismatch-Insensitive
Multiplying Digital-to-Analog Converter" (Ashraf and Yavari, Sections 3 and 4). Each half samples
the input on both plates of C1 (C3), loads the DAC level onto C2 (C4) in a separate phase, and
then stacks the two capacitors in series in the amplifier's feedback path, so their ratio drops
out of the gain. Full scale is 1.0 V peak-to-peak differential and VDAC is 0.5 V, so the residue
is 2 Vin - D VDAC with D = -1, 0 or +1.

```
            ck, rst_n ──> basim_phases ──> p1 p1d pd pdd p2 strobe
 inp, inn ──┬──> basim_sampler ──> o1 x1 o3 x3 ──> basim_core <── vrefp vcm vrefn, vtrp vtrn, trim[2:0]
            │                                        │   ^
            └──> basim_subadc ──> hi_n lo_n ──> basim_logic ──> sp sz sn, code[1:0]
                                                     │
                                   gp gn outp outn <─┴─> basim_ota <── ibias
                                                     └──> outp, outn to the next stage
```

Every block is a hand-written SPICE subcircuit of sg13_lv devices and the kit's MIM capacitors
and rppd resistors (`circuits/`). The decision logic is SystemVerilog (`logic/`), mapped by
Yosys onto the kit's standard cells and simulated as transistors in every whole-stage testbench.

The outputs drive the next stage's sampling network, 250 fF a side (`benches/next_stage.sp`),
plus 20 fF of wiring. The next stage must open its sampling switches before p2 falls, at least
0.5 ns before its 50 % point, where the residue and settling figures are read, because the
outputs begin to be shorted as p2 falls.

## Results

The capacitor core is drawn and extracted: every bench of `signoff/basim.toml` simulates the
extracted netlist of basim_core (Magic, capacitance only) with the other blocks as hand-written
schematics, which carry junction areas and estimated wire loads (`basim_core_wires` for the
wires between the core and the undrawn blocks). "extracted" below marks such runs,
"schematic" a run with no part of the core, "model" the real-number model against
extracted-core runs, and the logic rows run the RTL and the routed logic.

The figures come from the `signoff run` that `make test` made in `.ci/run` on a clean clone
of commit cca37fe with an empty HOME (tt: typical, 1.2 V, 27 C; slow: ss, 1.08 V, -40 C;
fast: ff, 1.32 V, 85 C). Sign-off reported the stage as SIGNOFF FAIL on four rows, each at fast: residue_error, trim_choice, input_gain_stage and core_stage_agreement (below), and `make test` stopped before the drawn core's configuration. Three changes came after that run: the whole-stage
ramp and the trim testbench's whole-stage runs drop two conversions after reset instead of
one (at fast the first judged point still carried 1.2 to 1.8 mV of the start), and the trim
testbench's sweep runs each code on its own. The ramp at fast was run again with two warm-ups (`signoff sim signoff/basim.toml ramp --corner fast` on commit f4867b8) and is given beside the first. Mismatch rows use 30 fixed seeds at
typical, with the mean beside the sigma.

Each row names the testbench that makes it. "Whole stage" is basim_mdac with its own phase
generator, sub-ADC and logic, the digit from its own comparators (ramp, trim's production
readings and corner ramp, track, startup, power). "Core testbench" drives the sampler, core
and amplifier with bench-made phases whose pd and p2 are no longer than the stage's shortest,
and forces the digit (skew, gain, settle, trim's best-of-eight sweep, the model's runs).
"p2 network" is the amplifier and stack frozen in p2 (stab, noise).

| row | limit | testbench | tt | slow | fast |
|---|---|---|---|---|---|
| function: bad points of the 17-point ramp | 0 | whole stage, extracted | 0 | 0 | 0 |
| residue_error after production trim | at most 0.1 % FS | whole stage, extracted | 0.030 % FS | 0.068 % FS | 0.151 % FS; 0.110 % FS with two warm-ups, not met, pending |
| trim_choice | at most 1 step | whole stage (code), core testbench (best) | 0 (code 3) | 1 (code 2, best 1) | 2 (code 3, best 5), not met; the same with two warm-ups, pending |
| skew_insensitivity: gain shift with C2 + 5 fF | at most 0.05 % | core testbench, extracted | 0.00007 % | 0.00098 % | 0.00007 % |
| settling at -40 C / 85 C | at most 0.05 % FS | core testbench, extracted | 0.005 / 0.020 | 0.008 / 0.006 | 0.012 / 0.036 |
| gain_error_mismatch | sigma at most 0.05 % | core testbench, extracted | sigma 0.0044 %, mean 0.0028 % | | |
| pm_differential at -40 C / 85 C | at least 55 deg | p2 network, extracted | 77 / 67 | 73 / 69 | 73 / 63 |
| pm_common_mode at -40 C / 85 C: the switched-capacitor CMFB loop; the first-stage common-mode loop misses 55 deg at slow and 85 C (pending) | at least 55 deg | p2 network, extracted | 86 / 87 | 82 / 81 | 91 / 90 |
| comparator_offset_hi | sigma at most 10 mV | comparator deck, schematic | sigma 6.7 mV, mean -3.1 mV | | |
| comparator_offset_lo | sigma at most 10 mV | comparator deck, schematic | sigma 5.9 mV, mean +4.1 mV | | |
| input_noise | at most 200 uVrms | p2 network and sampling networks, extracted | 154.8 uVrms | | |
| power | at most 3.6 mW | whole stage, extracted | 1.32 mW | | |
| startup | at most 20 conversions | whole stage, extracted | 9 | 10 | 10 |
| model_agreement | at most 0.05 % FS | model against the core testbench | 0.0097 % FS | | |
| logic_bench | 0 failed checks | RTL and kit cells | 0 | | |
| logic_routing | 0 violations | routed logic | 0 | | |
| logic_setup_slack / logic_hold_slack | at least 0 ns | routed logic | 0 (latch borrowing) / 0.153 ns | | |
| model_sndr (stretch) | at least 58 dB | model | 60.3 dB | 60.6 dB | 59.9 dB |
| settling_20msps (stretch) at -40 C / 85 C | at most 0.05 % FS | core testbench, extracted | 0.023 / 0.018 | 0.088 / 0.146, not met | 0.020 / 0.025 |

The project's own rows of the same run:

| row | limit | testbench | tt | slow | fast |
|---|---|---|---|---|---|
| input_gain_stage: the whole stage's input-path gain against 2, one intercept a digit | within 0.1 % | whole stage, extracted | -0.005 % | +0.071 % | -0.141 % with one warm-up, -0.079 % with two |
| track_residual: largest residual of a 4.6 MHz full-scale sine against a fitted sine | at most 0.05 % FS | whole stage, extracted | | 0.013 % FS (delay 0.42 ns, droop -0.03 %) | 0.043 % FS (delay 0.24 ns, droop 0.14 %) |
| core_stage_agreement: core testbench against the whole stage at the production code | at most 0.02 % FS | trim | 0.036 % FS | 0.082 % FS | 0.208 % FS, all pending |
| pd_width / p2_width: the stage's shortest pd and p2 | at least 22.9 / 47.2 ns | whole stage, extracted | 23.51 / 47.83 ns | 23.05 / 47.33 ns | 23.75 / 48.10 ns |
| input_gain: input-path gain against 2, at -40 C / 85 C | within 0.1 % | core testbench, extracted | +0.019 / -0.016 % | +0.056 / +0.016 % | -0.013 / -0.057 % |
| loop_gain_dm: differential loop gain at -40 C / 85 C, outputs at vcm; under 66 dB with the outputs at 0.35 and 0.85 V at slow and 85 C (pending) | at least 66 dB | p2 network, extracted | 74.3 / 70.9 dB | 72.7 / 69.2 dB | 75.1 / 69.3 dB |
| p2_start: output where p2 begins (skew), -40 C / 85 C | at most 5 mV | core testbench, extracted | 0.09 / 0.03 mV | 0.12 / 0.14 mV | 0.04 / 0.11 mV |
| p2_start_settle: the same in the settle testbench | at most 5 mV | core testbench, extracted | 0.11 / 0.10 mV | 1.74 / 0.19 mV | 0.09 / 0.20 mV |
| output_noise_1ghz: at outp-outn to 1 GHz | at most 340 uVrms | p2 network, extracted | 265 uVrms | | |
| model_agreement_code0 / code7 | at most 0.05 % FS | model against the core testbench | 0.007 / 0.009 | 0.020 / 0.019 | 0.012 / 0.011 |
| model_agreement_all_corners (production code) | at most 0.05 % FS | model against the core testbench | 0.010 (code 3) | 0.019 (code 1) | 0.012 (code 5) |
| phase_gaps | at least 0.8 ns | whole stage, extracted | 1.50 ns | 1.75 ns | 1.28 ns |
| reset_before_selects / selects_before_p2 | at least 0.3 / 0.8 ns | whole stage, extracted | 1.01 / 1.15 ns | 1.38 / 1.19 ns | 0.80 / 1.07 ns |
| p1d and pdd delays | 0.3 to 1 ns | whole stage, extracted | 0.56 / 0.56 ns | 0.75 / 0.76 ns | 0.45 / 0.46 ns |

The residue figures are taken with the code that production trim picks at 27 C and 1.2 V on
that process corner, so they include the drift of the gains with supply and temperature
(design notes, residue error at the fast corner). At fast the whole stage's first conversion after one warm-up still carried the start, so
every whole-stage run of the trim testbench now drops two (design notes, trim on the whole
stage). The production readings at 27 C and 1.2 V were the same with two, and the
procedure still picks code 3 where the core testbench's best is code 5: the stage's own DAC
levels are not the core testbench's (core_stage_agreement), and trim_choice at fast stands
in `signoff/pending`. The trim testbench also prints the DAC-gain step per code (0.117 % at tt), the
trim range (0.82 %) and the DAC-level error not linear in D (0.0014 % FS).

Four faults are planted, and each must fail its row: the small Miller capacitors
(pm_differential), the output loads 12 um wide (loop_gain_dm of the stability testbench,
which the slip takes to 64 dB at slow and 85 C; design notes, output-load fault on the
stability testbench), the upper comparator's priority lost (logic_bench) and, in the drawn
core, C1' taken to outp (LVS). The three faults of the stage each failed their row in that run; the layout fault was not run there, because the drawn core's configuration was not reached.

The trim testbench (`scripts/trim_bench.py`) runs production trim on the whole stage:
basim_mdac with its own phases, sub-ADC and logic, the digit taken from its own comparators.
The trim pins are bench sources, so one run steps the code between conversions. The
procedure reads the probe inputs at codes 3 and 4 in one run at 27 C and 1.2 V on the
corner's process, and the codes that it then asks for in a second run. The whole stage
converts the 9-point ramp at the chosen code at the corner's supply and temperature, and
residue_error comes from that ramp. The best of the eight codes for trim_choice comes from
the core testbench, one run a code over the ramp, and the core testbench also converts the
corner's ramp at the chosen code with the stage's own digits replayed. Their difference is
held by the project row core_stage_agreement (design notes, production trim on the whole
stage), which is not met and stands in `signoff/pending`.

The trim testbench writes the whole stage's production readings to `trim_readings.csv` in
its run folder, one conversion a line (`code,vin,digit,residue`, the 3 probe inputs of every
code that the procedure read). The procedure runs from such a file as it would on a tester.
`scripts/trim_cases.py` copies the files of runs that read every code into `tests/cases/`,
so it refuses the whole stage's files. The cases committed there are the recorded readings of
the clean-clone sign-off run of commit 16d6a64, an earlier core (trim testbench, extracted
core, 27 C and 1.2 V on each corner's process, core testbench). From them the procedure picks
code 6 at tt, 5 at slow and 7 at fast, each the best of the eight codes on the ramp.

The tracking testbench (`track`, at slow and fast) drives a coherent sine of 98 % of full
scale, 6 cycles in 13 conversions (4.6 MHz), through the whole stage. Each sample is rebuilt
as (res + D VDAC)/2 with the stage's own digit and a sine at the known frequency is fitted
with its offset and the DAC gain, which production trim sets and this run does not
(`scripts/track_measure.py`). It prints the fitted delay and droop, and the residual of a
plain sine fit beside the row's. With transmission gates on x1 and x3 the residual was
0.87 % FS at slow, because their resistance followed the signal; the bottom-plate switches
are now boosted (design notes, signal-dependent sampling delay of the x1 switch).

The noise testbench gives 154 uVrms at the input in parts: amplifier, stage switches, the
next stage's own switches and the sampled noise, derived in `doc/noise.rst`.

The drawn core (`signoff/basim_core.toml`) was not judged in the run above, because `make
test` stops at the first configuration that fails. In the clean-clone run of commit 5177ad5
(the same layout) it had no DRC error in the kit's deck and matched its schematic in LVS. Its
couplings that move the gain, read from the extracted netlist, were 0.354 fF between x1 and
the outputs besides C1' (0.348 fF for x3, limit 0.5 fF), under 0.001 fF between gn or gp and
the outputs (limit 0.25 fF) and 0.005 fF between the loads of o1 and o3 (limit 1 fF). Its own
skew row is counted on the schematic while the sampler and amplifier in that testbench are
not drawn, so it stands in `signoff/pending`. `signoff run --release` was not run on this
work.

The datasheet, `doc/datasheet.rst`, and its plots are still those of the run of 5177ad5:
`make datasheet` needs the drawn core's results, which the run above does not have. The
item stands in `signoff/pending` (datasheet_one_run).

![Ramp at typical](doc/ramp_tt.png)

The plot is made by `scripts/plot_ramp.py` from the typical ramp of the run of 5177ad5, as
`make ramp` does.

![basim_core as drawn](doc/basim_core_layout.png)

The layout picture is made by `scripts/layout_png.py` from the GDS, as `make layout_png` does.

Two sweeps ran outside CI, and their records are committed with every figure, misses
too: `doc/records/mismatch.md` (30 seeds of the gain and comparator testbenches at slow and
fast) and `doc/records/crossings.md` (skew, stab, cmp and phases at ss with 1.32 V, ff with
1.08 V, and both with the passives of the other extreme). Both records name the core they
ran on. At three crossings the input-path gain leaves its 0.1 % row, which is listed in
`signoff/pending`.

CI time must stay within 75 core-minutes as `.ci/run` prints them on the developers' machine,
with no ngspice run over 10 minutes of one core, because a later machine may have 2 cores,
run 3.3 times slower and give CI 120 minutes. It does not yet. The clean-clone run of
commit cca37fe took 63.4 minutes of wall time on 8 cores and printed 389.9 core-minutes,
without the drawn core's configuration, which it did not reach. On that run's machine a
whole-stage conversion cost 55 to 95 s of one core and a core-testbench conversion 13 to
29 s, so the whole-stage ramp at each corner ran for about 28 minutes. The miss stands in
`signoff/pending` (ci_cost) with what was tried (design notes, whole-stage conversion cost).
Every testbench that converts prints `conversions` and `s_per_conversion` (ngspice's own
analysis time, from `rusage time` after each transient), and the trim testbench writes the
CPU time of its side-by-side runs to `cpu_seconds`. Each bench's share, from
`scripts/run_shares.py` on that run's build folder (core-minutes summed over its runs, the
trim and model testbenches from their CPU time):

| configuration | group | bench | runs | core-minutes |
|---|---|---|---|---|
| basim | spec | trim | 3 | 120.5 |
| basim | spec | ramp | 3 | 84.7 |
| basim | spec | settle | 12 | 57.3 |
| basim | spec | startup | 3 | 49.8 |
| basim | spec | skew | 9 | 33.6 |
| basim | spec | model | 3 | 30.5 |
| basim | spec | track | 2 | 26.3 |
| basim | spec | gain | 30 | 22.7 |
| basim | spec | power | 1 | 13.3 |
| basim | spec | cmp | 30 | 6.0 |
| basim | spec | flow | 1 | 2.7 |
| basim | faults | small_miller_cap | 7 | 1.8 |
| basim | faults | output_load_width | 7 | 1.8 |
| basim | spec | stab | 6 | 1.1 |
| basim | spec | noise | 1 | 0.5 |
| basim | faults | logic_priority_lost | 2 | 0.1 |
| basim | spec | logic | 1 | 0.0 |
| all | | | 121 | 452.5 |

The shares add up to more than the printed total because run_shares counts each run's wall
time from its first to its last file, which on a loaded machine includes waiting.

## Decision logic

basim_logic holds the two comparator outputs (active low) in a latch that is transparent while
pd is high and closes as pd falls, when the gp/gn reset opens and C2's charge is frozen. The
DAC selects are decoded from the latch while pdd is high, and the same levels are registered as
code = D + 1 when p2 rises. A decision that lands after pd falls is left out of that
conversion, which keeps sz and code 1 (design notes, decision latched as pd falls). rst_n
clears the register to 1 and holds every select off. Two command benches of `signoff/basim.toml` judge it, each run
once with no process corner.

| bench | script | prints | row |
|---|---|---|---|
| logic | `scripts/logic_bench.py` | `failures = N` | logic_bench (at most 0) |
| flow | `scripts/logic_flow.py` | `drc_violations`, `setup_slack_ns`, `hold_slack_ns` | logic_routing, logic_setup_slack, logic_hold_slack |

The logic bench runs the testbench `logic/tb/basim_logic_tb.sv` and the reset test
`logic/tb/basim_logic_reset_tb.sv` in Icarus, each on the RTL and on the netlist that Yosys
maps onto kit cells (with the kit's cell models), and adds up their failed checks. The
testbench places basim_logic between the sub-ADC model and the stage model of
`model/basim_stage.sv`, with an ideal stage (`logic/tb/ideal_stage.txt`), and runs 340
back-to-back conversions at the phase generator's timing: every input level around both
thresholds, each comparator and both left undecided, decisions that arrive while pdd is
high, between the falls of pd and pdd, after pdd's fall and after p2 rises, pdd lagging pd
by 0.3 to 1 ns, swapped thresholds (both comparators low), and rst_n asserted in p1, pd, the
tail of pdd and p2. It checks the comparator outputs against the input, the selects against
the comparator levels held as pd falls (at most one, none outside pdd or in reset, sz after a
late decision), the code register (D + 1 of the held levels on p2, 1 in reset, held
otherwise) and the model's digit and residue, which must match the code too. Each failed check prints a line that says what failed. The reset test holds
rst_n low with every other input unknown and fails on any unknown output from then on.

The flow script runs the kit's stock OpenROAD flow (ORFS, platform ihp-sg13g2) from the
RTL with `logic/flow/config.mk` and the constraints in `logic/flow/basim_logic.sdc`, then
the kit's KLayout deck, and times the routed block in one OpenROAD session for each of the
slow and fast Liberty corners with the extracted parasitics and a 5 % derate. It prints the
worst slack of the two corners. The SDC makes pd the clock of the decision latch and takes
every phase edge from the slot counts at its head. OpenSTA gives the latch's data pins a slack
of exactly zero while the latch borrows, so the script also prints each corner's borrow
against its limit. drc_violations counts the router's violations and the
deck's markers except its global density and fill coverage rules, which a 100 um block
cannot meet and which hold for the filled chip (design notes, density rules on the routed
logic). Its work folder is the bench's run folder.

    signoff sim signoff/basim.toml logic --corner tt
    signoff sim signoff/basim.toml flow --corner tt

In the runs of this revision (`signoff sim`, tt) the flow gives no violation and a worst
setup slack of 0 ns at both corners, which is the decision latch borrowing 5.58 of 11.03 ns at
slow and 5.65 of 11.07 ns at fast. Outside the latch the tightest setup path is pdd to sp,
which the SDC gives 0.7 ns, with 0.12 ns of slack at slow. The worst hold slack is 0.153 ns
(fast, the code outputs). The flow took 2.1 core-minutes. The logic bench takes 0.02
core-minutes and reports 0 failures, and 24 with the planted logic fault
(`tests/faults/logic_priority_lost.patch`, applied to a copy).

## Model

`model/basim_stage.sv` is a real-number model of the stage for Icarus. The stage samples
the input as p1 falls, the sub-ADC model decides on the strobe with its two thresholds, the
decision logic (the RTL of basim_logic) raises one select in pd, the model takes the level
of the select that is on as pd falls, and in p2 the residue

    vres = offset + g (2 (1 + eps ct/4 - ct^2/2) + e_in_rest) vin
                  - g (1 + 2 alpha eps + eps ct - 2 ct^2 + e_dac_rest + trim_step trim) D vdac

slews from zero and then settles with a single pole. The capacitor terms are those of the
compensated series stack (Ashraf and Yavari, Section 4, their equation 8) with ct = Ct/C,
alpha = Cb/C and eps = C2/C1 - 1, and g = T/(1 + T) for a loop gain T. The rest terms carry
what the compensation and the switches' charge leave over. Whatever error the settling
leaves as p2 falls stays in vres.

The model testbench (`scripts/model_bench.py`, bench `model`) takes every parameter from
block runs that it makes at the same corner through sign-off's header and netlist:

| parameter | block run |
|---|---|
| ct, alpha, eps | AC run of the sampler, the core and its wires frozen in pd, every port on a source |
| T and the pole | the stability deck of the p2 network (DC loop gain, crossover) |
| slew rate | the amplifier alone, open loop in p2, with a 0.2 V input step (design notes, slew-rate run) |
| thresholds | the comparator deck without mismatch |
| offset, rest terms, trim step | the core testbench at the three trim probe inputs at codes 0 and 7, at the corner's supply and temperature |
| input-referred noise | the noise deck |

It then runs the production trim procedure on the transistors at 27 C and 1.2 V, the 9-point
ramp of the core testbench at the corner with the chosen code and with codes 0 and 7, and
the same ramps through the model with no noise. It prints the largest difference of residue
error (`agree_pct_fs`, and `agree_code0_pct_fs`, `agree_code7_pct_fs`), each after its own
offset removal, as the residue_error row takes it. The core testbench forces the digit at the
nominal thresholds, so the agreement ramps use those too. The model is still compared with
the core testbench, not with the whole stage, and its rest terms are still fitted from the
probe conversions of the runs at codes 0 and 7, whose ramps then judge it (design review S2
and P3); both stand in `signoff/pending` (model_from_block_runs). For `sndr_db` the model converts a
tone of 127 cycles in 4096 conversions at -0.5 dBFS with the comparators' own thresholds,
the production code and seeded samples of the input-referred noise, and an ideal 9-bit
backend over +-VDAC completes the converter. The spectrum goes to `model_spectrum.csv` in the
run folder. The planted fault `tests/faults/output_load_width.patch` (output loads 12 um
instead of 128 um in basim_ota) moved the agreement at code 0 to 1.87 % FS at tt, 30.7 % FS
at slow and 0.80 % FS at fast in an earlier run (`signoff sim` with the patch applied); sign-off
now aims it at the stability testbench's loop_gain_dm row, which is far cheaper to rerun.

## Getting started

A fresh machine needs ngspice (45 or later, with OSDI), Yosys with `read_slang`, KLayout with its
Python module, Magic and Netgen, Icarus Verilog (13), OpenROAD with its flow scripts (ORFS)
under `FLOW_HOME`, the IHP SG13G2 kit under `PDK_ROOT`, Python 3 with pip, and
`signoff`, the project's sign-off command. Only a run whose last line reads SIGNOFF PASS is signed
off; SIGNOFF OPEN means that every failure is on the pending list in `signoff/pending`.

The main job draws the capacitor core, maps the logic, simulates the typical ramp on
transistors and plots input, code and residue to `build/ramp_tt.png`. It builds everything
that it simulates, so it runs on a fresh clone, and `tests/test_make_targets.py` checks that
in a dry run (`make -n`) of it, `make crossings` and `make mismatch` in a fresh clone:

    make ramp

The capacitor core is drawn by a KLayout script into `build/layout/basim_core.gds`, and its
picture is made from that GDS:

    make layout layout_png

The tests run the project's own Python tests, then `signoff run` on each configuration in
`signoff/`:

    make test

The datasheet, `doc/datasheet.rst`, is filled from `doc/datasheet.rst.in` with the tables and
plots of one sign-off build folder (`build/signoff` unless given):

    make datasheet SIGNOFF_BUILD=build/signoff

`.ci/run` installs what is missing, calls `make test` and prints its wall and CPU time.
While designing, one bench at one corner is run with
`signoff sim signoff/basim.toml BENCH --corner tt`. Two sweeps run outside CI and write
committed records: `make crossings` (each block's shortest bench at the crossings of the
ranges) and `make mismatch` (the 30-seed gain and comparator benches at slow and fast).

## Files

| path | contents |
|---|---|
| `circuits/` | one subcircuit per block, `basim_core_wires.sp` (estimated loads of the wires between the drawn core and the other blocks) and `basim_mdac.sp`, the top level (wiring only) |
| `layout/` | `basim_core.py`, the KLayout script that draws the capacitor core from the kit's PCells |
| `logic/` | `basim_logic.sv`, the Yosys script that maps it onto kit cells, its testbench and reset test (`tb/`) and its OpenROAD configuration and constraints (`flow/`) |
| `benches/` | ngspice testbenches run by sign-off; whole-stage decks include `stage_fixture.sp` |
| `model/` | the real-number model of the stage and sub-ADC (`basim_stage.sv`) and its testbench |
| `scripts/` | measurements of the decks (`stage_measure.py`, and `track_measure.py` for the tracking testbench), the trim procedure and testbench, the model testbench, the logic netlister, the logic bench and flow, the core's coupling read-out, the layout picture, the sweep records, the run-time shares and the datasheet generator with its plots |
| `signoff/` | `basim.toml` (the stage), `basim_core.toml` (the drawn core), the locked limits, and `pending`, the rows not met yet |
| `sweeps/` | the crossing corners of `make crossings` |
| `doc/` | the datasheet with its template and plots, the design review table, the noise derivation, the sweep records and the design notes |
| `tests/` | Python tests of the measurements, the trim procedure, the netlister and the layout scripts; recorded trim readings and small input files in `tests/cases/`; planted faults in `tests/faults/` |
