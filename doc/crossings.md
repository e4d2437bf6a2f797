<!-- Written by tools/records.py (make crossings). -->
# Crossings

The shortest bench of each block, run once on the nominal die at the crossings of the
specification's ranges, which the three corners of the limits do not reach. The schematic is
simulated (`make crossings`, which runs `signoff sim records/crossings.toml BENCH --corner NAME`), on
2026-12-22.

| Corner | Conditions |
|---|---|
| slow_cold_high | ss, wcs, 3.6 V, -40 C |
| fast_hot_low | ff, bcs, 3.0 V, 85 C |
| slow_fast_passives | ss, bcs/wcs, 3.3 V, 27 C |
| fast_slow_passives | ff, bcs/wcs, 3.3 V, 27 C |
| sf | sf, typ, 3.3 V, 27 C |
| fs | fs, typ, 3.3 V, 27 C |
| fast_cold_low | ff, bcs, 3.0 V, -40 C |

| Figure | slow_cold_high | fast_hot_low | slow_fast_passives | fast_slow_passives | sf | fs | fast_cold_low |
|---|---|---|---|---|---|---|---|
| conversion.gain_db | 18.92 | 17.53 | 15.11 | 21.16 | 18.49 | 18.42 | 19.55 |
| conversion.power_mw | 37.41 | 30.9 | 34.17 | 34.11 | 34.11 | 34.17 | 30.49 |
| conversion.vce_max_v | 1.295 | 1.173 | 1.242 | 1.229 | 1.263 | 1.21 | 1.04 |
| conversion.vcm_v | 2.402 | 2.001 | 2.31 | 2.092 | 2.201 | 2.201 | 2.019 |
| passband.acquire_corner_mhz | 9.198 | 5.48 | 6.489 | 6.67 | 6.549 | 6.692 | 9.508 |
| passband.bw_mhz | 26.1 | 20.83 | 21.85 | 24.23 | 22.88 | 22.61 | 35.2 |
| passband.droop_db | 0.2658 | 0.379 | 0.4273 | 0.2314 | 0.3184 | 0.3111 | 0.5147 |
| passband.gain_1mhz_db | 26.03 | 22.36 | 21.19 | 26.37 | 24.22 | 24.19 | 25.76 |
| passband.normal_corner_khz | 38.8 | 46.5 | 49.31 | 36.33 | 42.54 | 42.08 | 54.02 |
| recovery.enable_mv | 0.003094 | 0.003487 | 0.003178 | 0.003571 | 0.003412 | 0.003231 | 0.00249 |
| recovery.step_mv | 0.004548 | 0.2114 | 0.2975 | 0.01221 | 0.1047 | 0.1303 | 0.1549 |
| stability.cm_acquire_crossover_mhz | 10.22 | 8.96 | 9.008 | 9.886 | 9.63 | 9.862 |  |
| stability.cm_acquire_deg | 113.1 | 124.3 | 123.6 | 114.2 | 118.8 | 117.4 |  |
| stability.cm_normal_crossover_mhz | 12.25 | 12.12 | 12.25 | 11.89 | 12.18 | 12.31 |  |
| stability.cm_normal_deg | 76.36 | 79.43 | 80.08 | 76.33 | 78.1 | 77.31 |  |
| stability.dm_acquire_crossover_mhz | 8.339 | 5.924 | 6.903 | 6.51 | 6.742 | 6.793 |  |
| stability.dm_acquire_deg | 85.71 | 80.1 | 80.04 | 85.05 | 82.09 | 82.49 |  |
| stability.dm_normal_crossover_mhz | 0.03874 | 0.04641 | 0.04925 | 0.03628 | 0.04246 | 0.042 |  |
| stability.dm_normal_deg | 89.96 | 89.91 | 89.9 | 89.96 | 89.93 | 89.93 |  |
| stability.lob_acquire_crossover_mhz | 17.12 | 12.35 | 13.78 | 14.59 | 15.44 | 12.26 |  |
| stability.lob_acquire_deg | 70.68 | 74.93 | 73.71 | 74.92 | 69.76 | 80.86 |  |
| stability.lob_normal_crossover_mhz | 17.12 | 12.35 | 13.78 | 14.59 | 15.44 | 12.26 |  |
| stability.lob_normal_deg | 70.67 | 74.91 | 73.69 | 74.91 | 69.75 | 80.85 |  |
| stability.local_deg | 70.67 | 62.41 | 63.21 | 70.82 | 66.55 | 67.65 |  |
| stability.local_worst | the lob loop, normal mode | the vib loop, acquire mode | the vib loop, acquire mode | the vib loop, acquire mode | the vib loop, acquire mode | the vib loop, acquire mode |  |
| stability.ref_acquire_crossover_mhz | 13.82 | 12.41 | 13.64 | 12.67 | 13.11 | 13.19 |  |
| stability.ref_acquire_deg | 90.05 | 90.95 | 90.95 | 90 | 90.43 | 90.5 |  |
| stability.ref_normal_crossover_mhz | 13.86 | 12.44 | 13.7 | 12.69 | 13.14 | 13.22 |  |
| stability.ref_normal_deg | 90.21 | 91.14 | 91.26 | 90.14 | 90.64 | 90.67 |  |
| stability.stage1_cm_acquire_crossover_mhz | 1.026 | 1.813 | 1.733 | 1.039 | 1.321 | 1.277 |  |
| stability.stage1_cm_acquire_deg | 133.3 | 145.1 | 143 | 134.8 | 138.7 | 137.7 |  |
| stability.stage1_cm_normal_crossover_mhz | 0.02079 | 0.02662 | 0.02718 | 0.02028 | 0.02347 | 0.02321 |  |
| stability.stage1_cm_normal_deg | 93.35 | 92.87 | 93.02 | 93.29 | 93.28 | 93.17 |  |
| stability.vib_acquire_crossover_mhz | 28.15 | 29.93 | 31.22 | 26.53 | 28.98 | 28.4 |  |
| stability.vib_acquire_deg | 71.6 | 62.41 | 63.21 | 70.82 | 66.55 | 67.65 |  |
| stability.vib_normal_crossover_mhz | 28.1 | 29.89 | 31.18 | 26.48 | 28.93 | 28.35 |  |
| stability.vib_normal_deg | 71.69 | 62.54 | 63.36 | 70.91 | 66.68 | 67.77 |  |

## Runs that failed

- stability at fast_cold_low: `signoff sim records/crossings.toml stability --corner fast_cold_low` exited 1
