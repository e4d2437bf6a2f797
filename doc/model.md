# Behavioural model

`model/eucos.va` is one Verilog-A module, `eucos`, compiled by OpenVAF (`make model` writes
`build/model/eucos.osdi`). It stands for the whole I channel as the benches see it, from the
50 ohm RF port and the LO port to the loaded differential outputs, with the offset loop and the
`acq` control. Every parameter is fitted at each corner by the `model` bench from runs of the
transistors with the extracted core, and the bench then compares the model's conversion gain with
that of the transistors.

## Equations

The RF port is a resistor `rin` to ground, and the input voltage `v` passes a third-order term

    y = v - 4 v^3 / (3 aip3^2)

so that `aip3` is the input amplitude at the third-order intercept. Past `|v| = aip3 / 2`, where
the cubic has its peak, `y` is held at `±aip3 / 3` so that a large input cannot fold the gain back.

The LO port is a resistor `rlo` between `lo` and `lob`, and the quad switches as

    s = tanh(lo_gain * v(lo, lob) / vsw)

The differential signal current is `gm * y * s + ios`, half of it into `outp` and half out of
`outn`. Each output has `r0` to the common mode (differentially) and `c0` to ground, and the
common mode is held at `vcm` through `rcm`. With the bench load this gives one side an impedance
`Zh = r0 || 10 kohm || 1/(s (c0 + 1 pF))`, and the differential output is
`v_d = Zh * (gm * y * s + ios - h / r0)`.

The offset loop is a leaky integrator `h` on the differential output, fed back as the current
`h / r0`:

    dh/dt = wu * (v_d - vos) - wl * h
    wu = 2 pi fu_normal * (fu_acquire / fu_normal)^m
    m  = (1 + tanh((v(acq) - acq_mid) / acq_width)) / 2
    wl = 2 pi fu_normal / int_gain

The loop gain is `(Zh / r0) * wu / (s + wl)`, so the high-pass corner sits near
`fu * Zh / r0` and the DC loop gain is `int_gain * Zh / r0` in normal mode. The corner moves
geometrically between the two modes as `acq` rises, with no event, so a deck can drive `acq`
with any waveform. `vos` is the residual offset that the loop leaves and `ios` the raw output
offset that it removes, both zero on the nominal die. The integrator starts at zero, so a
transient with `uic` shows the raw offset `ios * Zh` and its recovery.

## Parameters and the runs that give them

The block runs are one ngspice deck on the transistors (`blocks.sp` in the bench's run folder),
with the conversion bench's supply, bias, LO source and loads. The LO is static in state A
(0.6325 V EMF) and the loop is in normal mode unless a row says otherwise.

| Parameter | Meaning | Block run |
|---|---|---|
| `r0`, `c0` | one side's output resistance and capacitance, without the bench load | `.ac` with a differential test current at `outp`/`outn` from 10 Hz to 1 GHz. `2 / Z = G + jwC + k / (jw + wl)` is fitted up to 300 MHz, and the 10 kohm and 1 pF of the load are taken off G and C. |
| `fu_normal`, `int_gain` | integrator unity-gain frequency and DC gain in normal mode | the same fit, with `fu = k r0 / 2 pi` and `int_gain = wu / wl` |
| `fu_acquire` | integrator unity-gain frequency in acquire mode | the same `.ac` with `acq` high, fitted on its own |
| `rlo`, `lo_gain` | LO port resistance, and quad-base LO amplitude per volt at the port | the mixing run (below), from the amplitudes at 2.44 GHz of `v(lo, lob)` and of `v(lo_p, lo_n)` at the quad bases |
| `vsw` | switching voltage of the quad | `.ac` of the RF response at 2.448 GHz with the LO static at about 15, 50, 100 and 157 mV across the quad bases. `vsw` is the base voltage that steers tanh(1) of the state-A current. |
| `gm` | transconductance of the fully switched mixer | mixing run with the LO running and RF at LO + 40 MHz and -40 dBm, 35 ns at 10 ps. The 40 MHz IF amplitude over 10 to 35 ns is divided by the fitted transimpedance at 40 MHz and by the fundamental of the model's own switch. |
| `aip3` | input amplitude at the intercept | two transients of 5 ns with the LO static and RF at 2.448 GHz, at -40 and -15 dBm. The output's 2.448 GHz amplitude compresses as `1 - a^2 / aip3^2`. |
| `vcm` | output common mode | operating point of the first run |
| `rin`, `rcm`, `rlob`, `acq_mid`, `acq_width`, `vos`, `ios` | 50 ohm, 10 ohm, 1 Mohm, 1.65 V, 0.15 V, 0, 0 | not fitted |

The transconductance comes from a mixing run, not from the static RF response, because the
static response puts the model 1.2 dB above the transistors (see the design failure note on the
quasi-static switching factor). The bench prints the static figures beside the fitted ones
(`static_gm_ms`, `static_switching_share`), so that the difference can be followed.

After the fit, the bench runs the conversion bench's own deck (`benches/conversion.sp`) on the
same transistors, then the model on the same stimulus (RF at 2.448 GHz and -40 dBm, 200 ns at
10 ps, gain fitted at 8 MHz over the last 125 ns with the conversion bench's measure), and a
two-tone run on the model. The two tones are at LO + 8 and LO + 9 MHz, -30 dBm each, over 1.1 us
at 2 ps. The step is 2 ps because at 10 ps the integration error of the 2.4 GHz currents reaches
the third-order products (-60 dBc) and moves IIP3 by 0.3 dB. The products at 7 and 10 MHz give
`iip3_dbm`.

## Results

Each corner was run alone with `signoff sim signoff/eucos.toml model --corner X --out
build/model-runs/X`, after `make layout`. The transistor figures are from the extracted core with
the other blocks as schematics, and the rest are from the model. The transistor gain is that of
the conversion bench's deck inside the model bench, with no mismatch.

| Figure | tt | slow_cold | fast_hot |
|---|---|---|---|
| transistor conversion gain, extracted (dB) | 18.38 | 19.02 | 17.44 |
| model conversion gain (dB) | 18.56 | 19.27 | 17.51 |
| gain_error_db (limit 0.5) | 0.17 | 0.25 | 0.07 |
| iip3_dbm, model (stretch, at least 0) | -0.54 | -3.11 | 1.23 |
| `gm` (mS) | 28.43 | 29.31 | 27.02 |
| `vsw` (mV) | 123.6 | 135.5 | 112.3 |
| `lo_gain` | 0.497 | 0.497 | 0.497 |
| `rlo` (ohm) | 49.8 | 54.1 | 45.6 |
| `r0` (ohm) | 683.3 | 743.9 | 617.7 |
| `c0` (fF) | 393 | 396 | 396 |
| `vcm` (V) | 2.148 | 1.746 | 2.551 |
| `fu_normal` (kHz) | 45.3 | 40.9 | 49.6 |
| `fu_acquire` (MHz) | 7.42 | 9.04 | 6.37 |
| `int_gain` | 3243 | 5028 | 1932 |
| `aip3` (mV) | 297.4 | 221.6 | 364.4 |
| normal-mode corner of the output transimpedance (kHz) | 42.8 | 38.3 | 47.2 |
| acquire-mode corner of the output transimpedance (MHz) | 5.21 | 6.56 | 4.47 |
| rms error of the output fit (%) | 0.52 | 0.38 | 0.65 |
| static RF transconductance, state A (mS) | 30.62 | 32.58 | 28.87 |
| CPU time of the bench (s) | 305 | 263 | 238 |

The model sits 0.07 to 0.25 dB above the transistors. Its output has one pole, which falls a
little faster from 8 to 40 MHz than the mixer does, so a fit at 40 MHz reads slightly high at 8 MHz.
The bench takes 4.0 to 5.1 minutes of one core (up to 5.4 minutes in earlier runs of the same
code), of which the conversion bench's deck on the extracted core is about 3.1 minutes. That is
over the architecture's 4-minute budget.

The corners of the output transimpedance are not the passband bench's figures, because that bench
drives the input base through the match, whose response adds to the loop's.

## Use in a deck

A deck loads the compiled model and gives it the parameters of a corner. The bench writes them as
a model card, `eucos_fit.spice`, in its run folder:

    Ndut rf lo lob outp outn acq 0 eucos_fit
    .include build/model-runs/tt/spec/model/tt/eucos_fit.spice
    .control
    pre_osdi build/model/eucos.osdi
    ...
    .endc

The ports are `rf` (50 ohm to ground), `lo` and `lob` (`rlo` between them, driven as on the
benches by 0.6325 V EMF through 50 ohm, with `rlob` from `lob` to ground so that the source can float), `outp` and `outn` (to be loaded by the deck, normally
10 kohm and 1 pF each), `acq` (high impedance, 0 to VDD) and ground. Parameters that are not
given take the defaults in the source, which are round numbers near tt and no fit.

## What the model leaves out

- The supply, `en`, `iref` and the bias start-up. The model is always on, and its integrator
  starts at zero.
- Noise, mismatch (only `vos` and `ios`, set by hand) and self-heating.
- The frequency response of the input match and of the RF path. The input is a flat 50 ohm, so
  the gain does not fall away from 2.44 GHz as the matched front end does.
- The common-mode loop. The common mode is held by `rcm`, with no dynamics.
- Output headroom. The outputs are linear at any swing, so large tones compress only by `aip3`.
- The change of output conductance and integrator leak with `acq`. Both keep their normal-mode
  values, and only the integrator's unity-gain frequency moves.
- LO feedthrough, LO harmonics beyond those of the tanh switch, and the DC shift that the running
  LO causes at the outputs.
