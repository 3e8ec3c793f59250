# Amplifier gain stuck at 74 dB, then phase margin lost to the cascode

**Seen.** A0 near 74 dB at typical, then 35 degrees of phase margin with a 1 um PMOS
cascode, then a tight margin at fast and 85 C.

**Cause.** The NMOS cascode had only 0.19 V of Vds and low intrinsic gain. The longer PMOS
cascode's gate capacitance pulled the fold pole down. The nulling resistor of about
1 kohm put the zero too high at fast.

**Fix.** Longer cascode, sink and output devices with cascode gates from half-size replicas
plus rppd drops; the PMOS cascode at 0.7 um; the nulling resistor at 3.4 kohm.
