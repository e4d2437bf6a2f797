# Recovery window ran past the end of the run

The recovery bench first ran to 4.1 us. The measurement finds each event at the 50% point of
its edge, 0.5 ns after the edge starts, so the step window (1.0 to 1.5 us after the step) ended
0.5 ns after the last sample and the figure was refused. Fix: the bench runs to 4.12 us and the
function bench to 1.51 us, so every window lies inside its run.
