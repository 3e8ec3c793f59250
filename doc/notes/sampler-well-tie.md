# p1d switch wells tied to the input pins

**Seen.** In review of the first sampler netlist.

**Cause.** The PMOS of the p1d transmission gates had their wells on the input pins, so the
well junction would couple the moving input into x1 while x1 floats in p2. A DC
testbench cannot show this.

**Fix.** The wells go to vdd, and the PMOS is widened from 10 um to 16 um to keep the on
resistance at slow.
