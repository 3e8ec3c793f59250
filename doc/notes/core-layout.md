# Drawn capacitor core

The core is drawn by `layout/basim_core.py` from the kit's PCells (`make layout` writes
`build/layout/basim_core.gds`). C1 to C4 are four 9.08 um units each, in two rows of eight
columns inside a ring of dummy units whose plates are both on vss:

| column | 0 | 1 | 2 | 3 | 4 | 5 | 6 | 7 |
|---|---|---|---|---|---|---|---|---|
| unit | C4 | C1 | C1 | C4 | C2 | C3 | C3 | C2 |
| top plate | gp | o1 | o1 | gp | gn | o3 | o3 | gn |
| bottom plate | x3 | x1 | x1 | x3 | x1 | x3 | x3 | x1 |

The P half (C1, C2) and the N half (C3, C4) share their centroid between columns 3 and 4,
and the N half is the mirror image of the P half, so every net of one half is drawn as the
mirror of its partner (o1 and o3, x1 and x3, gn and gp). The ring's rows stand as far from
the stack as the columns stand apart (4.9 um between MIMs), so the outer units see the same
surroundings as the inner ones. The step units and C1' sit on their own x1 plate inside
the ring west of column 0, with C3' and the x3 units mirrored east.

o1 leaves its two columns straight south on TopMetal2, and gn leaves its two columns over
the ring's north row, which is the grounded plane under it, then north between two
grounded lines. Grounded TopMetal1 lines run between top plates that must not see each
other, and grounded Metal5 lines between bottom plates of x1 and x3. The x1 bus runs under
the ring's south row and the x3 bus under its north row, with a short stub up into each
plate, so neither passes under the other's plates. The switches and the local gates stand
in rows south and north of the array, each device with straight lanes to one Metal4 track
per net. outp and outn run side by side wherever both pass, and the tracks of o1/o3, of the
outputs and of x1/x3 have references rather than clocks beside them.

We read the couplings that move the gain from the extracted netlist with
`scripts/core_imbalance.py`, and the rows of `signoff/basim_core.toml` hold them. With
the core as committed (`signoff extract signoff/basim_core.toml basim_core`, Magic,
capacitance only) they are:

| figure | extracted | limit |
|---|---|---|
| C(gn, outn) - C(gn, outp), read in p2 | under 0.001 fF | 0.25 fF |
| C(gp, outp) - C(gp, outn) | under 0.001 fF | 0.25 fF |
| C(x1, outn) - C(x1, outp), besides C1' | 0.39 fF | 0.5 fF |
| C(x3, outp) - C(x3, outn), besides C3' | 0.38 fF | 0.5 fF |
| load of o1 less that of o3, held in pd | 0.007 fF | 1 fF |

The x1 figure is almost all between C1' and its strap to outn: a lone 2.15 um MIM shows
0.15 fF between its plates beside the MIM, and the strap that takes its top plate off the
x1 plate to TopMetal2 adds the rest.

The wiring of the critical nets, from the same extraction:

| net | wiring | mostly to |
|---|---|---|
| o1, o3 | 13.2 fF to nodes held in pd, 7.6 fF more to x1 (x3) | vss 10.1 fF, outp 1.4 fF, vrefn 1.3 fF |
| x1, x3 | 89 fF, 90 fF | vss 57 fF, o1 (o3) 7.6 fF, gn (gp) 4 fF |
| gn, gp | 26 fF | vss 18 fF, x1 4 fF, vcm 3 fF |
| outp, outn | 26 fF, 28 fF | vss 13 fF, outn/outp 3.4 fF, vrefn or vcm 4 to 6 fF |
| selects, step-plate controls | 50 to 145 fF each | the grounded tracks beside them |

The schematic had estimated 1.9 fF on o1 and 10 fF on x1. In the skew deck (the
`signoff run` of `signoff/basim_core.toml`) the extracted core gives these input-path
gains, and these shifts with C2 skewed by 1 % (skew_insensitivity_drawn, limit 0.05 %):

| corner | gain, extracted | gain, schematic | shift, extracted |
|---|---|---|---|
| tt | 1.9824 | 2.0041 | 0.0023 % |
| slow | 2.0045 | 2.0237 | 0.039 % |
| fast | 1.9754 | | 0.0014 % |

So C1' and C3' must grow by about 5.5 fF at typical (0.2 % of gain a fF) before the
extracted core meets the residue rows. At slow the shift moved between 0.003 % and
0.050 % over small revisions of this layout, and single conversions of the plain and the
skewed run differ by up to 0.6 mV. The stage does not settle fully at slow (the settle row
is missed there on the schematic as well), so the row sits close to its limit at slow until
the settling is mended.

The settling itself suffers from the load on x1 and x3. In a copy of `signoff/basim.toml`
with the core's layout key, the settle deck at typical reads 0.049 % FS at -40 C and
0.052 % FS at 85 C on the extracted core, against 0.018 % and 0.031 % on the schematic.
The wiring of x1 and x3 sits across the middle of the stack in p2 and takes feedback away
from the amplifier: with the x1 and x3 couplings taken out of the netlist (an earlier
version of this layout, 120 fF on each) the same run reads 0.023 % and 0.036 %, while
taking out those of gn and gp, o1 and o3, the outputs or the step-plate controls moves it
by 0.009 % or less. Each fF on x1 must therefore be paid for, and the drawn core cut it
from 120 fF to 89 fF: the DAC switches stand under the x1 riser, the step units have x1
under them only where they stand, and no grounded lines run between the plates. The
rest of the difference is still open.

![basim_core as drawn](../basim_core_layout.png)

The picture is made by `make layout_png` (`scripts/layout_png.py`) from the GDS.

## Failures met while drawing

**Minimum step unit under the MIM area rule.** *Seen:* MIM.f on every 1.14 um step unit.
*Cause:* 1.14 um square is 1.2996 um2, under the 1.30 um2 that MIM.f asks for, and a
1.145 um square puts the PCell's via off the 5 nm grid. *Fix:* the units are drawn 1.15 um
by 1.14 um (1.311 um2). LVS matches them to the schematic's 1.14 um units within 1 %, and
the schematic should follow with w=1.15u.

**gn beside o3.** *Seen:* 2.4 fF from gn to o3 and from gp to o1 in the first extraction,
which p2 turns into C(gn, outn), about 1 % of gain. *Cause:* neighbouring top plates of
different nets, 2.5 um apart on TopMetal1. *Fix:* grounded TopMetal1 lines between them.
o1 and o3 need none between them, because both float in pd and join the outputs in p2.

**Load on o1.** *Seen:* 21 fF from o1 to held nodes, with C1 on columns 0 and 3 and a
TopMetal2 bus between them. *Cause:* the bus, the grounded lines on three sides of the
two columns, and the ring's rows 2.5 um from the ends of the plates. *Fix:* C1 on two
neighbouring columns, which need no bus and have grounded lines on two sides only, and the
ring's rows moved out to 4.9 um, 13.2 fF.

**x1 facing x3.** *Seen:* 20 fF between x1 and x3, which both float in p2. *Cause:* each
bus ran on Metal4 under the other's plates. *Fix:* the buses run under the ring's rows,
0.6 um wide, with stubs up into their own plates.

**A clock beside one output.** *Seen:* 5.6 fF from outn to p2 against 1.6 fF from outp.
*Cause:* outn's track had p2's beside it. *Fix:* vcm's track between them.

**Buried layer beside a tap.** *Seen:* NBL.a at a run of 4 um PMOS sharing one well.
*Cause:* the deck grows nBuLay inside any well wider than 3 um, and the ntap's own nBuLay
met it in a sliver. *Fix:* each wide PMOS keeps its own well and tap.

**A control beside an unrelated one.** *Seen:* 36 to 44 fF between neighbouring tracks of
unrelated selects and step-plate controls (sz_b beside sp_on of the fixed plate), each
driven by a minimum gate. *Cause:* 0.5 um between tracks that run 400 um side by side.
*Fix:* a grounded track between the selects and after each complementary pair of controls.

**Settling slowed by the load on x1.** *Seen:* 0.056 % FS at typical in the settle deck on
the first extraction. *Cause:* 120 fF of wiring on x1, across the middle of the stack.
*Fix:* DAC switches under the x1 riser, x1 only under the step units, no grounded Metal5
lines beside the plates, 89 fF and 0.049 % FS; not met yet at 85 C.
