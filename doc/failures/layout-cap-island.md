# Metal5 island too close to the upper capacitor plate

Stacking the second b2 capacitor above the first, which shrank `gilbert` by a quarter, put
the Metal5 island that carries b2 from the TopMetal1 bar down to its riser 0.2 um from the
upper capacitor's bottom plate, which is ground (M5.b, 0.21 um). The island was measured
from the MIM edge rather than from the Metal5 plate, which the cmim PCell draws 0.6 um
larger on every side.

Fix: the island ends 1.4 um below the upper MIM, 0.8 um clear of its plate, as it is clear of
the lower one.
