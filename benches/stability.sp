EUCOS loop gains, every feedback loop broken in turn at its break ports
.include ../cells/eucos.sp

* supply and bias, enabled
Vvcc vcc 0 {vdd}
Iref vcc iref 50u
Ven en_drive 0 {vdd}
Ren en_drive en 1k
.param acq_on=0
Vacq acq_drive 0 {vdd*acq_on}
Racq acq_drive acq 1k

* LO static in state A
Vlo lo_emf lob dc 0.6325
Rlo lo_emf lo 50

* RF port terminated
Rrf rf 0 50

* Loop breaks: a source in series at each break, 0 V at DC, so every loop is closed at the
* operating point as in the product. The source of the loop being measured gets 1 V of AC and
* the loop gain is the return over the drive. Each break drives a gate or base, whose load on
* the return node is small.
Vbreakp sensep outp dc 0 ac 0
Vbreakn sensen outn dc 0 ac 0 180
Vbreakc cm_in cm_out dc 0 ac 0
Vbreakr ref_gate iref dc 0 ac 0
Vbreakl lob_sense col_qe dc 0 ac 0
Vbreakv vib_sense col_tail dc 0 ac 0
Vbreaks load_gate load_cm dc 0 ac 0

* loads
Rlp outp 0 10k
Clp outp 0 1p
Rln outn 0 10k
Cln outn 0 1p

Xdut vcc 0 rf lo lob outp outn iref en acq sensep sensen cm_out cm_in rfb
+ ref_gate col_qe lob_sense col_tail vib_sense load_cm load_gate eucos_break

.control
set num_threads=1
set wr_vecnames
set wr_singlescale
save v(outp) v(outn) v(sensep) v(sensen) v(cm_out) v(cm_in) v(iref) v(ref_gate) v(col_qe) v(lob_sense)
+ v(col_tail) v(vib_sense) v(load_cm) v(load_gate)

* normal mode
alterparam acq_on=0
reset
alter Vbreakp acmag=0.5
alter Vbreakn acmag=0.5
ac dec 20 1 10g
let loopgain = -(v(outp) - v(outn)) / (v(sensep) - v(sensen))
wrdata stability_dm_normal.dat loopgain
alter Vbreakp acmag=0
alter Vbreakn acmag=0
alter Vbreakc acmag=1
ac dec 20 1 10g
let loopgain = -v(cm_out) / v(cm_in)
wrdata stability_cm_normal.dat loopgain
alter Vbreakc acmag=0
alter Vbreakr acmag=1
ac dec 20 1 10g
let loopgain = -v(iref) / v(ref_gate)
wrdata stability_ref_normal.dat loopgain
alter Vbreakr acmag=0
alter Vbreakl acmag=1
ac dec 20 1 10g
let loopgain = -v(col_qe) / v(lob_sense)
wrdata stability_lob_normal.dat loopgain
alter Vbreakl acmag=0
alter Vbreakv acmag=1
ac dec 20 1 10g
let loopgain = -v(col_tail) / v(vib_sense)
wrdata stability_vib_normal.dat loopgain
alter Vbreakv acmag=0
alter Vbreaks acmag=1
ac dec 20 1 10g
let loopgain = -v(load_cm) / v(load_gate)
wrdata stability_stage1_cm_normal.dat loopgain
alter Vbreaks acmag=0

* acquire mode
alterparam acq_on=1
reset
alter Vbreakp acmag=0.5
alter Vbreakn acmag=0.5
ac dec 20 1 10g
let loopgain = -(v(outp) - v(outn)) / (v(sensep) - v(sensen))
wrdata stability_dm_acquire.dat loopgain
alter Vbreakp acmag=0
alter Vbreakn acmag=0
alter Vbreakc acmag=1
ac dec 20 1 10g
let loopgain = -v(cm_out) / v(cm_in)
wrdata stability_cm_acquire.dat loopgain
alter Vbreakc acmag=0
alter Vbreakr acmag=1
ac dec 20 1 10g
let loopgain = -v(iref) / v(ref_gate)
wrdata stability_ref_acquire.dat loopgain
alter Vbreakr acmag=0
alter Vbreakl acmag=1
ac dec 20 1 10g
let loopgain = -v(col_qe) / v(lob_sense)
wrdata stability_lob_acquire.dat loopgain
alter Vbreakl acmag=0
alter Vbreakv acmag=1
ac dec 20 1 10g
let loopgain = -v(col_tail) / v(vib_sense)
wrdata stability_vib_acquire.dat loopgain
alter Vbreakv acmag=0
alter Vbreaks acmag=1
ac dec 20 1 10g
let loopgain = -v(load_cm) / v(load_gate)
wrdata stability_stage1_cm_acquire.dat loopgain
alter Vbreaks acmag=0
.endc
.end
