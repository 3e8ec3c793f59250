# Slew-rate run of the model testbench

**Seen.** A charge step into gn and gp of the p2 network (the stability deck's circuit)
stopped at the first time point with "timestep too small", at node vdd and, with smaller
ties, at the core's reset node. The amplifier alone, open loop with a 0.2 V input step, did
not reach 0.25 V of differential output within 20 ns at slow.

**Cause.** The p2 network holds gp, gn, the stack and the CMFB node with 1e15 H ties and a
behavioural servo. They serve small-signal decks, but a transient from that operating point
does not start. At slow the amplifier needs about 11 ns after the step before its
outputs move by 50 mV.

**Fix.** The slew run uses the amplifier alone with 0.8 pF on each output. p2 rises at 2 ns,
so the CMFB holds its refreshed level, and the step comes 3 ns later with the outputs
balanced. The slope between 0.05 and 0.25 V is the slew rate, over an 80 ns run. It reads
0.032 V/ns at typical, 0.023 at slow and 0.054 at fast. In the closed loop the residue
settles faster than this slew rate suggests, because at p2 the stack couples part of each
step directly to the outputs. The model therefore overstates the slewing, which still
ends well inside p2 at 10 MS/s.
