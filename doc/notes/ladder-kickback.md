# Comparator kickback moved the ladder taps

**Seen.** Wrong decisions in the first comparator runs.

**Cause.** The strobe edge kicked the high-impedance threshold taps of the ladder down by
about 180 mV.

**Fix.** A 1 pF MIM on each threshold tap (t6 and t10).
