# Halving reltol on the core testbench

The gain deck was run at typical twice, with reltol 1e-4 (as committed) and with 5e-5,
everything else equal (core testbench, schematic, plain ngspice with the typical kit
header). The residues of the three conversions moved by -3.2, +2.1 and -2.3 uV, and the
gain error moved from 0.0277 % to 0.0263 %, a change of 0.0014 % against a row of 0.05 %.
A tenth of the limit would be 0.005 %, so the gain figure passes this check.

The settle and skew figures, and the whole-stage ramp, have not been run at the halved
tolerance yet. The residue moves above (a few microvolts) are far below the 0.5 mV and
0.25 mV that those rows resolve, but that is an inference, not a run.
