* eucos_core: Gilbert cell with its offset loop, the drawn block

.include gilbert.sp
.include offset_loop.sp

.subckt eucos_core vcc gnd vib rfb e1 e2 lo_p lo_n outp outn sensep sensen acq en cm_ctl ib1 is2
Xmixer vcc gnd vib rfb e1 e2 lo_p lo_n outp outn shp shn gilbert
Xloop vcc gnd sensep sensen acq en cm_ctl ib1 is2 shp shn offset_loop
.ends eucos_core
