# Both DAC selects could be on together

**Seen.** In review of the decoder equations.

**Cause.** sp and sn were decoded from their own comparator alone, so a fault or a late
decision that pulled both comparator outputs low would join vrefp to vrefn through x1.

**Fix.** The upper comparator has priority: sn also needs hi_n high.
