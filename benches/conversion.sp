EUCOS conversion gain, RF at LO + 8 MHz and -40 dBm
.include ../cells/eucos.sp

* supply and bias, enabled, normal mode
Vvcc vcc 0 {vdd}
Iref vcc iref 50u
Ven en_drive 0 {vdd}
Ren en_drive en 1k
Vacq acq_drive 0 0
Racq acq_drive acq 1k

* LO 0 dBm at 2.44 GHz from 50 ohm between lob and lo
.param lo_dbm=0 lo_freq=2.44g rf_offset=8meg
Vlo lo_emf lob sin(0 {0.6325 * pow(10, lo_dbm / 20)} {lo_freq})
Rlo lo_emf lo 50

* RF -40 dBm available at 2.448 GHz
Vrf rf_emf 0 sin(0 6.325m {lo_freq + rf_offset})
Rrf rf_emf rf 50

* loads
Rlp outp 0 10k
Clp outp 0 1p
Rln outn 0 10k
Cln outn 0 1p

Xdut vcc 0 rf lo lob outp outn iref en acq eucos

* KLU: the extracted core's 1,600 coupling capacitors make the default sparse solver 5 to 15
* times slower here; rshunt puts 1 Tohm from every node to ground, which KLU needs for an operating
* point of the extracted core at fast_hot (1 pA per volt, far below any bias current)
.option klu rshunt=1e12

.control
set num_threads=1
set wr_vecnames
set wr_singlescale
save v(outp) v(outn) v(vcc) i(Vvcc) v(outn) v(xdut.xopen.e1) v(xdut.xopen.e2) v(xdut.xopen.lo_n) v(xdut.xopen.lo_p) v(xdut.xopen.vib) v(xdut.col_qe) v(xdut.col_tail) v(xdut.xopen.xbias.col_x) v(xdut.xopen.xbias.vb_c) v(xdut.xopen.c1n) v(xdut.xopen.c1p) v(xdut.xopen.e1n) v(xdut.xopen.e1p) v(xdut.xopen.qe1) v(xdut.xopen.qe2)
tran 10p 200n 0 10p
let vdiff = v(outp) - v(outn)
let vcm = (v(outp) + v(outn)) / 2
let psupply = -v(vcc) * i(Vvcc)
wrdata conversion.dat vdiff vcm psupply

* collector-emitter voltage of every npn13G2, one vector per distinct node pair
let vce_input_1 = v(xdut.xopen.qe1) - v(xdut.xopen.e1)
let vce_input_2 = v(xdut.xopen.qe2) - v(xdut.xopen.e2)
let vce_quad_p1 = v(outp) - v(xdut.xopen.qe1)
let vce_quad_n1 = v(outn) - v(xdut.xopen.qe1)
let vce_quad_p2 = v(outp) - v(xdut.xopen.qe2)
let vce_quad_n2 = v(outn) - v(xdut.xopen.qe2)
let vce_follower_p = v(vcc) - v(xdut.xopen.lo_p)
let vce_follower_n = v(vcc) - v(xdut.xopen.lo_n)
let vce_stage1_p = v(xdut.xopen.c1p) - v(xdut.xopen.e1p)
let vce_stage1_n = v(xdut.xopen.c1n) - v(xdut.xopen.e1n)
let vce_replica_follower = v(vcc) - v(xdut.xopen.xbias.col_x)
let vce_replica_quad = v(xdut.xopen.xbias.col_x) - v(xdut.col_qe)
let vce_replica_input = v(xdut.col_qe) - v(xdut.col_tail)
let vce_vib_follower = v(xdut.xopen.xbias.vb_c) - v(xdut.xopen.vib)
wrdata conversion_vce.dat vce_input_1 vce_input_2 vce_quad_p1 vce_quad_n1 vce_quad_p2 vce_quad_n2 vce_follower_p vce_follower_n vce_stage1_p vce_stage1_n vce_replica_follower vce_replica_quad vce_replica_input vce_vib_follower
.endc
.end
