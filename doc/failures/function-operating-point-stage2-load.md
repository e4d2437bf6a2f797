# Function bench operating point at slow_cold with the stage-2 loads on 333 ohm

With the stage-2 load resistors at 4u by 5.1u (333 ohm) the function bench gave no figure at
slow_cold. Its transient operating point failed with "timestep too small" after the npn13G2
self-heating node of a bias-mirror transistor went to NaN, the failure described in "Operating
point of mismatch samples did not converge". tt and fast_hot ran. The same deck, cut to 2 ns
so that only the operating point was solved, converged with 7.7u (500 ohm) and with 5.0u
(325 ohm) but failed again with 5.2u, so the failure is numerical and not a state of the
circuit.

Fix: the loads are drawn at 5.0u (325 ohm). The function bench then ran whole at slow_cold
(19.12 dB), and its operating point converged at tt and fast_hot in the cut deck. With 333 ohm
the whole bench had given 18.49 dB at tt and 17.56 dB at fast_hot.
