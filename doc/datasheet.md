# EUCOS datasheet

EUCOS is the I-channel down-conversion front end of a 2.4 GHz Wi-Fi receiver in IHP SG13G2. An
npn13G2 Gilbert cell converts the RF input at the LO frequency to a differential baseband of at
least 12 MHz. An analog offset loop, a two-stage Miller integrator that steers a PMOS pair across
the loads, holds the output offset near zero. In normal mode its corner sits near 45 kHz, so
subcarriers down to 150 kHz pass. The `acq` pin widens the corner above 5 MHz, so that the output
settles within a microsecond after enable or after an LNA gain step. A common-mode loop on the same
PMOS pair holds the outputs about 1.2 V below the supply.

Every figure below names the run that made it and its source: schematic, extracted (the core
`eucos_core` extracted from its layout, capacitance only, with the other blocks as schematics) or
model (the Verilog-A model fitted at the same corner). The corners are tt (3.3 V, 27 C), slow_cold
(ss, wcs resistors, capacitors and npn13G2, 3.0 V, -40 C) and fast_hot (ff, bcs, 3.6 V, 85 C).

## Pins

| Name | Direction | Level | Description |
|---|---|---|---|
| vcc | supply | 3.0 to 3.6 V | supply |
| gnd | supply | 0 V | ground and substrate |
| rf | input | about -40 dBm, 2.412 to 2.472 GHz | single-ended RF input, matched to 50 ohm by the lumped network |
| lo | input | 0 dBm from 50 ohm | LO, driven against `lob` |
| lob | inout | about VCC - 0.2 V | LO bias, decoupled on chip, the return of the LO source |
| outp, outn | output | common mode VCC - 1.2 V, each side loaded by 10 kohm and 1 pF | differential baseband output |
| iref | input | 50 uA into the pin | bias reference |
| en | input | 3.3 V CMOS, high is on | enable; low turns every bias off and resets the Miller capacitors |
| acq | input | 3.3 V CMOS, high is acquire | selects the wide loop corner |

## Operating conditions

| Parameter | Min | Typ | Max | Unit |
|---|---|---|---|---|
| Supply | 3.0 | 3.3 | 3.6 | V |
| Temperature | -40 | 27 | 85 | C |
| LO power from 50 ohm | | 0 | | dBm |
| LO frequency | 2.412 | 2.442 | 2.472 | GHz |
| Reference current | | 50 | | uA |
| Load on each output | | 10 k and 1 p | | ohm, F |

The conversion gain has not saturated at 0 dBm of LO: it grows by about 1 dB for each dB of LO
power (curve below), so the LO level sets the gain directly.

## Timing of en and acq

`en` rises first and `acq` goes high with it for 300 ns. The output is then within 3 mV of its
settled value from 1.0 to 1.5 us after the edge. Each LNA gain step is followed by the same
300 ns `acq` pulse. Acquire tracks whatever is at the output, so a tone inside the acquire band
when acquire ends is partly held as an offset, which decays with the normal-mode time constant
of about 3.5 us (held offset below).

## Key parameters

All figures are from the clean-clone CI run of 2026-12-22 (`.ci/run`, which runs
`signoff run signoff/eucos.toml` and `signoff run signoff/eucos_core.toml`) unless the row names
another run. Min and max are over the three corners, and typ is tt. The residual offset is the
worst of 30 fixed-seed mismatch samples at each corner.

| Parameter | Min | Typ | Max | Unit | Source |
|---|---|---|---|---|---|
| Conversion gain, RF at LO + 8 MHz, -40 dBm | 17.44 | 18.38 | 19.02 | dB | extracted |
| Conversion gain from enable, 1.0 to 1.5 us | 17.43 | 18.36 | 18.97 | dB | extracted |
| Conversion gain of the model | 17.51 | 18.56 | 19.27 | dB | model |
| Model against transistors, conversion gain | 0.07 | 0.17 | 0.25 | dB | model and extracted |
| Conversion gain over the channels, both sidebands | 18.28 | | 18.51 | dB | extracted, tt, `make datasheet-plots` |
| Upper -3 dB frequency | 20.6 | 22.7 | 27.9 | MHz | extracted |
| Normal-mode lower corner | 38.3 | 42.8 | 47.2 | kHz | extracted |
| Droop from 1 MHz to 150 kHz | 0.26 | 0.32 | 0.39 | dB | extracted |
| Droop at fast_hot taken to -40 C and 3.0 V | | | 0.51 | dB | extracted |
| Acquire-mode lower corner | 5.59 | 6.87 | 10.03 | MHz | extracted |
| Recovery after enable, 1.0 to 1.5 us | 0.069 | 0.073 | 0.077 | mV | extracted |
| Recovery after the 100 mV load step | 0.034 | 0.034 | 0.250 | mV | extracted |
| Residual offset, worst of 30 samples | 1.84 | 2.35 | 2.79 | mV | extracted |
| Offset held after acquire, -40 dBm tone at 8 MHz | 9.21 | 10.65 | 11.96 | mV | extracted, function bench |
| Offset held after acquire, same tone, worst over its phase | 10.9 | 13.9 | 17.2 | mV | model, `make model-held` |
| DM loop phase margin, normal / acquire | 90.0 / 80.5 | 90.1 / 82.8 | 90.1 / 86.5 | deg | extracted |
| CM loop phase margin, normal / acquire | 75.6 / 110.3 | 75.6 / 110.3 | 82.2 / 115.2 | deg | extracted |
| Smallest margin of the local loops (vib loop) | 61.8 | 67.0 | 74.8 | deg | extracted |
| Largest npn13G2 Vce | 1.17 | 1.24 | 1.29 | V | extracted |
| Supply power | 30.2 | 34.1 | 37.9 | mW | extracted |
| Output common mode | 1.74 | 2.15 | 2.55 | V | extracted |
| DSB noise figure, RF estimate, LO static | 7.31 | 8.38 | 9.33 | dB | extracted, estimate |
| DSB noise figure, baseband estimate, worse LO state | 20.0 | 20.2 | 20.3 | dB | extracted, estimate, `make noise-estimate` |
| IIP3, two tones at LO + 8 and + 9 MHz | -3.11 | -0.54 | 1.23 | dBm | model |
| Core area | | 163,548 | | um2 | layout |
| Core wiring capacitance | | 4,178 | | fF | extracted |

Both noise figures are estimates. ngspice has no periodic noise analysis, so the RF estimate runs
.noise with the LO static and leaves out the quad's switching noise and the folding of baseband
noise, while the baseband estimate refers the output noise from 1 to 10 MHz to the input by the
conversion gain and counts the input pair's own baseband noise at full gain (Noise estimate).
The IIP3 misses the specification's stretch figure of 0 dBm at tt and slow_cold.

## Curves

![Baseband response](plots/datasheet_baseband.png)

Baseband response in both modes, LO static, driven at the input base (extracted, tt,
`make datasheet-plots`). The notch near 50 MHz and the rise above it are the base bias network
of the input pair (design review R16), not the output pole.

![Recovery](plots/datasheet_recovery.png)

Recovery after enable and after the 100 mV load step, LO static (extracted, tt,
`make datasheet-plots`).

![Loop gains](plots/datasheet_loop_gain.png)

Loop gains of the offset and common-mode loops in both modes (extracted, tt, `make datasheet-plots`).
The common-mode reading above about 140 MHz comes from breaking the loop with a voltage source
alone and has not been checked with a current injection.

![Conversion gain against LO power](plots/datasheet_gain_lo_power.png)
![Conversion gain over the channels](plots/datasheet_gain_channels.png)

Conversion gain against LO power, and over the channels with the LO at 2.412, 2.442 and 2.472 GHz
and RF on both sidebands at 8 MHz (extracted, tt, `make datasheet-plots`).

![Residual offset](plots/datasheet_offset_spread.png)

Residual offset over 30 mismatch samples at each corner, worse of the two static LO states
(extracted, `make datasheet-plots`).

![Held offset](plots/model_held.png)

Offset held when acquire ends with a tone in band, against tone offset and level (model, with
transistor points on the extracted core, `make model-held`). The held value depends on the tone's
phase at the end of acquire, and the figure gives the worst over phase.

![Gain steps](plots/model_steps.png)

A sequence of load steps, each followed by acquire (model, `make model-steps`).

![Two-tone test](plots/model_two_tone.png)

Two-tone test on the model, tones at LO + 8 and LO + 9 MHz (model, `make model-two-tone`).

![Layout](plots/layout_core.png)

Layout of `eucos_core`, 488.7 by 334.7 um (`make layout`).

## The model

`model/eucos.va` is the behavioural model for system work, compiled by OpenVAF (`make model`).
Its ports are those of the part without the supply, bias and enable: `rf`, `lo`, `lob`, `outp`,
`outn`, `acq` and ground. The `model` bench of the sign-off fits its parameters at each corner to
runs of the transistors with the extracted core and writes them as a model card. The equations,
the parameters and what the model leaves out are in the model's own document (Behavioural model).
The model does not show the supply, enable, noise, mismatch or the common-mode loop, and it
understates the recovery figure by several times, so the recovery bench on the transistors stays
the reference for it.
