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

Every figure below comes from the schematic (hand-written netlists with estimated junction
and wire loads); nothing is drawn or extracted yet. The run that made each one is named; "sim"
means `signoff sim signoff/basim.toml BENCH --corner tt`.

| row | limit | figure at typical | run |
|---|---|---|---|
| function_tt: bad points of the 17-point ramp | 0 | 0 (largest residue error 2.1 mV) | ramp sim |
| skew_insensitivity: gain shift with C2 + 5 fF | at most 0.05 % | 0.0019 % | skew sim |
| residue_error after trim | at most 0.1 % FS | 0.025 % FS (code 4) | trim sim |
| trim_choice | at most 1 step | 0 steps | trim sim |
| settling at -40 C and 85 C | at most 0.05 % FS | 0.020 and 0.033 % FS | settle sim |
| gain_error_mismatch, sigma of 30 samples | at most 0.05 % | 0.0084 % | gain sim |
| pm_differential at -40 C and 85 C | at least 55 deg | 92 and 84 deg | stab sim |
| pm_common_mode at -40 C and 85 C | at least 55 deg | 97 and 101 deg | stab sim |
| comparator_offset_hi, sigma of 30 samples | at most 10 mV | 9.3 mV | cmp sim |
| comparator_offset_lo, sigma of 30 samples | at most 10 mV | 8.0 mV | cmp sim |
| input_noise | at most 200 uVrms | 342 uVrms, not met | noise sim |
| power | at most 3.6 mW | 1.02 mW | power sim |
| startup | at most 20 conversions | 8 | startup sim |
| settling_20msps (stretch) | at most 0.05 % FS | 0.13 % FS, not met | settle sim |

The trim testbench also prints the DAC-gain step per code (0.110 %), the trim range (0.77 %)
and the DAC-level error not linear in D (0.0005 % FS). The corners, the model, the logic
testbench and flow, and the layout are not done yet; `signoff/pending` lists what is open.

## Getting started

A fresh machine needs ngspice (45 or later, with OSDI), Yosys with `read_slang`, the IHP SG13G2
kit under `PDK_ROOT`, Python 3 with pip, and `signoff`, the project's sign-off command. Only a
run whose last line reads SIGNOFF PASS is signed off; SIGNOFF OPEN means that every failure is on
the pending list in `signoff/pending`.

The main job simulates the typical ramp on transistors and plots input, code and residue to
`build/ramp_tt.png`:

    make ramp

The tests run the project's own Python tests, then `signoff run` on each configuration in
`signoff/`:

    make test

`.ci/run` installs what is missing and calls `make test`. While designing, one bench at one
corner is run with `signoff sim signoff/basim.toml BENCH --corner tt`.

## Files

| path | contents |
|---|---|
| `circuits/` | one subcircuit per block, and `basim_mdac.sp`, the top level (wiring only) |
| `logic/` | `basim_logic.sv` and the Yosys script that maps it onto kit cells |
| `benches/` | ngspice testbenches run by sign-off; whole-stage decks include `stage_fixture.sp` |
| `scripts/` | measurements of the whole-stage decks, the trim procedure and testbench, the logic netlister |
| `signoff/` | `basim.toml`, the locked limits, and `pending`, the rows not met yet |
| `doc/` | the design review table and the design notes |
| `tests/` | Python tests of the measurements, the trim procedure and the netlister |
