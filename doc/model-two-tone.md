<!-- Written by eucos_model/records.py (make model-two-tone). -->
# Two-tone test on the model

Two tones of equal level at LO + 8 and LO + 9 MHz drive the behavioural model with the LO
running, as in the two-tone run of the model bench. Each level is the available power of one
tone into 50 ohm. The fundamentals at 8 and 9 MHz and the third-order products at 7 and 10 MHz
are fitted together at baseband over 0.1 to 1.1 us, and each is the mean of its pair. The
model's parameters are those fitted at each corner from the extracted core
(`signoff sim signoff/eucos.toml model --corner X --out build/model-runs/X`), and the model runs are `make model-two-tone` on
2026-12-22, at a step of 2 ps.

The intercept comes from a line of slope one through the fundamentals and a line of slope
three through the products, each fitted by least squares over the small-signal points. These
are the longest run of neighbouring levels over which the fundamental rises by 1 dB per dB
within 0.02 and the products by 3 dB per dB within 0.1.
The model's cubic has an intercept at the input amplitude `aip3`, which gives the expected
IIP3 in the last column.

| Corner | Points fitted (dBm) | IIP3 (dBm) | OIP3 (dBV, differential peak) | IIP3 from `aip3` (dBm) |
|---|---|---|---|---|
| tt | -50 to -25 | -0.49 | 8.05 | -0.53 |
| slow_cold | -50 to -27.5 | -3.07 | 6.18 | -3.09 |
| fast_hot | -47.5 to -22.5 | 1.26 | 8.76 | 1.23 |

The stretch row on IIP3 asks for 0 dBm or more on the model. The fitted intercept misses it at tt and slow_cold.

## Every level

Output levels are in dBV of the differential peak amplitude. The slopes (fundamental / IM3)
are in dB per dB to the next level up.

| Level (dBm) | tt fundamental | tt IM3 | tt slopes | slow_cold fundamental | slow_cold IM3 | slow_cold slopes | fast_hot fundamental | fast_hot IM3 | fast_hot slopes |
|---|---|---|---|---|---|---|---|---|---|
| -50 | -41.44 * | -140.81 | 1.000 / 3.075 | -40.73 * | -134.78 | 1.000 / 3.039 | -42.48 | -145.65 | 1.000 / 3.121 |
| -47.5 | -38.94 * | -133.13 | 1.000 / 3.043 | -38.23 * | -127.18 | 1.000 / 3.022 | -39.98 * | -137.85 | 1.000 / 3.070 |
| -45 | -36.44 * | -125.52 | 1.000 / 3.024 | -35.73 * | -119.63 | 0.999 / 3.012 | -37.48 * | -130.18 | 1.000 / 3.040 |
| -42.5 | -33.94 * | -117.96 | 0.999 / 3.014 | -33.23 * | -112.09 | 0.999 / 3.007 | -34.98 * | -122.58 | 1.000 / 3.022 |
| -40 | -31.44 * | -110.42 | 0.999 / 3.008 | -30.73 * | -104.58 | 0.998 / 3.004 | -32.48 * | -115.02 | 0.999 / 3.013 |
| -37.5 | -28.94 * | -102.91 | 0.998 / 3.004 | -28.24 * | -97.07 | 0.997 / 3.002 | -29.98 * | -107.49 | 0.999 / 3.007 |
| -35 | -26.45 * | -95.39 | 0.997 / 3.002 | -25.74 * | -89.56 | 0.995 / 3.001 | -27.48 * | -99.97 | 0.998 / 3.004 |
| -32.5 | -23.95 * | -87.89 | 0.995 / 3.001 | -23.26 * | -82.06 | 0.991 / 3.001 | -24.99 * | -92.46 | 0.997 / 3.002 |
| -30 | -21.47 * | -80.39 | 0.991 / 3.001 | -20.78 * | -74.56 | 0.983 / 3.000 | -22.50 * | -84.95 | 0.994 / 3.001 |
| -27.5 | -18.99 * | -72.88 | 0.984 / 3.000 | -18.32 * | -67.06 | 0.970 / 3.000 | -20.01 * | -77.45 | 0.989 / 3.001 |
| -25 | -16.53 * | -65.38 | 0.971 / 3.000 | -15.90 | -59.56 | 0.946 / 3.000 | -17.54 * | -69.95 | 0.981 / 3.000 |
| -22.5 | -14.11 | -57.88 | 0.947 / 3.000 | -13.53 | -52.05 | 0.902 / 3.000 | -15.09 * | -62.45 | 0.965 / 3.000 |
| -20 | -11.74 | -50.38 |  | -11.27 | -44.55 |  | -12.68 | -54.95 |  |

Points marked * are those fitted.

## Step size

The model bench found that a step of 10 ps moved IIP3 by 0.3 dB. Here the level of -30 dBm
is run again at other steps, and the IIP3 of that one level is
`level + (fundamental - IM3) / 2`, as the model bench reads it. Every time point is a
multiple of the step. We check a run of steps rather than one halving, because a single
step can be far off where its neighbours agree (design failure note "A 5 ps step hid the
model's third-order products").

| Corner | 10 ps | 5 ps | 4 ps | 3 ps | 2 ps | 1 ps |
|---|---|---|---|---|---|---|
| tt | -0.229 | 9.527 | -0.529 | -0.536 | -0.541 | -0.544 |
| slow_cold | -2.990 | -0.491 | -2.361 | -3.107 | -3.112 | -3.115 |
| fast_hot | 1.880 | 4.970 | 1.241 | 1.234 | 1.228 | 1.225 |

At 10 ps, 5 ps, 4 ps the IIP3 of one corner or more lies over 0.1 dB from that at 1 ps.

![Two-tone test on the model at tt](plots/model_two_tone.png)
