# Logic testbench flagged every select change

**Seen.** The first run of the logic testbench in Icarus reported two DAC selects at once with
all three selects at 0.

**Cause.** Icarus 13 returned wrong values for $countones and $isunknown on a concatenation of
the three selects in that check.

**Fix.** The testbench spells out the pairs of selects, and finds unknowns with a reduction XOR.
