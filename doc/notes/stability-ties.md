# 10 Gohm ties pulled the CMFB node off its value

**Seen.** With the charge-held nodes of the p2 network tied through 10 Gohm, the CMFB node
sat about 2 V away from any sensible level and the operating point of the amplifier
was lost.

**Cause.** About 0.2 nA of junction leakage flows into that node at typical.

**Fix.** The stability and noise testbenches tie the stack nodes and gp/gn with inductors
(open above a few hertz, noiseless), and tie the CMFB node to a DC servo that holds the
output common mode at vcm, which is where the switched-capacitor loop settles.
