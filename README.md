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

## Results

The capacitor core is drawn and extracted: every bench of `signoff/basim.toml` simulates the
extracted netlist of basim_core (Magic, capacitance only) with the other blocks as hand-written
schematics, which carry junction areas and estimated wire loads (`basim_core_wires` for the
wires between the core and the undrawn blocks). Rows marked "extracted" below are such runs,
"schematic" rows involve no part of the core. The figures come from the `signoff run` that
`make test` makes on a clean clone (tt: typical, 1.2 V, 27 C; slow: ss, 1.08 V, -40 C; fast:
ff, 1.32 V, 85 C). Sign-off reports both configurations as open, because the rows below that
are not met and the parts not built stand in `signoff/pending`. Mismatch rows use 30 fixed
seeds at typical, and their means are given beside the sigma.

The DAC dummies and the fixed step group of the core have changed since that run (design
notes, residue error at the fast corner). The rows of the trim, skew and settle testbenches
below were taken again on the changed core, one `signoff sim` of each testbench at each
corner (extracted core), and are marked "rerun". The whole-stage ramp was rerun at tt
only, with 0 bad points. The other rows, among them the model testbench's, come from the
clean-clone run and were not rerun.

| row | limit | netlist | tt | slow | fast |
|---|---|---|---|---|---|
| function: bad points of the 17-point ramp | 0 | extracted | 0 | 0 | 0 |
| skew_insensitivity: gain shift with C2 + 5 fF (rerun) | at most 0.05 % | extracted | 0.00003 % | 0.0016 % | 0.0017 % |
| residue_error after production trim (rerun) | at most 0.1 % FS | extracted | 0.014 % FS | 0.053 % FS | 0.062 % FS |
| trim_choice (rerun) | at most 1 step | extracted | 0 (code 3) | 0 (code 2) | 0 (code 5) |
| settling at -40 C / 85 C (rerun) | at most 0.05 % FS | extracted | 0.006 / 0.016 | 0.012 / 0.027 | 0.009 / 0.032 |
| gain_error_mismatch | sigma at most 0.05 % | extracted | sigma 0.0053 %, mean 0.019 % | | |
| pm_differential at -40 C / 85 C | at least 55 deg | extracted | 77 / 67 | 75 / 70 | 74 / 64 |
| pm_common_mode at -40 C / 85 C | at least 55 deg | extracted | 86 / 88 | 83 / 82 | 91 / 90 |
| comparator_offset_hi | sigma at most 10 mV | schematic | sigma 6.7 mV, mean -3.1 mV | | |
| comparator_offset_lo | sigma at most 10 mV | schematic | sigma 5.9 mV, mean +4.1 mV | | |
| input_noise | at most 200 uVrms | extracted | 156 uVrms | | |
| power | at most 3.6 mW | extracted | 1.32 mW | | |
| startup | at most 20 conversions | extracted | 10 | 11 | 10 |
| settling_20msps (stretch) at -40 C / 85 C (rerun) | at most 0.05 % FS | extracted | 0.014 / 0.068 | 0.258 / 0.238 | 0.034 / 0.015 |

The project's own rows of the same run:

| row | limit | tt | slow | fast |
|---|---|---|---|---|
| input_gain: input-path gain against 2, at -40 C / 85 C (rerun) | within 0.1 % | +0.043 / -0.012 % | -0.095 / +0.007 % | +0.005 / -0.051 % |
| p2_start: output where p2 begins (skew), -40 C / 85 C (rerun) | at most 5 mV | 0.09 / 0.05 mV | 0.34 / 0.14 mV | 0.04 / 0.19 mV |
| p2_start_settle: the same in the settle testbench (rerun) | at most 5 mV | 0.12 / 0.12 mV | 1.98 / 0.18 mV | 0.16 / 0.29 mV |
| output_noise_1ghz: at outp-outn to 1 GHz | at most 340 uVrms | 269 uVrms | | |
| phase_gaps | at least 0.8 ns | 1.49 ns | 1.75 ns | 1.27 ns |
| reset_before_selects / selects_before_p2 | at least 0.3 / 0.8 ns | 0.90 / 1.15 ns | 1.26 / 1.19 ns | 0.73 / 1.10 ns |
| p1d and pdd delays | 0.3 to 1 ns | 0.67 / 0.57 ns | 0.90 / 0.76 ns | 0.55 / 0.46 ns |

The residue figures are taken with the code that production trim picks at 27 C and 1.2 V on
that process corner, so they include the drift of the gains with supply and temperature. At
fast that code leaves 0.016 % FS at 27 C and 1.2 V and 0.062 % FS at 85 C and 1.32 V (design
notes, residue error at the fast corner). The trim testbench also prints the DAC-gain step per
code (0.117 % at tt), the trim range (0.83 %) and the DAC-level error not linear in D
(0.0002 % FS).

The trim testbench writes the production readings of every code to `trim_readings.csv` in its
run folder, one conversion a line (`code,vin,digit,residue`, the 9 ramp inputs and then the 3
probe inputs). The procedure runs from such a file as it would on a tester, and
`scripts/trim_cases.py` copies a run's files into `tests/cases/`. From the recorded readings of
the clean-clone sign-off run of commit 16d6a64 (trim testbench, extracted core, 27 C and 1.2 V
on each corner's process) it picks code 6 at tt, 5 at slow and 7 at fast, each the best of the
eight codes on the ramp.

The noise testbench gives 156 uVrms at the input in parts: amplifier, stage
switches, the next stage's own switches and the sampled noise, derived in `doc/noise.rst`.

The drawn core (`signoff/basim_core.toml`) has no DRC error in the kit's deck and matches its
schematic in LVS (`signoff run signoff/basim_core.toml --only drc,lvs` on the changed core).
Its couplings that move the gain, read from the extracted netlist (`signoff sim
signoff/basim_core.toml imbalance`), are 0.354 fF between x1 and the outputs besides C1'
(0.348 fF for x3, limit 0.5 fF), under 0.001 fF between gn or gp and the outputs (limit
0.25 fF) and 0.005 fF between the loads of o1 and o3 (limit 1 fF). The planted layout fault,
C1' drawn onto outp, is caught by LVS. Its own skew row read 0.00003 % at tt, 0.0039 % at
slow and 0.0010 % at fast on the extracted core in the clean-clone run, but sign-off counts it
on the schematic only while the sampler and amplifier in that testbench are not drawn, so it
stands in `signoff/pending`.

![Ramp at typical](doc/ramp_tt.png)

The plot is made by `scripts/plot_ramp.py` from the typical ramp of that run, as `make ramp` does.

![basim_core as drawn](doc/basim_core_layout.png)

The layout picture is made by `scripts/layout_png.py` from the GDS, as `make layout_png` does.

Two sweeps ran once outside CI, and their records are committed with every figure, misses
too: `doc/records/mismatch.md` (30 seeds of the gain and comparator testbenches at slow and
fast, all rows met; comparator sigma 8.2 and 7.6 mV at fast) and `doc/records/crossings.md`
(skew, stab, cmp and phases at ss with 1.32 V, ff with 1.08 V, and both with the passives of
the other extreme). At three crossings the input-path gain leaves its 0.1 % row, which is
listed in `signoff/pending`.

CI time is held to 150 core-minutes, with no run over 30 minutes, because a later machine may
have 2 cores. The clean-clone run of `.ci/run` that made these figures took 14.2 minutes of wall time on 8 cores and 86.7 core-minutes, as it printed. Each bench's share, from `scripts/run_shares.py` on that run's build folder
(core-minutes summed over its ngspice runs; the trim testbench runs two simulations at a time,
so its share is a lower bound):

| configuration | group | bench | runs | core-minutes |
|---|---|---|---|---|
| basim | spec | ramp | 3 | 20.4 |
| basim | spec | startup | 3 | 20.3 |
| basim | spec | trim | 3 | 12.5 |
| basim | spec | settle | 12 | 11.4 |
| basim | spec | skew | 9 | 8.0 |
| basim | spec | gain | 30 | 6.3 |
| basim | spec | power | 1 | 3.0 |
| basim_core | spec | skew | 3 | 2.1 |
| basim | spec | cmp | 30 | 2.0 |
| basim | faults | small_miller_cap | 7 | 0.5 |
| basim | spec | stab | 6 | 0.4 |
| basim | spec | noise | 1 | 0.1 |
| basim_core | faults | c1_comp_on_outp | 1 | 0.0 |
| basim_core | spec | imbalance | 3 | 0.0 |
| all | | | 112 | 87.0 |

## Decision logic

basim_logic decodes the two comparator outputs (active low) into the DAC selects while pdd is
high, and registers the decision as code = D + 1 when p2 rises. rst_n clears the register to 1
and holds every select off. Two command benches of `signoff/basim.toml` judge it, each run
once with no process corner.

| bench | script | prints | row |
|---|---|---|---|
| logic | `scripts/logic_bench.py` | `failures = N` | logic_bench (at most 0) |
| flow | `scripts/logic_flow.py` | `drc_violations`, `setup_slack_ns`, `hold_slack_ns` | logic_routing, logic_setup_slack, logic_hold_slack |

The logic bench runs the testbench `logic/tb/basim_logic_tb.sv` and the reset test
`logic/tb/basim_logic_reset_tb.sv` in Icarus, each on the RTL and on the netlist that Yosys
maps onto kit cells (with the kit's cell models), and adds up their failed checks. The
testbench places basim_logic between the sub-ADC model and the stage model of
`model/basim_stage.sv`, with an ideal stage (`logic/tb/ideal_stage.txt`), and runs 304
back-to-back conversions at the phase generator's timing: every input level around both
thresholds, each comparator and both left undecided, decisions that arrive while pdd is
high, pdd lagging pd by 0.3 to 1 ns, swapped thresholds (both comparators low), and rst_n
asserted in p1, pd, the tail of pdd and p2. It checks the comparator outputs against the
input, the selects against the comparator outputs (at most one, none outside pdd or in
reset), the code register (D + 1 on p2, 1 in reset, held otherwise) and the model's digit
and residue. Each failed check prints a line that says what failed. The reset test holds
rst_n low with every other input unknown and fails on any unknown output from then on.

The flow script runs the kit's stock OpenROAD flow (ORFS, platform ihp-sg13g2) from the
RTL with `logic/flow/config.mk` and the constraints in `logic/flow/basim_logic.sdc`, then
the kit's KLayout deck, and times the routed block in one OpenROAD session for each of the
slow and fast Liberty corners with the extracted parasitics and a 5 % derate. It prints the
worst slack of the two corners. drc_violations counts the router's violations and the
deck's markers except its global density and fill coverage rules, which a 100 um block
cannot meet and which hold for the filled chip (design notes, density rules on the routed
logic). Its work folder is the bench's run folder.

    signoff sim signoff/basim.toml logic --corner tt
    signoff sim signoff/basim.toml flow --corner tt

In the runs of this revision (`signoff sim`, tt) the flow gives no violation, a worst setup
slack of 0.132 ns (slow, the path from pdd to sp, which the SDC gives 0.7 ns) and a worst
hold slack of 0.161 ns (fast, the code outputs), in 0.6 core-minutes. The logic bench takes
0.02 core-minutes and reports 0 failures, and 12 with the planted logic fault
(`tests/faults/logic_priority_lost.patch`, applied to a copy).

## Model

`model/basim_stage.sv` is a real-number model of the stage for Icarus. The stage samples
the input as p1 falls, the sub-ADC model decides on the strobe with its two thresholds, the
decision logic (the RTL of basim_logic) raises one select in pd, and in p2 the residue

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
nominal thresholds, so the agreement ramps use those too. For `sndr_db` the model converts a
tone of 127 cycles in 4096 conversions at -0.5 dBFS with the comparators' own thresholds,
the production code and seeded samples of the input-referred noise, and an ideal 9-bit
backend over +-VDAC completes the converter. The spectrum goes to `model_spectrum.csv` in the
run folder. The planted fault `tests/faults/output_load_width.patch` (output loads 12 um
instead of 128 um in basim_ota) moves the agreement at code 0 to 1.87 % FS at tt, 30.7 % FS
at slow and 0.80 % FS at fast.

## Getting started

A fresh machine needs ngspice (45 or later, with OSDI), Yosys with `read_slang`, KLayout with its
Python module, Magic and Netgen, Icarus Verilog (13), OpenROAD with its flow scripts (ORFS)
under `FLOW_HOME`, the IHP SG13G2 kit under `PDK_ROOT`, Python 3 with pip, and
`signoff`, the project's sign-off command. Only a run whose last line reads SIGNOFF PASS is signed
off; SIGNOFF OPEN means that every failure is on the pending list in `signoff/pending`.

The main job simulates the typical ramp on transistors and plots input, code and residue to
`build/ramp_tt.png`:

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
| `scripts/` | measurements of the decks, the trim procedure and testbench, the model testbench, the logic netlister, the logic bench and flow, the core's coupling read-out, the layout picture, the sweep records, the run-time shares and the datasheet generator with its plots |
| `signoff/` | `basim.toml` (the stage), `basim_core.toml` (the drawn core), the locked limits, and `pending`, the rows not met yet |
| `sweeps/` | the crossing corners of `make crossings` |
| `doc/` | the datasheet with its template and plots, the design review table, the noise derivation, the sweep records and the design notes |
| `tests/` | Python tests of the measurements, the trim procedure, the netlister and the layout scripts; recorded trim readings and small input files in `tests/cases/`; planted faults in `tests/faults/` |
