* eucos_core: Gilbert cell with its offset loop, the drawn block

.include gilbert.sp
.include offset_loop.sp

* Every node that a testbench probes is a port, because the extracted netlist keeps only the
* names of its pins. load_cm and load_gate are joined outside, so the stage-1 common-mode loop
* can be broken there.
.subckt eucos_core vcc gnd vib rfb e1 e2 lo_p lo_n outp outn sensep sensen acq en cm_ctl ib1 is2
+ qe1 qe2 c1p c1n e1p e1n load_cm load_gate
Xmixer vcc gnd vib rfb e1 e2 lo_p lo_n outp outn shp shn qe1 qe2 gilbert
Xloop vcc gnd sensep sensen acq en cm_ctl ib1 is2 shp shn c1p c1n e1p e1n load_cm load_gate offset_loop
.ends eucos_core
