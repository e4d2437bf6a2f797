# Conversion and function benches timed out on the extracted core

With the extracted core in every bench, the first CI run on a clean clone lost the conversion
bench at slow_cold to the 30-minute time-out of a run (in both configurations), and the function
bench was heading the same way. The extracted netlist adds about 1,600 coupling capacitors and
the series segments of the long resistors, and ngspice's default sparse solver then takes far
longer for each of the 20,000 steps at 10 ps. A 10 ns slice of the conversion bench took 54 s at
tt and 134 s at slow_cold.

Fix: the conversion and function decks set `.option klu`. The same 10 ns slice took 10 s and 9 s,
and the whole 200 ns conversion run 160 s at either corner, with the same gain at tt to 0.0001 dB
(18.3822 dB both ways). The .ac and .noise benches keep the default solver, because KLU is known
to break .noise in this ngspice.
