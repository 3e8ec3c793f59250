# Input gain off by -0.16 % after C1' was sized from the o1 capacitance

**Seen.** With C1' = Cx/2 from an AC reading of the o1 capacitance (12.9 fF), the input gain
was still -0.164 % at typical.

**Cause.** The channel charge that the main and dummy switches exchange with o1 at the end
of p1 depends on the signal and acts like another 1.6 fF.

**Fix.** C1' and C3' sized for an effective 14.5 fF (7.28 fF each). At slow and -40 C the
input gain is +0.12 %, because this part of the charge does not track a MIM; a
replica-device C1' is still open.
