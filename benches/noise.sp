EUCOS noise estimate, LO static, RF path at 2.44 GHz
.include ../cells/eucos.sp

* supply and bias, enabled, normal mode
Vvcc vcc 0 {vdd}
Iref vcc iref 50u
Ven en_drive 0 {vdd}
Ren en_drive en 1k
Vacq acq_drive 0 0
Racq acq_drive acq 1k

* LO static in state A
Vlo lo_emf lob dc 0.6325
Rlo lo_emf lo 50

* RF source
Vrf rf_emf 0 dc 0 ac 1
Rrf rf_emf rf 50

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
noise v(outp,outn) Vrf lin 11 2.39g 2.49g
setplot noise1
wrdata noise.dat inoise_spectrum
.endc
.end
