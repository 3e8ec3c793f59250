# Residue error at the fast corner after production trim

**Seen.** On the extracted core the trim testbench meets the residue_error row at tt
(0.015 % FS) and slow (0.050 % FS) but reads 0.136 % FS at fast (ff, 1.32 V, 85 C), where the
production code is 7. At ff, 27 C and 1.2 V the same code leaves 0.012 % FS, so the error is
drift of the stage's gains between the production point and the corner.

**Split.** The trim testbench at ff with one of the two moved at a time (`signoff sim
signoff/basim.toml trim --corner fast` with `--at vdd=1.2`, then with `--at temp=27`,
extracted core) reads 0.060 % FS at 85 C and 1.2 V and 0.098 % FS at 27 C and 1.32 V.
The supply moves it more than the temperature. The input-path gain reads -0.047 % at ff and
85 C (skew testbench), which is only 0.024 % FS of it, so most of the drift is in the DAC
gain. The DAC switches' channel charge grows with the gate drive, and the PMOS dummies are
5/8 of their switch rather than half, which was chosen to pull the best code back inside the
range. That leaves a share of the charge uncancelled that follows vdd. We have not yet
confirmed this by simulation.

**Attempts.** Each is the trim testbench at tt, slow and fast with the production code
(residue_err_pct_fs, % FS):

| attempt | tt | slow | fast |
|---|---|---|---|
| outputs equalised outside p2, C1'/C3' of NMOS overlap and MIM, schematic core | 0.018 | 0.022 | 0.075 |
| the same on the extracted core with C1'/C3' re-sized, wider DAC and plate switches (best code 7, the end of the range, at every corner) | 0.212 | 0.202 | 0.175 |
| 22 fixed step units instead of 12, extracted core | 0.015 | 0.050 | 0.136 |

**Next.** Return the PMOS dummies to half size, so that the DAC gain comes from capacitors
alone, and give the fixed group the three or four more units that it then needs. The two
fixed strips hold 11 units each, so that needs a third strip west of the array, where C1'
stands now. The row stays pending until then.
