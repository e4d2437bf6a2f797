# Operating points lost at slow_cold after the tail and Miller change

To cut the stage-1 tail share of the residual offset, the tail sinks went from 2u/2u to 10u/10u,
and to move the normal corner down, each Miller capacitor went from 20 pF to 25 pF. Two
versions of this change lost a DC operating point at slow_cold, each time with "temperature
limiting function received NaN" and then failed gmin stepping, source stepping and transient
operating point. This is the npn13G2 thermal node at near-zero current, the same fault as the
offset bench's mismatch samples, and not a second solution of the circuit.

| Version | Failing run at slow_cold |
|---|---|
| 10u/10u tails, each 25 pF capacitor as four 64.5 um cap_cmim units | passband bench, enabled operating point |
| 10u/10u tails as one device, each capacitor one 129.1 um unit | recovery bench, disabled operating point (`en` low) |

Either half of the first version converged alone. For the disabled operating point, a
stand-alone copy of the recovery deck with a 2 ns transient in place of the measurement
converged at tt, slow_cold and fast_hot with 2u/2u and 3u/3u tails, and failed at slow_cold with
single devices of 4u/4u to 14u/14u (9u/9u failed at fast_hot instead).

Fix: each Miller capacitor is one cap_cmim instance in the schematic, and each tail sink is
10u/10u drawn as two 10u/5u devices in series. With that, the passband, stability, recovery and
conversion benches converge at tt, slow_cold and fast_hot, and the passband bench at every point
of the corner sweep in the corner-spread notes. The disabled operating point is still fragile
away from the three corners. In the same stand-alone deck, the series tails failed at
ss/typ/-40 C/3.0 V, ss with bcs resistors and capacitors at -40 C/3.0 V, sf/typ/-40 C/3.0 V and
ss/wcs/27 C/3.0 V, and the first circuit failed at ss/wcs/27 C/3.0 V of the same cases. A start
of the recovery bench that needs no disabled operating point, as the offset bench already does,
would remove the risk. The layout draws each capacitor as several units, so the extracted
netlist will need the same check.
