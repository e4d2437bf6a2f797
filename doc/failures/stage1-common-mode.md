# Stage-1 common mode settled in microseconds

The stage-1 PMOS loads take their gates from a 5 Mohm rhigh pair across the collectors. Its RC
with the load gates made the stage-1 common mode settle over several microseconds after each
acq edge. Fix: 2 pF cap_cmim across each half of the pair, so the load gates
follow the collectors at high frequency and the stage-1 common-mode loop keeps one pole in both
modes.
