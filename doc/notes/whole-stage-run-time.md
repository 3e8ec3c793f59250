# Whole-stage ramp ran past the 30 minute limit

**Seen.** The first ramp at typical (19 conversions) did not finish in 30 minutes.

**Cause.** The whole stage has 702 PSP transistors, 300 of them in the phase generator, and
needs about 3,000 time points a conversion at reltol 1e-4. A conversion costs about
100 s of one core.

**Fix.** Only the rows that need the whole stage run it: the ramp (one warm-up conversion
instead of two, step bound 200 ps), power and startup, each with a 100 minute limit.
The accuracy rows (gain, skew, trim, settle) run the core testbench, which drives the
sampler, core and amplifier with bench-made phases and forced digits and costs about
20 s a conversion. A smaller phase generator is still open.
