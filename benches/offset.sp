EUCOS residual offset, normal mode, LO static in each state
.include ../cells/eucos.sp

* supply and bias, enabled, normal mode
Vvcc vcc 0 {vdd}
Iref vcc iref 50u
Ven en_drive 0 {vdd}
Ren en_drive en 1k
Vacq acq_drive 0 0
Racq acq_drive acq 1k

* LO static, state A first
Vlo lo_emf lob dc 0.6325
Rlo lo_emf lo 50

* RF port terminated
Rrf rf 0 50

* loads
Rlp outp 0 10k
Clp outp 0 1p
Rln outn 0 10k
Cln outn 0 1p

Xdut vcc 0 rf lo lob outp outn iref en acq eucos

.control
set num_threads=1
set wr_vecnames
set wr_singlescale
save v(outp) v(outn)

* A static LO makes the settled state an operating point; the transient from it shows that it holds.
tran 20n 2u 0 20n
let vdiff = v(outp) - v(outn)
wrdata offset_a.dat vdiff

alter Vlo dc = -0.6325
tran 20n 2u 0 20n
let vdiff = v(outp) - v(outn)
wrdata offset_b.dat vdiff
.endc
.end
