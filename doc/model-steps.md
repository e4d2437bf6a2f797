<!-- Written by eucos_model/records.py (make model-steps). -->
# Gain steps on the model

An LNA gain step moves the mixer's output operating point, which the recovery bench stands for
with a differential current step at the load nodes. This record runs a sequence of such steps
on the behavioural model, each followed by a 300 ns acquire pulse, and reads each step's
recovery figure as the recovery bench does: the largest |outp - outn| from 1.0 to 1.5 us
after the step. The model's parameters are those fitted at each corner from the extracted core
(`signoff sim signoff/eucos.toml model --corner X --out build/model-runs/X`), and the model run is `make model-steps` on
2026-12-22.

## Stimulus

The LO is static in state A and the RF port is terminated in 50 ohm, as on the recovery bench.
The step current is sized so that it would move the open-loop output by the step's size in
millivolts. We take the in-phase part of the model's differential output impedance at 2 MHz
in normal mode with the loop closed, worked out from the card's `r0`, `c0`, `fu_normal` and
`int_gain`, which is the quantity that the recovery bench reads with its 2 MHz probe. Steps
come every 4 us from 2 us on, and the current stays after each
step, so the load level is the sum of the steps so far. The first eight steps come in pairs
that return to zero, and the last eight climb to 375 mV and come back.

| Corner | r0 (ohm) | fu_normal (kHz) | fu_acquire (MHz) | int_gain | Static error of 100 mV (uV) | Model step for 100 mV (uA) | Transistor step (uA) |
|---|---|---|---|---|---|---|---|
| tt | 683.3 | 45.3 | 7.42 | 3243 | 32.9 | 78.18 | 82.66 |
| slow_cold | 743.9 | 40.9 | 9.04 | 5028 | 21.4 | 72.22 | 75.81 |
| fast_hot | 617.7 | 49.6 | 6.37 | 1932 | 54.9 | 85.96 | 91.40 |

The transistor step is the one that the recovery bench sizes from its own probe on the
extracted core. The model's `r0` comes from an `.ac` fit that leaves out self-heating, so its
impedance reads higher than that of the transient probe and its 100 mV step is smaller.

The static error is what the model's leaky integrator leaves in normal mode under a load
that would move the open-loop output by 100 mV, `0.1 V / (1 + int_gain * 10 kohm / (r0 + 10 kohm))`.
In acquire the loop removes nearly all of a step within 300 ns. After acquire ends, the
output drifts from there towards the static error with the normal-mode time constant, and
that drift is most of the model's recovery figure.

## First step beside the transistors

The first step is the recovery bench's step of 100 mV up. The transistor figures are the
recovery bench on the extracted core with the other blocks as schematics
(`signoff sim signoff/eucos.toml recovery --corner X --out build/model-records/recovery/X`, run by the same target).

| Corner | Model step_mv | Transistor step_mv | Transistor enable_mv |
|---|---|---|---|
| tt | 0.0093 | 0.0343 | 0.0732 |
| slow_cold | 0.0054 | 0.1328 | 0.0768 |
| fast_hot | 0.0172 | 0.2500 | 0.0687 |

The transistors leave 3.7 to 24.6 times as much as the model after the same step.
The model cannot show where the difference comes from, because it has no common-mode loop
and keeps its normal-mode output conductance and leak in acquire ("Behavioural model",
section "What the model leaves out"). It therefore understates the recovery figure, and
the recovery bench on the transistors stays the reference for it.

## Every step

Jump is the largest change of the output within 300 ns of the step, against its mean over the
0.5 us before, in millivolts. It stays under the step's size because the acquire loop starts
pulling as the step arrives. Step_mv is the recovery figure and settled the mean output over
the last 0.5 us before the next step, both in microvolts. After a step back to zero load the
loop has nothing left to hold, so both are near zero.

| Step | Size (mV) | tt jump | tt step_mv | tt settled | slow_cold jump | slow_cold step_mv | slow_cold settled | fast_hot jump | fast_hot step_mv | fast_hot settled |
|---|---|---|---|---|---|---|---|---|---|---|
| 1 | +100 | 90.6 | 9.3 | 19.9 | 88.8 | 5.4 | 12.0 | 91.9 | 17.2 | 35.4 |
| 2 | -100 | 90.7 | 0.1 | 0.0 | 88.8 | 0.0 | 0.0 | 92.0 | 0.7 | -0.3 |
| 3 | +25 | 22.6 | 2.3 | 5.0 | 22.2 | 1.4 | 3.0 | 23.0 | 4.3 | 8.9 |
| 4 | -25 | 22.7 | 0.0 | 0.0 | 22.2 | 0.0 | 0.0 | 23.0 | 0.2 | -0.1 |
| 5 | +50 | 45.3 | 4.6 | 10.0 | 44.4 | 2.7 | 6.0 | 46.0 | 8.6 | 17.7 |
| 6 | -50 | 45.3 | 0.1 | 0.0 | 44.5 | 0.0 | 0.0 | 46.0 | 0.4 | -0.2 |
| 7 | +200 | 181.2 | 18.5 | 39.9 | 177.7 | 10.8 | 24.1 | 183.8 | 34.4 | 70.9 |
| 8 | -200 | 181.3 | 0.2 | -0.1 | 177.8 | 0.0 | 0.0 | 184.0 | 1.4 | -0.6 |
| 9 | +25 | 22.6 | 2.3 | 5.0 | 22.2 | 1.4 | 3.0 | 23.0 | 4.3 | 8.9 |
| 10 | +50 | 45.3 | 6.9 | 14.9 | 44.5 | 4.1 | 9.0 | 46.0 | 12.8 | 26.5 |
| 11 | +100 | 90.6 | 16.1 | 34.8 | 88.9 | 9.5 | 21.1 | 92.0 | 29.7 | 61.8 |
| 12 | +200 | 181.3 | 34.5 | 74.7 | 177.9 | 20.3 | 45.2 | 184.0 | 63.5 | 132.4 |
| 13 | -200 | 181.3 | 15.9 | 34.7 | 177.8 | 9.4 | 21.1 | 183.9 | 27.8 | 60.8 |
| 14 | -100 | 90.6 | 6.8 | 14.9 | 89.0 | 4.0 | 9.0 | 92.1 | 11.8 | 26.0 |
| 15 | -50 | 45.3 | 2.2 | 4.9 | 44.4 | 1.3 | 3.0 | 46.0 | 3.8 | 8.6 |
| 16 | -25 | 22.7 | 0.0 | 0.0 | 22.2 | 0.0 | 0.0 | 23.0 | 0.2 | -0.1 |

The largest recovery figure on the model is 0.0635 mV, after step 12 at fast_hot,
where the load has reached 375 mV.

![Load steps on the model at tt](plots/model_steps.png)
