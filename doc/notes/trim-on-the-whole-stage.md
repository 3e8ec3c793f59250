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

**Seen.** At tt (`signoff sim signoff/basim.toml trim --corner tt`, extracted core, the
testbench of commit dc462c1 with its whole-stage runs at a 200 ps step bound):

| figure | value |
|---|---|
| chosen code (whole stage) | 0 |
| best code (core testbench sweep) | 3 |
| residue_err_pct_fs (whole stage, code 0) | 0.1028 % FS |
| core_residue_err_pct_fs (core testbench, code 0, stage digits) | 0.1908 % FS |
| core_stage_err_pct_fs | 0.287 % FS |
| input-path gain, whole stage / core testbench | 1.9947 / 2.0000 |
| core_stage_gain_pct | +0.266 % |

So residue_error (0.1 % FS), trim_choice (one step) and core_stage_agreement (0.02 % FS)
are all missed at tt.

**Cause.** The whole stage's input-path gain is 0.27 % low, where the core testbench's is
exact. The trim reaches only the DAC path, so the procedure buys back what it can by
lowering the DAC gain, runs out of range at code 0 and leaves 0.103 % FS. The core
testbench's best code knows nothing of the input path's loss, so the two codes are three
steps apart. This is the loss of the stage's own timing that the review of the signed-off
stage found (S1), mainly the strobe driven from p1's early edge, which kicks the input
pins while the boosted switches are still closing.

**Fix.** Not in this change. The strobe and the sampler are being reworked apart from the
testbenches, and the rows stay missed until that lands.
