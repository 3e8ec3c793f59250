# Whole-stage ramp ran past the 30 minute limit

**Seen.** The first ramp at typical (19 conversions) did not finish in 30 minutes, and the
first full sign-off took 168 core-minutes, most of it in the three whole-stage decks (ramp
58, startup 33 and power 10 core-minutes over their corners).

**Cause.** The whole stage had 702 PSP transistors, 292 of them in the phase generator,
and needs about 3,000 time points a conversion at reltol 1e-4.

**Fix.** Only the rows that need the whole stage run it: the ramp (one warm-up conversion,
step bound 200 ps), power and startup. The accuracy rows (gain, skew, trim, settle) run the
core testbench, which drives the sampler, core and amplifier with bench-made phases and
forced digits. The phase generator was then rebuilt on a four-flop Johnson counter whose
single-bit steps need no registered decode, with clock and reset buffers shared by the
flops and one long-channel delay cell for each gap. It has 178 transistors. The ramp at
typical took 364 s of one core before and 245 s after (18 conversions, 13.6 s each, one
ngspice run alone on an idle core), and its phase-order figures moved by under 0.04 ns.
