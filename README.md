# EUCOS

EUCOS is the I-channel down-conversion front end of a 2.4 GHz Wi-Fi receiver in IHP SG13G2. An
npn13G2 Gilbert cell converts the RF input to a differential baseband, and an analog offset loop
holds the output offset near zero. The loop is a two-stage Miller integrator that steers a PMOS
pair across the rppd loads. Its corner sits near 50 kHz in normal mode, so subcarriers down to
150 kHz pass, and an acquire pin (`acq`) widens it above 2.4 MHz, so the output recovers within a
microsecond after power-up or an LNA gain step. A common-mode loop on the same PMOS pair holds
the outputs 1.1 V below the supply.

```
              lo, lob                                   en, acq
                 |                                         |
          +-------------+  lo_p, lo_n  +----------------- eucos_core ----------------+
          |  lo_buffer  |------------->|  gilbert: input pair, quad, RL, shunt pair   |--+-- outp
          +-------------+              |                                              |  +-- outn
 rf --[match, Q = 10]-- rfb ---------->|  offset_loop: stage 1 npn, stage 2 MOS,      |<-+ sense
                   e1, e2 [LE, Q = 10] |  Miller capacitors                           |
          +-------------+  tail, vib   +----------------------------------------------+
 iref --->| bias_mirror |---------------------> every block            ^ cm_ctl
          +-------------+  vcmref, lob               +----------+     |
                                    outp, outn ----->| cmfb_amp |-----+
                                                     +----------+
```

## Results

Every figure below comes from the schematic (estimated wire loads, no extracted layout), from
the `signoff run signoff/eucos.toml` step of `.ci/run` on a clean clone on 2026-12-21 (1788 s on
eight cores with the stock ngspice), at the three corners of the limits:
tt (3.3 V, 27 C), slow_cold (ss, wcs, 3.0 V, -40 C) and fast_hot (ff, bcs, 3.6 V, 85 C). The
residual offset is the worst of 30 fixed-seed mismatch samples at tt. The worst case is the
corner nearest the limit.

| Row | Limit | Worst | Corner | Status |
|---|---|---|---|---|
| recovery_enable | at most 3 mV | 0.0042 mV | slow_cold | met, schematic |
| recovery_step | at most 3 mV | 0.31 mV | fast_hot | met, schematic |
| residual_offset | at most 4 mV | 3.28 mV | tt, sample 12 | met, schematic |
| conversion_gain | at least 10 dB | 17.19 dB | fast_hot | met, schematic |
| npn_vce | at most 1.5 V | 1.29 V | fast_hot | met, schematic |
| power | at most 43 mW | 34.1 mW | tt | met, schematic |
| passband (droop) | at most 1 dB | 0.50 dB | tt | met, schematic |
| bandwidth | at least 12 MHz | 20.7 MHz | fast_hot | met, schematic |
| acquire_corner | at least 2.4 MHz | 6.02 MHz | fast_hot | met, schematic |
| dm_margin_normal | at least 55 deg | 89.9 deg | tt | met, schematic |
| dm_margin_acquire | at least 55 deg | 79.9 deg | fast_hot | met, schematic |
| cm_margin_normal | at least 55 deg | 75.1 deg | tt | met, schematic |
| cm_margin_acquire | at least 55 deg | 109.9 deg | tt | met, schematic |
| function_tt | at least 10 dB | 18.43 dB | tt | met, schematic |
| function | at least 10 dB | 17.15 dB | fast_hot | met, schematic |
| model_gain | at most 0.5 dB | none | | open: no model yet |
| noise_figure (stretch) | at most 14 dB | 9.36 dB | fast_hot | met, schematic estimate |
| iip3 (stretch) | at least 0 dBm | none | | open: no model yet |

The verdict of that run was SIGNOFF OPEN: every row is met on the schematic except the model
row, which stands in `signoff/pending` with the other parts still to be built. The recovery,
conversion and passband rows must also hold on the extracted core, which is not drawn yet.

![Baseband response at tt](doc/plots/passband_tt.png)
![Recovery at tt](doc/plots/recovery_tt.png)

Both plots are schematic runs at tt (`make plots`, which runs `signoff sim` on the passband and
recovery benches and draws them with `tools/plots.py`). The shaded spans are the two recovery
windows.

## Tools and commands

The project needs `signoff`, the sign-off command installed on the machine, together with
ngspice and the IHP SG13G2 PDK under `$PDK_ROOT`. Only a run whose last line is SIGNOFF PASS is
signed off. SIGNOFF OPEN means that everything that failed is listed in `signoff/pending`.

| Command | What it does |
|---|---|
| `make typical` | installs the Python packages, runs every bench on the whole circuit at the typical corner and prints signoff's row lines |
| `make test` | installs the Python packages, runs the measurement and sizing tests, then `signoff run` on each configuration in `signoff/` with its time, and prints `signoff/pending` |

`.ci/run` installs make from apt and calls `make test`. Other targets: `make sizing` prints the
device sizes from the gm/ID and fT sweeps, and `make plots` redraws the curves in `doc/plots/`.

## Signals

| Name | Direction | Domain | Description |
|---|---|---|---|
| vcc | supply | 3.0 to 3.6 V | supply |
| gnd | supply | 0 V | ground and substrate |
| rf | input | RF | single-ended 2.4 GHz input, matched to 50 ohm by the lumped network |
| lo | input | LO | 0 dBm at 2.44 GHz from a 50 ohm source connected between lob and lo |
| lob | inout | LO bias | LO bias, decoupled on chip, the return of the LO source |
| outp, outn | output | baseband | differential output, common mode VCC - 1.1 V, each side loaded by 10 kohm and 1 pF |
| iref | input | bias | 50 uA pushed into the pin |
| en | input | 3.3 V CMOS | high enables the part; low turns every bias off and resets the Miller capacitors |
| acq | input | 3.3 V CMOS | high selects the acquire mode (loop corner above 2.4 MHz) |

## Key parameters

Schematic figures from the same CI run. Min and max are over the three corners.

| Parameter | Min | Typ | Max | Unit | Source |
|---|---|---|---|---|---|
| Conversion gain (RF at LO + 8 MHz, -40 dBm) | 17.19 | 18.46 | 19.18 | dB | schematic |
| Conversion gain from enable, 1.0 to 1.5 us | 17.15 | 18.43 | 19.13 | dB | schematic |
| Upper -3 dB frequency | 20.7 | 22.8 | 27.7 | MHz | schematic |
| Normal-mode lower corner | 49.4 | 53.5 | 53.5 | kHz | schematic |
| Droop from 1 MHz to 150 kHz | 0.43 | 0.50 | 0.50 | dB | schematic |
| Acquire-mode lower corner | 6.02 | 8.54 | 12.4 | MHz | schematic |
| Residual offset, 30 samples at tt | 0.14 | | 3.28 | mV | schematic |
| Recovery after the 100 mV load step | 0.05 | 0.19 | 0.31 | mV | schematic |
| DM loop phase margin, acquire | 79.9 | 80.2 | 82.7 | deg | schematic |
| CM loop phase margin, normal | 75.1 | 75.1 | 82.1 | deg | schematic |
| Largest npn13G2 Vce | 1.17 | 1.24 | 1.29 | V | schematic |
| Supply power | 30.2 | 34.1 | 37.9 | mW | schematic |
| Output common mode | 1.80 | 2.20 | 2.60 | V | schematic |
| DSB noise figure, estimate | 7.3 | 8.4 | 9.4 | dB | schematic estimate |

The typical column is tt, and where tt is itself the extreme it stands in two columns.

The noise figure is an estimate. ngspice has no periodic noise analysis, so the noise bench runs
.noise with the LO static and takes the noise of the RF path at 2.44 GHz, referred to the 50 ohm
source at 290 K. It leaves out the switching noise of the quad and the folding of baseband noise.

## Status

| View or check | State | Shown by |
|---|---|---|
| Schematic | first cut of every block, hand-written SPICE in `cells/` | `make sizing` and `tests/test_sizing.py` tie the main sizes to the sweeps |
| Schematic simulation | 15 of 16 binding rows met at all three corners | `make test`, the `signoff run signoff/eucos.toml` step (report in `build/signoff/eucos/report.json`) |
| Layout | not drawn | `signoff/pending`, row layout_core |
| Extraction | not run, no layout | `signoff/pending`, row extracted_core |
| Extracted simulation | not run, no layout | `signoff/pending`, row extracted_core |
| DRC | not run, no layout | `signoff/pending`, row layout_core |
| LVS | not run, no layout | `signoff/pending`, row layout_core |

## Layout of the repository

| Folder | Contents |
|---|---|
| `cells/` | one subcircuit a block: `bias_mirror`, `lo_buffer`, `gilbert`, `offset_loop`, `cmfb_amp`, the drawn block `eucos_core` and the top level `eucos` |
| `benches/` | ngspice testbenches, one per bench of the limits |
| `eucos_meas/` | measurement code that the benches run as their post step |
| `sizing/` | gm/ID tables of sg13_hv MOS and the fT curve of npn13G2, and the sizes they give |
| `signoff/` | the configuration, the locked limits and the open items |
| `tests/` | tests of the measurement code and the sizing, synthetic cases in `tests/cases/`, planted faults in `tests/faults/` |
| `doc/` | design review table, design notes, plots |

## Notes on the design

The bias levels follow the plan's headroom structure. Only `vcmref` is an I R drop, in the same
rppd unit as the loads. The quad emitters, `lob` and `vib` follow a replica column of follower,
quad and input devices at their own current densities, held by two small amplifiers. The outputs
therefore track VCC - 1.1 V over corners (1.80 V at slow_cold and 2.60 V at fast_hot).

Where the circuit departs from the plan:

- `lo_buffer` has no `en` pin. Its followers take their emitter currents from `bias_mirror`,
  which `en` already turns off.
- `gilbert` decouples `vib` with 5 pF of cap_cmim. The two 100 ohm base feeds double as the RF
  termination at the base, and without the capacitor the bias buffer's impedance at 2.44 GHz
  moves S11 from -29 dB to -16 dB.
- Each shunt PMOS sits in its own well tied to its source (see `doc/failures/shunt-back-bias.md`).
- The offset bench reaches the settled normal-mode state from power-up with the part's own
  acquire pulse instead of a DC operating point, because the operating point of some mismatch
  samples does not converge (see `doc/failures/mismatch-operating-point.md`).
- The function bench also prints offset_mv, the mean output from 1.0 to 1.5 us with the LO and
  RF running. It is about 13 mV at tt and is no row of the limits. It is the part of the 8 MHz
  test tone that the loop captured when acquire ended, since 8 MHz lies inside the acquire
  bandwidth, and it decays with the normal-mode time constant of about 3 us. The same bench run
  by hand at tt with the RF source off gave 0.003 mV in that window.

## Planted faults

| Fault | Patch | Must fail | Seen |
|---|---|---|---|
| acq no longer reaches stage 1 | `tests/faults/acq_stage1.patch` | recovery_step | 68.8 to 71.6 mV over the three corners (`signoff run --only faults`, 2026-12-21) |

The fault with a wrong load value waits for the model, whose gain it must move, and the layout
fault waits for the drawn core. Both stand in `signoff/pending`.

Design failures met while building, with cause and fix, are in `doc/failures/`. The design review
table is `doc/design_review.rst`.
