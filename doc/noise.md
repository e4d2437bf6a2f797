<!-- Written by tools/noise_estimate.py (make noise-estimate); edit the script, not this file. -->
# Noise estimate

Both figures below are estimates, not simulations of the mixer's noise. ngspice has no periodic
noise analysis and its devices are silent in transient, so the noise of the switching quad cannot
be simulated. We take two static views of the circuit instead, with the LO source held at a peak
of its swing (an EMF of +0.63 V from `lob` to `lo` in state A, -0.63 V in state B).

The RF estimate is the figure of the noise bench (noise.nf_dsb_db). It runs .noise at 2.44 GHz
with the LO static in state A and refers the output noise to the 50 ohm source. It counts the
noise of the match, the input pair and the quad devices that are on, at 2.44 GHz.

The baseband estimate runs .noise at the outputs from 1 to 10 MHz in each static state, integrates
the differential output noise over that band, and refers it to the matched input by the conversion
gain that the conversion bench measures at the same corner. The source noise is counted in both
sidebands at 290 K, so the figure is a double-sideband one. The 50 ohm source adds almost nothing
at baseband, because the DC block of the match stops it. This view counts the loads, the shunt
pair, the offset loop and the common-mode loop at their real baseband gain, but it also counts the
input pair's own baseband noise at the full low-frequency gain of the cell. With the LO running,
the quad moves that noise up to the LO frequency and converts the input pair's RF-band noise
instead, which this view leaves out.

Neither estimate has the noise of the LO path (the LO source and the buffer), the switching noise
of the quad during its transitions, or the folding of noise at LO harmonics into the baseband.

## Results

The extracted core is simulated with the schematics of the other blocks (the models configuration,
which gives the core its layout). Gain is the conversion bench's figure (RF at LO + 8 MHz, -40 dBm).
The output noise is integrated from 1 to 10 MHz, and the input-referred density is that noise over
9 MHz, divided by the gain.

| Corner | Gain (dB) | Output noise A / B (uV rms) | Input-referred A / B (nV/rtHz) | Baseband DSB NF A / B (dB) | RF DSB NF, state A (dB) |
|---|---|---|---|---|---|
| tt | 18.38 | 158 / 160 | 6.33 / 6.42 | 20.0 / 20.2 | 8.38 |
| slow_cold | 19.02 | 172 / 175 | 6.42 / 6.53 | 20.2 / 20.3 | 7.31 |
| fast_hot | 17.44 | 140 / 141 | 6.25 / 6.32 | 19.9 / 20.0 | 9.33 |

The worst baseband estimate is 20.3 dB, at slow_cold in state B, and the worst RF estimate 9.3 dB.
The specification's stretch row (a DSB noise figure of at most 14 dB, from .noise with the LO
static) is judged on the RF estimate. The baseband estimate misses that figure, and the share of
the input pair's baseband noise in it has not been separated.

## How it was made

`make noise-estimate` on 2026-12-22 runs these commands and then this script:

```
signoff sim signoff/eucos.toml noise --corner tt,slow_cold,fast_hot --at baseband=1 -j 3 --out build/noise/noise
signoff sim signoff/eucos.toml conversion --corner tt,slow_cold,fast_hot -j 3 --out build/noise/conversion
```

The parameter `baseband` turns on the two baseband analyses of the noise bench, so the runs of
sign-off, which leave it at 0, are unchanged.
