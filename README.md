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

RESULTS_TABLE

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
