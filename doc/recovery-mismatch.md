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
that the transient reads about 6 % below the `.ac` figure at the same operating point, because
npn13G2 self-heating follows the signal in the transient, and that the reading spreads with
mismatch (82.6 to 88.3 uA at tt). The design failure note "Sizing the
recovery step without an operating point" has the details.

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

## slow_cold

| Sample | Step (uA) | enable_mv | step_mv | Settled (mV) | enable vs settled (mV) | step vs settled (mV) |
|---|---|---|---|---|---|---|
| 1 | 75.3609 | 0.9025 | 0.9868 | -2.0127 | 1.2927 | 1.1885 |
| 2 | 75.2238 | 0.3722 | 0.3355 | -0.2273 | 0.1448 | 0.1081 |
| 3 | 76.1963 | 0.5302 | 0.5939 | 0.7665 | 0.2743 | 0.2002 |
| 4 | 75.0790 | 0.3531 | 0.3473 | -0.6351 | 0.3266 | 0.3333 |
| 5 | 77.0580 | 0.3333 | 0.4007 | 0.4321 | 0.7655 | 0.8329 |
| 6 | 76.0160 | 0.1903 | 0.0680 | 0.3154 | 0.5057 | 0.3834 |
| 7 | 76.9302 | 0.7026 | 0.7289 | -1.3982 | 0.8095 | 0.7746 |
| 8 | 77.4327 | 0.2477 | 0.1264 | -0.8595 | 0.7074 | 0.8457 |
| 9 | 75.3566 | 0.5105 | 0.6094 | 0.5043 | 0.0061 | 0.1050 |
| 10 | 81.5030 | 0.0282 | 0.0253 | 0.2548 | 0.2550 | 0.2801 |
| 11 | 76.6728 | 0.3316 | 0.2885 | -0.7416 | 0.4817 | 0.5248 |
| 12 | 76.6976 | 1.3228 | 1.2542 | 3.2309 | 2.2018 | 2.2852 |
| 13 | 76.3522 | 0.1668 | 0.0989 | -0.8960 | 0.8471 | 0.9213 |
| 14 | 77.7197 | 0.0920 | 0.1536 | 0.5528 | 0.5258 | 0.4601 |
| 15 | 76.0537 | 0.3180 | 0.3421 | 1.8349 | 1.7478 | 1.7259 |
| 16 | 75.7362 | 0.1266 | 0.0165 | -0.1100 | 0.0166 | 0.1265 |
| 17 | 75.3275 | 0.3268 | 0.4131 | 0.1376 | 0.1892 | 0.2755 |
| 18 | 75.1537 | 0.5571 | 0.6116 | 0.6052 | 0.0510 | 0.0064 |
| 19 | 76.3531 | 0.1903 | 0.2428 | 0.8012 | 0.7017 | 0.6445 |
| 20 | 75.5071 | 0.0606 | 0.0965 | 0.2415 | 0.2035 | 0.1674 |
| 21 | 75.7453 | 0.6154 | 0.6348 | -1.4817 | 1.0101 | 0.9802 |
| 22 | 75.3902 | 0.0289 | 0.0741 | 0.2761 | 0.2861 | 0.2345 |
| 23 | 76.5053 | 0.5135 | 0.4735 | 0.6676 | 1.1810 | 1.1411 |
| 24 | 75.2723 | 0.2111 | 0.1617 | -0.2272 | 0.4383 | 0.3889 |
| 25 | 75.8321 | 0.4427 | 0.4147 | -0.8927 | 0.5287 | 0.5542 |
| 26 | 76.8272 | 0.7152 | 0.8741 | 0.2288 | 0.4864 | 0.6452 |
| 27 | 75.1737 | 0.3745 | 0.3414 | -0.0131 | 0.3614 | 0.3283 |
| 28 | 75.3521 | 0.5238 | 0.6381 | 1.2979 | 1.8217 | 1.9361 |
| 29 | 77.4853 | 0.0657 | 0.1832 | 0.8598 | 0.9113 | 1.0430 |
| 30 | 75.6650 | 0.0653 | 0.1075 | -0.5288 | 0.5415 | 0.4883 |

All 30 samples ran and every sample meets 3 mV. The worst is again sample 12, with 1.32 mV after
enable and 1.25 mV after the step (2.20 and 2.29 mV against its settled output). The nominal die
gives 0.0042 mV and 0.045 mV with a step of 75.7 uA.

## fast_hot

| Sample | Step (uA) | enable_mv | step_mv | Settled (mV) | enable vs settled (mV) | step vs settled (mV) |
|---|---|---|---|---|---|---|
| 1 | 97.5971 | 0.6179 | 4.2312 | -0.9371 | 1.5551 | 5.1683 |
| 2 | 96.7407 | 0.5875 | 1.0730 | -0.3384 | 0.2491 | 1.4114 |
| 3 | 102.3630 | 3.6837 | 0.7290 | 1.0938 | 4.7775 | 0.4182 |
| 4 | 95.6105 | 0.4677 | 1.8443 | -0.5004 | 0.9681 | 2.3447 |
| 5 | 96.9656 | 0.7233 | 2.0496 | 0.5852 | 0.1381 | 1.4644 |
| 6 | 95.0626 | 0.0513 | 0.4709 | 0.2628 | 0.2220 | 0.2081 |
| 7 | 95.9341 | 0.6070 | 0.2739 | -1.4564 | 1.0091 | 1.3385 |
| 8 | 97.5775 | 0.5914 | 0.7744 | -0.6913 | 0.1427 | 1.4656 |
| 9 | 94.1558 | 1.1155 | 1.3936 | 0.8878 | 0.2276 | 0.5057 |
| 10 | 101.0557 | 0.6950 | 0.2147 | 0.2705 | 0.9656 | 0.0592 |
| 11 | 94.8710 | 0.5609 | 0.3346 | -0.6573 | 0.1247 | 0.3785 |
| 12 | 98.8243 | 1.4503 | 3.2857 | 3.4224 | 2.2357 | 0.1471 |
| 13 | 96.9373 | 0.8601 | 2.7668 | -0.2836 | 1.1438 | 3.0505 |
| 14 | 96.1534 | 0.0691 | 0.3992 | 0.7991 | 0.8682 | 0.4632 |
| 15 | 94.6334 | 0.4062 | 0.1826 | 1.6029 | 2.0090 | 1.6390 |
| 16 | 96.1599 | 0.7716 | 0.5904 | -0.0265 | 0.7451 | 0.6169 |
| 17 | 93.8433 | 0.2772 | 0.5046 | 0.4025 | 0.1353 | 0.1021 |
| 18 | 94.6387 | 0.5597 | 1.0077 | 0.9771 | 0.4723 | 0.0306 |
| 19 | 94.6303 | 0.5240 | 0.6403 | 0.7141 | 0.2033 | 0.0774 |
| 20 | 95.9110 | 0.9163 | 0.1282 | 0.3517 | 1.2680 | 0.2517 |
| 21 | 97.0338 | 0.5225 | 2.7981 | -0.7892 | 1.3118 | 3.5874 |
| 22 | 95.9316 | 1.4808 | 0.0654 | 0.2137 | 1.6945 | 0.2791 |
| 23 | 103.0068 | 4.9186 | 0.2271 | 0.1505 | 5.0691 | 0.3775 |
| 24 | 99.8701 | 3.6321 | 11.9749 | 8.2883 | 5.0725 | 3.6866 |
| 25 | 97.0398 | 0.6647 | 2.8237 | -0.3220 | 0.9867 | 3.1457 |
| 26 | 95.4114 | 1.4120 | 1.8616 | 0.8159 | 0.5961 | 1.0457 |
| 27 | 95.5956 | 0.9692 | 0.1910 | -0.2579 | 0.7113 | 0.0812 |
| 28 | 98.6346 | 0.6998 | 5.4113 | 2.1007 | 1.4107 | 3.3106 |
| 29 | 104.1263 | 5.0810 | 0.2023 | 0.7901 | 5.8711 | 0.9924 |
| 30 | 95.5410 | 0.3675 | 0.4076 | -0.4147 | 0.0699 | 0.8223 |

All 30 samples ran, but 7 of them miss 3 mV in at least one window: samples 3, 23, 24 and 29
after enable (up to 5.08 mV, sample 29), and samples 1, 12, 24 and 28 after the step (up to
11.97 mV, sample 24). The nominal die meets both (0.0035 mV and 0.61 mV with a step of
95.5 uA), so the rows, which are judged on the nominal die, still pass.

Every miss has the same shape. At the end of the acquire pulse the output lies within 3 mV, and
at the falling edge of `acq` it jumps by 4 to 11 mV, after which the normal-mode loop pulls it
back far too slowly for the window. Sample 24 after the step, for example, reads 2.96 mV just
before `acq` falls, 13.91 mV 20 ns later, 11.98 mV at 1.0 us and 8.25 mV at the end of the run,
still drifting (`settled_drift_mv` of -0.31 mV). These samples are kept here as misses.

A scratch copy of the bench that also saved the stage-1 and shunt-gate nodes, run over the same
samples at fast_hot, shows where the jump appears. Across the falling edge of `acq` the
differential shunt-gate voltage and the differential stage-1 collector voltage move by less
than 1 mV, while the output and the differential stage-1 emitter voltage jump together (sample
24 after the step: output 2.9 to 13.9 mV, emitters 0.4 to 9.7 mV, shunt gates 729.5 to
730.5 mV). So the jump is not driven through the integrator's output but arrives at the load
nodes directly when the acquire tails leave the stage-1 emitters. In sample 24 the shunt gates
also sit 0.73 V apart to hold its step, and from there the normal-mode loop corrects much more
slowly than its 3 us time constant.

A second scratch copy of sample 24 at fast_hot put 0 V sources in the two sense lines and saved the
stage-1 common modes. The stage-1 base currents are not the cause: they change by under 0.01 uA
differentially across the edge. What jumps is the stage-1 collector common mode, which falls by
35 mV when the acquire tails and loads are steered away (2.386 V before the edge, 2.351 V after,
and only 2.363 V another 1.2 us later, because the stage-1 common-mode loop crosses over near
30 kHz). The Miller capacitors carry that step to both shunt gates as a common-mode step. With the
shunt gates 0.73 V apart one shunt PMOS is nearly off, so a common-mode move of the gates changes
the current of one side only and appears as a differential output step. The common-mode loop
then restores the output common mode through the same unequal pair, which leaves the
differential error for the slow normal-mode loop. The nominal die and the samples with a small
raw offset keep both shunts conducting, which is why they recover.

So the misses need both a large raw offset and the 100 mV step, and two changes would each cut
them: a collector common mode that does not move when acquire ends (acquire loads that track the
acquire tails over corners, or a faster stage-1 common-mode loop), or more linear range in the
shunt pair. Neither is made yet, and these samples stay listed as open.

## Other corners

The nominal die also runs at sf and fs (3.3 V, 27 C), where the old bench's operating point
failed at sf. These were scratch runs with the two corners added to a copy of the configuration,
without mismatch and without the tail.

| Corner | Step (uA) | enable_mv | step_mv |
|---|---|---|---|
| sf | 83.06 | 0.0039 | 0.122 |
| fs | 83.36 | 0.0037 | 0.172 |
