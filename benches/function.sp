EUCOS whole circuit from enable, LO and RF running
.include ../cells/eucos.sp

* supply and bias
Vvcc vcc 0 {vdd}
Iref vcc iref 50u

* enable at 5 ns with a 300 ns acquire pulse
Ven en_drive 0 pulse(0 {vdd} 5n 1n 1n 10u 20u)
Ren en_drive en 1k
Vacq acq_drive 0 pulse(0 {vdd} 5n 1n 1n 299n 20u)
Racq acq_drive acq 1k

* LO 0 dBm at 2.44 GHz from 50 ohm between lob and lo
Vlo lo_emf lob sin(0 0.6325 2.44g)
Rlo lo_emf lo 50

* RF -40 dBm available at 2.448 GHz
* if_offset and rf_emf_amp move the tone for the held-offset record after acquire
.param if_offset=8meg rf_emf_amp=6.325m
Vrf rf_emf 0 sin(0 {rf_emf_amp} {2.44g + if_offset})
Rrf rf_emf rf 50

* loads
Rlp outp 0 10k
Clp outp 0 1p
Rln outn 0 10k
Cln outn 0 1p

Xdut vcc 0 rf lo lob outp outn iref en acq eucos

* KLU: the extracted core's 1,600 coupling capacitors make the default sparse solver 5 to 15
* times slower here. KLU has no absolute pivot tolerance, and with every block off before enable
* its operating point converges only with 1 nS across each junction (gmin), 3 nA at 3 V, which
* moved the gain at tt by 0.0006 dB on the schematic. rshunt adds 1 Tohm from every node to ground.
.option klu rshunt=1e12 gmin=1e-9

.control
set num_threads=1
set wr_vecnames
set wr_singlescale
save v(outp) v(outn) v(en)
tran 20p 1.51u 0 20p
let vdiff = v(outp) - v(outn)
let enable = v(en)
wrdata function.dat vdiff enable
.endc
.end
