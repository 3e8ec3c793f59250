# Amplifier kept the last residue through the output short

**Seen.** In the core testbench at typical, outp and outn stayed about 55 mV apart through p1
and pd although the output short was on, and the residue gain read +0.54 %.

**Cause.** Outside p2 the amplifier inputs are held at vcm and its loop is open. The first
stage is a high-impedance integrator there, so its Miller capacitors kept the previous
residue and the second stage drove it against the 814 ohm output short. C1' and C3' then
saw an output swing that did not start from zero, and over-compensated.

**Fix.** A transmission gate on p2_b joins stage1_p and stage1_n in `basim_ota`. With it the
outputs sit within 0.1 mV of each other at the end of pd and the gain error at typical
fell to +0.026 % (core testbench, schematic).
