# Operating point failed at slow_cold after the tail and Miller change

To cut the stage-1 tail share of the residual offset, the tail sinks went from 2u/2u to 10u/10u,
and to move the normal corner down, each Miller capacitor went from 20 pF to 25 pF. The first
try drew each 25 pF capacitor as four cap_cmim units of 64.5 um. With both changes the passband
bench lost its DC operating point at slow_cold ("temperature limiting function received NaN",
then gmin stepping, source stepping and the transient operating point all failed). Either
change alone converged, and a plain .op of the same netlist failed or passed with the unit
count alone, so the circuit has one solution and the failure is the Newton start of the
npn13G2 thermal node (the same fault as the offset bench's mismatch samples).

Fix: each Miller capacitor stays one cap_cmim instance (129.1 um square, 25 pF) in the
schematic. The passband and stability benches then converge at tt, slow_cold and fast_hot and
at every point of the corner sweep in the corner-spread notes except the three cases listed
there, which failed the same way before the change. The layout still draws each capacitor as
several units, and the extracted netlist will need the same check.
