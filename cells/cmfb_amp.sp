* cmfb_amp: output common-mode amplifier for the stage 2 loads of offset_loop

.subckt cmfb_amp vcc gnd outp outn vcmref icm cm_ctl

* output average
XRAP outp vavg gnd rppd w=1u l=193.5u ; 50 kohm, light load on the outputs
XRAN outn vavg gnd rppd w=1u l=193.5u

* input pair
XM1 cm_ctl vavg s1 gnd sg13_hv_nmos w=20u l=1u ng=2 ; 50 uA
XRS1 s1 icm gnd rppd w=2u l=9.26u ; 1.2 kohm, sets the CM loop crossover
XM2 ref_load vcmref s2 gnd sg13_hv_nmos w=20u l=1u ng=2
XRS2 s2 icm gnd rppd w=2u l=9.26u

* diode loads
* cm_ctl mirrors four times into the stage 2 loads, which then carry is2/2
* with the pair balanced.
XMP1 cm_ctl cm_ctl sp1 vcc sg13_hv_pmos w=15u l=0.6u ; 50 uA, 1/4 of a stage 2 load
XRP1 vcc sp1 gnd rppd w=2u l=15.4u ; 2 kohm
XMP2 ref_load ref_load sp2 vcc sg13_hv_pmos w=15u l=0.6u
XRP2 vcc sp2 gnd rppd w=2u l=15.4u

.ends cmfb_amp
