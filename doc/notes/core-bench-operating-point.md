# Core testbench operating point needs the transient fallback

**Seen.** Sign-off notes that the operating points of the gain, skew and settle decks
converged only through ngspice's transient fallback, after gmin and source stepping failed.

**Cause.** The track-state operating point holds nodes that only charge defines in the real
circuit: the boost capacitors of the input switches and the CMFB node of the amplifier.

**Fix so far.** Each core deck begins with a warm-up conversion that is not measured, so the
boost capacitors have been recharged in a hold phase before the first reading, and the
CMFB node starts from the servoed level. The whole-stage decks avoid the operating point
altogether and start from every node at zero. A cleaner start for the core decks (an
operating point taken in the hold state) is still open.
