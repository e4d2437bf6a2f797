# Recovery over mismatch

The recovery rows are judged on the nominal die. This record runs the same recovery bench over
30 fixed-seed mismatch samples at each locked corner, to show that the part recovers on every
die. The samples are signoff's default draw, the same as in the residual-offset row (sample 12
is the worst there as well).

## Bench

The bench needs no operating point. It starts from zero with the supply ramping over 200 ns and
`en` low, and every event follows from there.

| Time | Event |
|---|---|
| 0 to 0.2 us | supply ramp, part disabled |
| 5.0 us | `en` rises, `acq` high for 300 ns |
| 6.0 to 6.5 us | enable window (`enable_mv`) |
| 6.55 to 7.55 us | 10 uA differential probe, two 2 MHz cycles under a Hann window |
| 7.6 us | load step at the load nodes, `acq` high for 300 ns |
| 8.6 to 9.1 us | step window (`step_mv`) |
| 9.12 us | end of the run for the rows |

The probe gives the open-loop differential impedance of the load nodes from the transient, and
the step is then set to move it by 100 mV (`step_ua`), so each sample gets its own step. Note
that the transient reads about 6 % below the `.ac` figure at the same operating point, and the
reading spreads with mismatch (82.6 to 88.3 uA at tt). See the design note on sizing the
recovery step in `doc/failures/`.

For this record the run goes on for 15 us after the step window (`--at tail=15u`). The mean
output over its last 0.5 us is the settled output of the sample (`settled_mv`), and the two
windows are also taken against it (`enable_settled_mv`, `step_settled_mv`), so that the
residual offset is not counted as a recovery error. The settled output carries the step
current divided by the DM loop's DC gain (69 dB at tt, so about 0.035 mV). At tt it lies 0.013
to 0.060 mV above the offset bench's `offset_a_mv` of the same sample.

The record is made by

```
taskset -c 4-6 make recovery-mismatch CORNER=tt
```

with `CORNER=slow_cold` and `CORNER=fast_hot` for the other two corners. All figures are from
the schematic. The figures in mV are the largest |differential output| in each window, and the
settled output is signed.

## tt

| Sample | Step (uA) | enable_mv | step_mv | Settled (mV) | enable vs settled (mV) | step vs settled (mV) |
|---|---|---|---|---|---|---|
| 1 | 83.2088 | 0.8235 | 1.2297 | -2.1377 | 1.5440 | 1.0458 |
| 2 | 83.0171 | 0.5291 | 0.7122 | -0.3813 | 0.1478 | 0.3309 |
| 3 | 84.7870 | 0.2165 | 0.6978 | 0.9351 | 0.8287 | 0.2772 |
| 4 | 82.6187 | 0.3695 | 0.6852 | -0.7428 | 0.4432 | 0.0680 |
| 5 | 84.3334 | 0.0932 | 0.7044 | 0.3657 | 0.4589 | 1.0701 |
| 6 | 83.3362 | 0.4548 | 0.5566 | 0.2384 | 0.6933 | 0.7951 |
| 7 | 84.0918 | 0.5963 | 0.8341 | -1.4771 | 1.0362 | 0.7500 |
| 8 | 84.6767 | 0.4651 | 0.4327 | -0.8415 | 0.4459 | 0.4751 |
| 9 | 82.6376 | 0.5653 | 0.4780 | 0.6623 | 0.1062 | 0.2136 |
| 10 | 88.3045 | 0.1043 | 0.0230 | 0.2485 | 0.1614 | 0.2716 |
| 11 | 83.8553 | 0.2645 | 0.3475 | -0.7143 | 0.5334 | 0.4297 |
| 12 | 84.4278 | 1.5484 | 1.2912 | 3.2952 | 2.0319 | 2.3187 |
| 13 | 83.8735 | 0.0797 | 0.2262 | -0.7862 | 0.8326 | 0.6486 |
| 14 | 84.6485 | 0.4986 | 0.3660 | 0.6773 | 0.2048 | 0.3636 |
| 15 | 83.2598 | 0.3838 | 0.2742 | 1.7186 | 1.5559 | 1.6877 |
| 16 | 83.2377 | 0.3731 | 0.2359 | -0.1014 | 0.2718 | 0.1345 |
| 17 | 82.6032 | 0.4062 | 0.3810 | 0.2646 | 0.1416 | 0.1164 |
| 18 | 82.5915 | 0.7038 | 0.6471 | 0.7836 | 0.0868 | 0.1586 |
| 19 | 83.4500 | 0.1748 | 0.1225 | 0.7325 | 0.6454 | 0.8551 |
| 20 | 83.0347 | 0.0497 | 0.0502 | 0.2873 | 0.2715 | 0.2766 |
| 21 | 83.4973 | 0.5322 | 0.8998 | -1.4605 | 1.0931 | 0.6471 |
| 22 | 82.9278 | 0.1405 | 0.0190 | 0.2402 | 0.3807 | 0.2592 |
| 23 | 85.0264 | 1.2039 | 0.8028 | 0.3839 | 1.5877 | 1.1867 |
| 24 | 83.4710 | 0.5626 | 0.2515 | -0.0286 | 0.5913 | 0.2229 |
| 25 | 83.5938 | 0.4304 | 0.7296 | -0.8995 | 0.5575 | 0.1984 |
| 26 | 84.0090 | 0.7754 | 0.7135 | 0.4823 | 0.2931 | 0.2312 |
| 27 | 82.8470 | 0.5458 | 0.6420 | -0.1651 | 0.3807 | 0.4769 |
| 28 | 83.4204 | 0.5374 | 1.1382 | 0.9564 | 1.4938 | 2.0947 |
| 29 | 86.0334 | 0.4769 | 0.1066 | 0.8240 | 1.3009 | 0.9306 |
| 30 | 83.1996 | 0.1010 | 0.1193 | -0.4924 | 0.5933 | 0.4359 |

All 30 samples ran. The worst are sample 12, with 1.55 mV after enable and 1.29 mV after the
step, and 2.03 and 2.32 mV against its settled output of 3.30 mV. Every sample meets 3 mV.
The nominal die gives 0.0038 mV and 0.146 mV.

Against the settled output the figures are larger for most samples. In the window the output
still lies between the null that acquire found and the normal-mode null, which the loop
reaches with its time constant of about 3 us, and the two nulls differ by the offset of the
acquire tails and loads.
