EUCOS headroom, settled from power-up in normal mode, LO static in each state
.include ../cells/eucos.sp

* Same start as the offset bench: power-up from zero with uic, enable with its acquire pulse,
* because the operating point of some corners and samples does not converge.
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
save v(lob) v(outn) v(outp) v(vcc) v(xdut.xopen.e1) v(xdut.xopen.e2) v(xdut.xopen.lo_n) v(xdut.xopen.lo_p) v(xdut.rfb) v(outn) v(outp) v(xdut.xopen.vib) v(xdut.col_qe) v(xdut.col_tail) v(xdut.xopen.xbias.col_x) v(xdut.xopen.xbias.vb_b) v(xdut.xopen.xbias.vb_c) v(xdut.xopen.c1n) v(xdut.xopen.c1p) v(xdut.xopen.e1n) v(xdut.xopen.e1p) v(xdut.xopen.xcore.shn) v(xdut.xopen.xcore.shp) v(xdut.xopen.xcore.xmixer.b2) v(xdut.xopen.qe1) v(xdut.xopen.qe2) v(xdut.xopen.xlo.lo_mid)
save @n.xdut.xopen.xbias.xmt.nsg13_hv_nmos[vds] @n.xdut.xopen.xbias.xmt.nsg13_hv_nmos[vdss]
save @n.xdut.xopen.xbias.xmlp.nsg13_hv_nmos[vds] @n.xdut.xopen.xbias.xmlp.nsg13_hv_nmos[vdss]
save @n.xdut.xopen.xbias.xmlpc.nsg13_hv_nmos[vds] @n.xdut.xopen.xbias.xmlpc.nsg13_hv_nmos[vdss]
save @n.xdut.xopen.xbias.xmln.nsg13_hv_nmos[vds] @n.xdut.xopen.xbias.xmln.nsg13_hv_nmos[vdss]
save @n.xdut.xopen.xbias.xmlnc.nsg13_hv_nmos[vds] @n.xdut.xopen.xbias.xmlnc.nsg13_hv_nmos[vdss]
save @n.xdut.xopen.xbias.xms2.nsg13_hv_nmos[vds] @n.xdut.xopen.xbias.xms2.nsg13_hv_nmos[vdss]
save @n.xdut.xopen.xbias.xms2c.nsg13_hv_nmos[vds] @n.xdut.xopen.xbias.xms2c.nsg13_hv_nmos[vdss]
save @n.xdut.xopen.xbias.xmcm.nsg13_hv_nmos[vds] @n.xdut.xopen.xbias.xmcm.nsg13_hv_nmos[vdss]
save @n.xdut.xopen.xbias.xmcmc.nsg13_hv_nmos[vds] @n.xdut.xopen.xbias.xmcmc.nsg13_hv_nmos[vdss]
save @n.xdut.xopen.xbias.xmvc.nsg13_hv_nmos[vds] @n.xdut.xopen.xbias.xmvc.nsg13_hv_nmos[vdss]
save @n.xdut.xopen.xbias.xmvcc.nsg13_hv_nmos[vds] @n.xdut.xopen.xbias.xmvcc.nsg13_hv_nmos[vdss]
save @n.xdut.xopen.xbias.xmvb.nsg13_hv_nmos[vds] @n.xdut.xopen.xbias.xmvb.nsg13_hv_nmos[vdss]
save @n.xdut.xopen.xbias.xmvbc.nsg13_hv_nmos[vds] @n.xdut.xopen.xbias.xmvbc.nsg13_hv_nmos[vdss]
save @n.xdut.xopen.xbias.xmld.nsg13_hv_nmos[vds] @n.xdut.xopen.xbias.xmld.nsg13_hv_nmos[vdss]
save @n.xdut.xopen.xbias.xmtr.nsg13_hv_nmos[vds] @n.xdut.xopen.xbias.xmtr.nsg13_hv_nmos[vdss]
save @n.xdut.xopen.xbias.xmr.nsg13_hv_nmos[vds] @n.xdut.xopen.xbias.xmr.nsg13_hv_nmos[vdss]
save @n.xdut.xopen.xbias.xmrc.nsg13_hv_nmos[vds] @n.xdut.xopen.xbias.xmrc.nsg13_hv_nmos[vdss]
save @n.xdut.xopen.xbias.xmpmn.nsg13_hv_nmos[vds] @n.xdut.xopen.xbias.xmpmn.nsg13_hv_nmos[vdss]
save @n.xdut.xopen.xbias.xmpmc.nsg13_hv_nmos[vds] @n.xdut.xopen.xbias.xmpmc.nsg13_hv_nmos[vdss]
save @n.xdut.xopen.xbias.xmib.nsg13_hv_pmos[vds] @n.xdut.xopen.xbias.xmib.nsg13_hv_pmos[vdss]
save @n.xdut.xopen.xbias.xmqr.nsg13_hv_pmos[vds] @n.xdut.xopen.xbias.xmqr.nsg13_hv_pmos[vdss]
save @n.xdut.xopen.xbias.xlt.nsg13_hv_pmos[vds] @n.xdut.xopen.xbias.xlt.nsg13_hv_pmos[vdss]
save @n.xdut.xopen.xbias.xlp2.nsg13_hv_pmos[vds] @n.xdut.xopen.xbias.xlp2.nsg13_hv_pmos[vdss]
save @n.xdut.xopen.xbias.xvt.nsg13_hv_pmos[vds] @n.xdut.xopen.xbias.xvt.nsg13_hv_pmos[vdss]
save @n.xdut.xopen.xbias.xvp2.nsg13_hv_pmos[vds] @n.xdut.xopen.xbias.xvp2.nsg13_hv_pmos[vdss]
save @n.xdut.xopen.xcore.xloop.xmtp1.nsg13_hv_nmos[vds] @n.xdut.xopen.xcore.xloop.xmtp1.nsg13_hv_nmos[vdss]
save @n.xdut.xopen.xcore.xloop.xmtn1.nsg13_hv_nmos[vds] @n.xdut.xopen.xcore.xloop.xmtn1.nsg13_hv_nmos[vdss]
save @n.xdut.xopen.xcore.xloop.xmatp.nsg13_hv_nmos[vds] @n.xdut.xopen.xcore.xloop.xmatp.nsg13_hv_nmos[vdss]
save @n.xdut.xopen.xcore.xloop.xmatn.nsg13_hv_nmos[vds] @n.xdut.xopen.xcore.xloop.xmatn.nsg13_hv_nmos[vdss]
save @n.xdut.xopen.xcore.xloop.xmlp.nsg13_hv_pmos[vds] @n.xdut.xopen.xcore.xloop.xmlp.nsg13_hv_pmos[vdss]
save @n.xdut.xopen.xcore.xloop.xmln.nsg13_hv_pmos[vds] @n.xdut.xopen.xcore.xloop.xmln.nsg13_hv_pmos[vdss]
save @n.xdut.xopen.xcore.xloop.xmalp.nsg13_hv_pmos[vds] @n.xdut.xopen.xcore.xloop.xmalp.nsg13_hv_pmos[vdss]
save @n.xdut.xopen.xcore.xloop.xmaln.nsg13_hv_pmos[vds] @n.xdut.xopen.xcore.xloop.xmaln.nsg13_hv_pmos[vdss]
save @n.xdut.xopen.xcore.xloop.xm2p.nsg13_hv_nmos[vds] @n.xdut.xopen.xcore.xloop.xm2p.nsg13_hv_nmos[vdss]
save @n.xdut.xopen.xcore.xloop.xm2n.nsg13_hv_nmos[vds] @n.xdut.xopen.xcore.xloop.xm2n.nsg13_hv_nmos[vdss]
save @n.xdut.xopen.xcore.xloop.xml2p.nsg13_hv_pmos[vds] @n.xdut.xopen.xcore.xloop.xml2p.nsg13_hv_pmos[vdss]
save @n.xdut.xopen.xcore.xloop.xml2n.nsg13_hv_pmos[vds] @n.xdut.xopen.xcore.xloop.xml2n.nsg13_hv_pmos[vdss]
save @n.xdut.xopen.xcmfb.xm1.nsg13_hv_nmos[vds] @n.xdut.xopen.xcmfb.xm1.nsg13_hv_nmos[vdss]
save @n.xdut.xopen.xcmfb.xm2.nsg13_hv_nmos[vds] @n.xdut.xopen.xcmfb.xm2.nsg13_hv_nmos[vdss]
save @n.xdut.xopen.xbias.xmt.nsg13_hv_nmos[vds] @n.xdut.xopen.xbias.xmt.nsg13_hv_nmos[vdss]
save @n.xdut.xopen.xbias.xmlp.nsg13_hv_nmos[vds] @n.xdut.xopen.xbias.xmlp.nsg13_hv_nmos[vdss]
save @n.xdut.xopen.xbias.xmlpc.nsg13_hv_nmos[vds] @n.xdut.xopen.xbias.xmlpc.nsg13_hv_nmos[vdss]
save @n.xdut.xopen.xbias.xmln.nsg13_hv_nmos[vds] @n.xdut.xopen.xbias.xmln.nsg13_hv_nmos[vdss]
save @n.xdut.xopen.xbias.xmlnc.nsg13_hv_nmos[vds] @n.xdut.xopen.xbias.xmlnc.nsg13_hv_nmos[vdss]
save @n.xdut.xopen.xbias.xms2.nsg13_hv_nmos[vds] @n.xdut.xopen.xbias.xms2.nsg13_hv_nmos[vdss]
save @n.xdut.xopen.xbias.xms2c.nsg13_hv_nmos[vds] @n.xdut.xopen.xbias.xms2c.nsg13_hv_nmos[vdss]
save @n.xdut.xopen.xbias.xmcm.nsg13_hv_nmos[vds] @n.xdut.xopen.xbias.xmcm.nsg13_hv_nmos[vdss]
save @n.xdut.xopen.xbias.xmcmc.nsg13_hv_nmos[vds] @n.xdut.xopen.xbias.xmcmc.nsg13_hv_nmos[vdss]
save @n.xdut.xopen.xbias.xmvc.nsg13_hv_nmos[vds] @n.xdut.xopen.xbias.xmvc.nsg13_hv_nmos[vdss]
save @n.xdut.xopen.xbias.xmvcc.nsg13_hv_nmos[vds] @n.xdut.xopen.xbias.xmvcc.nsg13_hv_nmos[vdss]
save @n.xdut.xopen.xbias.xmvb.nsg13_hv_nmos[vds] @n.xdut.xopen.xbias.xmvb.nsg13_hv_nmos[vdss]
save @n.xdut.xopen.xbias.xmvbc.nsg13_hv_nmos[vds] @n.xdut.xopen.xbias.xmvbc.nsg13_hv_nmos[vdss]
save @n.xdut.xopen.xbias.xmld.nsg13_hv_nmos[vds] @n.xdut.xopen.xbias.xmld.nsg13_hv_nmos[vdss]
save @n.xdut.xopen.xbias.xmtr.nsg13_hv_nmos[vds] @n.xdut.xopen.xbias.xmtr.nsg13_hv_nmos[vdss]
save @n.xdut.xopen.xbias.xmr.nsg13_hv_nmos[vds] @n.xdut.xopen.xbias.xmr.nsg13_hv_nmos[vdss]
save @n.xdut.xopen.xbias.xmrc.nsg13_hv_nmos[vds] @n.xdut.xopen.xbias.xmrc.nsg13_hv_nmos[vdss]
save @n.xdut.xopen.xbias.xmpmn.nsg13_hv_nmos[vds] @n.xdut.xopen.xbias.xmpmn.nsg13_hv_nmos[vdss]
save @n.xdut.xopen.xbias.xmpmc.nsg13_hv_nmos[vds] @n.xdut.xopen.xbias.xmpmc.nsg13_hv_nmos[vdss]
save @n.xdut.xopen.xbias.xmib.nsg13_hv_pmos[vds] @n.xdut.xopen.xbias.xmib.nsg13_hv_pmos[vdss]
save @n.xdut.xopen.xbias.xmqr.nsg13_hv_pmos[vds] @n.xdut.xopen.xbias.xmqr.nsg13_hv_pmos[vdss]
save @n.xdut.xopen.xbias.xlt.nsg13_hv_pmos[vds] @n.xdut.xopen.xbias.xlt.nsg13_hv_pmos[vdss]
save @n.xdut.xopen.xbias.xlp2.nsg13_hv_pmos[vds] @n.xdut.xopen.xbias.xlp2.nsg13_hv_pmos[vdss]
save @n.xdut.xopen.xbias.xvt.nsg13_hv_pmos[vds] @n.xdut.xopen.xbias.xvt.nsg13_hv_pmos[vdss]
save @n.xdut.xopen.xbias.xvp2.nsg13_hv_pmos[vds] @n.xdut.xopen.xbias.xvp2.nsg13_hv_pmos[vdss]
save @n.xdut.xopen.xcore.xloop.xmtp1.nsg13_hv_nmos[vds] @n.xdut.xopen.xcore.xloop.xmtp1.nsg13_hv_nmos[vdss]
save @n.xdut.xopen.xcore.xloop.xmtn1.nsg13_hv_nmos[vds] @n.xdut.xopen.xcore.xloop.xmtn1.nsg13_hv_nmos[vdss]
save @n.xdut.xopen.xcore.xloop.xmatp.nsg13_hv_nmos[vds] @n.xdut.xopen.xcore.xloop.xmatp.nsg13_hv_nmos[vdss]
save @n.xdut.xopen.xcore.xloop.xmatn.nsg13_hv_nmos[vds] @n.xdut.xopen.xcore.xloop.xmatn.nsg13_hv_nmos[vdss]
save @n.xdut.xopen.xcore.xloop.xmlp.nsg13_hv_pmos[vds] @n.xdut.xopen.xcore.xloop.xmlp.nsg13_hv_pmos[vdss]
save @n.xdut.xopen.xcore.xloop.xmln.nsg13_hv_pmos[vds] @n.xdut.xopen.xcore.xloop.xmln.nsg13_hv_pmos[vdss]
save @n.xdut.xopen.xcore.xloop.xmalp.nsg13_hv_pmos[vds] @n.xdut.xopen.xcore.xloop.xmalp.nsg13_hv_pmos[vdss]
save @n.xdut.xopen.xcore.xloop.xmaln.nsg13_hv_pmos[vds] @n.xdut.xopen.xcore.xloop.xmaln.nsg13_hv_pmos[vdss]
save @n.xdut.xopen.xcore.xloop.xm2p.nsg13_hv_nmos[vds] @n.xdut.xopen.xcore.xloop.xm2p.nsg13_hv_nmos[vdss]
save @n.xdut.xopen.xcore.xloop.xm2n.nsg13_hv_nmos[vds] @n.xdut.xopen.xcore.xloop.xm2n.nsg13_hv_nmos[vdss]
save @n.xdut.xopen.xcore.xloop.xml2p.nsg13_hv_pmos[vds] @n.xdut.xopen.xcore.xloop.xml2p.nsg13_hv_pmos[vdss]
save @n.xdut.xopen.xcore.xloop.xml2n.nsg13_hv_pmos[vds] @n.xdut.xopen.xcore.xloop.xml2n.nsg13_hv_pmos[vdss]
save @n.xdut.xopen.xcmfb.xm1.nsg13_hv_nmos[vds] @n.xdut.xopen.xcmfb.xm1.nsg13_hv_nmos[vdss]
save @n.xdut.xopen.xcmfb.xm2.nsg13_hv_nmos[vds] @n.xdut.xopen.xcmfb.xm2.nsg13_hv_nmos[vdss]

* the bias settles within 1 us of enable, and 4 us leaves the loop's own settling under 1 mV
foreach state a b
  strcmp other $state b
  if $other = 0
    alter Vlo dc = -0.6325
  end
  tran 20n 4u 0 20n uic

  * npn13G2 groups
  let vce_input_1 = v(xdut.xopen.qe1) - v(xdut.xopen.e1)
  let vbc_input_1 = v(xdut.rfb) - v(xdut.xopen.qe1)
  let vce_input_2 = v(xdut.xopen.qe2) - v(xdut.xopen.e2)
  let vbc_input_2 = v(xdut.xopen.xcore.xmixer.b2) - v(xdut.xopen.qe2)
  let vce_quad_3 = v(outp) - v(xdut.xopen.qe1)
  let vbc_quad_3 = v(xdut.xopen.lo_p) - v(outp)
  let vce_quad_4 = v(outn) - v(xdut.xopen.qe1)
  let vbc_quad_4 = v(xdut.xopen.lo_n) - v(outn)
  let vce_quad_5 = v(outp) - v(xdut.xopen.qe2)
  let vbc_quad_5 = v(xdut.xopen.lo_n) - v(outp)
  let vce_quad_6 = v(outn) - v(xdut.xopen.qe2)
  let vbc_quad_6 = v(xdut.xopen.lo_p) - v(outn)
  let vce_follower_p = v(vcc) - v(xdut.xopen.lo_p)
  let vbc_follower_p = v(xdut.xopen.xlo.lo_mid) - v(vcc)
  let vce_follower_n = v(vcc) - v(xdut.xopen.lo_n)
  let vbc_follower_n = v(lob) - v(vcc)
  let vce_stage1_p = v(xdut.xopen.c1p) - v(xdut.xopen.e1p)
  let vbc_stage1_p = v(outp) - v(xdut.xopen.c1p)
  let vce_stage1_n = v(xdut.xopen.c1n) - v(xdut.xopen.e1n)
  let vbc_stage1_n = v(outn) - v(xdut.xopen.c1n)
  let vce_replica_follower = v(vcc) - v(xdut.xopen.xbias.col_x)
  let vbc_replica_follower = v(lob) - v(vcc)
  let vce_replica_quad = v(xdut.xopen.xbias.col_x) - v(xdut.col_qe)
  let vbc_replica_quad = v(xdut.xopen.xbias.col_x) - v(xdut.xopen.xbias.col_x)
  let vce_replica_input = v(xdut.col_qe) - v(xdut.col_tail)
  let vbc_replica_input = v(xdut.xopen.vib) - v(xdut.col_qe)
  let vce_vib_follower = v(xdut.xopen.xbias.vb_c) - v(xdut.xopen.vib)
  let vbc_vib_follower = v(xdut.xopen.xbias.vb_b) - v(xdut.xopen.xbias.vb_c)

  * current sources and pairs, |Vds| above |Vdsat|
  let sat_tail_sink = abs(@n.xdut.xopen.xbias.xmt.nsg13_hv_nmos[vds]) - abs(@n.xdut.xopen.xbias.xmt.nsg13_hv_nmos[vdss])
  let sat_lo_sink_p = abs(@n.xdut.xopen.xbias.xmlp.nsg13_hv_nmos[vds]) - abs(@n.xdut.xopen.xbias.xmlp.nsg13_hv_nmos[vdss])
  let sat_lo_cascode_p = abs(@n.xdut.xopen.xbias.xmlpc.nsg13_hv_nmos[vds]) - abs(@n.xdut.xopen.xbias.xmlpc.nsg13_hv_nmos[vdss])
  let sat_lo_sink_n = abs(@n.xdut.xopen.xbias.xmln.nsg13_hv_nmos[vds]) - abs(@n.xdut.xopen.xbias.xmln.nsg13_hv_nmos[vdss])
  let sat_lo_cascode_n = abs(@n.xdut.xopen.xbias.xmlnc.nsg13_hv_nmos[vds]) - abs(@n.xdut.xopen.xbias.xmlnc.nsg13_hv_nmos[vdss])
  let sat_stage2_sink = abs(@n.xdut.xopen.xbias.xms2.nsg13_hv_nmos[vds]) - abs(@n.xdut.xopen.xbias.xms2.nsg13_hv_nmos[vdss])
  let sat_stage2_cascode = abs(@n.xdut.xopen.xbias.xms2c.nsg13_hv_nmos[vds]) - abs(@n.xdut.xopen.xbias.xms2c.nsg13_hv_nmos[vdss])
  let sat_cmfb_sink = abs(@n.xdut.xopen.xbias.xmcm.nsg13_hv_nmos[vds]) - abs(@n.xdut.xopen.xbias.xmcm.nsg13_hv_nmos[vdss])
  let sat_cmfb_cascode = abs(@n.xdut.xopen.xbias.xmcmc.nsg13_hv_nmos[vds]) - abs(@n.xdut.xopen.xbias.xmcmc.nsg13_hv_nmos[vdss])
  let sat_vcmref_sink = abs(@n.xdut.xopen.xbias.xmvc.nsg13_hv_nmos[vds]) - abs(@n.xdut.xopen.xbias.xmvc.nsg13_hv_nmos[vdss])
  let sat_vcmref_cascode = abs(@n.xdut.xopen.xbias.xmvcc.nsg13_hv_nmos[vds]) - abs(@n.xdut.xopen.xbias.xmvcc.nsg13_hv_nmos[vdss])
  let sat_vib_sink = abs(@n.xdut.xopen.xbias.xmvb.nsg13_hv_nmos[vds]) - abs(@n.xdut.xopen.xbias.xmvb.nsg13_hv_nmos[vdss])
  let sat_vib_cascode = abs(@n.xdut.xopen.xbias.xmvbc.nsg13_hv_nmos[vds]) - abs(@n.xdut.xopen.xbias.xmvbc.nsg13_hv_nmos[vdss])
  let sat_ladder_sink = abs(@n.xdut.xopen.xbias.xmld.nsg13_hv_nmos[vds]) - abs(@n.xdut.xopen.xbias.xmld.nsg13_hv_nmos[vdss])
  let sat_replica_sink = abs(@n.xdut.xopen.xbias.xmtr.nsg13_hv_nmos[vds]) - abs(@n.xdut.xopen.xbias.xmtr.nsg13_hv_nmos[vdss])
  let sat_reference = abs(@n.xdut.xopen.xbias.xmr.nsg13_hv_nmos[vds]) - abs(@n.xdut.xopen.xbias.xmr.nsg13_hv_nmos[vdss])
  let sat_reference_cascode = abs(@n.xdut.xopen.xbias.xmrc.nsg13_hv_nmos[vds]) - abs(@n.xdut.xopen.xbias.xmrc.nsg13_hv_nmos[vdss])
  let sat_pmos_master = abs(@n.xdut.xopen.xbias.xmpmn.nsg13_hv_nmos[vds]) - abs(@n.xdut.xopen.xbias.xmpmn.nsg13_hv_nmos[vdss])
  let sat_pmos_master_cascode = abs(@n.xdut.xopen.xbias.xmpmc.nsg13_hv_nmos[vds]) - abs(@n.xdut.xopen.xbias.xmpmc.nsg13_hv_nmos[vdss])
  let sat_ib1_source = abs(@n.xdut.xopen.xbias.xmib.nsg13_hv_pmos[vds]) - abs(@n.xdut.xopen.xbias.xmib.nsg13_hv_pmos[vdss])
  let sat_qe_source = abs(@n.xdut.xopen.xbias.xmqr.nsg13_hv_pmos[vds]) - abs(@n.xdut.xopen.xbias.xmqr.nsg13_hv_pmos[vdss])
  let sat_lob_amp_tail = abs(@n.xdut.xopen.xbias.xlt.nsg13_hv_pmos[vds]) - abs(@n.xdut.xopen.xbias.xlt.nsg13_hv_pmos[vdss])
  let sat_lob_amp_load = abs(@n.xdut.xopen.xbias.xlp2.nsg13_hv_pmos[vds]) - abs(@n.xdut.xopen.xbias.xlp2.nsg13_hv_pmos[vdss])
  let sat_vib_amp_tail = abs(@n.xdut.xopen.xbias.xvt.nsg13_hv_pmos[vds]) - abs(@n.xdut.xopen.xbias.xvt.nsg13_hv_pmos[vdss])
  let sat_vib_amp_load = abs(@n.xdut.xopen.xbias.xvp2.nsg13_hv_pmos[vds]) - abs(@n.xdut.xopen.xbias.xvp2.nsg13_hv_pmos[vdss])
  let sat_stage1_tail_p = abs(@n.xdut.xopen.xcore.xloop.xmtp1.nsg13_hv_nmos[vds]) - abs(@n.xdut.xopen.xcore.xloop.xmtp1.nsg13_hv_nmos[vdss])
  let sat_stage1_tail_n = abs(@n.xdut.xopen.xcore.xloop.xmtn1.nsg13_hv_nmos[vds]) - abs(@n.xdut.xopen.xcore.xloop.xmtn1.nsg13_hv_nmos[vdss])
  let sat_acquire_tail_p = abs(@n.xdut.xopen.xcore.xloop.xmatp.nsg13_hv_nmos[vds]) - abs(@n.xdut.xopen.xcore.xloop.xmatp.nsg13_hv_nmos[vdss])
  let sat_acquire_tail_n = abs(@n.xdut.xopen.xcore.xloop.xmatn.nsg13_hv_nmos[vds]) - abs(@n.xdut.xopen.xcore.xloop.xmatn.nsg13_hv_nmos[vdss])
  let sat_stage1_load_p = abs(@n.xdut.xopen.xcore.xloop.xmlp.nsg13_hv_pmos[vds]) - abs(@n.xdut.xopen.xcore.xloop.xmlp.nsg13_hv_pmos[vdss])
  let sat_stage1_load_n = abs(@n.xdut.xopen.xcore.xloop.xmln.nsg13_hv_pmos[vds]) - abs(@n.xdut.xopen.xcore.xloop.xmln.nsg13_hv_pmos[vdss])
  let sat_acquire_load_p = abs(@n.xdut.xopen.xcore.xloop.xmalp.nsg13_hv_pmos[vds]) - abs(@n.xdut.xopen.xcore.xloop.xmalp.nsg13_hv_pmos[vdss])
  let sat_acquire_load_n = abs(@n.xdut.xopen.xcore.xloop.xmaln.nsg13_hv_pmos[vds]) - abs(@n.xdut.xopen.xcore.xloop.xmaln.nsg13_hv_pmos[vdss])
  let sat_stage2_pair_p = abs(@n.xdut.xopen.xcore.xloop.xm2p.nsg13_hv_nmos[vds]) - abs(@n.xdut.xopen.xcore.xloop.xm2p.nsg13_hv_nmos[vdss])
  let sat_stage2_pair_n = abs(@n.xdut.xopen.xcore.xloop.xm2n.nsg13_hv_nmos[vds]) - abs(@n.xdut.xopen.xcore.xloop.xm2n.nsg13_hv_nmos[vdss])
  let sat_stage2_load_p = abs(@n.xdut.xopen.xcore.xloop.xml2p.nsg13_hv_pmos[vds]) - abs(@n.xdut.xopen.xcore.xloop.xml2p.nsg13_hv_pmos[vdss])
  let sat_stage2_load_n = abs(@n.xdut.xopen.xcore.xloop.xml2n.nsg13_hv_pmos[vds]) - abs(@n.xdut.xopen.xcore.xloop.xml2n.nsg13_hv_pmos[vdss])
  let sat_cmfb_pair_1 = abs(@n.xdut.xopen.xcmfb.xm1.nsg13_hv_nmos[vds]) - abs(@n.xdut.xopen.xcmfb.xm1.nsg13_hv_nmos[vdss])
  let sat_cmfb_pair_2 = abs(@n.xdut.xopen.xcmfb.xm2.nsg13_hv_nmos[vds]) - abs(@n.xdut.xopen.xcmfb.xm2.nsg13_hv_nmos[vdss])

  * shunt gates
  let gate_p = v(xdut.xopen.xcore.shp)
  let gate_n = v(xdut.xopen.xcore.shn)
  let supply = v(vcc)
  set file = headroom_{$state}.dat
  wrdata $file vce_input_1 vbc_input_1 vce_input_2 vbc_input_2 vce_quad_3 vbc_quad_3 vce_quad_4 vbc_quad_4 vce_quad_5 vbc_quad_5 vce_quad_6 vbc_quad_6 vce_follower_p vbc_follower_p vce_follower_n vbc_follower_n vce_stage1_p vbc_stage1_p vce_stage1_n vbc_stage1_n vce_replica_follower vbc_replica_follower vce_replica_quad vbc_replica_quad vce_replica_input vbc_replica_input vce_vib_follower vbc_vib_follower sat_tail_sink sat_lo_sink_p sat_lo_cascode_p sat_lo_sink_n sat_lo_cascode_n sat_stage2_sink sat_stage2_cascode sat_cmfb_sink sat_cmfb_cascode sat_vcmref_sink sat_vcmref_cascode sat_vib_sink sat_vib_cascode sat_ladder_sink sat_replica_sink sat_reference sat_reference_cascode sat_pmos_master sat_pmos_master_cascode sat_ib1_source sat_qe_source sat_lob_amp_tail sat_lob_amp_load sat_vib_amp_tail sat_vib_amp_load sat_stage1_tail_p sat_stage1_tail_n sat_acquire_tail_p sat_acquire_tail_n sat_stage1_load_p sat_stage1_load_n sat_acquire_load_p sat_acquire_load_n sat_stage2_pair_p sat_stage2_pair_n sat_stage2_load_p sat_stage2_load_n sat_cmfb_pair_1 sat_cmfb_pair_2 gate_p gate_n supply
end
.endc
.end
