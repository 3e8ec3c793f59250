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
