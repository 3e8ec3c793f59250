# Loop gain under 70 dB at 85 C

**Seen.** After the first stage was scaled up for noise, the stability testbench read a
differential loop gain of 67.4 dB at slow and 85 C and 67.6 dB at fast and 85 C, against the
70 dB that the finite-gain share of the input-path gain budget needs.

**Cause.** Three things at once. The wider input pair loaded gp and gn and lowered the
feedback factor. The output devices at L = 0.7 um had the largest output conductance in the
second stage. At fast and 85 C stage1 sits only 0.38 V above vss, and the NMOS cascode and
sink, each needing about 0.2 V, left saturation.

**Fix.** The input pair went to 24 um / 0.35 um, the output devices to 44 um / 1.1 um and the
loads to 128 um / 0.8 um, and the NMOS cascodes and sinks to twice the width for a lower
Vdsat. The stability testbench (schematic) now reads 70.4 dB at slow and 85 C, 71.3 dB at
fast and 85 C and 72.2 dB at typical and 85 C, with a phase margin of at least 61 degrees.
