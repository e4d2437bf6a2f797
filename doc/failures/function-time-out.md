# Function bench timed out in CI

The function bench runs the whole circuit for 1.51 us at a 16 ps maximum step, about 94,000
steps. Its time-out was set to 20 minutes from runs with a faster ngspice build. In the first
run with the stock ngspice that CI uses, with all eight cores busy, the tt run took 19 minutes
and the slow_cold and fast_hot runs passed 20 minutes, so the function row had no value at those
corners. Fix: the bench's time-out is 45 minutes. The step count is unchanged.
