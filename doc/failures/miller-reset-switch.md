# Miller reset switch did not turn on while disabled

The Miller capacitors are reset while en is low. An NMOS-only switch across each capacitor did
not conduct, because with the part disabled both capacitor nodes float near VCC, above what the
gate drive of an NMOS can pass. Fix: each reset switch is a transmission gate.
