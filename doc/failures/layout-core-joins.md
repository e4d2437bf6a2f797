# Offset loop drawn apart from the Gilbert half

The first extraction of `eucos_core` left the loop's vcc, shp and shn as nets of their own, so LVS
found 56 nets against the schematic's 53. Two things were wrong in `layout/core.py`. The joins
were drawn from where the Gilbert half was thought to end rather than from its port boxes: the
shp and shn lines started 0.5 um right of the gate lines, and the vcc line started 21 um right of
the end of the vcc bus, which stops over the shunt resistors near x = 96 um. And a Metal4 bus was
only ever stretched leftwards to its riser, so a bus that lies left of the riser field (the joins
along the bottom) stopped 0.3 um short of its riser.

Fix: the shp and shn joins start from the port boxes that the Gilbert function returns, the vcc
join starts over the bus at x = 95 um, and every bus is stretched over its riser from either side.
`signoff extract` on a scratch analog configuration of `eucos_core` then matched.
