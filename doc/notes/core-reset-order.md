# DAC-level error linear in D from a slow reset

**Seen.** An error of 14 mV at D = +-1 (2.9 % of the DAC gain) in the first core run.

**Cause.** The PMOS half of the gp/gn reset was driven by a minimum inverter, so the reset
was still closing while the DAC switches opened, and their charge landed on C2.

**Fix.** Four-times NAND and inverter drivers for the reset and for the DAC-select
complements, and half-size dummies on the vrefn and vrefp DAC switches.
