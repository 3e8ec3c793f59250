# Residue error at the fast corner after production trim

**Seen.** On the extracted core the trim testbench met the residue_error row at tt
(0.015 % FS) and slow (0.050 % FS) but read 0.136 % FS at fast (ff, 1.32 V, 85 C), where the
production code was 7. At ff, 27 C and 1.2 V the same code left 0.012 % FS, so the error was
drift of the stage's gains between the production point and the corner.

**Split.** The trim testbench at ff with one of the two moved at a time (`signoff sim
signoff/basim.toml trim --corner fast` with `--at vdd=1.2`, then with `--at temp=27`,
extracted core) read 0.060 % FS at 85 C and 1.2 V and 0.098 % FS at 27 C and 1.32 V.
The supply moved it more than the temperature. The input-path gain read -0.047 % at ff and
85 C (skew testbench), which is only 0.024 % FS of it, so most of the drift was in the DAC
gain.

**Cause.** We fitted the input gain and one level for each digit, as the trim testbench
does for its DAC-level figures, to the ramp of each run of the trim testbench at the fast
process: at the production point (27 C, 1.2 V), at 85 C and 1.2 V, and at 85 C and 1.32 V.
The DAC-gain error is half the difference between the levels of D = -1 and D = +1, in %
of VDAC. The schematic core was run from a copy of the configuration without the core's
layout key (`signoff sim COPY trim --corner fast`, with and without `--at vdd=1.2`). Its
DAC gain sits about 1.5 % high, because the fixed group and C1' are sized for the drawn
wiring, but we only read the drift. The two rows marked "deck" are single runs of the trim
testbench's deck with the core's netlist edited, outside sign-off. DAC-gain error in %:

| core | code | 27 C, 1.2 V | 85 C, 1.2 V | 85 C, 1.32 V | 1.2 to 1.32 V |
|---|---|---|---|---|---|
| schematic, PMOS dummies 5/8 of the switch | 0 | +1.546 | +1.606 | +1.798 | +0.192 |
| schematic, PMOS dummies half | 5 | +1.569 | +1.630 | +1.760 | +0.131 |
| the same without the fixed group (deck) | 5 | | +0.417 | +0.550 | +0.133 |
| the same with NMOS dummies of 1.5 um (deck) | 5 | | +1.062 | +1.091 | +0.030 |
| extracted, PMOS dummies half | 7 | -0.344 | -0.312 | -0.197 | +0.114 |

In every run the level of D = 0 stayed within 0.03 mV of the line through the other two,
so the drift is a DAC gain and nothing else. The half-size PMOS dummies take away a third
of the supply part, as we suspected, but most of it stays. The step plates carry none of
it. The rest comes from the NMOS switch. Its channel charge follows vdd - vrefn, and when
it opens x1 takes less than half of that charge, because vrefn is the stiffer side. A
half-size dummy therefore takes more off x1 than the switch leaves there, and the excess
grows with vdd. The PMOS switch's channel charge is set by vrefp against a grounded gate
and does not follow vdd. Only its overlap charge does, and a half-size dummy cancels that,
while a 5/8 dummy leaves some of it, in the same direction as the NMOS.

**Fix.** The PMOS dummies are half of their switch (4 um) and the NMOS dummies 3/8 of theirs
(1.5 um instead of 2 um). Both lower the DAC gain (the NMOS dummies alone by 0.47 %,
extracted core at fast), and the fixed step group makes it up. Its plates now swing to
vrefn and vrefp in pd instead of vtrn and vtrp, eight times as far, so four units of
1.25 um by 1.14 um (about 35 minimum units at the trim levels' swing) do the work of what
would otherwise be 75 fF. Its switches open after the DAC switches, so most of their own
charge comes back when the plates return to vcm in p2.

The swing matters because the fixed units are load on x1. We first made up the DAC gain
with 29 units of 1.4 um at the trim levels (75 fF, in a third strip of units), and the
trim rows held, but the settle testbench then read 0.080 and 0.064 % FS at slow (-40 and
85 C, against 0.030 and 0.039 before). At -40 C the DAC-path nodes recorded by that
testbench showed the fixed plates up to 3.7 mV short of vtrp or vtrn when pd ended,
because 75 fF had to come through the ladder's 6.3 kohm and the plate switch. Plate
switches twice as wide brought -40 C down to 0.057 % FS but left 85 C at 0.065 % FS, whose
cause we did not find before the group moved to the references.
The heavy load also made the input-path gain at slow and -40 C depend more on the digit
(the effect behind the pending model-agreement rows). In the trim testbench's corner run
at slow the ramp rose about 0.27 % slower than 2 within D = 0 and 0.22 % faster within
D = +-1 with 75 fF of fixed units, and under 0.08 % either way with the present group.

With the present core the trim testbench reads (`signoff sim signoff/basim.toml trim
--corner CORNER`, extracted core):

| corner | chosen and best code | residue_err_pct_fs | production_err_pct_fs |
|---|---|---|---|
| tt | 3 | 0.014 | 0.014 |
| slow | 2 | 0.053 | 0.032 |
| fast | 5 | 0.062 | 0.016 |

At fast the DAC gain now rises by 0.057 % between the production point and the corner
(0.141 % with the half-size NMOS dummies) and the input-path gain falls by 0.026 %, to
-0.067 %, which is most of what is left. At slow the DAC gain moves by under 0.01 %.

**Attempts.** Each is the trim testbench at tt, slow and fast with the production code
(residue_err_pct_fs, % FS), best codes in brackets where they were read:

| attempt | tt | slow | fast |
|---|---|---|---|
| outputs equalised outside p2, C1'/C3' of NMOS overlap and MIM, schematic core | 0.018 | 0.022 | 0.075 |
| the same on the extracted core with C1'/C3' re-sized, wider DAC and plate switches (best code 7, the end of the range, at every corner) | 0.212 | 0.202 | 0.175 |
| 22 fixed step units instead of 12, extracted core | 0.015 | 0.050 | 0.136 |
| PMOS dummies half, 32 minimum fixed units in three strips, extracted core (3, 2, 5) | 0.017 | 0.063 | 0.125 |
| NMOS dummies 3/8 as well, fast only, to size the units (7, the end of the range) | | | 0.050 |
| NMOS dummies 3/8, 32 fixed units of 1.2 minimum units (3, 2, 5) | 0.033 | 0.100 | 0.028 |
| NMOS dummies 7/16, 29 fixed units of 1.2 minimum units, 75 fF (4, 2, 5); settling missed at slow | 0.029 | 0.066 | 0.063 |
| NMOS dummies 7/16, fixed plates on the references, four units of 1.25 um (2, 0, 3); best code at the end of the range at slow | 0.030 | 0.026 | 0.090 |
| NMOS dummies 3/8, fixed plates on the references, four units of 1.25 um (3, 2, 5) | 0.014 | 0.053 | 0.062 |

The fourth row is the step this note first proposed. It removed only the PMOS overlap
part of the drift. The last row was the core before the vcm DAC switch grew to 18 um
(design notes, the vcm DAC switch). With both changes the clean-clone sign-off run of
5177ad5 reads 0.0097 % FS at tt (code 3), 0.062 % FS at slow (code 2, one step from the
best code 1) and 0.063 % FS at fast (code 5).
