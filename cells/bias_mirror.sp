* bias_mirror: EUCOS bias currents and levels from iref

.subckt bias_mirror vcc gnd iref en tail ilop ilon ib1 is2 icm lob vib vcmref ref_gate col_qe lob_sense col_tail vib_sense

* Output sizes in 50 uA NMOS units, ib1 in 10 uA PMOS units
.param n_is2=8 n_icm=2 n_ib1=1

* Enable buffers
XIE1P en_b en vcc vcc sg13_hv_pmos w=4u l=0.5u ng=1 ; small first stage on the 1 k en line
XIE1N en_b en gnd gnd sg13_hv_nmos w=2u l=0.5u ng=1
XIE2P en_on en_b vcc vcc sg13_hv_pmos w=40u l=0.5u ng=4 ; drives about 1 pF of switch gates in 1 ns
XIE2N en_on en_b gnd gnd sg13_hv_nmos w=20u l=0.5u ng=2

* Reference
XMRC iref iref nref_s gnd sg13_hv_nmos w=5u l=1u ng=1 ; cascode unit, 10 uA/sq, same density as every output cascode
XMR nref_s ngate gnd gnd sg13_hv_nmos w=20u l=2u ng=2 ; bottom unit, 2.5 uA/sq; l=2u keeps the tail sink within 3 % from 0.35 to 1.3 V
XMH help_d ref_gate ngate gnd sg13_hv_nmos w=200u l=1u ng=20 ; follower driving the 18 pF bottom-gate rail; its Vgs puts nref_s near 0.6 V
XMHB ngate ngate gnd gnd sg13_hv_nmos w=60u l=2u ng=6 ; helper bias, three units
XSWHP help_d en_b vcc vcc sg13_hv_pmos w=20u l=0.5u ng=2 ; drop under 10 mV at 150 uA
XCREF iref gnd cap_cmim w=26u l=26u ; 1 pF, dominant pole of the reference loop (14 MHz, 75 deg)

* While en is low the helper draws from iref instead of vcc, so the block takes
* nothing but iref and the rail sits near its working level. XCK lifts the pin by
* the remaining step of the helper's Vgs when en rises.
XSWHN help_d en_b iref gnd sg13_hv_nmos w=4u l=0.5u ng=1 ; passes 40 uA
XCK en_on iref cap_cmim w=12u l=12u ; 0.22 pF

* Tail sink, 80 units
* There is no room for a cascode at 0.35 V, so the bottom runs at the tail node
* through a series switch instead.
XSWT tail en_on tail_sw gnd sg13_hv_nmos w=400u l=0.5u ng=40 ; under 4 ohm, 15 mV at 4 mA
XMT tail_sw ngate gnd gnd sg13_hv_nmos w=1600u l=2u ng=160 ; 80 units

* LO follower sinks, 30 units each
XMLPC ilop iref ilop_c gnd sg13_hv_nmos w=150u l=1u ng=30 ; 30 cascode units
XSWLP ilop_c en_on ilop_s gnd sg13_hv_nmos w=60u l=0.5u ng=6 ; drop under 20 mV
XMLP ilop_s ngate gnd gnd sg13_hv_nmos w=600u l=2u ng=60 ; 30 units
XMLNC ilon iref ilon_c gnd sg13_hv_nmos w=150u l=1u ng=30
XSWLN ilon_c en_on ilon_s gnd sg13_hv_nmos w=60u l=0.5u ng=6
XMLN ilon_s ngate gnd gnd sg13_hv_nmos w=600u l=2u ng=60

* Offset loop stage-2 tail
XMS2C is2 iref is2_c gnd sg13_hv_nmos w={n_is2*5u} l=1u ng={n_is2} ; holds within 2 % down to 0.55 V
XSWS2 is2_c en_on is2_s gnd sg13_hv_nmos w={n_is2*2u} l=0.5u ng=1
XMS2 is2_s ngate gnd gnd sg13_hv_nmos w={n_is2*20u} l=2u ng={2*n_is2}

* CMFB tail
XMCMC icm iref icm_c gnd sg13_hv_nmos w={n_icm*5u} l=1u ng={n_icm}
XSWCM icm_c en_on icm_s gnd sg13_hv_nmos w={n_icm*2u} l=0.5u ng=1
XMCM icm_s ngate gnd gnd sg13_hv_nmos w={n_icm*20u} l=2u ng={2*n_icm}

* PMOS rail, 100 uA master
XMPMC pgate iref pm_c gnd sg13_hv_nmos w=10u l=1u ng=2 ; two cascode units
XSWPM pm_c en_on pm_s gnd sg13_hv_nmos w=4u l=0.5u ng=1
XMPMN pm_s ngate gnd gnd sg13_hv_nmos w=40u l=2u ng=4 ; two units; 100 uA brings the rail up in 10 ns
XMPM pgate pgate vcc vcc sg13_hv_pmos w=50u l=1u ng=10 ; PMOS unit is w=5u l=1u for 10 uA
XSWP pgate en_on vcc vcc sg13_hv_pmos w=2u l=0.5u ng=1 ; holds the rail off while en is low

* Offset loop bias source
XMIB ib1 pgate vcc vcc sg13_hv_pmos w={n_ib1*5u} l=1u ng={n_ib1}

* vcmref: 50 uA through eight RL units (rppd w=4u l=41.7u) and a short trim
XRC1 vcc vcm1 gnd rppd w=4u l=41.7u b=0 ; RL unit, 2.72 k
XRC2 vcm1 vcm2 gnd rppd w=4u l=41.7u b=0
XRC3 vcm2 vcm3 gnd rppd w=4u l=41.7u b=0
XRC4 vcm3 vcm4 gnd rppd w=4u l=41.7u b=0
XRC5 vcm4 vcm5 gnd rppd w=4u l=41.7u b=0
XRC6 vcm5 vcm6 gnd rppd w=4u l=41.7u b=0
XRC7 vcm6 vcm7 gnd rppd w=4u l=41.7u b=0
XRC8 vcm7 vcm8 gnd rppd w=4u l=41.7u b=0
XRCT vcm8 vcmref gnd rppd w=4u l=4.3u b=0 ; 0.29 k trim to 22.05 k, same width
XMVCC vcmref iref vcm_c gnd sg13_hv_nmos w=5u l=1u ng=1 ; cascoded so vcmref follows only rppd
XSWVC vcm_c en_on vcm_s gnd sg13_hv_nmos w=2u l=0.5u ng=1
XMVC vcm_s ngate gnd gnd sg13_hv_nmos w=20u l=2u ng=2 ; one unit

* Target levels: tail_t = vcmref - Vgs, qe_t = tail_t + 0.6 V
XMSF vcc vcmref tail_t gnd sg13_hv_nmos w=4.5u l=2u ng=1 ; 1.45 V at 50 uA; here the ss-cold and ff-hot Vgs shifts nearly cancel
XMQR qe_t pgate vcc vcc sg13_hv_pmos w=25u l=1u ng=5 ; 50 uA
XRQ qe_t tail_t gnd rppd w=1u l=46u b=0 ; 12 k, 0.6 V at 50 uA
XSWL tail_t en_on lad_sw gnd sg13_hv_nmos w=4u l=0.5u ng=1
XMLD lad_sw ngate gnd gnd sg13_hv_nmos w=40u l=2u ng=4 ; two units, follower and resistor currents

* Replica column, each device at the current density of the one it copies
XQFR1 vcc lob col_x gnd npn13G2 Nx=1 ; follower, 0.5 mA like each lo_buffer unit
XQFR2 vcc lob col_x gnd npn13G2 Nx=1
XQQR col_x col_x col_qe gnd npn13G2 Nx=1 ; quad at rest, 1 mA
XQIR1 col_qe vib col_tail gnd npn13G2 Nx=1 ; input device, 0.25 mA
XQIR2 col_qe vib col_tail gnd npn13G2 Nx=1
XQIR3 col_qe vib col_tail gnd npn13G2 Nx=1
XQIR4 col_qe vib col_tail gnd npn13G2 Nx=1
XSWR col_tail en_on col_sw gnd sg13_hv_nmos w=100u l=0.5u ng=10 ; tail switch over 4
XMTR col_sw ngate gnd gnd sg13_hv_nmos w=400u l=2u ng=40 ; tail sink over 4, at the same Vds
XSWRT col_tail en_b gnd gnd sg13_hv_nmos w=2u l=0.5u ng=1 ; gives the idle column a DC level, else the disabled operating point can fail

* lob amplifier, holds col_qe at qe_t
XLT lo_tail pgate vcc vcc sg13_hv_pmos w=20u l=1u ng=4 ; 40 uA
XLPA lo_d lob_sense lo_tail vcc sg13_hv_pmos w=10u l=1u ng=1 ; 2 uA/sq
XLPB lo_o1 qe_t lo_tail vcc sg13_hv_pmos w=10u l=1u ng=1
XLNA lo_d lo_d gnd gnd sg13_hv_nmos w=8u l=2u ng=1
XLNB lo_o1 lo_d gnd gnd sg13_hv_nmos w=8u l=2u ng=1
XLN2 lo_n2d lo_o1 gnd gnd sg13_hv_nmos w=60u l=2u ng=6 ; 150 uA at the density of XLNA
XSWN2 lo_n2d en_b lob vcc sg13_hv_pmos w=20u l=0.5u ng=2 ; opens XLN2 while en is low
XLP2 lob pgate vcc vcc sg13_hv_pmos w=75u l=1u ng=15 ; 150 uA; leaves saturation near VCC - 0.1 V, which is the lob clamp
XLRZ lob lo_z gnd rppd w=1u l=40u b=0 ; 10 k, zero near the lob pole with the 5 pF in lo_buffer
XLCC lo_z lo_o1 cap_cmim w=26u l=26u ; 1 pF, 58 deg or more at every corner
XSWLB lob en_on vcc vcc sg13_hv_pmos w=4u l=0.5u ng=1 ; parks lob at VCC while en is low
XSWLO lo_o1 en_b gnd gnd sg13_hv_nmos w=2u l=0.5u ng=1
XCK2 en_on lo_o1 cap_cmim w=16u l=16u ; 0.39 pF, lifts lo_o1 to its working level when en rises

* vib amplifier, holds col_tail at tail_t
XVT vb_tail pgate vcc vcc sg13_hv_pmos w=20u l=1u ng=4 ; 40 uA
XVPA vb_d vib_sense vb_tail vcc sg13_hv_pmos w=10u l=1u ng=1 ; PMOS pair works down to tail_t = 0.35 V
XVPB vb_o1 tail_t vb_tail vcc sg13_hv_pmos w=10u l=1u ng=1
XVNA vb_d vb_d gnd gnd sg13_hv_nmos w=8u l=2u ng=1
XVNB vb_o1 vb_d gnd gnd sg13_hv_nmos w=8u l=2u ng=1
XVN2 vb_b vb_o1 gnd gnd sg13_hv_nmos w=40u l=2u ng=4 ; 100 uA at the density of XVNA
XVP2 vb_b pgate vcc vcc sg13_hv_pmos w=50u l=1u ng=10 ; 100 uA, slews vb_b in 20 ns at enable
XVRZ vb_b vb_z gnd rppd w=1u l=8u b=0 ; 2 k
XVCC vb_z vb_o1 cap_cmim w=18u l=18u ; 0.5 pF, 80 deg or more
XRVB vcc vb_c gnd rppd w=2u l=13u b=0 ; 1.7 k keeps the follower's Vce near 1.2 V
XQVB vb_c vb_b vib gnd npn13G2 Nx=1 ; output follower, 85 ohm open loop
XMVBC vib iref vib_c gnd sg13_hv_nmos w=30u l=1u ng=6 ; 0.3 mA, six units
XSWVS vib_c en_on vib_s gnd sg13_hv_nmos w=12u l=0.5u ng=2
XMVB vib_s ngate gnd gnd sg13_hv_nmos w=120u l=2u ng=12
XSWVB vib en_b gnd gnd sg13_hv_nmos w=4u l=0.5u ng=1 ; vib and the follower base are grounded while en is low
XSWVBB vb_b en_b gnd gnd sg13_hv_nmos w=2u l=0.5u ng=1
XSWVO vb_o1 en_b gnd gnd sg13_hv_nmos w=2u l=0.5u ng=1

.ends bias_mirror
