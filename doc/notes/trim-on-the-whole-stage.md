# Production trim on the whole stage

**Design.** The trim testbench now reads the stage that a customer gets: basim_mdac with its
own phase generator, sub-ADC and logic, and the digit from its own comparators. The trim
pins are bench sources, so one run steps the code between conversions (in p1, where every
trim plate sits at vcm whatever its bit). Production trim at 27 C and 1.2 V takes two runs,
because the procedure is adaptive. The first reads the three probe inputs at codes 3 and 4.
The procedure's estimate then names the codes it wants next, and a second run reads those
it lacks. The chosen code is kept for the 9-point ramp at the corner's own supply and
temperature, and residue_error comes from that ramp.

| run | conversions (warm-up included) |
|---|---|
| production, codes 3 and 4 | 7 |
| production, the estimate and its neighbours not yet read | 4, 7 or 10 |
| ramp at the chosen code, corner conditions | 10 |

That is 21 whole-stage conversions a corner when the estimate is 3 or 4, 24 when it is 0,
2, 5 or 7, and 27 when it is 1 or 6. The best of all eight codes for trim_choice still comes from
the core testbench, in one run of 73 conversions that steps the code. At the chosen code
the core testbench also converts the corner's ramp with the stage's own digit replayed at
each point (two of the points lie 5 mV from a threshold), and the bench prints the
difference of the two. `core_stage_err_pct_fs` is the largest difference of residue error
after offset removal, held by the project row core_stage_agreement at 0.02 % FS.
`core_stage_gain_pct` is the difference of input-path gain in % of the gain, each fitted
with an intercept of its own for each digit.

**Seen.** `signoff sim signoff/basim.toml trim --corner C` at each corner, extracted core,
the testbench of commit dc462c1 (tt rerun at commit 9a7c704, the same testbench with a
one-line docstring):

| figure | tt | slow | fast |
|---|---|---|---|
| chosen code (whole stage) | 0 | 0 | 0 |
| best code (core testbench sweep) | 3 | 1 | 5 |
| residue_err_pct_fs (whole stage, chosen code) | 0.1031 | 0.2288 | 0.2420 |
| core_residue_err_pct_fs (core testbench, chosen code, stage digits) | 0.1908 | 0.0852 | 0.2709 |
| core_stage_err_pct_fs | 0.287 | 0.203 | 0.478 |
| input-path gain, whole stage | 1.9947 | 1.9903 | 1.9916 |
| input-path gain, core testbench | 2.0000 | 2.0011 | 1.9987 |
| core_stage_gain_pct | +0.267 | +0.542 | +0.356 |

Residue error and the core-stage difference are in % FS, the gain difference in % of the
gain. residue_error (0.1 % FS) and core_stage_agreement (0.02 % FS) are missed at every
corner, and trim_choice (one step) at tt and fast.

**Cause.** The whole stage's input-path gain is 0.27 to 0.49 % low, where the core
testbench's is within 0.13 % of 2. The trim reaches only the DAC path, so the procedure buys
back what it can by lowering the DAC gain and runs out of range at code 0 at every corner.
The core testbench's best code knows nothing of the input path's loss, so the two codes
are up to five steps apart. The design review of the signed-off stage found the same loss
(S1) and traced most of it to the strobe, which is driven from p1's early edge and kicks
the input pins while the boosted switches are still closing. We have not rerun that trace
here.

**Fix.** The strobe now follows p1d, pd has two slots, and the bottom-plate switches are
boosted (design notes, whole-stage input-path gain and signal-dependent sampling delay of
the x1 switch). The clean-clone sign-off run of commit cca37fe then read:

| figure | tt | slow | fast |
|---|---|---|---|
| chosen code (whole stage) / best code (core testbench) | 3 / 3 | 2 / 1 | 3 / 5 |
| residue_err_pct_fs | 0.030 | 0.068 | 0.151 |
| core_stage_err_pct_fs | 0.036 | 0.082 | 0.208 |
| input-path gain, whole stage / core testbench | 1.99988 / 1.99998 | 2.00139 / 2.00137 | 1.99713 / 1.99865 |

At fast the first judged conversion of a whole-stage run at the corner's own supply and
temperature was off by 1.2 to 1.8 mV more than those after it, because one conversion after
reset is not enough for the stage to settle (the ramp showed the same, design notes,
whole-stage input-path gain). In the corner ramp that is the -0.48 V point, which alone
added about 0.05 % FS to the residue error. The whole-stage runs of the trim testbench now
drop two conversions after reset, as the ramp does. With two, the ramp at fast reads
-0.079 % of input-path gain against -0.141 % with one (`signoff sim`, commit f4867b8). The
production readings at 27 C and 1.2 V did not move with the second warm-up (within 18 uV,
`signoff sim signoff/basim.toml trim --corner fast`, commit 63a0fcf), and the procedure
still asks for code 2 and picks code 3 where the core testbench's best is code 5.

What is left is the core testbench against the whole stage. Their DAC levels differ by
about 0.2 mV at tt and 1.3 mV at fast, in opposite directions for D = +1 and D = -1, while
their input-path gains agree within 0.08 %. The core testbench's selects rise 1.7 ns into
pd at every corner and the stage's 1.1 to 3.3 ns, with edges of their own, so the DAC
switches' charge need not match. We have not traced it yet, and core_stage_agreement stays
in `signoff/pending`.
