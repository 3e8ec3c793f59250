# Amplifier outputs still apart at the start of p2 at slow

**Seen.** In the skew testbench at slow (ss, 1.08 V, -40 C) the differential output still held
about half of the last residue when p2 started (0.145, 0.098 and -0.084 V), and the residue gain
read 2.020, against well under 0.2 mV and 2.0006 at typical. The two first-stage outputs stayed
20 mV apart through p1 and pd although the equalizer was on.

**Cause.** stage1_p and stage1_n sit one output-device Vgs above vss, 0.53 V at slow. The
equalizer was a 1 um NMOS with a 2 um PMOS on p2_b and p2. At that level the NMOS has 0.55 V
of gate drive and the PMOS only 0.53 V, and together they measured about 200 kohm. The second
stage multiplies the Miller capacitors about six times against the output short, so the first
stage let go of the residue with a time constant of hundreds of nanoseconds.

**Fix.** The equalizer is now a 40 um NMOS alone (0.85 kohm at slow and 0.53 V, DC sweep), with
half-size dummies on p2 on both nodes. Without the dummies its channel charge pulled stage1 down
by 60 mV and lifted the output common mode by 85 mV as p2 started. In the skew testbench
(schematic) the output at the start of p2 now reads 1.3 mV at slow, where the kick that the
core's inputs get between p1 and pd has not died out yet, and 1 uV at typical and fast. The
residue gain at slow fell to 2.0043.

The Miller capacitors later grew to 1.17 pF for noise, so the equalizer is now 60 um with
30 um dummies. At slow the output then reads under 20 uV at the end of p1 and 0.3 to 1.2 mV
at the start of p2 (skew testbench, schematic).
