# Core testbench operating point needed the transient fallback

**Seen.** Sign-off noted that the operating points of the gain, skew and settle decks
converged only through ngspice's transient fallback, after gmin and source stepping failed.

**Cause.** At time zero every phase was low, so o1, x1, gn and their mirrors floated, and
so did the nodes that only charge defines in the real circuit: the boost capacitors of the
input switches and the CMFB node of the amplifier. With the deck started in p1 instead,
four of thirty mismatch samples of the gain testbench at tt still fell back.

**Fix.** The core decks now begin one clock period into p1, with p1 and p1d on, so the
stack and gp/gn are driven. The boost capacitors are held at 0.8 vdd for the operating
point (an .ic in the fixture), and rshunt gives every node 100 Gohm to ground, which moves
a floating node by under a microvolt within a conversion. The operating point of every
deck and of all thirty samples then converges by gmin or source stepping. The first
conversion still goes unmeasured, because it starts without the residue of a conversion
before it. The whole-stage decks keep their start from every node at zero.
