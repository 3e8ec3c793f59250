# Upper comparator offset close to the limit

**Seen.** Over 35 mismatch seeds of our own at typical (comparator block testbench) the sigma
of the offset was 10.7 mV for the upper comparator and 8.6 mV for the lower, against the
specification's 10 mV. Sign-off's 30 seeds give 9.3 mV and 8.0 mV, so the row is met, with
little margin.

**Cause.** With mismatch given to one device group at a time, the latch NMOS pair alone
gives about 7.8 mV, the four input devices 3.5 mV and the latch PMOS 1.2 mV.

**Tried.**
1. Latch NMOS lengthened from 0.4 um to 1 um: no change in sigma.
2. Latch NMOS widened to 6 um: the mean moved by about 28 mV over 8 seeds.
3. The xa/xb precharge removed: the threshold bracket check failed.

**Open.** A small preamplifier ahead of the latch, or more input-pair gain ahead of the latch
NMOS, to win back margin.
