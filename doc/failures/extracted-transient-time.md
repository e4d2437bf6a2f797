# Conversion and function benches timed out on the extracted core

With the extracted core in every bench, the first CI run on a clean clone lost the conversion
bench at slow_cold to the 30-minute time-out of a run (in both configurations), and the function
bench was heading the same way. The extracted netlist adds about 1,600 coupling capacitors and
the series segments of the long resistors, and ngspice's default sparse solver then takes far
longer for each of the 20,000 steps at 10 ps. A 10 ns slice of the conversion bench took 54 s at
tt and 134 s at slow_cold.

What was tried: KLU (`.option klu`). A 10 ns slice took 10 s and 9 s, and the whole 200 ns
conversion run 160 s at either corner, with the same gain at tt to 0.0001 dB (18.3822 dB both
ways). At fast_hot, however, the operating point of the conversion bench with the extracted core
does not converge under KLU: dynamic and true gmin stepping, source stepping and the transient
operating point all fail, where runs with the default solver got past the operating point into
the transient.

Where it stands: the drawn core's configuration runs its conversion bench with KLU, which meets
the row with the extracted core at tt (18.38 dB) and slow_cold (19.02 dB) and leaves fast_hot
open. The models configuration went back to the schematic core, with the default solver. Both
are listed as open items. A start that does not rest on that operating point, or node sets for
it, is the next thing to try.
