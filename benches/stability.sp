EUCOS loop gains, differential loop broken at the sense ports and common-mode loop at cm_ctl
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

* Loop breaks: a large L closes each loop at DC, a large C injects the AC. The break that is not
* being measured is closed by a small L and opened to its injection by a tiny C.
.param l_dm=1e-12 c_dm=1e-18 l_cm=1e-12 c_cm=1e-18
Lsensep outp sensep {l_dm}
Lsensen outn sensen {l_dm}
Cinjp sensep injp {c_dm}
Cinjn sensen injn {c_dm}
Vinjp injp 0 dc 0 ac 0.5
Vinjn injn 0 dc 0 ac -0.5
Lcm cm_out cm_in {l_cm}
Cinjc cm_in injc {c_cm}
Vinjc injc 0 dc 0 ac 1

* loads
Rlp outp 0 10k
Clp outp 0 1p
Rln outn 0 10k
Cln outn 0 1p

Xdut vcc 0 rf lo lob outp outn iref en acq sensep sensen cm_out cm_in rfb eucos_open

.control
set num_threads=1
set wr_vecnames
set wr_singlescale
save v(outp) v(outn) v(sensep) v(sensen) v(cm_out) v(cm_in)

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
.endc
.end
