# Loop-corner spread

The normal-mode corner of the offset loop is f_n = 2k·G_m1/(2π C_M). G_m1 = 1/(R_E + 2VT/I)
follows the rppd of R_E and, through VT, the temperature. C_M is cap_cmim. The loop gain k is
set by the loads against the shunt degeneration, both rppd, so it changes little. The corner
therefore moves with the resistor corner, the capacitor corner and the temperature, and somewhat
with the supply. It is highest with low resistors and capacitors (bcs), cold and at 3.0 V. The
MOS process moves it by about 1 kHz, and the hbt corner by about 1.5 kHz.

The droop at 150 kHz reaches the specification's 1 dB at a corner of about 76 kHz. On the first
circuit the corner reached 69 kHz and the droop 0.81 dB. R_E and C_M sit in different layers
whose corners are independent, so G_m1 and C_M cannot be made to track, and we moved the centre
down instead. Each Miller capacitor went from 20 pF to 25 pF, which puts the corner at 42.3 kHz
at tt (53.5 kHz before) and keeps G_m1, the stage-1 linear range and the offset as they were.

## Sweep

The sweep covers the MOS processes tt, ss, ff, sf and fs, the resistor and capacitor corners
typ, bcs and wcs with hbt typ, each at -40, 27 and 85 C and at 3.0 and 3.6 V, which is 270
points. It runs on a scratch configuration that is never committed: a copy of
`signoff/eucos.toml` with the passband bench alone and one extra corner for each combination,
named `x_PROCESS_rRES_cCAP_hHBT` (3.3 V and 27 C, moved by `--at`):

```
taskset -c 0-3 signoff sim signoff/scratch_offset.toml passband --corner x_tt_rtyp_ctyp_htyp,... \
    --at temp=-40,27,85 --at vdd=3.0,3.6 -j 4
```

All figures are schematic. The acquire corner is the lower -3 dB frequency in acquire mode.

| Case | First circuit: corner (kHz) | droop (dB) | acquire (MHz) | Now: corner (kHz) | droop (dB) | acquire (MHz) |
|---|---|---|---|---|---|---|
| ff, res bcs, cap bcs, -40 C, 3 V | 69.0 | 0.81 | 12.30 | 54.6 | 0.52 | 9.67 |
| ff, res bcs, cap bcs, -40 C, 3.6 V | 63.4 | 0.70 | 11.12 | 50.1 | 0.45 | 8.77 |
| ff, res bcs, cap bcs, 85 C, 3 V | 59.1 | 0.60 | 7.12 | 47.0 | 0.39 | 5.55 |
| ff, res typ, cap bcs, -40 C, 3 V | 64.6 | 0.72 | 13.33 | 51.1 | 0.46 | 10.51 |
| tt, res typ, cap typ, -40 C, 3 V | 57.9 | 0.58 | 12.01 | 45.7 | 0.37 | 9.35 |
| tt, res typ, cap typ, 27 C, 3 V | 54.0 | 0.51 | 8.71 | 42.8 | 0.32 | 6.74 |
| tt, res typ, cap typ, 85 C, 3.6 V | 47.9 | 0.40 | 6.35 | 38.0 | 0.25 | 4.94 |
| ss, res wcs, cap wcs, -40 C, 3 V | 48.8 | 0.42 | 11.89 | 38.6 | 0.26 | 9.19 |
| ss, res wcs, cap wcs, 85 C, 3.6 V | 42.5 | 0.31 | 6.32 | 33.6 | 0.19 | 4.87 |
| ss, res bcs, cap wcs, 85 C, 3.6 V | 43.0 | 0.32 | 4.83 | 34.1 | 0.19 | 3.77 |
| ss, res bcs, cap bcs, -40 C, 3 V | no operating point | | | 53.9 | 0.51 | 9.06 |
| ff, res bcs, cap bcs, hbt bcs, -40 C, 3 V (fast_hot cold, low supply) | 68.3 | 0.80 | 12.03 | 54.0 | 0.51 | 9.51 |
| ff, res bcs, cap bcs, hbt wcs, -40 C, 3 V | not run | | | 55.4 | 0.54 | 9.85 |

Rows without an hbt corner are hbt typ. On the first circuit 267 of the 270 points ran, and
the three cases with ss devices, bcs resistors, -40 C and 3.0 V found no operating point. Now all
270 ran. The corner spans 33.4 to 54.6 kHz (42.0 to 69.0 kHz before) and the droop 0.18 to
0.52 dB (0.30 to 0.81 dB). The two hbt rows come from the same configuration with
`--corner x_ff_rbcs_cbcs_hbcs,x_ff_rbcs_cbcs_hwcs --at temp=-40 --at vdd=3.0`; on the first
circuit only the bcs one was run.

The locked corners give, with
`signoff sim signoff/eucos.toml passband stability --corner tt,slow_cold,fast_hot`:

| Corner | Normal corner (kHz) | Droop (dB) | Acquire corner (MHz) | DM margin normal (deg) | DM margin acquire (deg) |
|---|---|---|---|---|---|
| tt | 42.3 | 0.32 | 6.62 | 89.9 | 82.1 |
| slow_cold | 39.0 | 0.27 | 9.51 | 90.0 | 85.1 |
| fast_hot | 40.5 | 0.29 | 4.73 | 89.9 | 81.4 |

The first circuit gave 53.5, 49.4 and 51.0 kHz with 8.54, 12.4 and 6.02 MHz in the same order.
The larger C_M lowers the acquire corner by about a fifth, like the normal corner, and the lowest
acquire corner of the sweep is 3.77 MHz, at ss with bcs resistors and wcs capacitors, 85 C and
3.6 V (4.83 MHz before), against the specification's 2.4 MHz.

## Project row

`signoff/eucos.toml` holds the row `passband_fast_cold`: the droop at the fast_hot corner (ff,
bcs, bcs, bcs) taken at -40 C and 3.0 V, at most 1 dB. Its check,
`signoff sim signoff/eucos.toml passband --corner tt,slow_cold,fast_hot`, printed 0.515 dB. The
row cannot select the hbt corner, which is a library of its own and not a parameter, and with
hbt wcs in place of bcs the same case gives 55.4 kHz and 0.54 dB, the largest droop we found.

## Other rows after the change

Each bench was run once at each locked corner with
`taskset -c 0-3 signoff sim signoff/eucos.toml BENCH --corner tt,slow_cold,fast_hot -j 3`, and
the function bench at tt alone. All figures are schematic.

| Figure | tt | slow_cold | fast_hot | First circuit, worst |
|---|---|---|---|---|
| recovery enable_mv | 0.0032 | 0.0040 | 0.0029 | 0.0042 |
| recovery step_mv | 0.21 | 0.059 | 0.77 | 0.31 |
| conversion gain_db | 18.46 | 19.18 | 17.19 | 17.19 |
| conversion vce_max_v | 1.24 | 1.17 | 1.29 | 1.29 |
| conversion power_mw | 34.1 | 30.2 | 37.9 | 37.9 |
| passband bw_mhz | 22.8 | 27.7 | 20.7 | 20.7 |
| stability cm_normal_deg | 75.1 | 82.1 | 77.5 | 75.1 |
| stability cm_acquire_deg | 110.4 | 114.0 | 124.2 | 109.9 |
| function gain_db | 18.42 | not run | not run | 18.43 at tt |

The step figure at fast_hot rose from 0.31 mV to 0.77 mV, still far inside 3 mV, and we have not
traced which part of the change moved it. The stability bench prints no local_deg yet, so the
local_loop_margin row gave no value in these runs. The planted fault (acq held off stage 1)
still fails recovery_step, with 73.5, 75.4 and 77.4 mV at tt, slow_cold and fast_hot, from the
recovery bench on a copy with the fault's patch applied.
