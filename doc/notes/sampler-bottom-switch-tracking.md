# Signal-dependent sampling delay of the x1 switch

**Seen.** The first run of the tracking testbench (`track`, a 4.6 MHz sine at 98 % of full
scale, 6 cycles in 13 conversions) at slow left a residual of 0.866 % FS against the fitted
sine, with a fitted delay of 1.13 ns (commit d80333e, extracted core, schematic sampler).
The residuals were largest near zero input, where the sine is steepest, and changed sign
with its slope.

**Cause.** x1 and x3 were sampled through transmission gates (10 um / 0.35 um NMOS with
16 um PMOS). At 1.08 V and -40 C both devices sit near threshold when the input is mid-rail,
so the gate's resistance, and with it x1's lag behind inn, moved with the signal. We read the
lag of each plate in a probe copy of the slow deck (five conversions, a 1.25 MHz sine placed
so that p1 falls on every part of the swing), as the difference between the pin and the
plate divided by the input's slope during p1:

| x1 switch | x1 lag over the swing | o1 lag over the swing |
|---|---|---|
| transmission gate as drawn | 0.13 to 0.92 ns | 0.72 to 0.79 ns |
| transmission gate at twice the width | 0.07 to 0.42 ns | 0.73 to 0.77 ns |
| transmission gate at four times the width | 0.04 to 0.22 ns | 0.73 to 0.77 ns |
| boosted NMOS, 12 um (`basim_sampler_bottom`) | 0.159 to 0.165 ns | 0.73 to 0.77 ns |

At 14 mV/ns, the steepest slope of the full-scale sine, a spread of 0.18 ns is still 2.5 mV,
so widening the gate alone would have needed ten times the width and a stronger p1d driver.

**Fix.** The bottom-plate switches are boosted NMOS devices of 12 um with a 196 fF boost
capacitor, a copy of the top-plate switch scaled four times. The boost capacitor's bottom
plate follows the input pin, not x1, so x1 gains only the main device's drain. Charge that the
switch injects as p1d falls lands on C2, whose charge pd sets again, and the x1-to-ground
capacitance enters the gain only through the product of Cb/C and the C2/C1 mismatch
("A High Speed 1.5-Bit Mismatch-Insensitive Multiplying Digital-to-Analog Converter",
Ashraf and Yavari, Section 4, their eq. 8). The next stage's copy of the sampler follows,
and the small-signal decks tie the new gates as they tie the top-plate ones.

With it, the tracking testbench reads a residual of 0.046 % FS at slow (delay 0.46 ns,
droop -0.10 %, commit e1d3a1c) and 0.027 % FS at fast (delay 0.22 ns, droop 0.55 %, commit
8004b03, which adds the decision latch), both on the extracted core. The noise testbench at tt
reads 154.8 uVrms at the input and 265 uVrms at the outputs to 1 GHz, and the stability
testbench at tt 67 / 77 degrees differential and 86 / 87 degrees common mode (-40 / 85 C),
as before the change.
