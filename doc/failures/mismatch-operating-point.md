# Operating point of mismatch samples did not converge

The offset bench first took the settled offset from the DC operating point of each static LO
state, as planned. In the 30-sample run at tt, 11 samples failed: the first Newton iteration
makes the npn13G2 self-heating node NaN ("temperature limiting function received NaN"), and gmin
stepping, source stepping and the transient operating point all fail from there. Running the
operating point as a pseudo-transient from zero (optran without the first iteration) made it
worse (20 of 30), and a supply ramp inside optran failed on every sample, because the thermal
node goes to NaN at the zero current of the ramp's start.

Fix: the offset bench no longer asks for a DC operating point. It starts from zero initial
conditions (uic), ramps the supply over 200 ns, enables the part with its own 300 ns acquire
pulse and lets the normal-mode loop settle for 25 us at 20 ns steps. All 30 samples then run,
and the samples whose operating point had converged give the same offset within 0.02 mV. The
settled offset is the mean over the last 0.5 us, and offset_drift_mv gives its change over the
2 us before, to show that the loop has settled.
