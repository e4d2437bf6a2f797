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

* Loop breaks: a large L closes each loop at DC, a large C injects the AC. The breaks that are not
* being measured are closed by a small L and opened to their injection by a tiny C.
.param l_dm=1e-12 c_dm=1e-18 l_cm=1e-12 c_cm=1e-18
.param l_ref=1e-12 c_ref=1e-18 l_lob=1e-12 c_lob=1e-18 l_vib=1e-12 c_vib=1e-18 l_s1=1e-12 c_s1=1e-18

* differential offset loop, at the sense ports
Lsensep outp sensep {l_dm}
Lsensen outn sensen {l_dm}
Cinjp sensep injp {c_dm}
Cinjn sensen injn {c_dm}
Vinjp injp 0 dc 0 ac 0.5
Vinjn injn 0 dc 0 ac -0.5

* output common-mode loop, at cm_ctl
Lcm cm_out cm_in {l_cm}
Cinjc cm_in injc {c_cm}
Vinjc injc 0 dc 0 ac 1

* bias reference loop, at the follower gate
Lref iref ref_gate {l_ref}
Cinjr ref_gate injr {c_ref}
Vinjr injr 0 dc 0 ac 1

* lob amplifier loop, at its sense gate
Llob col_qe lob_sense {l_lob}
Cinjl lob_sense injl {c_lob}
Vinjl injl 0 dc 0 ac 1

* vib amplifier loop, at its sense gate
Lvib col_tail vib_sense {l_vib}
Cinjv vib_sense injv {c_vib}
Vinjv injv 0 dc 0 ac 1

* stage-1 common-mode loop, at the load gates
Ls1 load_cm load_gate {l_s1}
Cinjs load_gate injs {c_s1}
Vinjs injs 0 dc 0 ac 1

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

* differential loop
alterparam l_dm=1e9
alterparam c_dm=1
reset
ac dec 20 1 10g
let loopgain = -(v(outp) - v(outn)) / (v(sensep) - v(sensen))
wrdata stability_dm_normal.dat loopgain
alterparam acq_on=1
reset
ac dec 20 1 10g
let loopgain = -(v(outp) - v(outn)) / (v(sensep) - v(sensen))
wrdata stability_dm_acquire.dat loopgain
alterparam l_dm=1e-12
alterparam c_dm=1e-18

* output common-mode loop
alterparam l_cm=1e9
alterparam c_cm=1
alterparam acq_on=0
reset
ac dec 20 1 10g
let loopgain = -v(cm_out) / v(cm_in)
wrdata stability_cm_normal.dat loopgain
alterparam acq_on=1
reset
ac dec 20 1 10g
let loopgain = -v(cm_out) / v(cm_in)
wrdata stability_cm_acquire.dat loopgain
alterparam l_cm=1e-12
alterparam c_cm=1e-18

* bias reference loop
alterparam l_ref=1e9
alterparam c_ref=1
alterparam acq_on=0
reset
ac dec 20 1 10g
let loopgain = -v(iref) / v(ref_gate)
wrdata stability_ref_normal.dat loopgain
alterparam acq_on=1
reset
ac dec 20 1 10g
let loopgain = -v(iref) / v(ref_gate)
wrdata stability_ref_acquire.dat loopgain
alterparam l_ref=1e-12
alterparam c_ref=1e-18

* lob amplifier loop
alterparam l_lob=1e9
alterparam c_lob=1
alterparam acq_on=0
reset
ac dec 20 1 10g
let loopgain = -v(col_qe) / v(lob_sense)
wrdata stability_lob_normal.dat loopgain
alterparam acq_on=1
reset
ac dec 20 1 10g
let loopgain = -v(col_qe) / v(lob_sense)
wrdata stability_lob_acquire.dat loopgain
alterparam l_lob=1e-12
alterparam c_lob=1e-18

* vib amplifier loop
alterparam l_vib=1e9
alterparam c_vib=1
alterparam acq_on=0
reset
ac dec 20 1 10g
let loopgain = -v(col_tail) / v(vib_sense)
wrdata stability_vib_normal.dat loopgain
alterparam acq_on=1
reset
ac dec 20 1 10g
let loopgain = -v(col_tail) / v(vib_sense)
wrdata stability_vib_acquire.dat loopgain
alterparam l_vib=1e-12
alterparam c_vib=1e-18

* stage-1 common-mode loop
alterparam l_s1=1e9
alterparam c_s1=1
alterparam acq_on=0
reset
ac dec 20 1 10g
let loopgain = -v(load_cm) / v(load_gate)
wrdata stability_stage1_cm_normal.dat loopgain
alterparam acq_on=1
reset
ac dec 20 1 10g
let loopgain = -v(load_cm) / v(load_gate)
wrdata stability_stage1_cm_acquire.dat loopgain
alterparam l_s1=1e-12
alterparam c_s1=1e-18
.endc
.end
