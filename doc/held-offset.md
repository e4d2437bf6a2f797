<!-- Written by eucos_model/records.py (make model-held). -->
# Offset held after acquire

When acquire ends with a tone in band, the offset loop holds the part of the tone that its
integrator was following at that moment, and the output carries it as an offset that decays
with the normal-mode time constant (design review, R14). This record measures that offset on
the behavioural model with the function bench's stimulus: the LO and RF running from the
start, `acq` high from 5 to 305 ns, and the mean of outp - outn from 1.0 to 1.5 us after the
enable edge (the function bench's `offset_mv`, read by its own measurement code). The model
has no enable and its integrator starts at zero, so the enable edge only marks time. The tone
offsets have whole periods in the 0.5 us window, so the tone itself averages out.

The held offset depends on the phase of the tone when acquire ends. Each point is therefore
run with the RF source at phases of 0, 90, 180 and 270 degrees. The model is linear in the
RF input at these levels, so the held offset is a sine of that phase, and its amplitude is
`hypot((h0 - h180) / 2, (h90 - h270) / 2)`. The worst case over phase is that amplitude plus
the magnitude of the mean of the four runs. The phase of 0 is the function bench's own.

The model's parameters are those fitted at each corner from the extracted core
(`signoff sim signoff/eucos.toml model --corner X --out build/model-runs/X`), and the model runs are `make model-held` on
2026-12-22, at a step of 20 ps as on the function bench.
Levels are the available power of the tone into 50 ohm.

## Model at tt

Held offset in millivolts at the function bench's phase (bench) and the worst over phase
(worst), with the worst at -40 dBm as a share of the IF amplitude at the output.

| Tone offset (MHz) | -50 dBm bench | -50 dBm worst | -40 dBm bench | -40 dBm worst | -34 dBm bench | -34 dBm worst | Share at -40 dBm |
|---|---|---|---|---|---|---|---|
| 2 | 5.725 | 6.320 | 18.095 | 19.971 | 36.092 | 39.833 | 74 % |
| 4 | -3.670 | 5.737 | -11.608 | 18.140 | -23.153 | 36.175 | 68 % |
| 6 | 1.000 | 5.033 | 3.169 | 15.947 | 6.322 | 31.809 | 59 % |
| 8 | 1.470 | 4.394 | 4.635 | 13.892 | 9.241 | 27.711 | 52 % |
| 10 | -3.036 | 3.832 | -9.620 | 12.134 | -19.190 | 24.205 | 45 % |
| 12 | 3.372 | 3.377 | 10.664 | 10.680 | 21.270 | 21.302 | 40 % |

## Model at slow_cold

Held offset in millivolts at the function bench's phase (bench) and the worst over phase
(worst), with the worst at -40 dBm as a share of the IF amplitude at the output.

| Tone offset (MHz) | -50 dBm bench | -50 dBm worst | -40 dBm bench | -40 dBm worst | -34 dBm bench | -34 dBm worst | Share at -40 dBm |
|---|---|---|---|---|---|---|---|
| 2 | 6.328 | 7.140 | 19.991 | 22.554 | 39.863 | 44.973 | 77 % |
| 4 | -3.858 | 6.670 | -12.199 | 21.088 | -24.326 | 42.044 | 72 % |
| 6 | 0.648 | 6.050 | 2.057 | 19.157 | 4.101 | 38.202 | 66 % |
| 8 | 2.295 | 5.433 | 7.239 | 17.173 | 14.432 | 34.244 | 59 % |
| 10 | -4.092 | 4.845 | -12.959 | 15.340 | -25.845 | 30.592 | 53 % |
| 12 | 4.340 | 4.342 | 13.727 | 13.733 | 27.372 | 27.383 | 47 % |

## Model at fast_hot

Held offset in millivolts at the function bench's phase (bench) and the worst over phase
(worst), with the worst at -40 dBm as a share of the IF amplitude at the output.

| Tone offset (MHz) | -50 dBm bench | -50 dBm worst | -40 dBm bench | -40 dBm worst | -34 dBm bench | -34 dBm worst | Share at -40 dBm |
|---|---|---|---|---|---|---|---|
| 2 | 4.959 | 5.381 | 15.690 | 17.020 | 31.294 | 33.947 | 71 % |
| 4 | -3.268 | 4.752 | -10.337 | 15.029 | -20.620 | 29.973 | 63 % |
| 6 | 1.088 | 4.050 | 3.447 | 12.842 | 6.875 | 25.618 | 54 % |
| 8 | 0.930 | 3.460 | 2.927 | 10.942 | 5.837 | 21.827 | 46 % |
| 10 | -2.235 | 2.970 | -7.081 | 9.406 | -14.127 | 18.765 | 40 % |
| 12 | 2.574 | 2.589 | 8.138 | 8.188 | 16.234 | 16.334 | 34 % |

## Beside the transistors

Each transistor point is a run of the function bench on the extracted core with the other
blocks as schematics, listed with its command in `records/held_points.toml`. The model is run
on the same tone offset and source voltage, at the bench's phase and over phase.

| Corner | Tone offset (MHz) | Source EMF (mV) | Level (dBm) | Transistors (mV) | Model (mV) | Model, worst over phase (mV) | Command |
|---|---|---|---|---|---|---|---|
| tt | 8 | 6.325 | -40.00 | 10.65 | 4.635 | 13.893 | `signoff sim signoff/eucos.toml function --corner tt` |
| tt | 4 | 6.325 | -40.00 | 7.22 | -11.609 | 18.142 | `signoff sim signoff/eucos.toml function --corner tt --at if_offset=4meg` |
| tt | 8 | 12.650 | -33.98 | 20.13 | 9.264 | 27.779 | `signoff sim signoff/eucos.toml function --corner tt --at rf_emf_amp=12.65m` |
| slow_cold | 8 | 6.325 | -40.00 | 11.96 | 7.239 | 17.174 | `signoff sim signoff/eucos.toml function --corner slow_cold` |
| fast_hot | 8 | 6.325 | -40.00 | 9.21 | 2.927 | 10.943 | `signoff sim signoff/eucos.toml function --corner fast_hot` |

At the bench's phase the model and the transistors differ in size and sometimes in sign.
The held value at a given phase follows the tone's phase at the moment acquire ends, which
moves by a whole turn every 3.3 MHz over the 305 ns of acquire, so the bench's phase
gives a different point of the sine at each offset. The model is not expected to end
acquire at the same phase of the tone as the transistors, which release the loop through
their own inverters and switches. We have not run the transistors over phase.
Every transistor point lies within the model's worst over phase. Until the transistors
are run over phase, the model's worst over phase is the figure for the datasheet.

## Step size

The point at 8 MHz, -40 dBm and the bench's phase was run again at smaller steps.

| Corner | 20 ps (mV) | 10 ps (mV) | 5 ps (mV) |
|---|---|---|---|
| tt | 4.6350 | 4.6355 | 4.6131 |
| slow_cold | 7.2388 | 7.2407 | 7.2051 |
| fast_hot | 2.9271 | 2.9250 | 2.9133 |

The sine in the RF phase was checked with one more run at 45 degrees, 8 MHz and -40 dBm,
against the value that the four phases predict.

| Corner | Run at 45 degrees (mV) | From the four phases (mV) |
|---|---|---|
| tt | 12.5366 | 12.5380 |
| slow_cold | 16.1291 | 16.1301 |
| fast_hot | 9.5246 | 9.5252 |

![Held offset on the model at tt](plots/model_held.png)
