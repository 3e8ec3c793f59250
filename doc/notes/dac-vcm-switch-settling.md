# C2 left unsettled at D = 0 at slow and cold

**Seen.** On the extracted core the skew testbench read an input-path gain error of
-0.198 % at slow (ss, 1.08 V, -40 C) and +0.010 % at slow and 85 C, with every other corner
within 0.05 %. In the clean-clone sign-off run the model testbench at slow read
0.108 % FS at the production code and 0.114 % FS at codes 0 and 7, because the transistor
stage's input gain there depended on the digit (2.0028 within D = -1 and +1, 1.9963
within D = 0).

**Cause.** C2 (C4) does not finish charging in pd when D = 0, and what is left depends on
the input. We found it with the core testbench run by hand at slow on the extracted core,
the digit forced, 14 conversions (a warm-up, five inputs at D = 0 and four at each of
D = +1 and -1), and x1, x3, gn, gp, o1, o3 and the amplifier's inner nodes saved.

The residues are linear within each digit to 30 uV, from -0.24 V to +0.46 V, so nothing
in the amplifier compresses or expands the large residues. The amplifier's differential
input reads 13.6 uV at a residue of 0.24 V in both D = 0 and D = +1, an open-loop gain
near 85 dB that does not fall with the swing. The output common mode does sit 12 to 25 mV
below vcm in p2 and moves with the residue, but it leaves no trace in the differential
residue. The fit gives a different input gain for each digit:

| digit | input gain | C1, end of pd | C1, end of p2 | C2, end of pd |
|---|---|---|---|---|
| D = -1 | 2.0024 | 1.9622 | 2.0031 | -0.0007 |
| D = 0 | 1.9962 | 1.9622 | 2.0003 | -0.0033 |
| D = +1 | 2.0017 | 1.9616 | 2.0024 | -0.0007 |

The last three columns are the differential voltages across C1 and C3, and across C2 and
C4, fitted against vin. C2 should hold -D VDAC/2 whatever the input, but at D = 0 it carries
a part of vin of -0.0033, which takes 0.17 % off the gain, and it is already there when
p2 starts. In pd x1 moves from inn to vcm, a step of vin/2, and C2 charges through the vcm
DAC switch on x1 and the gn reset in series. At D = 0 the error decays with a single time
constant of about 1.75 ns and 0.49 mV is left (vin = 0.12 V) when the reset opens, 10.2 ns
after the selects rise. The switches are mid-rail transmission gates, which are at their
weakest at slow, 1.08 V and -40 C. By DC sweep at 0.6 V there:

| switch | on resistance |
|---|---|
| vcm DAC switch, 6 um NMOS with 12 um PMOS | 1.43 kohm (NMOS alone 6.4 kohm, PMOS 1.84 kohm) |
| gn reset, 8 um NMOS with 16 um PMOS | 1.04 kohm |
| step-plate switch to vcm | 9.9 kohm |

The NMOS of the vcm switch has 0.48 V of gate drive and 0.6 V of source-to-body bias, so
the PMOS carries nearly all of it. At D = +1 and -1 the NMOS to vrefn and the PMOS to vrefp
have more than 0.7 V of drive, and C2 settles well. This also explains the earlier
findings: the point is good at 85 C, at 1.32 V and at 2.5 MS/s, and it grew worse when
the DAC switches and the fixed step units added load on x1.

Voltage-dependent charge on x1 and x3 is too small to matter. The C1' replica's
transcapacitance from outn to x1 (6.36 um, AC at 1 MHz) is 5.3 to 6.3 fF over every DAC
level and output, and a minimum MIM added on x1 moves the gain by only -0.003 % per fF.

**Fix.** The NMOS of the vcm DAC switch (xdzn1, xdzn3) is 18 um wide instead of 6 um, so
the switch is 1.0 kohm at slow. Before choosing it we tried each change on the extracted
netlist by hand, with the same 14 inputs at slow and -40 C:

| change | D = -1 | D = 0 | D = +1 |
|---|---|---|---|
| none | 2.0024 | 1.9962 | 2.0017 |
| vcm DAC switch NMOS 3 times wider | 2.0024 | 2.0007 | 2.0017 |
| vcm DAC switch NMOS 4 times wider | 2.0025 | 2.0011 | 2.0017 |
| vcm DAC switch PMOS twice as wide | 2.0024 | 2.0005 | 2.0017 |
| vcm DAC switch, both devices 3 times wider | 2.0023 | 2.0011 | 2.0017 |
| gn reset, both devices twice as wide | 2.0026 | 1.9993 | 2.0019 |
| step-plate switches to vcm 4 times wider | | 1.9971 | |

The PMOS would serve as well, but its well is on vcm, and with x1 at vrefp its junction
on x1 is forward biased by 0.25 V, which already limits the settle testbench at fast and
85 C (design notes, DAC levels left unsettled by the reset's kick). A wider reset would
load gn, which lowers the feedback factor, and it leaves more of the digit dependence.
The NMOS's junction on x1 is reverse biased at every level. The trials widened the devices
of the old extracted netlist. With the switch drawn, the same deck reads 2.0024, 1.9998 and
2.0018, because the longer lanes add 1.5 fF on x1.

In the layout the south row now begins 3 um further west, so that it still ends short of
the output short on the axis. LVS matches, DRC is clean, the couplings that the core's rows
hold are unchanged (0.375 fF from x1 to the outputs, 0.369 fF from x3, 0.005 fF between
the loads of o1 and o3), and x1 carries 67.4 fF of wiring instead of 66.0 fF (`signoff sim
signoff/basim_core.toml imbalance`).

**Results.** `signoff sim signoff/basim.toml BENCH --corner CORNER`, extracted core, the
other blocks from their schematics:

| bench, figure | corner | -40 C | 85 C |
|---|---|---|---|
| skew, input_gain_error_pct | slow | -0.019 % (was -0.198) | +0.012 % (was +0.010) |
| skew, input_gain_error_pct | tt | +0.049 % (was +0.049) | -0.007 % (was -0.007) |
| skew, input_gain_error_pct | fast | +0.010 % (was +0.011) | -0.047 % (was -0.048) |
| settle, error_pct_fs | slow | 0.030 % FS (was 0.030) | 0.043 % FS (was 0.039) |
| settle, error_pct_fs | tt | 0.012 % FS | 0.017 % FS |
| settle, error_pct_fs | fast | 0.013 % FS | 0.038 % FS |
| stab, pm_dm_deg / pm_cm_deg | slow | 75.3 / 83.3 | 70.0 / 81.8 |
| stab, pm_dm_deg / pm_cm_deg | fast | 73.9 / 91.3 | 64.0 / 90.2 |

The model and trim testbenches run at the corner's own supply and temperature:

| bench, figure | slow | tt | fast |
|---|---|---|---|
| model, agree_pct_fs at the production code | 0.038 % FS (code 5) | 0.007 % FS (code 6) | 0.007 % FS (code 7) |
| model, agree_code0_pct_fs | 0.035 % FS | 0.013 % FS | 0.011 % FS |
| model, agree_code7_pct_fs | 0.044 % FS | 0.007 % FS | 0.007 % FS |
| trim, residue_err_pct_fs | 0.040 % FS (code 5) | 0.021 % FS (code 6) | 0.138 % FS (code 7) |

The "was" figures are runs of the same benches on the previous core. At fast the trim
testbench still misses, as before (design notes, residue error at the fast corner).

In the whole stage the logic's NOR gate drives the three times larger gate of the switch
on sz. The ramp testbench still reads no bad point, and 1.38 ns at slow and 0.81 ns at
fast from pd falling to the selects falling (at least 0.3), and 1.19 ns and 1.07 ns from
the selects to p2 (at least 0.8).

The settling figure at slow and 85 C grew by 0.004 % FS. In both cores its error has the
sign of D (0.23 to 0.39 mV before, 0.26 to 0.43 mV now, per conversion), and in both the
voltage across C2 and C4 drifts by about 0.25 mV through the long p2 of the reference run
(design notes, DAC levels left unsettled by the reset's kick). We have not traced the
extra 0.04 mV.

Some digit dependence is left at slow. With the switch drawn, the hand-run deck reads
1.9998 within D = 0 against 2.0018 and 2.0024 within D = +1 and -1, and the model
testbench reads 0.044 % FS at code 7. It arises in p2, in the voltage across C1 (2.0013
within D = 0 against 2.0025 and 2.0030). It is not the C1' replica, whose transcapacitance moves too
little, and at tt and -40 C the three digits agree within 0.0005.

Part of it comes from the trim levels. At D = +1 and -1 the step plates sit on vtrn and
vtrp in pd, and x1's step kicks them through the units. The core testbench feeds each
level through 6.3 kohm with no capacitance, and what is left of the kick when the plates
let go returns to x1 in p2. In the same hand-run deck with the new core:

| trim-level source | D = -1 | D = 0 | D = +1 |
|---|---|---|---|
| 6.3 kohm, as in the core testbench | 2.0024 | 1.9998 | 2.0018 |
| 10 ohm | 2.0014 | 1.9997 | 2.0008 |
| 6.3 kohm with 1 pF on the level | 2.0048 | 1.9997 | 2.0042 |
| the sub-ADC's own ladder, with its 1 pF on t6 and t10 | 2.0017 | 1.9998 | 2.0011 |

So a decoupling capacitor on the trim taps alone makes it worse, because it recovers
through the ladder more slowly than pd lasts, and the testbench's source is a little
pessimistic against the real ladder. The rest of the digit dependence is still unexplained.
