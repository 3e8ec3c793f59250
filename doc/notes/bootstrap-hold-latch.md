# Boosted switch latched off after its first hold at slow

**Seen.** In the core testbench at slow (ss, 1.08 V, -40 C) the gain read 1.24 instead of 2.
o1 no longer tracked the input after the first hold: during hold the boosted gate sat at
0.18 V and the boost capacitor recharged only to 0.5 V.

**Cause.** When p1 falls the grounded bottom plate drags h below ground through the
capacitance of xstart. xtop then joins the boost capacitor to the gate, xoff cannot pull
the gate to 0 against it, and with the gate at 0.18 V the weak xhold cannot lift h at slow
and cold. The capacitor bleeds into the gate and never recharges.

**Fix.** xlift, a 1 um PMOS gated by p1, holds h at vdd through the whole hold. In track its
gate is at vdd and h is at most 0.85 V, so it stays off. Checked on the sampler alone at
tt, slow at both temperature ends and fast, from an operating point and from an all-zero
start: every track after the first hold settles within 0.1 uV. The first track after a
start is not fully boosted, so every testbench begins with a warm-up conversion.
