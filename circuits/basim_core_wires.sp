* basim_core_wires: estimated loads of the wires between the drawn core and the undrawn blocks

* o1, o3, x1 and x3 come from the sampler, gn and gp go to the amplifier, and outp and outn go
* to the amplifier and the next stage. The core's own wiring is in its extracted netlist.
.subckt basim_core_wires o1 x1 o3 x3 gp gn outp outn vss
co1_wire o1 vss 1.5f ; sampler to core, 30 um * 0.05 fF/um
co3_wire o3 vss 1.5f ; as o1
cx1_wire x1 vss 2f ; sampler's p1d switches to core, 40 um * 0.05 fF/um
cx3_wire x3 vss 2f ; as x1
cgn_wire gn vss 2f ; core to amplifier input, 40 um * 0.05 fF/um
cgp_wire gp vss 2f ; as gn
coutp_wire outp vss 3f ; core to amplifier output and next stage, 60 um * 0.05 fF/um
coutn_wire outn vss 3f ; as outp
.ends basim_core_wires
