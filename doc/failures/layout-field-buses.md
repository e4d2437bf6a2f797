# Capacitor and device buses met in the riser field

The capacitors of the loop sit left of the riser field and the devices right of it, and at first
both sides brought their Metal4 buses into the field. A bus from the left runs to its riser from
the left, a bus from the right from the right, so two buses at nearly the same height overlap
wherever the left one's riser lies right of the right one's. The drawn sizes happened to keep
them apart, but a trial with larger resistors and Miller capacitors (tails 600 um, R_E 450 um,
Miller units of 65 um) failed DRC once in the field (M4.b, 0.21 um).

Fix: the capacitor rows put their buses on Metal2, which only Metal3 stubs and risers cross, so
the two sides can no longer meet at any size. The trial sizes then passed DRC, and the drawn
sizes still pass DRC and LVS.
