# Top-plate dummy switch left out of the sampler

**Seen.** The specification's sampler has a dummy switch on the top plates (o1 and o3). The
one we had was gated by p1_b, and with its channel at the sampled level (0.35 to 0.85 V)
it sat near threshold at 1.08 V, so its charge moved the input-path gain with process
(design notes, input-path gain followed the process corner). We tried three times to
build one back whose channel charge follows the main switch's. Each made the whole
stage's input-path gain worse, so the sampler still has none.

Every attempt is half of the main device or less, with drain and source on the plate, on
in hold and off in p1. Its gate is lifted by about vdd above a reference through a copy
of the main switch's boost network (99 fF boost capacitor, same devices) driven in the
opposite phase, so that its channel forms as the main switch lets go.

| attempt | dummy | gate reference | tt | slow |
|---|---|---|---|---|
| none | | | -0.006 % | +0.078 % |
| 1 | 1.5 um by 0.13 um | the plate (o1, o3) | -1.54 % | -1.20 % |
| 2 | 1.5 um by 0.13 um | the input pin (inp, inn) | -0.227 % | -0.137 % |
| 3 | 0.75 um by 0.13 um | the input pin (inp, inn) | -0.119 % | -0.038 % |

The figures are the input-path gain error of the whole-stage ramp deck cut to nine points
(-0.45 to +0.45 V) at tt and slow (ss, 1.08 V, -40 C), extracted core, run by hand from
a copy of the deck. The row without a dummy is the same nine-point deck on the same
circuit, read 2 ns before p2 falls, clear of the kick of the testbench's next stage
(design notes, whole-stage input-path gain below the core testbench's). The 17-point ramp
testbench reads -0.005 % and +0.066 % there.

**Cause.** The main switch's gate is boosted, so its channel charge hardly depends on the
signal, and the part that does not depend on it is common mode and cancels between o1
and o3. There is little for a dummy to take back, and every dummy we can drive puts
charge on o1 that follows the signal.

With the gate referenced to the plate (attempt 1), the boost network's bottom plate is
connected to o1 as the dummy turns on, just after o1 has been let go, and charges from 0 V
to the sampled level out of C1. The sum of the voltages across C1 and C3 at the start of pd
went from +0.10 % to -0.49 % of 2 Vin at tt.

With the gate referenced to the input pin (attempts 2 and 3), that charge comes from the
pin, but the gate then sits at a level that is held in pd while o1 floats and moves. The
dummy's channel, overlaps and junctions act as about 4.5 fF from o1 to a held node, beyond
the Cx that C1' and C3' were sized for (the skew testbench reads -0.046 % a fF on o1), so
the gain falls by 0.22 % at both corners. Halving the dummy (attempt 3)
halves the step, to -0.11 % at both corners, which takes tt outside 0.1 %. At slow it
happens to land nearer 2 than the stage without a dummy, because the core alone reads
+0.07 % there. A pin-referenced gate would also carry any movement of the input in pd
onto o1 through the same capacitance.

**Fix.** None built. A dummy that helps would need a gate that follows o1 without
drawing charge from it, or C1' and C3' resized in the drawn core for its channel, and
either one moves the gain at every corner again. The next stage in the testbenches
(benches/next_stage.sp) keeps its small dummy on p1_b, which only loads the outputs.
