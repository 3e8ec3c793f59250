# Output short too weak at slow

**Seen.** Once the amplifier's first stage was equalised, the skew testbench at slow (ss,
1.08 V, -40 C) still began every p2 with 1.1 to 1.5 mV of differential output (schematic).
Through p1 the outputs met, but at the start of pd they were kicked apart by about 12 mV
and had not met again when p2 began.

**Cause.** In pd, x1 and x3 move to the DAC levels, and C1' and C3' carry that step onto the
outputs. The output short (4 um NMOS, 8 um PMOS with its well on vdd) has only 0.48 V of
gate drive at vcm and 1.08 V, and the PMOS also loses 0.48 V of body bias. It measured
4.25 kohm at slow against 0.81 kohm at tt, and the kick decayed with about 4.5 ns in the
11 ns of pd.

**Fix.** The PMOS well is on vcm, so it sees no body effect where both outputs sit, and the
devices are wider (8 um NMOS, 24 um PMOS). By DC sweep at vcm an 8 um PMOS with its well on
its source is 2.75 kohm at slow against 8.6 kohm with its well on vdd, and the short is
now about 0.74 kohm at slow and 0.24 kohm at tt. In p2 the outputs can rise 0.25 V above
the well, which forward-biases its junctions by no more than that. The skew testbench now
begins p2 with at most 0.34 mV at every process corner at 1.08 and 1.32 V, -40 and 85 C
(skew.p2_start_mv, schematic), and 0.1 mV at tt.

The settle testbench, whose steps use every DAC level, reads up to 1.7 mV at slow and
-40 C (settle.p2_start_mv, schematic). That is not a residue left over: the outputs meet within 0.1 mV in pd, and the kick
arrives in the last nanosecond before p2, after the DAC switches and the gp/gn reset have
let go and the open amplifier passes their charge to the outputs. It lands after x1 floats,
so it only delays settling and does not enter the charge balance.
