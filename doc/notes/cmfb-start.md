# Common-mode feedback node started far from its steady charge

**Seen.** The first conversions of every testbench ran with the output common mode 75 mV
below vcm, and the residue range hit the bottom of the output swing.

**Cause.** The switched-capacitor CMFB node holds only charge. An operating point leaves it
where gmin and junction leakage put it, and each refresh moves it by only about 15 % of
the error, because the load-device gates hang on the same node.

**Fix.** The testbenches set its starting charge: a bench-only servo ties the node to the
level that gives an output common mode of vcm. In the core decks it acts for the operating
point and fades out in the first nanosecond; in the whole-stage decks, which start from
zero, it fades out 5 ns before reset is released. The startup testbench has no such
help and counts the conversions the real loop needs. A faster refresh ratio in the
amplifier is still open.
