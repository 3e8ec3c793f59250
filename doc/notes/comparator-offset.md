# Comparator offset close to the limit

**Seen.** The first cut gave an offset sigma of 9.3 mV (upper) and 8.0 mV (lower) over
sign-off's 30 seeds at typical, against the specification's 10 mV. With 30 seeds the sigma
itself is uncertain by about 13 %, so another seed set could fail.

**Cause.** With mismatch given to one device group at a time, the latch NMOS pair alone
gave about 7.8 mV, the four input devices 3.5 mV and the latch PMOS 1.2 mV. The tail
(8 um at minimum length) ran the input pairs in moderate inversion, so little differential
voltage had built up on xa and xb by the time the latch NMOS turned on.

**Tried.** Each line is the cmp bench at typical over the same 30 seeds (sigma upper / lower,
then the mean upper / lower):

| change | sigma (mV) | mean (mV) |
|---|---|---|
| first cut | 9.31 / 8.01 | +3.7 / -2.9 |
| latch NMOS 4 um / 0.8 um | 8.16 / 7.61 | |
| tail 2 um | 7.34 / 6.08 | |
| tail 1 um | 6.71 / 5.37 | |
| tail 1 um, latch NMOS 4 um / 0.8 um | 6.15 / 5.00 | -7.4 / +8.4 |
| tail 2 um, latch NMOS 4 um / 0.8 um | 6.57 / 5.57 | -4.2 / +5.2 |
| tail 3 um, latch NMOS 4 um / 0.8 um | 6.93 / 6.16 | -2.2 / +3.2 |
| tail 2.5 um, latch NMOS 4 um / 0.8 um (kept) | 6.74 / 5.90 | -3.1 / +4.1 |

Earlier trials on the first cut: a latch NMOS at 1 um length alone changed nothing, and the
xa/xb precharge removed broke the threshold bracket.

**Fix.** A 2.5 um tail and a latch NMOS pair of 4 um / 0.8 um. The lower tail current keeps
the input pairs closer to weak inversion, which raises their gain ahead of the latch. The
systematic part grows as the tail shrinks (both thresholds move toward zero), so the tail
stops where the mean stays inside the 5 mV systematic budget. A decision with 1 mV of
overdrive takes 1.07 ns at ss, 1.08 V and -40 C (0.71 ns before), far inside the 3 ns
budget (a once-off deck of the comparator pair alone, schematic).
