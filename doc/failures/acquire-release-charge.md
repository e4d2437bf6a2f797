# Acquire release charge was not the cause of the fast_hot misses

At the falling edge of `acq` the stage-1 collector common mode drops by about 32 mV within 2 ns
(sample 24 at fast_hot, after the step). We first took this kick for the cause of the
differential jump in the recovery windows and tried two ways to remove it. Both were scratch
copies of the recovery deck of samples 3 and 24 and of the nominal die at fast_hot, schematic.

Breaking the load branch before its dump. `acq_b` turns the load switches off one inverter
after `acq_d` has turned the load dumps on, so the collectors see a short path to gnd. Driving
the load switches from `acq_n` instead made the kick slightly larger (36 mV) and left the
windows unchanged (sample 24, `step_mv` 10.37 mV against 10.35 mV). The kick does not come
from that path.

Cancelling the switch charge at the emitters. Most of the kick is channel and overlap charge of
the emitter short and the acquire tail switches, which the npn array passes on to the
collectors. A 21u/0.5u NMOS dummy on each emitter node, gate on `acq_b`, halved it (16 mV) and
removed it on the nominal die (1.4 mV), but `step_mv` of sample 24 stayed at 10.7 mV and
`enable_mv` of sample 3 at 7.0 mV.

So the windows do not follow the kick. The jump comes from the output common mode, which has
not settled at the end of acquire, as the record "Recovery over mismatch" describes.
Neither change was kept.
