# DAC selects unknown in reset

**Seen.** In the first reset test in Icarus (logic bench, RTL and kit-cell netlist alike). With
rst_n low and the other inputs unknown, sp, sz and sn were unknown too, and with pdd high and
hi_n low sp was on during reset. The code register was 1 as it should be.

**Cause.** The selects were decoded from pdd and the comparator outputs alone, so rst_n never
reached them.

**Fix.** pdd is gated with rst_n ahead of the decode, so no DAC level is selected in reset,
whatever the comparators and phases do. The netlist keeps its cells (one nand2 now takes pdd and
rst_n). After the change the ramp at tt still has 0 bad points, with the selects falling
0.90 ns after pd and 1.15 ns ahead of p2, as before to 0.01 ns (ramp testbench at tt, extracted
core with the other blocks as schematics).
