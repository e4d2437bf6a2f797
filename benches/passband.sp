EUCOS baseband response, LO static, driven at the input base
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

* RF port terminated; the drive goes to the input base through 50 ohm and a DC block
Rrf rf 0 50
Vsig sig 0 dc 0 ac 1
Rsig sig sig_r 50
Cblock sig_r rfb 1u

* loads
Rlp outp 0 10k
Clp outp 0 1p
Rln outn 0 10k
Cln outn 0 1p

Xdut vcc 0 rf lo lob outp outn iref en acq outp outn cm_ctl cm_ctl rfb eucos_open

.control
set num_threads=1
set wr_vecnames
set wr_singlescale
save v(outp) v(outn)

ac dec 20 1k 1g
let vdiff = v(outp) - v(outn)
wrdata passband_normal.dat vdiff

alterparam acq_on=1
reset
ac dec 20 1k 1g
let vdiff = v(outp) - v(outn)
wrdata passband_acquire.dat vdiff
.endc
.end
