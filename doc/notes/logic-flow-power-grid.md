# OpenROAD flow stopped at the power grid

**Seen.** The first run of the logic's flow stopped in the floorplan with PDN-0185: no room for
the TopMetal1 straps in a core of 40 um.

**Cause.** The core was sized from the cell area (nine cells, 163 um2), but the kit's power grid
places its TopMetal straps 13.6 um into the core with a ring around it, which needs about 60 um.

**Fix.** The flow's configuration gives a fixed 100 um die with a 60 um core.
