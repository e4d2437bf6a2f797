* eucos: top level with the lumped input match, degeneration coils and wire loads

.include bias_mirror.sp
.include lo_buffer.sp
.include eucos_core.sp
.include cmfb_amp.sp

* Every loop open: the sense ports, the common-mode control and the break points of the local
* loops are separate pins, so the stability bench can break each in turn. The local loops break
* at a gate (ref_gate, lob_sense, vib_sense, load_gate) fed from iref, col_qe, col_tail and load_cm.
.subckt eucos_break vcc gnd rf lo lob outp outn iref en acq sensep sensen cm_out cm_in rfb
+ ref_gate col_qe lob_sense col_tail vib_sense load_cm load_gate
Xbias vcc gnd iref en tail lo_p lo_n ib1 is2 icm lob vib vcmref ref_gate col_qe lob_sense col_tail vib_sense
+ bias_mirror
Xlo vcc gnd lo lob lo_p lo_n lo_buffer
Xcore vcc gnd vib rfb e1 e2 lo_p lo_n outp outn sensep sensen acq en cm_in ib1 is2
+ qe1 qe2 c1p c1n e1p e1n load_cm load_gate eucos_core
Xcmfb vcc gnd outp outn vcmref icm cm_out cmfb_amp

* input match: DC block, series coil up to the 100 ohm base feeds, shunt C at the base
* There is no path from rfb to ground below RF, so base 1 follows vib at baseband.
Xcblock rf rf_m cap_cmim w=57.7u l=57.7u
Lmatch rf_m rf_l 4.3n
Rmatch rf_l rfb 6.6
Xcshunt rfb gnd cap_cmim w=20u l=20u

* degeneration coils, Q = 10 at 2.44 GHz
Le1 e1 e1_l 2n
Rle1 e1_l tail 3.07
Le2 e2 e2_l 2n
Rle2 e2_l tail 3.07

* estimated wire loads of the routes between blocks
* The core's own wiring comes from its extraction, so only routes outside it stay here.
Cw_outp outp gnd 40f ; core to the common-mode sense and the output pads
Cw_outn outn gnd 40f
Cw_lop lo_p gnd 25f ; LO buffer to the quad bases
Cw_lon lo_n gnd 25f
Cw_tail tail gnd 20f ; bias block's tail sink to the degeneration coils
Cw_vib vib gnd 20f ; bias block's base-bias follower to the core
Cw_cm cm_out gnd 15f ; common-mode amplifier to the shunt gates
Cw_vcmref vcmref gnd 10f ; bias block to the common-mode amplifier
.ends eucos_break

* The local loops closed, the offset and common-mode loops still open, for the passband bench
.subckt eucos_open vcc gnd rf lo lob outp outn iref en acq sensep sensen cm_out cm_in rfb
Xbreak vcc gnd rf lo lob outp outn iref en acq sensep sensen cm_out cm_in rfb
+ iref col_qe col_qe col_tail col_tail load_gate load_gate eucos_break
.ends eucos_open

.subckt eucos vcc gnd rf lo lob outp outn iref en acq
Xopen vcc gnd rf lo lob outp outn iref en acq outp outn cm_ctl cm_ctl rfb
+ iref col_qe col_qe col_tail col_tail load_gate load_gate eucos_break
.ends eucos
