# Sizing the recovery step without an operating point

The recovery bench used to size its load step from an `.ac` run at 1 MHz on the enabled
operating point. Without an operating point the size has to come from the transient, and two
first attempts were wrong.

A 10 uA probe pulse while the part is disabled sees only the load resistors. Read 0.3 us after
the supply ramp it gave 1233 ohm at tt, because the shunt gates were still rising from zero and
the shunt PMOS were partly on. Read 4.7 us after the start it gave 1254 ohm, but against the
`.ac` figure it was 1.7 % high in step current at tt, 2.2 % high at slow_cold and 2.8 % low at
fast_hot, since it misses the output conductance of the quad and the shunt pair, which grows
when hot.

A 10 uA step in normal mode, read 26 ns after its edge, gave 1197 ohm at tt. The same step
applied from the DC operating point of the nominal die gave the same 1197 ohm, while `.ac` at
that operating point gives 1276 ohm, flat from 0.6 to 6 MHz. The DM loop gain is a clean
integrator there (0.027 at 2 MHz, in quadrature), so the loop does not explain it.

The gap is npn13G2 self-heating. With `selft=0` on every npn13G2 instance (a scratch copy of
the cells), the step reads 1230 ohm and `.ac` 1239 ohm, within the loop's share. An Nx=1 device
has a thermal time constant near 5 ns in the kit's model (rth 11.3 K/mW, cth 0.43 pJ/K), so the
quad temperature follows any baseband signal, and the transient shows it as a lower output
impedance within 20 ns of the step. The `.ac` figure with self-heating on matches neither.

Fix: the step is sized from the transient itself, which is what the recovery windows judge. A
10 uA probe of two 2 MHz cycles under a Hann window is applied in normal mode 1.55 us after
enable, and the in-phase part of the response gives the open-loop impedance (1202 ohm and
83.2 uA at tt). The old `.ac` sizing (78.4 uA at tt) moved the transient output by about 94 mV
instead of 100 mV. The reading also spreads with mismatch, from 82.6 to 88.3 uA over the 30
samples at tt, so each sample gets its own step.
