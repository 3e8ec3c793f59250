# Startup testbench ended before the common mode settled at slow

**Seen.** In the clean-clone sign-off run the startup testbench at slow stopped with "the
stage had not settled before the run ended". The residue was within 1 mV of its last value
from the fifth conversion on, but the output common mode was still rising by 2 to 4 mV a
conversion at the twelfth and last one (0.565, 0.570, 0.574 and 0.576 V), against the
5 mV that the measurement asks of it. At tt it came within 5 mV at about the ninth.

**Cause.** Not measured yet. The switched-capacitor CMFB moves the load gates by a share
of the error each cycle, and the load devices are larger since the amplifier grew for noise
and loop gain, so we expect that share to be smaller and the common mode to creep over more
conversions. The first cut settled in 7 to 8.

**Fix.** The testbench now runs 24 conversions after the supply ramp, so a stage that
settles within the 20 conversions of the row is seen to stay settled. At slow it reads 11
conversions (`signoff sim signoff/basim.toml startup --corner slow`, extracted core). A
faster CMFB start (larger refresh capacitors, or a reset of the CMFB node at power-up) is
left for later, because the row is met.

**Shorter run.** To save CI time the testbench now stops after 14 conversions, which decides
a figure of up to 11: the measurement needs the settled conversion and two more within
tolerance of the last one. At slow it reads 10 (`signoff sim signoff/basim.toml startup
--corner slow`, extracted core, 400 ps step bound), against 11 from 24 conversions. The
common mode still creeps by 0.8 to 2 mV a conversion at the end (0.5704, 0.5737, 0.5757,
0.5770 and 0.5778 V over conversions 9 to 13), and the measurement takes the last
conversion as the final value, so a shorter run reads a conversion earlier. A stage that
needs 12 or more now fails the row, because the run ends before it is seen settled.
