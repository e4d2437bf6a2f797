EUCOS noise estimate, LO static, RF path at 2.44 GHz
.include ../cells/eucos.sp

* supply and bias, enabled, normal mode
Vvcc vcc 0 {vdd}
Iref vcc iref 50u
Ven en_drive 0 {vdd}
Ren en_drive en 1k
Vacq acq_drive 0 0
Racq acq_drive acq 1k

* baseband output noise of both LO states, off unless set by --at (make noise-estimate)
.param baseband=0
.csparam baseband={baseband}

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

* output noise from 1 to 10 MHz in each static LO state
if baseband > 0
  noise v(outp,outn) Vrf dec 40 1meg 10meg
  setplot noise3
  wrdata noise_baseband_a.dat onoise_spectrum
  alter Vlo dc = -0.6325
  noise v(outp,outn) Vrf dec 40 1meg 10meg
  setplot noise5
  wrdata noise_baseband_b.dat onoise_spectrum
end
.endc
.end
