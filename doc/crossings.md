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
| conversion.gain_db | 18.95 | 17.61 | 15.21 | 21.18 | 18.53 | 18.48 | 19.58 |
| conversion.power_mw | 37.37 | 30.86 | 34.14 | 34.07 | 34.07 | 34.13 | 30.46 |
| conversion.vce_max_v | 1.295 | 1.173 | 1.242 | 1.229 | 1.263 | 1.21 | 1.04 |
| conversion.vcm_v | 2.339 | 1.947 | 2.257 | 2.028 | 2.142 | 2.143 | 1.967 |
| passband.acquire_corner_mhz | 9.53 | 5.691 | 6.866 | 6.788 | 6.744 | 6.93 | 9.679 |
| passband.bw_mhz | 25.97 | 20.73 | 21.69 | 24.13 | 22.77 | 22.5 | 35.22 |
| passband.droop_db | 0.2737 | 0.3989 | 0.4599 | 0.2346 | 0.3278 | 0.3253 | 0.5232 |
| passband.gain_1mhz_db | 26.06 | 22.47 | 21.3 | 26.42 | 24.28 | 24.27 | 25.81 |
| passband.normal_corner_khz | 39.35 | 47.72 | 51.21 | 36.59 | 43.15 | 43.02 | 54.47 |
| recovery.enable_mv | 0.002746 | 0.003397 | 0.003075 | 0.003291 | 0.003193 | 0.003057 | 0.002308 |
| recovery.step_mv | 0.04334 | 0.05947 | 0.02666 | 0.06836 | 0.06775 | 0.04608 | 0.06751 |
| stability.cm_acquire_crossover_mhz | 13.42 | 12.18 | 12.6 | 12.79 | 12.76 | 13.08 |  |
| stability.cm_acquire_deg | 103.1 | 114.5 | 113.3 | 104.7 | 109.1 | 107.5 |  |
| stability.cm_normal_crossover_mhz | 14.98 | 14.61 | 15.09 | 14.33 | 14.71 | 14.95 |  |
| stability.cm_normal_deg | 72.06 | 75.92 | 76.3 | 72.37 | 74.34 | 73.3 |  |
| stability.dm_acquire_crossover_mhz | 8.533 | 6.144 | 7.274 | 6.595 | 6.914 | 7.003 |  |
| stability.dm_acquire_deg | 85.72 | 79.86 | 79.63 | 85.09 | 82 | 82.39 |  |
| stability.dm_normal_crossover_mhz | 0.03931 | 0.04764 | 0.05115 | 0.03653 | 0.04309 | 0.04295 |  |
| stability.dm_normal_deg | 89.96 | 89.91 | 89.89 | 89.96 | 89.93 | 89.93 |  |
| stability.lob_acquire_crossover_mhz | 17.12 | 12.35 | 13.78 | 14.59 | 15.44 | 12.26 |  |
| stability.lob_acquire_deg | 70.68 | 74.93 | 73.71 | 74.93 | 69.76 | 80.87 |  |
| stability.lob_normal_crossover_mhz | 17.12 | 12.35 | 13.78 | 14.59 | 15.44 | 12.26 |  |
| stability.lob_normal_deg | 70.68 | 74.92 | 73.7 | 74.92 | 69.75 | 80.86 |  |
| stability.local_deg | 70.68 | 62.39 | 63.22 | 70.75 | 66.52 | 67.61 |  |
| stability.local_worst | the lob loop, normal mode | the vib loop, acquire mode | the vib loop, acquire mode | the vib loop, acquire mode | the vib loop, acquire mode | the vib loop, acquire mode |  |
| stability.ref_acquire_crossover_mhz | 13.81 | 12.41 | 13.64 | 12.67 | 13.11 | 13.18 |  |
| stability.ref_acquire_deg | 90.01 | 90.95 | 90.89 | 90.01 | 90.44 | 90.47 |  |
| stability.ref_normal_crossover_mhz | 13.84 | 12.42 | 13.67 | 12.68 | 13.12 | 13.2 |  |
| stability.ref_normal_deg | 90.17 | 91.12 | 91.17 | 90.13 | 90.62 | 90.62 |  |
| stability.stage1_cm_acquire_crossover_mhz | 0.8915 | 1.357 | 1.33 | 0.896 | 1.091 | 1.064 |  |
| stability.stage1_cm_acquire_deg | 124.5 | 133.7 | 131.6 | 126 | 128.9 | 128.1 |  |
| stability.stage1_cm_normal_crossover_mhz | 0.0208 | 0.02665 | 0.02722 | 0.02028 | 0.02349 | 0.02321 |  |
| stability.stage1_cm_normal_deg | 93.15 | 92.63 | 92.78 | 93.1 | 93.08 | 92.97 |  |
| stability.vib_acquire_crossover_mhz | 28.13 | 29.91 | 31.18 | 26.52 | 28.96 | 28.38 |  |
| stability.vib_acquire_deg | 71.53 | 62.39 | 63.22 | 70.75 | 66.52 | 67.61 |  |
| stability.vib_normal_crossover_mhz | 28.05 | 29.86 | 31.11 | 26.45 | 28.89 | 28.32 |  |
| stability.vib_normal_deg | 71.64 | 62.55 | 63.42 | 70.86 | 66.68 | 67.75 |  |

## Runs that failed

- stability at fast_cold_low: `signoff sim records/crossings.toml stability --corner fast_cold_low` exited 1: lob loop, normal mode: the loop gain is 2.34e-06 at the lowest frequency, no crossover to find
