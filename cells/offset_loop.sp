* offset_loop: two-stage Miller integrator driving the shunt gates

.subckt offset_loop vcc gnd sensep sensen acq en cm_ctl ib1 is2 shp shn c1p c1n e1p e1n load_cm load_gate

* acq buffer
XIA1N acq_n acq gnd gnd sg13_hv_nmos w=1u l=0.45u ; small load on the 1 kohm pin
XIA1P acq_n acq vcc vcc sg13_hv_pmos w=2u l=0.45u
XIA2N acq_d acq_n gnd gnd sg13_hv_nmos w=2u l=0.45u ; drives the R_E short and tail switches
XIA2P acq_d acq_n vcc vcc sg13_hv_pmos w=4u l=0.45u
XIA3N acq_b acq_d gnd gnd sg13_hv_nmos w=2u l=0.45u ; drives the load switches
XIA3P acq_b acq_d vcc vcc sg13_hv_pmos w=4u l=0.45u

* en buffer
XIE1N en_b en gnd gnd sg13_hv_nmos w=1u l=0.45u ; only the reset gates load it
XIE1P en_b en vcc vcc sg13_hv_pmos w=2u l=0.45u
XIE2N en_d en_b gnd gnd sg13_hv_nmos w=1u l=0.45u
XIE2P en_d en_b vcc vcc sg13_hv_pmos w=2u l=0.45u

* stage 1 input array
* Every device is its own instance so that the kit's area draws average over 32 a side.
XQP1 c1p sensep e1p gnd npn13G2 Nx=1
XQP2 c1p sensep e1p gnd npn13G2 Nx=1
XQP3 c1p sensep e1p gnd npn13G2 Nx=1
XQP4 c1p sensep e1p gnd npn13G2 Nx=1
XQP5 c1p sensep e1p gnd npn13G2 Nx=1
XQP6 c1p sensep e1p gnd npn13G2 Nx=1
XQP7 c1p sensep e1p gnd npn13G2 Nx=1
XQP8 c1p sensep e1p gnd npn13G2 Nx=1
XQP9 c1p sensep e1p gnd npn13G2 Nx=1
XQP10 c1p sensep e1p gnd npn13G2 Nx=1
XQP11 c1p sensep e1p gnd npn13G2 Nx=1
XQP12 c1p sensep e1p gnd npn13G2 Nx=1
XQP13 c1p sensep e1p gnd npn13G2 Nx=1
XQP14 c1p sensep e1p gnd npn13G2 Nx=1
XQP15 c1p sensep e1p gnd npn13G2 Nx=1
XQP16 c1p sensep e1p gnd npn13G2 Nx=1
XQP17 c1p sensep e1p gnd npn13G2 Nx=1
XQP18 c1p sensep e1p gnd npn13G2 Nx=1
XQP19 c1p sensep e1p gnd npn13G2 Nx=1
XQP20 c1p sensep e1p gnd npn13G2 Nx=1
XQP21 c1p sensep e1p gnd npn13G2 Nx=1
XQP22 c1p sensep e1p gnd npn13G2 Nx=1
XQP23 c1p sensep e1p gnd npn13G2 Nx=1
XQP24 c1p sensep e1p gnd npn13G2 Nx=1
XQP25 c1p sensep e1p gnd npn13G2 Nx=1
XQP26 c1p sensep e1p gnd npn13G2 Nx=1
XQP27 c1p sensep e1p gnd npn13G2 Nx=1
XQP28 c1p sensep e1p gnd npn13G2 Nx=1
XQP29 c1p sensep e1p gnd npn13G2 Nx=1
XQP30 c1p sensep e1p gnd npn13G2 Nx=1
XQP31 c1p sensep e1p gnd npn13G2 Nx=1
XQP32 c1p sensep e1p gnd npn13G2 Nx=1

XQN1 c1n sensen e1n gnd npn13G2 Nx=1
XQN2 c1n sensen e1n gnd npn13G2 Nx=1
XQN3 c1n sensen e1n gnd npn13G2 Nx=1
XQN4 c1n sensen e1n gnd npn13G2 Nx=1
XQN5 c1n sensen e1n gnd npn13G2 Nx=1
XQN6 c1n sensen e1n gnd npn13G2 Nx=1
XQN7 c1n sensen e1n gnd npn13G2 Nx=1
XQN8 c1n sensen e1n gnd npn13G2 Nx=1
XQN9 c1n sensen e1n gnd npn13G2 Nx=1
XQN10 c1n sensen e1n gnd npn13G2 Nx=1
XQN11 c1n sensen e1n gnd npn13G2 Nx=1
XQN12 c1n sensen e1n gnd npn13G2 Nx=1
XQN13 c1n sensen e1n gnd npn13G2 Nx=1
XQN14 c1n sensen e1n gnd npn13G2 Nx=1
XQN15 c1n sensen e1n gnd npn13G2 Nx=1
XQN16 c1n sensen e1n gnd npn13G2 Nx=1
XQN17 c1n sensen e1n gnd npn13G2 Nx=1
XQN18 c1n sensen e1n gnd npn13G2 Nx=1
XQN19 c1n sensen e1n gnd npn13G2 Nx=1
XQN20 c1n sensen e1n gnd npn13G2 Nx=1
XQN21 c1n sensen e1n gnd npn13G2 Nx=1
XQN22 c1n sensen e1n gnd npn13G2 Nx=1
XQN23 c1n sensen e1n gnd npn13G2 Nx=1
XQN24 c1n sensen e1n gnd npn13G2 Nx=1
XQN25 c1n sensen e1n gnd npn13G2 Nx=1
XQN26 c1n sensen e1n gnd npn13G2 Nx=1
XQN27 c1n sensen e1n gnd npn13G2 Nx=1
XQN28 c1n sensen e1n gnd npn13G2 Nx=1
XQN29 c1n sensen e1n gnd npn13G2 Nx=1
XQN30 c1n sensen e1n gnd npn13G2 Nx=1
XQN31 c1n sensen e1n gnd npn13G2 Nx=1
XQN32 c1n sensen e1n gnd npn13G2 Nx=1

* emitter resistor and its acquire short
XRE e1p e1n gnd rppd w=1u l=387u ; 100 kohm, G_m1 = 1/(R_E + 2 V_T/I_n) = 7.9 uS
XSWE e1p acq_d e1n gnd sg13_hv_nmos w=32u l=0.5u ng=4 ; 75 to 175 ohm on over corners

* tail reference
XMREF ib1 ib1 sref gnd sg13_hv_nmos w=10u l=2u ; 10 uA from ib1
XRREF sref gnd gnd rppd w=2u l=193u ; 25 kohm, 0.25 V

* normal tails
* Each sink is 10u/10u drawn as two 10u/5u in series, 1/5 of the reference at 2 uA, for about
* 1 mV of threshold spread between the two sides. A single 10u/10u device left the disabled
* operating point of the recovery bench without convergence at slow_cold.
XMTP1 e1p ib1 tail_mid_p gnd sg13_hv_nmos w=10u l=5u
XMTP2 tail_mid_p ib1 stp gnd sg13_hv_nmos w=10u l=5u
XRTP stp gnd gnd rppd w=1u l=484u ; 125 kohm, 484 um2 for 0.25% matching
XMTN1 e1n ib1 tail_mid_n gnd sg13_hv_nmos w=10u l=5u
XMTN2 tail_mid_n ib1 stn gnd sg13_hv_nmos w=10u l=5u
XRTN stn gnd gnd rppd w=1u l=484u

* acquire tails
* The acquire sinks run all the time and are steered between the emitters and
* vcc, so their drains barely move and the switching does not kick the tail gates.
* Their gates see ib1 through a resistor for the same reason.
XRAG ib1 acq_gate gnd rppd w=1u l=388u ; 100 kohm isolation, no DC current
XMATP dtp acq_gate satp gnd sg13_hv_nmos w=78u l=2u ng=6 ; 7.8 times the reference, 78 uA
XRATP satp gnd gnd rppd w=4u l=49.3u ; 3.2 kohm, 0.25 V
XSWTP e1p acq_d dtp gnd sg13_hv_nmos w=10u l=0.5u
XDMTP vcc acq_b dtp gnd sg13_hv_nmos w=10u l=0.5u
XMATN dtn acq_gate satn gnd sg13_hv_nmos w=78u l=2u ng=6
XRATN satn gnd gnd rppd w=4u l=49.3u
XSWTN e1n acq_d dtn gnd sg13_hv_nmos w=10u l=0.5u
XDMTN vcc acq_b dtn gnd sg13_hv_nmos w=10u l=0.5u

* stage 1 loads
XMLP c1p load_gate slp vcc sg13_hv_pmos w=10u l=5u ; 2 uA, Vsg 0.92 V, small gate for a fast load_gate
XRLP vcc slp gnd rppd w=1u l=484u ; 125 kohm, 0.25 V, 484 um2
XMLN c1n load_gate sln vcc sg13_hv_pmos w=10u l=5u
XRLN vcc sln gnd rppd w=1u l=484u

* collector common mode onto the load gates
XRCP c1p load_cm gnd rhigh w=0.5u l=1691u ; 5 Mohm, sets the stage 1 gain
XRCN c1n load_cm gnd rhigh w=0.5u l=1691u
* The bypass capacitors let load_gate follow the collectors at once, otherwise
* the resistor pair and the gate capacitance leave the stage 1 common mode
* settling over microseconds after enable and acquire.
XCFP c1p load_cm cap_cmim w=36.5u l=36.5u ; 2 pF, ten times the gate capacitance
XCFN c1n load_cm cap_cmim w=36.5u l=36.5u

* acquire loads, steered like the acquire tails
XRALP vcc salp gnd rppd w=4u l=61u ; 4 kohm, trimmed so the branch gives 78 uA at the normal load_gate
XMALP dlp load_gate salp vcc sg13_hv_pmos w=40u l=0.5u ng=2
XSWLP c1p acq_b dlp vcc sg13_hv_pmos w=10u l=0.45u
XDMLP gnd acq_d dlp vcc sg13_hv_pmos w=10u l=0.45u
XRALN vcc saln gnd rppd w=4u l=61u
XMALN dln load_gate saln vcc sg13_hv_pmos w=40u l=0.5u ng=2
XSWLN c1n acq_b dln vcc sg13_hv_pmos w=10u l=0.45u
XDMLN gnd acq_d dln vcc sg13_hv_pmos w=10u l=0.45u

* stage 2
XM2P shp c1p is2 gnd sg13_hv_nmos w=320u l=1u ng=16 ; 0.2 mA, gm 2.8 mS near weak inversion
XM2N shn c1n is2 gnd sg13_hv_nmos w=320u l=1u ng=16
* The load degeneration is about 1/6 of the cmfb_amp diode's against a 4:1 width, so that
* the loads carry is2/2 with cm_ctl slightly high and the output common mode sits about 50 mV
* below vcmref. That gives the shunt that carries the offset and the load step twice the room
* from source to drain at fast_hot, where it otherwise works in triode and the end of acquire
* turns into a differential jump. 5.1u left the function bench without an operating point at
* slow_cold, 5.0u converges.
XML2P shp cm_ctl s2p vcc sg13_hv_pmos w=60u l=0.6u ng=4 ; 4 times the cmfb_amp diode
XRL2P vcc s2p gnd rppd w=4u l=5.0u ; 325 ohm
XML2N shn cm_ctl s2n vcc sg13_hv_pmos w=60u l=0.6u ng=4
XRL2N vcc s2n gnd rppd w=4u l=5.0u

* Miller capacitors
XRZP shp zp gnd rppd w=4u l=5.1u ; 333 ohm, about 1/g_m2
XCMP zp c1p cap_cmim w=129.1u l=129.1u ; 25 pF, normal corner near 42 kHz
XRZN shn zn gnd rppd w=4u l=5.1u
XCMN zn c1n cap_cmim w=129.1u l=129.1u

* Miller reset while en is low
XSWMP zp en_b c1p gnd sg13_hv_nmos w=2u l=0.45u
XSPMP zp en_d c1p vcc sg13_hv_pmos w=2u l=0.45u
XSWMN zn en_b c1n gnd sg13_hv_nmos w=2u l=0.45u
XSPMN zn en_d c1n vcc sg13_hv_pmos w=2u l=0.45u

* common-mode loop capacitance
XCSP shp vcc cap_cmim w=31.5u l=31.5u ; 1.5 pF, dominant pole of the CM loop
XCSN shn vcc cap_cmim w=31.5u l=31.5u

.ends offset_loop
