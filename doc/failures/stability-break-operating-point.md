# Stability bench lost its operating point on the extracted core

The stability bench first broke each loop with a large inductor (closed at DC) and injected
through a large capacitor, twelve times over with a reset in between. On the extracted core at
tt the first operating point did not converge ("temperature limiting function received NaN",
then gmin and source stepping failed) and the transient fallback had not finished after ten
minutes. Two of the crossings (ss with bcs passives, and ff with bcs at -40 C and 3.0 V) lost it
on the schematic too, where gmin stepping ended on a dead operating point with a loop gain of
2e-6.

Fix: each break is now a source in series with the loop, 0 V at DC and 1 V of AC for the loop
being measured, so the operating point is that of the closed product, as in the passband bench,
which converges, and a transient fallback would also settle with the loops closed. The loop gain
is read as the return over the drive (Middlebrook's voltage injection), which is exact where the
break drives a gate or a base whose load on the return node is small. On the schematic at tt the
DM, lob and vib margins moved by under 0.2 degrees, the CM loop's by 2.6 degrees, and the
reference loop's from 77.6 to 90.6 degrees, because there the gate of the follower is a
noticeable load on the iref node. Every margin is still well above 55 degrees with either
method. The extracted core at tt converged in 3.5 minutes.
