* lo_buffer: LO termination and emitter followers to the quad bases

.subckt lo_buffer vcc gnd lo lob lo_p lo_n

* 50 ohm termination, tapped at the middle
XRT1 lo lo_mid gnd rppd w=20u l=1.655u b=0 ; 25 ohm
XRT2 lo_mid lob gnd rppd w=20u l=1.655u b=0 ; 25 ohm

* Driven follower, 1.5 mA from ilop
XQP1 vcc lo_mid lo_p gnd npn13G2 Nx=1 ; three units at 0.5 mA, the density of the replicas in bias_mirror
XQP2 vcc lo_mid lo_p gnd npn13G2 Nx=1
XQP3 vcc lo_mid lo_p gnd npn13G2 Nx=1

* Reference follower, 1.5 mA from ilon
XQN1 vcc lob lo_n gnd npn13G2 Nx=1
XQN2 vcc lob lo_n gnd npn13G2 Nx=1
XQN3 vcc lob lo_n gnd npn13G2 Nx=1

* LO bias decoupling
XCB lob gnd cap_cmim w=58u l=58u ; 5 pF, 13 ohm at 2.44 GHz; the lob amplifier is compensated for it

.ends lo_buffer
