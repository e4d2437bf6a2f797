EUCOS residual offset, normal mode, LO static in each state
.include ../cells/eucos.sp

* Power-up from zero, then enable with its acquire pulse. A mismatch sample's DC operating
* point often fails to converge (npn13G2 self-heating goes to NaN), so the settled normal-mode
* state is reached by the product's own start-up instead, from initial conditions of zero.
Vvcc vcc 0 pwl(0 0 200n {vdd})
Iref vcc iref 50u
Ven en_drive 0 pulse(0 {vdd} 300n 1n 1n 1 2)
Ren en_drive en 1k
Vacq acq_drive 0 pulse(0 {vdd} 300n 1n 1n 299n 2)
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

* the normal-mode loop settles with a time constant near 3.8 us (4.1 us at the slow end) after acquire ends at 0.6 us
tran 20n 25u 0 20n uic
let vdiff = v(outp) - v(outn)
wrdata offset_a.dat vdiff

alter Vlo dc = -0.6325
tran 20n 25u 0 20n uic
let vdiff = v(outp) - v(outn)
wrdata offset_b.dat vdiff
.endc
.end
