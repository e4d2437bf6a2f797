# A 5 ps step hid the model's third-order products

The two-tone test on the model runs at a fixed step, because the products at 7 and 10 MHz lie
about 60 dB under the tones at -30 dBm and the integration error of the 2.4 GHz currents reaches
that level (the model bench saw IIP3 move by 0.3 dB at 10 ps). While the step was checked at tt,
the run at 5 ps gave products 20 dB lower than every other step, so IIP3 came out at +9.5 dBm
where the runs at 4, 3, 2 and 1 ps agree on -0.53 to -0.54 dBm. Fitting the same table on a
3.3 ps grid gives the same products, so the simulation itself lost them and not the fit. We did
not find the mechanism. At the other corners 5 ps was off by 2.6 dB (slow_cold) and 3.7 dB
(fast_hot), and at slow_cold 4 ps was off by 0.75 dB as well, while 3, 2 and 1 ps agreed within
0.01 dB everywhere.

A step check that halves from 10 to 5 ps would have taken this for a large error at 10 ps and
gone on to trust 5 ps. The record on the model therefore checks one level at 10, 5, 4, 3, 2 and
1 ps at each corner, flags every step that lies more than 0.1 dB from the 1 ps run, and keeps
2 ps for the sweep (record "Two-tone test on the model").
