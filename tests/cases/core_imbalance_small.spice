* basim_core, a small extracted netlist with known couplings
.subckt basim_core o1 x1 o3 x3 gp gn outp outn vss
X0 o1 x1 cap_cmim l=9.08u w=9.08u
Cw0 gn outn 0.30f
Cw1 outp gn 1.0e-16
Cw2 o3 gn 0.05f
Cw3 gp outp 2e-16
Cw4 gp outn 0.45f
Cw5 x1 outn 0.7f
+
Cw6 outp x1 0.1f
Cw7 x1 o3 1e-16
Cw8 x1 o1 4f
Cw9 o1 vss 3f
Cw10 o1 untied_substrate 1f
Cw11 o3 vss 2.5f
Cw12 o1 o3 0.8f
Cw13 x3 outp 0.2f
Cw14 o1 x3 0.1f
Cw15 outn x3 0.6f
.ends basim_core
