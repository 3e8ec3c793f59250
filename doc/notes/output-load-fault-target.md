# The output-load fault on the stability testbench

**Seen.** The planted fault with the amplifier's output loads 12 um wide instead of 128 um
was aimed at model_agreement_code0, so CI ran the whole model testbench again at every
corner for it (9.6 core-minutes of 109).

**What the slip moves.** We ran the stability testbench at every corner and both
temperature ends on a clean copy of the project and on a copy with the fault applied
(`signoff sim signoff/basim.toml stab --corner C`, extracted core). Differential loop
gain at DC, outputs at vcm, in dB:

| corner | clean, -40 C | fault, -40 C | clean, 85 C | fault, 85 C |
|---|---|---|---|---|
| tt | 74.18 | 73.91 | 70.83 | 69.41 |
| slow | 72.59 | 69.27 | 69.17 | 64.03 |
| fast | 75.03 | 75.16 | 69.94 | 69.56 |

The phase margins stay above 55 degrees with the fault (64 to 77 degrees differential,
84 to 94 degrees common mode), so no row of that testbench caught it. With the outputs at
vcm the narrow loads still have some headroom, and the loss shows most at slow and hot,
where the loads need the most gate drive.

**Fix.** A project row, loop_gain_dm, holds stab.loop_dm_db at 66 dB or more at both
temperature ends of every corner. The plan asks for 74 dB of amplifier gain at every
corner, and the feedback factor of about 0.4 takes 8 dB of it in the loop. The clean stage
meets the row with 3.2 dB to spare (slow, 85 C), and the fault misses it by 2 dB at the
same point. The fault now reruns only the stability testbench (six small-signal runs).
The model takes its loop gain from the same deck, so its parameters still move with the
slip.

Note that the plan's own budget for finite gain (loop gain of 70 dB at every corner) is
not met at 85 C on the slow and fast corners (69.17 and 69.94 dB above), so the 66 dB row
is a floor for the fault and not that budget.
