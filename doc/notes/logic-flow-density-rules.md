# Density rules on the routed logic

**Seen.** The kit's KLayout deck found 15 markers on the routed logic, although the router left
no violation. Every one is a density rule (Activ, GatPoly, Metal1 to Metal5 and both TopMetals)
or a fill coverage rule over 800 um by 800 um of chip.

**Cause.** These rules hold for a whole chip after fill. A 100 um block with nine cells is far
below the least global density, and the flow's own metal fill still left 13 of them.

**Fix.** None in the block. The flow script counts the markers of these rules apart and names
them in its log, and drc_violations counts the router's violations and every other marker of the
deck. They must be met once the stage is placed in a chip and filled.
