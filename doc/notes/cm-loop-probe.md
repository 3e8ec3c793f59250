# Common-mode loop could not be opened at the amplifier pins

**Seen.** A common-mode Tian probe at the amplifier outputs read a loop gain of -22 dB
with no unity crossing.

**Cause.** The switched-capacitor CMFB senses the outputs inside the amplifier, so the
common-mode loop closes within `basim_ota`. A probe at the pins only opens the weak
common-mode path through the capacitor stacks.

**Fix.** The sense node now drives the load gates through a 455 ohm kit resistor. A series
voltage in that resistor equals a current pair into its two ends, so the stability
testbench injects there with two current sources and reads the CMFB loop (19.8 dB,
27 MHz, 99 degrees at typical, schematic).
