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
surroundings as the inner ones. The step units sit on their own x1 plate inside the ring
west of column 0, with the MIM of C1' beside them, and the x3 units and C3' mirrored east.
They stand in four strips along the stack's height, from column 0 westward the fixed group
(four units of 1.25 um by 1.14 um), trim2, trim1 and trim0. Each strip has its own TopMetal1
plate, which leaves the region on TopMetal2 at the height of its group's track.

o1 leaves its two columns straight south on TopMetal2, and gn leaves its two columns over
the ring's north row, which is the grounded plane under it, then north between two
grounded lines. Grounded TopMetal1 lines run between top plates that must not see each
other. The x1 bus runs on Metal4 in the gap between the ring's south row and the stack,
the x3 bus in the gap below the north row, each with a short stub up into its plates, so
neither passes under the other's plates or under the grounded ring. Where o1 and o3 drop
south, and gn and gp leave north, across a bus, a grounded TopMetal1 patch lies between
them. The switches and the local gates stand in rows south and north of the array, each
device with straight lanes to one Metal4 track per net. The x1/x3 track is the second
from the devices, between two empty tracks, so its lanes cross only the track of o1 (C1's
own pair). x1 comes down to the DAC switches from the foot of the step region, on
Metal3 under the ring and a narrow Metal5 riser. outp and outn run side by side wherever
both pass, and the tracks of the outputs have references rather than clocks beside them.

C1' (C3') is an NMOS in the south row (6.36 um, gate on x1, source and drain on outn) and
a 2.0 um by 1.33 um MIM in the step region. The NMOS is drawn with its source and drain on
one lane east of it, strapped below the active area, and with its gate lane 8 um west of
it and its gate bar 3 um above the strips, so that little wiring of x1 faces outn. The MIM
sits on its own island of x1, no larger than the 0.6 um that MIM.c asks around it, joined
to the step region's bar by a 0.3 um neck along its head. Its top plate goes up to
TopMetal2 through a TopVia2 on the plate itself, whose 1.9 um of TopMetal1 overhang the
1.33 um plate only over the island's rim. The strap runs south, then east on TopMetal2 over
the ring's south row, where the grounded plates shield the x1 wiring below, and turns
south to outn only east of the x1 riser.

We read the couplings that move the gain from the extracted netlist with
`scripts/core_imbalance.py`, and the rows of `signoff/basim_core.toml` hold them. With
the core as committed (`signoff sim signoff/basim_core.toml imbalance`, Magic,
capacitance only) they are:

| figure | extracted | limit |
|---|---|---|
| C(gn, outn) - C(gn, outp), read in p2 | under 0.001 fF | 0.25 fF |
| C(gp, outp) - C(gp, outn) | under 0.001 fF | 0.25 fF |
| C(x1, outn) - C(x1, outp), besides C1' | 0.38 fF | 0.5 fF |
| C(x3, outp) - C(x3, outn), besides C3' | 0.37 fF | 0.5 fF |
| load of o1 less that of o3, held in pd | 0.005 fF | 1 fF |

Of the 0.38 fF on x1, about 0.21 fF is the MIM of C1' and its strap (0.11 fF between
its plates beside the MIM, the rest where the TopMetal1 of its TopVia2 overhangs the
island's rim), 0.12 fF is inside the NMOS (its poly beside the source and drain contacts, which
grows with its width), and about 0.04 fF is between x1's bus and the top plate of C3. We
found the parts by cutting outn into pieces in a copy of the layout and extracting it again.

The wiring of the critical nets, from the same extraction:

| net | wiring | mostly to |
|---|---|---|
| o1, o3 | 12.3 fF to nodes held in pd, 7.7 fF more to x1 (x3) | vss 10.1 fF, outp 1.5 fF |
| x1, x3 | 64 fF, 65 fF | vss 37 fF, o1 (o3) 7.7 fF, gn (gp) 4 fF, vcm 3.2 fF, the fixed step plate 2.8 fF, x3 (x1) 2.7 fF |
| gn, gp | 27 fF | vss 18 fF, x1 4 fF, vcm 3 fF |
| outp, outn | 38 fF | vss 15 fF, outn/outp 10.9 fF, vrefn or vcm 6.6 fF |
| selects, step-plate controls | 50 to 145 fF each | the grounded tracks beside them |

C1' and C3' were sized on the extracted core with the skew deck of `signoff/basim.toml`
(`signoff sim signoff/basim.toml skew --corner CORNER`), which simulates the extracted core
with the schematic sampler and amplifier. The plain run's input-path gain error
(skew.input_gain_error_pct, limit +-0.1 %) and the shift with C2 skewed by 1 %
(skew_insensitivity, limit 0.05 %) read:

| corner | -40 C | 27 C | 85 C | shift |
|---|---|---|---|---|
| tt | +0.048 % | +0.018 % | -0.009 % | 0.001 % |
| slow (ss, 1.08 V) | -0.007 % | | +0.006 % | 0.002 % |
| fast (ff, 1.32 V) | +0.010 % | | -0.049 % | 0.001 % |

Before C1' was resized the same deck read -0.93 % at typical.

The settling suffers from the load on x1 and x3, which sits across the middle of the stack
in p2 and takes feedback away from the amplifier. The settle deck of `signoff/basim.toml`
reads (`signoff sim signoff/basim.toml settle --corner CORNER`, settling row, limit
0.05 % FS):

| corner | -40 C | 85 C | 85 C, before the x1 wiring was trimmed |
|---|---|---|---|
| tt | 0.045 % FS | 0.049 % FS | 0.052 % FS |
| slow | 0.076 % FS | 0.014 % FS | |
| fast | 0.030 % FS | 0.052 % FS | 0.055 % FS |

The rows still missed at slow and -40 C and at fast and 85 C need the amplifier; the layout
has little wiring left on x1 that is not part of C1, C2 or the step units. The 20 MS/s row
of the same deck is missed at every corner (0.139 % FS at typical and -40 C).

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
lines beside the plates, 89 fF and 0.049 % FS; 0.052 % FS at 85 C until the bus was moved
(below).

**Input gain on the extracted core.** *Seen:* -0.93 % at typical in the skew deck, with
C1' sized on the schematic. *Cause:* the drawn wiring on o1 (12.9 fF to nodes held in pd,
against 1.9 fF estimated) loses charge in pd as the switches' own load does. *Fix:* C1'
grown by about 5 fF, which the next entry splits between its two parts.

**C1' grown as a MIM alone.** *Seen:* with the MIM of C1' at 2.07 um (6.76 fF) the skew
deck read -0.015 % at typical, but -0.148 % at fast and 85 C. *Cause:* the wiring on o1 is
a fixed capacitance in the extracted netlist, while C1 to C4 and a MIM C1' follow the MIM
corner (-10 % at fast), so the part of C1' that cancels the wiring must not be MIM.
*Fix:* most of the growth in the overlap of the NMOS (3.4 um to 6.36 um) and the MIM at
4.26 fF, chosen between the MIM-only case and an NMOS-only case (+0.03 % from typical at
fast, -0.10 % at slow and -40 C), -0.049 % to +0.048 % over the three corners.

**x1 facing the wiring of C1'.** *Seen:* 0.85 fF from x1 to outn besides C1'. *Cause:* the
replica NMOS had its gate lane between its source and drain lanes, so outn's track crossed
it, a drain strap across its gates and its gate bar 0.2 um from the strips, about 0.45 fF
in all. The MIM sat in the corner of the wide x1 bar, with the strap crossing the bar's
edge and the outn line passing over the x1 riser. *Fix:* the NMOS and the MIM drawn as
described above, 0.38 fF.

**x1 bus under the grounded ring.** *Seen:* 34 fF from the x1 bus to vss, a third of the
wiring on x1. *Cause:* the bus ran 0.6 um wide on Metal4 right under the ring's grounded
Metal5, and 43 um further west than the DAC riser to carry its label. *Fix:* the bus
0.3 um wide, in the gap between the ring and the stack (1 um off the ring's Metal5), the
DAC riser's stub on Metal3 under the ring and up to the foot of the step region only, and
0.3 um wide risers. With the x1 track moved next to the devices and the step region's bar
cut to 1 um, x1 carries 64 fF instead of 91 fF and the settle deck reads 0.049 % FS at typical and 85 C.

**After this layout.** The figures above are those of the layout before two later circuit
changes: the wider DAC and step-plate switches (design notes, DAC levels left unsettled by
the reset's kick) and 22 fixed step units instead of 12 (design notes, residue error at the
fast corner). With both, x1 carries 66.0 fF and x3 66.7 fF of wiring (`signoff extract`),
with the same couplings within 0.001 fF, and the clean-clone sign-off run reads settling
of 0.012 to 0.039 % FS at every corner and an input-path gain error of -0.198 % at slow
and -40 C (every other corner within 0.05 %), as the README lists.

The vcm DAC switch's NMOS later grew from 6 um to 18 um (design notes, C2 left unsettled
at D = 0 at slow and cold). To hold it, the south row begins 3 um further west. The
couplings did not move, and x1 now carries 67.4 fF and x3 68.1 fF.

The fixed group shrank from 22 minimum units to four units of 1.25 um when its plates
moved to the DAC references (design notes, residue error at the fast corner), so it needs
one strip instead of two, and the trim strips moved one pitch east. The extraction (`signoff sim signoff/basim_core.toml
imbalance`) now gives 65.0 fF of wiring on x1 and 65.7 fF on x3, 0.354 fF and 0.348 fF
between them and the outputs besides C1' and C3', and the other couplings as before.
The fixed units themselves load x1 in p2 with about 10 fF instead of 47 fF. With this the
settle testbench reads 0.006 / 0.016 % FS at tt, 0.012 / 0.027 % FS at slow and 0.009 /
0.032 % FS at fast (-40 / 85 C, `signoff sim signoff/basim.toml settle --corner CORNER`),
and the plain run of the skew testbench an input-path gain error of -0.095 % at slow and
-40 C.
