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
and wire loads); nothing is drawn or extracted yet. They come from the `signoff run
signoff/basim.toml` that `make test` makes on a clean clone (tt: typical, 1.2 V, 27 C; slow:
ss, 1.08 V, -40 C; fast: ff, 1.32 V, 85 C). It ends in SIGNOFF OPEN, and its spec check takes
about 33 minutes on 8 cores. Mismatch rows use 30 fixed seeds at typical, and their means
are given beside the sigma.

| row | limit | tt | slow | fast |
|---|---|---|---|---|
| function: bad points of the 17-point ramp | 0 | 0 | 0 | 0 |
| skew_insensitivity: gain shift with C2 + 5 fF | at most 0.05 % | 0.0005 % | 0.0083 % | 0.0010 % |
| residue_error after trim, at the corner's supply and temperature | at most 0.1 % FS | 0.023 % FS | 0.32 % FS, not met | 0.084 % FS |
| trim_choice | at most 1 step | 0 | 0 | 1 |
| settling at -40 C / 85 C | at most 0.05 % FS | 0.020 / 0.033 | 0.142 / 0.016, not met | 0.021 / 0.043 |
| gain_error_mismatch | sigma at most 0.05 % | sigma 0.0083 %, mean 0.028 % | | |
| pm_differential at -40 C / 85 C | at least 55 deg | 92 / 84 | 79 / 91 | 84 / 73 |
| pm_common_mode at -40 C / 85 C | at least 55 deg | 97 / 101 | 99 / 97 | 101 / 102 |
| comparator_offset_hi | sigma at most 10 mV | sigma 9.3 mV, mean +3.7 mV | | |
| comparator_offset_lo | sigma at most 10 mV | sigma 8.0 mV, mean -2.9 mV | | |
| input_noise | at most 200 uVrms | 342 uVrms, not met | | |
| power | at most 3.6 mW | 1.01 mW | | |
| startup | at most 20 conversions | 7 | 8 | 7 |
| settling_20msps (stretch) at -40 C / 85 C | at most 0.05 % FS | 0.136 / 0.117 | 0.75 / 0.37 | 0.085 / 0.087 |

The slow and fast residue figures are taken with the code that production trim picks at
27 C and 1.2 V on that process corner, so they include the drift of the gains with supply
and temperature. At typical the trim testbench also prints the DAC-gain step per code
(0.109 %), the trim range (0.77 %) and the DAC-level error not linear in D (0.0004 % FS).
The phase order holds at every corner: the DAC selects fall 0.58 ns or more after pd opens
the gp/gn reset, and p2 rises 1.26 ns or more after them. As a cross-check of the loop-gain
margins, the overshoot of the residue in the settle runs reads as 67 to 72 degrees for a
second-order loop. `signoff/pending` lists every row that is not met and every part that is
not built yet (the model, the logic testbench and flow, the layout).

![Ramp at typical](doc/ramp_tt.png)

The plot is made by `scripts/plot_ramp.py` from the typical ramp of that run, as `make ramp` does.

## Getting started

A fresh machine needs ngspice (45 or later, with OSDI), Yosys with `read_slang`, KLayout with its
Python module, Magic and Netgen, the IHP SG13G2 kit under `PDK_ROOT`, Python 3 with pip, and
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
| `logic/` | `basim_logic.sv` and the Yosys script that maps it onto kit cells |
| `benches/` | ngspice testbenches run by sign-off; whole-stage decks include `stage_fixture.sp` |
| `scripts/` | measurements of the decks, the trim procedure and testbench, the logic netlister, the core's coupling read-out, the layout picture, the sweep records and the run-time shares |
| `signoff/` | `basim.toml` (the stage), `basim_core.toml` (the drawn core), the locked limits, and `pending`, the rows not met yet |
| `sweeps/` | the crossing corners of `make crossings` |
| `doc/` | the design review table, the noise derivation, the sweep records and the design notes |
| `tests/` | Python tests of the measurements, the trim procedure, the netlister and the layout scripts; planted faults in `tests/faults/` |
