# DAC levels left unsettled by the reset's kick

**Seen.** On the extracted core the settle testbench read 0.0508 and 0.0523 % FS at tt
(-40 and 85 C) and 0.0766 % FS at slow and -40 C, against 0.022 to 0.043 % FS on the
schematic core. The error was an offset of sign D, about 0.5 mV on the residue at tt and
the same for every input of a code.

**Where it was not.** We saved x1, x3, gn, gp, o1, o3, vrefp, vrefn, vcm, vtrp, vtrn and
two of the step plates in both runs of the settle testbench (tt, 85 C, extracted core)
and compared them at the same point of each conversion. At the fall of pd every one of
them agreed between the nominal run and the slowed reference within 0.02 mV, and the
trim levels and step plates within 0.3 mV, so nothing in the DAC path was still moving
when pd ended. The 2 mV difference on x1 - x3 at the fall of pdd only reflects the longer time
after pd in the reference (pdd falls 0.5 ns after pd at 10 MS/s and 2 ns in the reference).
Replacing the 6.3 kohm trim-level sources with 10 ohm, or taking the wiring off the
step-plate controls, moved the error by under 0.01 mV. The runs parted between the fall
of pd and the rise of p2: by the rise of p2, x1 - x3 differed by 0.58 mV between them,
and the residue carried that difference of charge to the end of p2.

**Cause.** The reset of gn and gp opens as pd falls, and its NMOS and then its PMOS kick
gn and gp by about -16 mV and then +13 mV. C2 and C4 carry the kick onto x1 and x3 (about 10 mV),
which the DAC switches must pull back to their levels before the selects fall 0.8 ns
later. x1 and x3 each carry about 90 fF of wiring on the extracted core, and with it
the 4 um PMOS to vrefp settled with about 0.23 ns against 0.15 ns for the NMOS to
vrefn. At the select edge the PMOS side was still 0.9 mV off its level and the NMOS
side 0.01 mV (tt, 85 C). Because the NMOS and PMOS swap halves with D, that is a
differential error of sign D, frozen into x1 and x3 when they float. In the
reference the kick has 3.2 ns to die away.

At slow and -40 C a second part came from the step plates. Their 0.5 um and 1 um
switches (48 kohm at slow) took the free plates only three quarters of the way to
vtrn within pd, so the plates still differed from the reference by 8 mV when the
DAC switches let go of x1.

**Fix.** The DAC switches and the plate switches are wider, so that both halves settle
within the 0.8 ns and settle alike at every corner:

| device | before | after | on resistance, tt / ss -40 C / ss 85 C |
|---|---|---|---|
| xdp1, xdp3 | 4 um / 0.13 um | 8 um / 0.13 um | 0.52k / 0.62k / 0.62k at 0.85 V |
| xdn1, xdn3 | 3 um / 0.25 um | 4 um / 0.25 um | 0.41k / 0.63k / 0.78k at 0.35 V |
| xdp1_dummy, xdp3_dummy | 2 um | 5 um | 5/8 of the switch |
| xdn1_dummy, xdn3_dummy | 1.5 um | 2 um | half of the switch |
| step-plate switches | 0.5 um NMOS, 1 um PMOS | 2 um, 4 um | a quarter of the former 48 kohm at slow |

The on resistances come from a DC operating point with 1 mV across each switch. The
NMOS keeps its 0.25 um length, because at 0.13 um a 3 um NMOS of the same W/L measured
0.49k at tt and 1.27k at slow.

The NMOS is not made any wider because of a second effect that the settle testbench
weighs heavily. Its dummy is on through p2 (gate on sp_b) with its channel at x1, and
its gate current charges the floating x1. With x1 at 0.35 V and x3 at 0.85 V at ff and
85 C, a DC operating point of the core in its p2 state gave 0.70 nA into x1, 0.56 nA of
it from a 3 um dummy, and 0.35 nA out of x3, mostly through the junctions of xdzp3,
whose well is on vcm and so sits 0.25 V below x3. The reference's p2 is 143 ns longer,
so about 1 nA between the halves moves its residue by 0.4 mV. With a 6 um NMOS the
testbench read 0.043 % FS at fast and 85 C, almost all of it from this leakage. With
4 um it reads 0.035 %, and slow at 85 C is about as good as it gets before the NMOS
becomes the slower side there.

The wider switches inject more charge when they open. With half-size dummies the DAC
gain at slow fell by 0.14 % (1.2 trim steps) and the trim testbench's best code moved
from 5 to 7, the end of its range. PMOS dummies of 5/8 of the switch take the extra
charge back. At slow the trim testbench now picks code 4, which is also its best
(trim.steps_from_best 0, production error 0.224 % FS against 0.229 % FS at code 5
before, extracted core), and its DAC gain at every code is about 0.1 % above what it
was. The skew testbench at tt reads an input-path gain error of -0.926 % against
-0.93 % before, so the input path did not move.

The settle testbench now reads (settle.error_pct_fs, `signoff sim` of the settle bench,
extracted core, in % FS):

| corner | -40 C before | -40 C after | 85 C before | 85 C after |
|---|---|---|---|---|
| tt | 0.0508 | 0.0089 | 0.0523 | 0.0154 |
| slow | 0.0766 | 0.0197 | 0.0149 | 0.0358 |
| fast | | 0.0109 | | 0.0353 |

The 85 C figure at slow was low before only because the 3 um NMOS and the 4 um PMOS
happened to settle alike there. With only the PMOS widened, tt read 0.0027 and
0.0056 % FS but slow read 0.098 and 0.084 % FS, because the NMOS was then the
slower side. The rows at 20 MS/s, where the selects fall 0.4 ns after pd, are still
missed (0.03 to 0.29 % FS, against 0.09 to 0.29 % FS at tt and slow before).

The settle testbench writes dac_path_0 and dac_path_1 beside its judged records,
with the DAC-path nodes above, for this kind of comparison.

These runs predate the resized C1' and the 22 fixed step units. With both, the clean-clone
sign-off run reads 0.012 / 0.018 % FS at tt, 0.030 / 0.039 at slow and 0.013 / 0.037 at fast
(-40 / 85 C, extracted core).

These dummies later turned out to carry most of the DAC gain's drift with supply.
The dummies are now half of the PMOS switch and 3/8 of the NMOS switch, and the fixed step
group, whose plates now swing to the DAC references, makes up the DAC gain (design notes,
residue error at the fast corner).
