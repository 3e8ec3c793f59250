# Model and transistors part at slow

**Seen.** At slow (ss, 1.08 V, -40 C) the model testbench reads 0.114 % FS at codes 0 and 7
and 0.108 % FS at the production code 5, against 0.05. At typical and fast it reads
0.006 to 0.015 % FS.

**Cause.** The model takes one input gain for every digit, fitted on three probe inputs,
one in each digit. At slow the transistor stage's input gain depends on the digit: within
D = -1 and +1 the ramp gives 2.0028, within D = 0 it gives 1.9963 (code 5). The largest
residues (about 0.46 V at the ends of the ramp) come out 1 mV larger than the model's.
This is the same drift as the input_gain row at slow and -40 C. We first suspected the
amplifier, whose output common mode sags in p2 and whose output loads run close to their
0.22 V Vdsat, but the residues are linear within each digit to 30 uV. The cause is C2
left unsettled at D = 0, because the vcm DAC switch is a weak mid-rail gate at slow and
cold (design notes, C2 left unsettled at D = 0 at slow and cold).

**Fix.** A term for each digit would make the model follow, but it would also hide the
circuit's fault, so the circuit was mended instead. With the vcm DAC switch's NMOS at
18 um the model testbench at slow reads 0.038 % FS at the production code 5, 0.035 % FS at
code 0 and 0.044 % FS at code 7 (`signoff sim signoff/basim.toml model --corner slow`,
extracted core). At tt it reads 0.007, 0.013 and 0.007 % FS, and at fast 0.007, 0.011 and
0.007 % FS.
