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

The tables below are for the offset loop with its stage-2 loads on 333 ohm, the fix described
in the last section. The samples use the same seeds and device order as before the fix, since
only a resistor length changed.

## tt

| Sample | Step (uA) | enable_mv | step_mv | Settled (mV) | enable vs settled (mV) | step vs settled (mV) |
|---|---|---|---|---|---|---|
| 1 | 82.0891 | 0.6079 | 0.8229 | -1.1011 | 0.5661 | 0.3175 |
| 2 | 81.9960 | 0.9476 | 0.8857 | -1.3025 | 0.4041 | 0.4734 |
| 3 | 82.9355 | 0.3804 | 0.7949 | 0.5986 | 0.2464 | 0.1963 |
| 4 | 81.7997 | 0.4482 | 0.5049 | -0.4289 | 0.0193 | 0.0760 |
| 5 | 83.5506 | 0.4318 | 0.6492 | -0.7332 | 0.3460 | 0.0964 |
| 6 | 82.8080 | 0.1957 | 0.1226 | -0.1547 | 0.0409 | 0.0367 |
| 7 | 83.4378 | 0.3455 | 0.4325 | -0.4108 | 0.0864 | 0.0217 |
| 8 | 83.8797 | 0.1274 | 0.1249 | -0.4828 | 0.4089 | 0.6077 |
| 9 | 82.0938 | 0.3863 | 0.4929 | 0.2093 | 0.1771 | 0.2837 |
| 10 | 87.4275 | 0.0839 | 0.1392 | 0.5185 | 0.4877 | 0.4281 |
| 11 | 83.3901 | 0.0244 | 0.0829 | 0.3256 | 0.3500 | 0.2739 |
| 12 | 83.3220 | 0.9147 | 0.8551 | 1.3263 | 0.4624 | 0.5335 |
| 13 | 83.0563 | 0.1552 | 0.1428 | -0.4110 | 0.2960 | 0.3053 |
| 14 | 84.0930 | 0.3396 | 0.4347 | 0.4096 | 0.0787 | 0.0251 |
| 15 | 82.7736 | 0.3497 | 0.2996 | -0.5400 | 0.2171 | 0.2727 |
| 16 | 82.3816 | 0.0891 | 0.1509 | -0.1222 | 0.0402 | 0.2730 |
| 17 | 82.0777 | 0.5661 | 0.7157 | 0.4009 | 0.1652 | 0.3147 |
| 18 | 81.9188 | 0.6953 | 0.8076 | 0.6948 | 0.0020 | 0.1128 |
| 19 | 82.9852 | 0.2475 | 0.2783 | -0.5613 | 0.3576 | 0.3209 |
| 20 | 82.2566 | 0.1188 | 0.0301 | -0.4290 | 0.3575 | 0.4592 |
| 21 | 82.4559 | 0.1692 | 0.2751 | -0.1390 | 0.0302 | 0.1361 |
| 22 | 82.1390 | 0.2919 | 0.0052 | -0.0406 | 0.2513 | 0.0394 |
| 23 | 83.2100 | 1.2928 | 1.0996 | -0.7654 | 0.5274 | 0.3342 |
| 24 | 82.0876 | 0.9430 | 0.6131 | 0.7469 | 0.1961 | 0.1494 |
| 25 | 82.7070 | 0.1881 | 0.2719 | 0.0750 | 0.2632 | 0.3470 |
| 26 | 83.4673 | 0.9206 | 1.0134 | 0.8128 | 0.1078 | 0.2005 |
| 27 | 82.0150 | 0.6923 | 0.6172 | -0.4144 | 0.2779 | 0.2028 |
| 28 | 82.1117 | 1.0740 | 1.2870 | -1.1399 | 0.0773 | 0.1471 |
| 29 | 83.9598 | 0.4873 | 0.0698 | -0.0151 | 0.4722 | 0.0547 |
| 30 | 82.4613 | 0.1945 | 0.1696 | 0.3628 | 0.1865 | 0.2184 |

All 30 samples ran and every sample meets 3 mV. The worst are sample 23 after enable (1.29 mV)
and sample 28 after the step (1.29 mV). Against the settled output no sample exceeds 0.61 mV.
The nominal die gives 0.0031 mV and 0.051 mV.

Most samples (23 after enable and 20 after the step) read larger against zero than against
their settled output, because the windows already carry most of the residual offset.

## slow_cold

| Sample | Step (uA) | enable_mv | step_mv | Settled (mV) | enable vs settled (mV) | step vs settled (mV) |
|---|---|---|---|---|---|---|
| 1 | 75.2352 | 0.5704 | 0.5481 | -0.9463 | 0.4280 | 0.4486 |
| 2 | 75.1202 | 0.6652 | 0.4956 | -1.1821 | 0.5783 | 0.7704 |
| 3 | 76.0363 | 0.1217 | 0.6551 | 0.4338 | 0.3490 | 0.2214 |
| 4 | 75.0049 | 0.3030 | 0.1694 | -0.3220 | 0.0243 | 0.1714 |
| 5 | 77.0398 | 0.6108 | 0.5167 | -0.6702 | 0.0728 | 0.1728 |
| 6 | 76.0032 | 0.1495 | 0.3237 | -0.0476 | 0.1970 | 0.3712 |
| 7 | 76.9079 | 0.6114 | 0.4318 | -0.3016 | 0.3097 | 0.1301 |
| 8 | 77.4102 | 0.2493 | 0.4969 | -0.4479 | 0.6972 | 0.9448 |
| 9 | 75.3215 | 0.4866 | 0.7027 | 0.1158 | 0.3708 | 0.5869 |
| 10 | 81.5119 | 0.4437 | 0.0463 | 0.4626 | 0.9063 | 0.5089 |
| 11 | 76.6659 | 0.2368 | 0.0884 | 0.3245 | 0.5613 | 0.2637 |
| 12 | 76.6424 | 0.5241 | 0.6613 | 1.1544 | 0.7016 | 0.5528 |
| 13 | 76.2901 | 0.0322 | 0.1886 | -0.4490 | 0.4708 | 0.6376 |
| 14 | 77.7432 | 0.5584 | 0.0485 | 0.2764 | 0.8348 | 0.2545 |
| 15 | 76.0539 | 0.5634 | 0.2847 | -0.5268 | 0.0366 | 0.2714 |
| 16 | 75.6670 | 0.0937 | 0.3823 | -0.0987 | 0.1924 | 0.4810 |
| 17 | 75.2944 | 0.4046 | 0.7132 | 0.2937 | 0.1109 | 0.4195 |
| 18 | 75.0951 | 0.4949 | 0.7668 | 0.5279 | 0.0355 | 0.2389 |
| 19 | 76.3619 | 0.1075 | 0.0722 | -0.5369 | 0.4800 | 0.6091 |
| 20 | 75.4529 | 0.2462 | 0.0619 | -0.4692 | 0.2563 | 0.5311 |
| 21 | 75.6372 | 0.1026 | 0.0067 | -0.1113 | 0.0133 | 0.1175 |
| 22 | 75.3272 | 0.3994 | 0.0475 | -0.0354 | 0.3640 | 0.0829 |
| 23 | 76.3724 | 1.0320 | 0.7522 | -0.5335 | 0.4986 | 0.2187 |
| 24 | 75.1483 | 0.9550 | 0.8490 | 0.6159 | 0.3391 | 0.2332 |
| 25 | 75.7532 | 0.0547 | 0.0698 | 0.1210 | 0.1756 | 0.0572 |
| 26 | 76.8094 | 1.0605 | 1.2321 | 0.6036 | 0.4569 | 0.6285 |
| 27 | 75.0894 | 0.5291 | 0.3123 | -0.2872 | 0.2420 | 0.0252 |
| 28 | 75.2242 | 0.8531 | 0.8385 | -0.8912 | 0.0428 | 0.0585 |
| 29 | 77.3294 | 1.3508 | 0.3513 | -0.0143 | 1.3365 | 0.3371 |
| 30 | 75.5970 | 0.0203 | 0.1562 | 0.3453 | 0.3656 | 0.2117 |

All 30 samples ran and every sample meets 3 mV. The worst are sample 29 after enable (1.35 mV)
and sample 26 after the step (1.23 mV). The nominal die gives 0.0033 mV and 0.21 mV with a step
of 75.7 uA.

## fast_hot

| Sample | Step (uA) | enable_mv | step_mv | Settled (mV) | enable vs settled (mV) | step vs settled (mV) |
|---|---|---|---|---|---|---|
| 1 | 91.2491 | 0.6050 | 1.0658 | -1.2105 | 0.7051 | 0.1704 |
| 2 | 90.8638 | 1.1265 | 1.2116 | -1.3819 | 0.2981 | 0.1967 |
| 3 | 92.5160 | 0.3173 | 0.9274 | 0.7520 | 0.4953 | 0.1754 |
| 4 | 90.5192 | 0.5431 | 0.8760 | -0.5037 | 0.0394 | 0.3722 |
| 5 | 91.9787 | 0.4862 | 0.9019 | -0.7657 | 0.3297 | 0.1362 |
| 6 | 91.4487 | 0.2657 | 0.4616 | -0.2322 | 0.0335 | 0.2294 |
| 7 | 92.0425 | 0.3628 | 0.5788 | -0.5036 | 0.1770 | 0.0751 |
| 8 | 92.5702 | 0.1318 | 0.1159 | -0.4807 | 0.4090 | 0.4198 |
| 9 | 90.7601 | 0.4853 | 0.3283 | 0.3209 | 0.1644 | 0.0073 |
| 10 | 95.9701 | 0.1502 | 0.1289 | 0.5768 | 0.4809 | 0.5086 |
| 11 | 91.9895 | 0.0329 | 0.0364 | 0.3270 | 0.3286 | 0.3307 |
| 12 | 92.0318 | 1.0997 | 0.9358 | 1.4852 | 0.4339 | 0.6245 |
| 13 | 92.1168 | 0.0899 | 0.3083 | -0.3503 | 0.3083 | 0.0530 |
| 14 | 92.5470 | 0.5849 | 0.6041 | 0.5283 | 0.0566 | 0.0758 |
| 15 | 91.3254 | 0.3572 | 0.3618 | -0.5379 | 0.2117 | 0.2027 |
| 16 | 91.0795 | 0.1055 | 0.0245 | -0.1261 | 0.0297 | 0.1182 |
| 17 | 90.5659 | 0.7068 | 0.7213 | 0.5054 | 0.2014 | 0.2160 |
| 18 | 90.4645 | 0.8514 | 0.8448 | 0.8581 | 0.0112 | 0.0137 |
| 19 | 91.4699 | 0.3052 | 0.5188 | -0.5616 | 0.3007 | 0.0514 |
| 20 | 91.0046 | 0.1195 | 0.0580 | -0.3751 | 0.3010 | 0.3665 |
| 21 | 91.1870 | 0.2123 | 0.5633 | -0.1475 | 0.0648 | 0.4158 |
| 22 | 91.0649 | 0.3986 | 0.0600 | -0.0374 | 0.3613 | 0.0226 |
| 23 | 92.5115 | 1.7530 | 1.4141 | -0.9605 | 0.7925 | 0.4535 |
| 24 | 91.1553 | 1.1032 | 0.3718 | 0.8835 | 0.2197 | 0.5707 |
| 25 | 91.8033 | 0.1701 | 0.6036 | 0.0514 | 0.2215 | 0.6549 |
| 26 | 92.1876 | 1.0978 | 0.9387 | 1.0270 | 0.0708 | 0.0959 |
| 27 | 90.7932 | 0.8796 | 0.9231 | -0.5095 | 0.3701 | 0.4136 |
| 28 | 91.2633 | 1.1895 | 1.6677 | -1.3378 | 0.1776 | 0.3299 |
| 29 | 93.0078 | 0.3993 | 0.0365 | -0.0259 | 0.3734 | 0.0624 |
| 30 | 91.2883 | 0.2106 | 0.1501 | 0.3858 | 0.1935 | 0.2674 |

All 30 samples ran and every sample meets 3 mV. The worst are sample 23 after enable (1.75 mV)
and sample 28 after the step (1.67 mV), and against the settled output no sample exceeds
0.80 mV. The nominal die gives 0.0033 mV and 0.11 mV with a step of 91.2 uA. Before the fix 12
samples missed here (next section).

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

The stage-2 loads now have 333 ohm of degeneration (rppd 4u by 5.1u, was 7.7u). Their width is
still four times that of the cmfb_amp diode, but their degeneration is now one sixth of its
2 kohm, so they carry is2/2 at a slightly higher `cm_ctl`. The common-mode amplifier balances
with its outputs about 50 mV below `vcmref`. The shunts then carry less standing current, so
both their source drops and the outputs fall. In sample 24 after the step at fast_hot the shunt
that carries more current now drops 0.83 V across its source resistor instead of 0.91 V and has
0.24 V from source to drain instead of 0.11 V (same scratch deck as above, with the fix). We
chose 333 ohm, the mildest of the three values tried, which meets both windows on the two worst
samples with margin. The lower values also pass but move the outputs further from `vcmref`.

Note that the output common mode therefore no longer equals `vcmref`. The operating point of
the conversion bench gives:

| Corner | Output CM before (V) | Output CM after (V) |
|---|---|---|
| tt | 2.2010 | 2.1447 |
| slow_cold | 1.8029 | 1.7427 |
| fast_hot | 2.5994 | 2.5478 |

At slow_cold the outputs come 60 mV closer to the quad, and the conversion bench (LO and RF
running) still gives 19.16 dB there with no npn13G2 above 1.17 V from collector to emitter.

### Checks after the fix

Each row was run on the nominal die with `taskset -c 4-6 signoff sim signoff/eucos.toml BENCH
--corner CORNER`, before the fix from an unchanged copy of the project and after it from the
project itself. All figures are from the schematic.

| Row | tt before | tt after | slow_cold before | slow_cold after | fast_hot before | fast_hot after |
|---|---|---|---|---|---|---|
| conversion_gain (dB) | 18.46 | 18.51 | 19.18 | 19.16 | 17.19 | 17.56 |
| npn_vce (V) | 1.237 | 1.237 | 1.168 | 1.168 | 1.292 | 1.292 |
| power (mW) | 34.14 | 34.11 | 30.20 | 30.17 | 37.93 | 37.89 |
| passband droop (dB) | 0.315 | 0.327 | 0.267 | 0.261 | 0.289 | 0.396 |
| bandwidth (MHz) | 22.76 | 22.65 | 27.68 | 27.80 | 20.71 | 20.60 |
| acquire_corner (MHz) | 6.62 | 6.83 | 9.51 | 9.51 | 4.73 | 5.62 |
| dm_margin_normal (deg) | 89.9 | 89.9 | 90.0 | 90.0 | 89.9 | 89.9 |
| dm_margin_acquire (deg) | 82.1 | 82.0 | 85.1 | 85.1 | 81.4 | 80.1 |
| cm_margin_normal (deg) | 75.1 | 70.8 | 82.1 | 78.9 | 77.5 | 71.1 |
| cm_margin_acquire (deg) | 110.4 | 98.9 | 114.0 | 105.5 | 124.2 | 102.8 |
| local_loop_margin (deg) | 67.1 | 67.0 | 74.6 | 74.7 | 61.9 | 61.9 |
| recovery_enable (mV) | | 0.0031 | | 0.0033 | 0.0031 | 0.0033 |
| recovery_step (mV) | | 0.051 | | 0.211 | 1.361 | 0.109 |
| residual_offset, worst of 30 (mV) | | 1.353 | | 1.234 | | 1.450 |

Blank cells were not run before the fix. The residual offset is the offset bench with
`--samples 30`. The project row passband_fast_cold (fast_hot at -40 C and 3.0 V) gives
0.523 dB against 0.515 dB before. The common-mode margins fall by 3 to 21 degrees, because the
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
