# Model and transistors part at slow

**Seen.** At slow (ss, 1.08 V, -40 C) the model testbench reads 0.114 % FS at codes 0 and 7
and 0.108 % FS at the production code 5, against 0.05. At typical and fast it reads
0.006 to 0.015 % FS.

**Cause.** The model takes one input gain for every digit, fitted on three probe inputs,
one in each digit. At slow the transistor stage's input gain depends on the digit: within
D = -1 and +1 the ramp gives 2.0028, within D = 0 it gives 1.9963 (code 5). The largest
residues (about 0.46 V at the ends of the ramp) come out 1 mV larger than the model's.
This is the same drift as the input_gain row at slow and -40 C. There the amplifier's
output common mode sags in p2, and its output loads run close to their 0.22 V Vdsat.

**Fix.** None yet. The rows stand in `signoff/pending`. A term for each digit would make the
model follow, but it would also hide the circuit's fault, so the circuit must be
mended instead.
