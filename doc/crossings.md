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
| stability.cm_acquire_crossover_mhz | 11.37 | 10.14 |  | 11.09 | 10.82 | 11.07 |  |
| stability.cm_acquire_deg | 106 | 116.2 |  | 106.5 | 111.1 | 109.8 |  |
| stability.cm_normal_crossover_mhz | 13.43 | 13.47 |  | 13.12 | 13.45 | 13.59 |  |
| stability.cm_normal_deg | 74.09 | 76.52 |  | 73.87 | 75.49 | 74.8 |  |
| stability.dm_acquire_crossover_mhz | 8.411 | 5.946 |  | 6.543 | 6.779 | 6.831 |  |
| stability.dm_acquire_deg | 85.5 | 80.02 |  | 84.95 | 81.95 | 82.35 |  |
| stability.dm_normal_crossover_mhz | 0.03874 | 0.04641 |  | 0.03629 | 0.04246 | 0.042 |  |
| stability.dm_normal_deg | 89.96 | 89.91 |  | 89.96 | 89.93 | 89.93 |  |
| stability.lob_acquire_crossover_mhz | 17.13 | 12.36 |  | 14.59 | 15.44 | 12.26 |  |
| stability.lob_acquire_deg | 70.67 | 74.93 |  | 74.91 | 69.75 | 80.86 |  |
| stability.lob_normal_crossover_mhz | 17.13 | 12.36 |  | 14.59 | 15.44 | 12.26 |  |
| stability.lob_normal_deg | 70.66 | 74.91 |  | 74.9 | 69.74 | 80.85 |  |
| stability.local_deg | 70.66 | 62.41 |  | 70.82 | 66.55 | 67.65 |  |
| stability.local_worst | the lob loop, normal mode | the vib loop, acquire mode |  | the vib loop, acquire mode | the vib loop, acquire mode | the vib loop, acquire mode |  |
| stability.ref_acquire_crossover_mhz | 14.86 | 13.45 |  | 13.61 | 14.12 | 14.24 |  |
| stability.ref_acquire_deg | 77.89 | 76.92 |  | 77.72 | 77.61 | 77.31 |  |
| stability.ref_normal_crossover_mhz | 14.9 | 13.47 |  | 13.63 | 14.15 | 14.27 |  |
| stability.ref_normal_deg | 78.03 | 77.09 |  | 77.83 | 77.79 | 77.45 |  |
| stability.stage1_cm_acquire_crossover_mhz | 0.9522 | 1.494 |  | 0.9538 | 1.176 | 1.147 |  |
| stability.stage1_cm_acquire_deg | 128.5 | 137.1 |  | 129.5 | 132.5 | 131.8 |  |
| stability.stage1_cm_normal_crossover_mhz | 0.02117 | 0.0276 |  | 0.02072 | 0.02411 | 0.02382 |  |
| stability.stage1_cm_normal_deg | 90.28 | 89.96 |  | 90.21 | 90.1 | 90.08 |  |
| stability.vib_acquire_crossover_mhz | 28.16 | 29.94 |  | 26.53 | 28.99 | 28.4 |  |
| stability.vib_acquire_deg | 71.6 | 62.41 |  | 70.82 | 66.55 | 67.65 |  |
| stability.vib_normal_crossover_mhz | 28.11 | 29.9 |  | 26.48 | 28.94 | 28.36 |  |
| stability.vib_normal_deg | 71.69 | 62.54 |  | 70.92 | 66.68 | 67.76 |  |

## Runs that failed

- stability at slow_fast_passives: `signoff sim records/crossings.toml stability --corner slow_fast_passives` exited 1
- stability at fast_cold_low: `signoff sim records/crossings.toml stability --corner fast_cold_low` exited 1
