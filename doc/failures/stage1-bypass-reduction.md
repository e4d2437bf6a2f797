# Smaller stage-1 bypass capacitors

To soften the stage-1 common mode in acquire, so that the Miller capacitors load the stage-2
outputs less in common mode, the two bypass capacitors across the 5 Mohm pair were cut from
2 pF to 0.5 pF (cap_cmim 18.3u square). In a scratch copy of the recovery deck of sample 24 at
fast_hot (schematic) the load gates then drifted by 180 mV over the run, as in the
earlier failure "Stage-1 common mode settled in microseconds", and `step_mv` rose from 10.35 to
14.23 mV. The capacitors stay at 2 pF.
