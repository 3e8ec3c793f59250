# Input noise at 342 uVrms, with a peak near 450 MHz at the outputs

**Seen.** The noise testbench read 342 uVrms at typical (amplifier and p2 switches 317 uVrms at
outp-outn to 10 GHz, 2kT/C 129 uVrms), and the output spectrum rose from 18 nV/rtHz at 160 MHz
to 25 nV/rtHz near 400 MHz. Once the next stage was modelled as this stage's own sampler at
half size, it held 355 uVrms across its capacitors, 166 uVrms at the input from the amplifier
alone.

**Cause.** The peak came from the old bench load, a minimum transmission gate of about 2 kohm
in front of each 250 fF. Above 100 MHz it left the outputs lightly loaded, so the output
stage's own noise (loads, Miller-zero resistors, output devices) rose past the loop crossover.
With the real sampler in front of the capacitors (about 0.9 kohm at typical) the spectrum at
typical is flat near 17 nV/rtHz to 40 MHz and falls from there, with no peak. The held noise
itself came mostly from the first stage: fold sources 26 %, input pair 15 %, sinks 11 %. For a
given GBW the first stage's integrated noise goes as kT/Cc, so only larger Miller capacitors
lower it.

**Fix.** The first stage now runs at three times its current (tail 180 uA), with 1.17 pF Miller
capacitors and 1.13 kohm zero resistors, so GBW and the zero stay near where they were. The
noise testbench at typical reads 157.5 uVrms at the input, of which the amplifier gives 104.6
uVrms (schematic), and the stage draws 1.31 mW in the power testbench at typical. At slow a
bump of about 15 % near 400 MHz is left at outp-outn. It sits above the pole of the p2 stack
switch in the feedback path (3.4 kohm at slow), where the outputs carry the amplifier's
open-loop noise, and the next stage does not hold it.
