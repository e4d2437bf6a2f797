# Via stack on the vib capacitor ran past its island

The first full drawing of `gilbert` failed DRC in 28 places, all on the stack that takes the vib
capacitor's top plate from its Metal5 island down to the Metal2 strap (V2.c1, V3.c1, V4.c1,
M3.c1, M4.c1, M5.c1). The cut-array helper in `layout/core.py` counts how many cuts fit in a box
and, for arrays larger than 3 x 3, widens the spacing to 0.29 um as the deck requires. It
recounted the cuts along x after widening but kept the count along y, so five rows at the wider
pitch stuck out of the 2 um island.

Fix: both counts are taken again after the spacing changes. The drawing then passed DRC with
no violation (`signoff run` on a scratch analog configuration of `gilbert`, `--only drawn`).
