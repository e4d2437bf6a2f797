# Collector resistor segments off the 5 nm grid

The 1691 um rhigh pair is drawn as 28 segments a side, and 1691/28 is 60.392857 um. The segment
length set the height of its row, so every channel and bus above that row, the riser tops and the
port labels sat off the drawing grid (140 Offgrid errors on Metal3, its pin layer and Metal4).

Fix: each segment length is snapped to 5 nm before it is drawn or used for a height, and so is the
base of every row. Each resistor of the pair is then 0.06 um (35 ppm) longer than in the cell,
well inside the 1% that LVS allows.
