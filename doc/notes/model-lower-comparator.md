# Model's lower comparator decided the wrong way

**Seen.** The first model testbench run at typical stopped with "digits differ at -0.4799 V:
-1 against 0", and the logic testbench counted 570 failed checks, all on the sub-ADC model.

**Cause.** `basim_subadc_model` pulled lo_n low for vin above threshold_lo. In
`basim_subadc` the lower comparator has its inputs swapped, so lo_n falls for vin below
its threshold, and `basim_logic` reads it that way (lo_n low gives D = -1).

**Fix.** lo_n now falls for vin below threshold_lo. The model testbench then agreed with
the transistors at typical (0.0079 % FS) and the logic testbench reported 0 failures on
the RTL and on the kit-cell netlist (`signoff sim ... logic --corner tt`).
