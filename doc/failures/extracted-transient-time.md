# Conversion and function benches timed out on the extracted core

With the extracted core in every bench, the first CI run on a clean clone lost the conversion
bench at slow_cold to the 30-minute time-out of a run (in both configurations), and the function
bench was heading the same way. The extracted netlist adds about 1,600 coupling capacitors and
the series segments of the long resistors, and ngspice's default sparse solver then takes far
longer for each of the 20,000 steps at 10 ps. A 10 ns slice of the conversion bench took 54 s at
tt and 134 s at slow_cold.

KLU (`.option klu`) brought a 10 ns slice down to 10 s and 9 s, and the whole 200 ns conversion
run to about 200 s at every corner, with the same gain at tt to 0.0001 dB (18.3822 dB both ways).
KLU then failed the operating point in two places, because it has no absolute pivot tolerance
and stops on pivots that the sparse solver gets past:

- the conversion bench at fast_hot with the extracted core, where gmin stepping, source stepping
  and the transient operating point all failed. A shunt of 1 Tohm from every node to ground
  (`rshunt=1e12`) fixed it, and gave the same operating point as the sparse solver to 1 uV;
- the function bench, which starts with `en` low, at every corner and on the schematic too. With
  every block off, several nodes hang between two off devices. Neither rshunt down to 1 Gohm, nor
  pivot tolerances, nor more gmin or source steps helped. gmin of 1 nS across each junction (3 nA
  at 3 V) did, and moved the function bench's gain at tt on the schematic by 0.0006 dB
  (18.4932 dB against 18.4938 dB with the sparse solver). A start from power-up with `uic` was also
  tried and dropped: it had not reached the end after 14 minutes of one core.

So the conversion and function decks now carry their own `.option klu`, with rshunt and, for the
function bench, gmin. The noise bench keeps the sparse solver, because KLU breaks `.noise`, and the
offset bench gained nothing from KLU (39 s a sample either way on the extracted core, the same
offsets to 2 uV), so it keeps the default too.
