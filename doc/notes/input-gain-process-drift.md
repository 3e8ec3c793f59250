# Input-path gain followed the process corner

**Seen.** With the outputs equalised outside p2, the plain run of the skew testbench still
read an input-path gain error of +0.21 % at ss (1.08 V, -40 C), +0.23 % at ss (1.2 V, 27 C)
and -0.21 % at ff (1.32 V, 85 C), against +0.03 % at tt (schematic, with a trial equalizer
forty times wider in the amplifier so that no residue was left over).

**Cause.** Two parts, each found by changing one thing at a time in the same testbench.

The first is the MIM corner. C1' and C3' were MIM only, while Cx, the load on o1 that they
cancel, is junction, overlap and channel charge of the switches. The slow corner carries
MIM at +10 % and the fast one at -10 %, so C grows against Cx at slow and the compensation
overshoots. At tt with the slow MIM corner the error read +0.15 %, and +0.02 % with C1'
cut by 10 % (ss MOS with typical MIM read +0.11 %).

The second is the dummy on o1. Its gate sits on p1_b and its channel at the sampled level,
0.35 to 0.85 V, so at 1.08 V it is close to threshold over the input range and its
signal-dependent charge depends on the process. A second copy of it moved the gain by
-0.36 % at tt and only -0.29 % at ss. Copies of the main switch and of either half of the
stack TG moved it by the same amount at both corners, within 0.01 %.

We also tried a p+ junction in an n-well on outn as part of C1'. It tracks the junctions on
o1, but x1 can sit 0.375 V above outn, and 5 fF of it leaks 4.4 nA at 85 C, so it was
dropped.

**Fix.** The o1 and o3 dummies are gone. C1' (and C3') is now the gate overlap of an NMOS
with its gate on x1 and source and drain on outn (3.4 um, 2.9 fF), beside one minimum MIM
(2.13 fF). Within 0.375 V across it the channel stays off, and the overlap varies by -2 %
at ss and +2 to +5 % at ff. The share of MIM was chosen so that the two corner effects
cancel. With today's amplifier and the stronger output short, the plain run of
the skew testbench reads (skew.input_gain_error_pct, `signoff sim` at each process corner
with `--at vdd` and `--at temp`, schematic, in %):

| process | 1.08 V, -40 C | 1.08 V, 85 C | 1.32 V, -40 C | 1.32 V, 85 C |
|---|---|---|---|---|
| ss | -0.093 | -0.039 | +0.047 | -0.013 |
| tt | -0.004 | -0.045 | +0.018 | -0.022 |
| ff | -0.016 | -0.047 | +0.008 | -0.022 |

At tt, 1.2 V and 27 C it reads -0.009 %.

What is left follows temperature and supply, not process: -0.03 to -0.06 % from -40 to
85 C (the overlap falls by 2.3 %, the junctions on o1 grow, and the amplifier's gain falls
when hot), and +0.02 to +0.03 % from 1.08 to 1.32 V.

The point at ss, 1.08 V and -40 C is the odd one. There the output common mode falls by
about 8 mV through p2 and the differential residue drifts by 0.3 mV with it, with either
output short. The same testbench run by hand at 2.5 MS/s reads +0.018 % there. We took
this for the amplifier's p2 behaviour at slow and cold, but a later measurement showed
that C2 had not settled in pd at D = 0, through the weak vcm DAC switch (design notes,
C2 left unsettled at D = 0 at slow and cold).

The sizes above are those of the schematic core. On the extracted core C1' and C3' were
re-sized to a 6.36 um NMOS beside a 2.0 um by 1.33 um MIM, because the extra load on o1 is
wiring, which follows neither the MIM corner nor the devices (design notes, drawn capacitor
core).
