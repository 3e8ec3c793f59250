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

**Fix.** The first stage now runs at three times its current (tail 180 uA) with 1.37 pF Miller
capacitors, so GBW stays near where it was. At slow the outputs still rose by 30 % near 400
MHz. Above the zero of the Miller branch its resistor decouples the capacitor, and with the p2
stack switch at 3.4 kohm in the feedback path the outputs carry the amplifier's open-loop noise
there. Shorting the zero resistors in a trial removed the rise, so they are now 0.86 kohm, and
the larger capacitors keep the phase margin at 61.7 degrees or more. The noise testbench at
typical reads 150.7 uVrms at the input, of which the amplifier gives 95.6 uVrms, and the output
spectrum at slow stays within 4 % of its 160 MHz level up to 400 MHz (schematic). The stage
draws 1.30 mW in the power testbench at typical.
