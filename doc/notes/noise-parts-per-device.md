# Noise parts per device read only the first noise source

**Seen.** In the noise testbench the integrated noise per device, summed over every device,
came to 322 uVrms against a total of 355 uVrms.

**Cause.** In ngspice 45 the integrated vector named after an OSDI device holds only its
first noise source (channel noise for a MOS, body thermal noise for an rppd). Its flicker and
gate-induced noise have their own vectors, and the two flicker vectors of a MOS carry the
same name, so only the first, which is zero, can be named. Vector names with dots can be named
in a loop only after the run is written out and read back, as v(name).

**Fix.** The testbench writes the held-noise run to a raw file, reads it back, and sums every
thermal source of each amplifier and next-stage device by name. The 1/f noise stays in the
remainder with the stage's switches, and the total is always the simulator's own.
