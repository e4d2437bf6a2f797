* gilbert: npn13G2 Gilbert cell with rppd loads and PMOS shunt pair

.subckt gilbert vcc gnd vib rfb e1 e2 lo_p lo_n outp outn shp shn qe1 qe2

* base bias
* The 100 ohm feeds double as the RF termination at rfb, which the outside
* match steps up from 50 ohm. Both base RCs stay near 2 ns.
XRB1 vib rfb gnd rppd w=10u l=3.6u b=0
XRB2 vib b2 gnd rppd w=10u l=3.6u b=0

* base 2 ground, 5.6 pF to match the DC block plus shunt cap seen at rfb
XCB2A b2 gnd cap_cmim w=43u l=43u
XCB2B b2 gnd cap_cmim w=43u l=43u

* vib decoupling, 5 pF
* Keeps the rfb termination independent of the bias buffer at RF. Without it
* a 100 ohm buffer moves S11 from -29 dB to -16 dB.
XCVIB vib gnd cap_cmim w=58u l=58u

* input pair, side 1
* Separate instances so that the per-instance area draw averages. At 0.25 mA
* each they run below the peak-fT density, since Nx=1 is the smallest device.
XQ1A qe1 rfb e1 gnd npn13G2 Nx=1
XQ1B qe1 rfb e1 gnd npn13G2 Nx=1
XQ1C qe1 rfb e1 gnd npn13G2 Nx=1
XQ1D qe1 rfb e1 gnd npn13G2 Nx=1
XQ1E qe1 rfb e1 gnd npn13G2 Nx=1
XQ1F qe1 rfb e1 gnd npn13G2 Nx=1
XQ1G qe1 rfb e1 gnd npn13G2 Nx=1
XQ1H qe1 rfb e1 gnd npn13G2 Nx=1

* input pair, side 2
XQ2A qe2 b2 e2 gnd npn13G2 Nx=1
XQ2B qe2 b2 e2 gnd npn13G2 Nx=1
XQ2C qe2 b2 e2 gnd npn13G2 Nx=1
XQ2D qe2 b2 e2 gnd npn13G2 Nx=1
XQ2E qe2 b2 e2 gnd npn13G2 Nx=1
XQ2F qe2 b2 e2 gnd npn13G2 Nx=1
XQ2G qe2 b2 e2 gnd npn13G2 Nx=1
XQ2H qe2 b2 e2 gnd npn13G2 Nx=1

* switching quad
* Nx=1 peaks in fT near 2.4 mA at Vce 0.8 V, so the on device at 2 mA is at peak
XQ3 outp lo_p qe1 gnd npn13G2 Nx=1
XQ4 outn lo_n qe1 gnd npn13G2 Nx=1
XQ5 outp lo_n qe2 gnd npn13G2 Nx=1
XQ6 outn lo_p qe2 gnd npn13G2 Nx=1

* loads, 680 ohm a side as four 2.72 kohm units for common centroid
* One length for all eight units, the same constant as LOAD_LENGTH in the layout script.
.param load_length=41.7u
XRLP1 vcc outp gnd rppd w=4u l={load_length} b=0
XRLP2 vcc outp gnd rppd w=4u l={load_length} b=0
XRLP3 vcc outp gnd rppd w=4u l={load_length} b=0
XRLP4 vcc outp gnd rppd w=4u l={load_length} b=0
XRLN1 vcc outn gnd rppd w=4u l={load_length} b=0
XRLN2 vcc outn gnd rppd w=4u l={load_length} b=0
XRLN3 vcc outn gnd rppd w=4u l={load_length} b=0
XRLN4 vcc outn gnd rppd w=4u l={load_length} b=0

* shunt degeneration, 1.18 kohm sets gm near 0.65 mS at 0.6 mA
XRSP vcc sp gnd rppd w=4u l=18u b=0
XRSN vcc sn gnd rppd w=4u l=18u b=0

* shunt pair
* Each PMOS sits in its own well tied to its source, because a well at vcc
* would add 0.7 V of back bias. The width keeps the gate above vcc - 1.9 V
* at 0.6 mA in the slow corner at -40 C.
XMSP outp shp sp sp sg13_hv_pmos w=200u l=0.5u ng=20
XMSN outn shn sn sn sg13_hv_pmos w=200u l=0.5u ng=20

.ends gilbert
