# Shunt pair left saturation with its well at VCC

The first sizing of the shunt pair (sg13_hv_pmos w=80u l=0.5u with 1.2 kohm of rppd in the
source) was done with the body at the source. In the cell the well was first tied to vcc, and
the 0.7 V drop across the source resistor then acts as back bias. Vsg at 0.6 mA rose from 1.1 V
to 1.41 V, the gate sat 2.2 V below VCC, and at the slow corner it fell past VCC - 1.9 V, below
what the stage-2 outputs of the offset loop can reach. The device was also at the edge of
saturation, so its effective transconductance dropped to 0.54 mS.

Fix: each shunt PMOS sits in its own well tied to its source, and the device is w=200u ng=20.
At 0.6 mA the gate now sits 1.63 V below VCC at tt and 1.80 V at slow and cold, with an
effective transconductance of 0.59 to 0.75 mS over the corners.
