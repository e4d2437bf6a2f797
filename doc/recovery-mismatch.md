# Recovery over mismatch

The recovery rows are judged on the nominal die. This record runs the same recovery bench over
30 fixed-seed mismatch samples at each locked corner, to show that the part recovers on every
die. The samples are signoff's default draw, the same as in the residual-offset row.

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
current divided by the DM loop's DC gain. Before the fix below that gain was 69 dB at tt (about
0.035 mV), and the settled output lay 0.013 to 0.060 mV above the offset bench's `offset_a_mv`
of the same sample. Neither figure has been taken again since.

The record is made by

```
taskset -c 4-6 make recovery-mismatch CORNER=tt
```

with `CORNER=slow_cold` and `CORNER=fast_hot` for the other two corners. All figures are from
the schematic. The figures in mV are the largest |differential output| in each window, and the
settled output is signed.

The tables below are for the offset loop with its stage-2 loads on 325 ohm, the fix described
in the last section. The samples use the same seeds and device order as before the fix, since
only a resistor length changed.

## tt

| Sample | Step (uA) | enable_mv | step_mv | Settled (mV) | enable vs settled (mV) | step vs settled (mV) |
|---|---|---|---|---|---|---|
| 1 | 82.0721 | 0.6141 | 0.8152 | -1.1010 | 0.5591 | 0.3262 |
| 2 | 81.9848 | 0.9447 | 0.8790 | -1.3024 | 0.4072 | 0.4808 |
| 3 | 82.9141 | 0.3828 | 0.7957 | 0.5987 | 0.2437 | 0.1970 |
| 4 | 81.7903 | 0.4484 | 0.4959 | -0.4287 | 0.0197 | 0.0672 |
| 5 | 83.5453 | 0.4400 | 0.6427 | -0.7330 | 0.3365 | 0.1034 |
| 6 | 82.8013 | 0.1858 | 0.1132 | -0.1546 | 0.0312 | 0.0471 |
| 7 | 83.4284 | 0.3540 | 0.4292 | -0.4109 | 0.0772 | 0.0183 |
| 8 | 83.8698 | 0.1193 | 0.1338 | -0.4826 | 0.4179 | 0.6164 |
| 9 | 82.0856 | 0.3936 | 0.5025 | 0.2096 | 0.1841 | 0.2929 |
| 10 | 87.4180 | 0.0754 | 0.1412 | 0.5185 | 0.4974 | 0.4258 |
| 11 | 83.3830 | 0.0322 | 0.0853 | 0.3255 | 0.3577 | 0.2712 |
| 12 | 83.3133 | 0.9093 | 0.8594 | 1.3263 | 0.4685 | 0.5287 |
| 13 | 83.0426 | 0.1524 | 0.1345 | -0.4109 | 0.2990 | 0.3147 |
| 14 | 84.0858 | 0.3244 | 0.4342 | 0.4095 | 0.0959 | 0.0247 |
| 15 | 82.7672 | 0.3577 | 0.2977 | -0.5399 | 0.2078 | 0.2747 |
| 16 | 82.3712 | 0.0822 | 0.1579 | -0.1221 | 0.0479 | 0.2799 |
| 17 | 82.0719 | 0.5661 | 0.7206 | 0.4009 | 0.1652 | 0.3197 |
| 18 | 81.9114 | 0.6943 | 0.8125 | 0.6949 | 0.0029 | 0.1176 |
| 19 | 82.9797 | 0.2461 | 0.2711 | -0.5612 | 0.3590 | 0.3288 |
| 20 | 82.2475 | 0.1226 | 0.0327 | -0.4290 | 0.3531 | 0.4617 |
| 21 | 82.4453 | 0.1703 | 0.2658 | -0.1389 | 0.0314 | 0.1269 |
| 22 | 82.1267 | 0.2937 | 0.0036 | -0.0406 | 0.2532 | 0.0412 |
| 23 | 83.1929 | 1.2903 | 1.0964 | -0.7653 | 0.5250 | 0.3311 |
| 24 | 82.0743 | 0.9454 | 0.6281 | 0.7472 | 0.1983 | 0.1328 |
| 25 | 82.6937 | 0.1866 | 0.2608 | 0.0752 | 0.2618 | 0.3360 |
| 26 | 83.4578 | 0.9310 | 1.0246 | 0.8131 | 0.1180 | 0.2116 |
| 27 | 82.0046 | 0.6923 | 0.6117 | -0.4143 | 0.2779 | 0.1974 |
| 28 | 82.0948 | 1.0781 | 1.2778 | -1.1397 | 0.0724 | 0.1381 |
| 29 | 83.9464 | 0.5039 | 0.0724 | -0.0153 | 0.4887 | 0.0572 |
| 30 | 82.4505 | 0.1886 | 0.1723 | 0.3628 | 0.1931 | 0.2153 |

All 30 samples ran and every sample meets 3 mV. The worst are sample 23 after enable
(1.29 mV) and sample 28 after the step (1.28 mV), and against the settled output no
sample exceeds 0.62 mV. The nominal die gives 0.0031 mV and 0.058 mV with a step of 82.5 uA.

Most samples (22 after enable and 20 after the step) read larger against zero than against
their settled output, because the windows already carry most of the residual offset.

## slow_cold

| Sample | Step (uA) | enable_mv | step_mv | Settled (mV) | enable vs settled (mV) | step vs settled (mV) |
|---|---|---|---|---|---|---|
| 1 | 75.2332 | 0.5742 | 0.5432 | -0.9461 | 0.4234 | 0.4538 |
| 2 | 75.1196 | 0.6611 | 0.4892 | -1.1817 | 0.5823 | 0.7770 |
| 3 | 76.0362 | 0.1151 | 0.6560 | 0.4338 | 0.3565 | 0.2222 |
| 4 | 75.0043 | 0.3011 | 0.1626 | -0.3217 | 0.0260 | 0.1786 |
| 5 | 77.0417 | 0.6199 | 0.5117 | -0.6700 | 0.0623 | 0.1780 |
| 6 | 76.0047 | 0.1634 | 0.3354 | -0.0470 | 0.2104 | 0.3824 |
| 7 | 76.9091 | 0.6268 | 0.4308 | -0.3019 | 0.3249 | 0.1289 |
| 8 | 77.4122 | 0.2646 | 0.5073 | -0.4473 | 0.7119 | 0.9546 |
| 9 | 75.3213 | 0.4970 | 0.7127 | 0.1164 | 0.3805 | 0.5962 |
| 10 | 81.5180 | 0.4621 | 0.0475 | 0.4625 | 0.9246 | 0.5100 |
| 11 | 76.6681 | 0.2477 | 0.0906 | 0.3244 | 0.5722 | 0.2612 |
| 12 | 76.6431 | 0.5141 | 0.6630 | 1.1544 | 0.7127 | 0.5508 |
| 13 | 76.2901 | 0.0301 | 0.1976 | -0.4486 | 0.4787 | 0.6463 |
| 14 | 77.7459 | 0.5882 | 0.0454 | 0.2763 | 0.8644 | 0.2577 |
| 15 | 76.0548 | 0.5769 | 0.2834 | -0.5267 | 0.0502 | 0.2727 |
| 16 | 75.6664 | 0.1020 | 0.3895 | -0.0983 | 0.2003 | 0.4879 |
| 17 | 75.2946 | 0.4032 | 0.7186 | 0.2938 | 0.1094 | 0.4247 |
| 18 | 75.0948 | 0.4933 | 0.7720 | 0.5282 | 0.0376 | 0.2438 |
| 19 | 76.3636 | 0.1033 | 0.0814 | -0.5364 | 0.4839 | 0.6178 |
| 20 | 75.4534 | 0.2528 | 0.0641 | -0.4691 | 0.2488 | 0.5332 |
| 21 | 75.6370 | 0.1010 | 0.0141 | -0.1110 | 0.0148 | 0.1251 |
| 22 | 75.3264 | 0.4080 | 0.0493 | -0.0352 | 0.3728 | 0.0845 |
| 23 | 76.3712 | 1.0357 | 0.7496 | -0.5334 | 0.5023 | 0.2162 |
| 24 | 75.1476 | 0.9645 | 0.8627 | 0.6164 | 0.3481 | 0.2463 |
| 25 | 75.7525 | 0.0495 | 0.0776 | 0.1212 | 0.1707 | 0.0487 |
| 26 | 76.8101 | 1.0788 | 1.2447 | 0.6043 | 0.4745 | 0.6404 |
| 27 | 75.0888 | 0.5301 | 0.3075 | -0.2870 | 0.2432 | 0.0205 |
| 28 | 75.2233 | 0.8540 | 0.8325 | -0.8909 | 0.0415 | 0.0649 |
| 29 | 77.3313 | 1.3862 | 0.3565 | -0.0146 | 1.3716 | 0.3419 |
| 30 | 75.5967 | 0.0294 | 0.1583 | 0.3453 | 0.3747 | 0.2093 |

All 30 samples ran and every sample meets 3 mV. The worst are sample 29 after enable
(1.39 mV) and sample 26 after the step (1.24 mV), and against the settled output no
sample exceeds 1.37 mV. The nominal die gives 0.0032 mV and 0.217 mV with a step of 75.7 uA.

## fast_hot

| Sample | Step (uA) | enable_mv | step_mv | Settled (mV) | enable vs settled (mV) | step vs settled (mV) |
|---|---|---|---|---|---|---|
| 1 | 91.1520 | 0.6261 | 1.0726 | -1.2114 | 0.6821 | 0.1637 |
| 2 | 90.7960 | 1.1251 | 1.2056 | -1.3821 | 0.2999 | 0.2037 |
| 3 | 92.3808 | 0.3623 | 0.9290 | 0.7519 | 0.4440 | 0.1771 |
| 4 | 90.4574 | 0.5517 | 0.8667 | -0.5037 | 0.0480 | 0.3630 |
| 5 | 91.9381 | 0.4986 | 0.8911 | -0.7655 | 0.3153 | 0.1255 |
| 6 | 91.4046 | 0.2662 | 0.4501 | -0.2322 | 0.0340 | 0.2179 |
| 7 | 91.9858 | 0.3686 | 0.5727 | -0.5039 | 0.1708 | 0.0688 |
| 8 | 92.5036 | 0.1249 | 0.1086 | -0.4809 | 0.4171 | 0.4285 |
| 9 | 90.7045 | 0.4832 | 0.3375 | 0.3209 | 0.1623 | 0.0165 |
| 10 | 95.9016 | 0.1548 | 0.1333 | 0.5768 | 0.4757 | 0.5039 |
| 11 | 91.9456 | 0.0329 | 0.0399 | 0.3269 | 0.3285 | 0.3267 |
| 12 | 91.9742 | 1.0971 | 0.9411 | 1.4852 | 0.4369 | 0.6190 |
| 13 | 92.0302 | 0.1000 | 0.3106 | -0.3510 | 0.2975 | 0.0509 |
| 14 | 92.4949 | 0.5836 | 0.6057 | 0.5282 | 0.0553 | 0.0775 |
| 15 | 91.2837 | 0.3577 | 0.3592 | -0.5379 | 0.2112 | 0.2057 |
| 16 | 91.0194 | 0.0965 | 0.0179 | -0.1262 | 0.0401 | 0.1258 |
| 17 | 90.5283 | 0.7096 | 0.7281 | 0.5053 | 0.2044 | 0.2228 |
| 18 | 90.4243 | 0.8533 | 0.8507 | 0.8580 | 0.0094 | 0.0076 |
| 19 | 91.4256 | 0.3108 | 0.5118 | -0.5618 | 0.2944 | 0.0594 |
| 20 | 90.9452 | 0.1131 | 0.0551 | -0.3752 | 0.3086 | 0.3699 |
| 21 | 91.1301 | 0.2218 | 0.5534 | -0.1475 | 0.0743 | 0.4059 |
| 22 | 90.9900 | 0.3769 | 0.0576 | -0.0375 | 0.3394 | 0.0202 |
| 23 | 92.4043 | 1.7208 | 1.4111 | -0.9606 | 0.7602 | 0.4505 |
| 24 | 91.0755 | 1.0801 | 0.3827 | 0.8838 | 0.1964 | 0.5598 |
| 25 | 91.7234 | 0.1851 | 0.5980 | 0.0514 | 0.2366 | 0.6495 |
| 26 | 92.1282 | 1.0956 | 0.9454 | 1.0269 | 0.0686 | 0.0885 |
| 27 | 90.7381 | 0.8761 | 0.9162 | -0.5094 | 0.3667 | 0.4068 |
| 28 | 91.1678 | 1.2100 | 1.6748 | -1.3382 | 0.1546 | 0.3366 |
| 29 | 92.9170 | 0.3793 | 0.0350 | -0.0261 | 0.3532 | 0.0611 |
| 30 | 91.2276 | 0.2123 | 0.1530 | 0.3857 | 0.1914 | 0.2641 |

All 30 samples ran and every sample meets 3 mV. The worst are sample 23 after enable
(1.72 mV) and sample 28 after the step (1.67 mV), and against the settled output no
sample exceeds 0.76 mV. The nominal die gives 0.0033 mV and 0.101 mV with a step of 91.2 uA.
Before the fix 12 samples missed here (next section).

## The fast_hot misses and their fix

With the loop as it stood before this fix (stage-1 tails of two 10u/5u in series, 25 pF Miller
capacitors, stage-2 loads on 500 ohm), 12 of the 30 samples at fast_hot missed 3 mV: samples 1,
3, 4, 9, 13, 22, 23, 24, 25, 26, 28 and 29. The worst were sample 3 after enable (7.44 mV) and
sample 24 after the step (10.35 mV), while tt and slow_cold held. In both of these the output
jumped within 10 ns of the falling edge of `acq` (by 6.3 and 10.2 mV), and the normal-mode loop
then pulled it back far more slowly than its time constant of about 3 us.

### What happens at the end of acquire

Scratch copies of the recovery deck of samples 3 and 24 at fast_hot, with more nodes saved,
showed the cause. It is the shunt pair's headroom, together with an output common mode that
has not settled when acquire ends.

To hold the raw offset and the step, sample 24 needs its shunt gates 0.66 V apart. The shunt
that carries more current then drops 0.91 V across its source resistor, so with the outputs at
2.58 V it has only 0.11 V from source to drain and works in triode, while the other shunt has
0.49 V and stays saturated. A move of the gate common mode then changes mainly the current of
the saturated shunt, and the common-mode loop and the differential loop both act through that
one device.

In acquire the differential loop is fast and wins that contest, so the output common mode
creeps toward its target and is still 6.9 mV short after the 300 ns pulse (2583.4 mV against
2590.3 mV in normal mode). When `acq` falls, the differential loop becomes slow and the
common-mode loop takes the outputs to the target within 20 ns. It can only do that through
the saturated shunt, which raises one output by 12.3 mV and the other by 2.9 mV. That leaves a
differential error of 9.4 mV, which the normal-mode loop has to remove through the same weak
path. A scratch bench with a 900 ns pulse cut the common-mode shortfall to 2.7 mV and the
error to 5 mV, which shows that the shortfall grows out of the acquire period and is not made
at the edge.

The stage-1 collector common mode also falls by 32 mV at the edge. Most of that is switch
charge from the emitter short and the acquire tail switches, which the npn array passes on to
the collectors. Removing it did not change the windows (see below).

### Attempts

All figures in this table come from scratch copies of the recovery deck of the named sample at
fast_hot (schematic, run to 2 us after the step window). The first row is the loop before the
fix and matches `make recovery-mismatch CORNER=fast_hot` for those samples.

| Change | Sample 24 step_mv | Sample 3 enable_mv | Output CM (mV) | Result |
|---|---|---|---|---|
| none | 10.35 | 7.44 | 2590.3 | 12 of 30 miss |
| load switches on `acq_n`, so that they open before the load dumps close | 10.37 | 7.44 | 2590.3 | no change |
| 21u/0.5u NMOS dummy on each emitter, gate on `acq_b` | 10.72 | 7.01 | 2590.9 | collector kick halved, windows unchanged |
| stage-1 bypass capacitors 0.5 pF instead of 2 pF | 14.23 | | 2589.7 | worse |
| stage-2 loads on 333 ohm instead of 500 ohm | 0.37 | 0.32 | 2538.9 | both met |
| stage-2 loads on 250 ohm | 0.58 | | 2514.8 | met |
| stage-2 loads on 170 ohm | 0.77 | 0.61 | 2491.0 | met |

The output CM is the mean output of sample 24 just before the step, in normal mode. The design
failure notes "Acquire release charge was not the cause of the fast_hot misses" and "Smaller
stage-1 bypass capacitors" give the first three attempts. A stronger common-mode amplifier
(cmfb_amp source resistors at 0.4 kohm instead of 1.2 kohm, a scratch run only) brought
sample 24 to 9.29 mV, so a faster common-mode loop alone does not help either.

### The fix

The stage-2 loads now have 325 ohm of degeneration (rppd 4u by 5.0u, was 7.7u). Their width is
still four times that of the cmfb_amp diode, but their degeneration is now about one sixth of
its 2 kohm, so they carry is2/2 at a slightly higher `cm_ctl`. The common-mode amplifier balances
with its outputs about 50 mV below `vcmref`. The shunts then carry less standing current, so
both their source drops and the outputs fall. In sample 24 after the step at fast_hot the shunt
that carries more current now drops 0.83 V across its source resistor instead of 0.91 V and has
0.24 V from source to drain instead of 0.11 V (same scratch deck as above, with 333 ohm). We
chose 333 ohm, the mildest of the three values tried, which meets both windows on the two worst
samples with margin. The lower values also pass but move the outputs further from `vcmref`.
With 5.1u, however, the function bench found no operating point at slow_cold (design failure
note "Function bench operating point at slow_cold with the stage-2 loads on 333 ohm"), so the
loads are drawn at 5.0u, and every figure below is for 325 ohm.

Note that the output common mode therefore no longer equals `vcmref`. The operating point of
the conversion bench gives:

| Corner | Output CM before (V) | Output CM after (V) |
|---|---|---|
| tt | 2.2010 | 2.1426 |
| slow_cold | 1.8029 | 1.7404 |
| fast_hot | 2.5994 | 2.5459 |

At slow_cold the outputs come 63 mV closer to the quad. The conversion bench (LO and RF
running) still gives 19.16 dB there with no npn13G2 above 1.17 V from collector to emitter, and
the function bench gives 19.12 dB (`signoff sim signoff/eucos.toml function --corner
slow_cold`).

### Checks after the fix

Each row was run on the nominal die with `taskset -c 4-6 signoff sim signoff/eucos.toml BENCH
--corner CORNER`, before the fix from an unchanged copy of the project and after it from the
project itself. All figures are from the schematic.

| Row | tt before | tt after | slow_cold before | slow_cold after | fast_hot before | fast_hot after |
|---|---|---|---|---|---|---|
| conversion_gain (dB) | 18.46 | 18.51 | 19.18 | 19.16 | 17.19 | 17.56 |
| npn_vce (V) | 1.237 | 1.237 | 1.168 | 1.168 | 1.292 | 1.292 |
| power (mW) | 34.14 | 34.10 | 30.20 | 30.17 | 37.93 | 37.89 |
| passband droop (dB) | 0.315 | 0.327 | 0.267 | 0.260 | 0.289 | 0.398 |
| bandwidth (MHz) | 22.76 | 22.64 | 27.68 | 27.80 | 20.71 | 20.59 |
| acquire_corner (MHz) | 6.62 | 6.84 | 9.51 | 9.51 | 4.73 | 5.63 |
| dm_margin_normal (deg) | 89.9 | 89.9 | 90.0 | 90.0 | 89.9 | 89.9 |
| dm_margin_acquire (deg) | 82.1 | 82.0 | 85.1 | 85.1 | 81.4 | 80.1 |
| cm_margin_normal (deg) | 75.1 | 70.6 | 82.1 | 78.8 | 77.5 | 70.9 |
| cm_margin_acquire (deg) | 110.4 | 98.5 | 114.0 | 105.2 | 124.2 | 102.3 |
| local_loop_margin (deg) | 67.1 | 67.0 | 74.6 | 74.7 | 61.9 | 61.9 |
| recovery_enable (mV) |  | 0.0031 |  | 0.0032 | 0.0031 | 0.0033 |
| recovery_step (mV) |  | 0.058 |  | 0.217 | 1.361 | 0.101 |
| residual_offset, worst of 30 (mV) |  | 1.353 |  | 1.234 |  | 1.450 |

Blank cells were not run before the fix. The residual offset is the offset bench with
`--samples 30`. The project row passband_fast_cold (fast_hot at -40 C and 3.0 V) gives
0.523 dB against 0.515 dB before. The common-mode margins fall by 3 to 22 degrees, because the
stage-2 loads now have more transconductance in the common-mode loop, and stay above the 65
degrees that the architecture aims for. At fast_hot the normal-mode corner rises from 40.5 to
47.6 kHz, which raises the droop to 0.40 dB. We take this to be the shunts' larger
transconductance with more headroom, but have not checked it.

## Other corners

The nominal die also runs at sf and fs (3.3 V, 27 C), where the old bench's operating point
failed at sf. These were scratch runs with the two corners added to a copy of the configuration,
without mismatch and without the tail. They date from before the stage-1 tails were split into
two devices and before the fix above, and have not been repeated.

| Corner | Step (uA) | enable_mv | step_mv |
|---|---|---|---|
| sf | 83.06 | 0.0039 | 0.122 |
| fs | 83.36 | 0.0037 | 0.172 |
