# EUCOS

EUCOS is the I-channel down-conversion front end of a 2.4 GHz Wi-Fi receiver in IHP SG13G2. An
npn13G2 Gilbert cell converts the RF input to a differential baseband, and an analog offset loop
holds the output offset near zero. The loop is a two-stage Miller integrator that steers a PMOS
pair across the rppd loads. Its corner sits near 42 kHz in normal mode, so subcarriers down to
150 kHz pass, and an acquire pin (`acq`) widens it above 2.4 MHz, so the output recovers within a
microsecond after power-up or an LNA gain step. A common-mode loop on the same PMOS pair holds
the outputs near 1.15 V below the supply. The Gilbert cell and the offset loop form `eucos_core`,
the drawn block.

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

The rows of the specification are run by `signoff run signoff/eucos.toml` on the schematic of
every block, and the drawn core by `signoff run signoff/eucos_core.toml` (DRC, LVS, extraction and
the conversion gain with the extracted core). The figures below are from the `make test` step of
`.ci/run` on a clean clone on 2026-12-22 (1146 s and 224 s, side by side on eight
cores with the stock ngspice). The corners are those of the limits: tt (3.3 V, 27 C), slow_cold
(ss, wcs, 3.0 V, -40 C) and fast_hot (ff, bcs, 3.6 V, 85 C). The residual offset is the worst of
30 fixed-seed mismatch samples at each corner. The worst case is the corner nearest the limit.

| Row | Limit | Worst | Corner | Status |
|---|---|---|---|---|
| recovery_enable | at most 3 mV | 0.0033 mV | fast_hot | met, schematic |
| recovery_step | at most 3 mV | 0.22 mV | slow_cold | met, schematic |
| residual_offset | at most 4 mV | 1.45 mV | fast_hot, sample 2 (worst of 30 at each corner) | met, schematic |
| conversion_gain | at least 10 dB | 17.56 dB | fast_hot | met, schematic |
| npn_vce | at most 1.5 V | 1.29 V | fast_hot | met, schematic |
| power | at most 43 mW | 34.1 mW | tt | met, schematic |
| passband (droop) | at most 1 dB | 0.40 dB | fast_hot | met, schematic |
| passband_fast_cold (project row, fast_hot at -40 C and 3.0 V) | at most 1 dB | 0.52 dB | fast_hot | met, schematic |
| bandwidth | at least 12 MHz | 20.6 MHz | fast_hot | met, schematic |
| acquire_corner | at least 2.4 MHz | 5.63 MHz | fast_hot | met, schematic |
| dm_margin_normal | at least 55 deg | 89.9 deg | fast_hot | met, schematic |
| dm_margin_acquire | at least 55 deg | 80.2 deg | fast_hot | met, schematic |
| cm_margin_normal | at least 55 deg | 73.8 deg | tt | met, schematic |
| cm_margin_acquire | at least 55 deg | 108.3 deg | tt | met, schematic |
| local_loop_margin | at least 55 deg | 61.9 deg | fast_hot, vib loop in acquire mode | met, schematic |
| function_tt | at least 10 dB | 18.49 dB | tt | met, schematic |
| function | at least 10 dB | 17.57 dB | fast_hot | met, schematic |
| core_gain (drawn core) | at least 10 dB | 18.38 dB | tt; 19.02 dB at slow_cold; no value at fast_hot | open, extracted |
| model_gain | at most 0.5 dB | none | | open: no model yet |
| noise_figure (stretch) | at most 14 dB | 9.38 dB | fast_hot | met, schematic estimate |
| iip3 (stretch) | at least 0 dBm | none | | open: no model yet |

The verdicts of that run were SIGNOFF OPEN for both configurations. What stays open is in `signoff/pending`.

The extracted core was also put in every bench of the models configuration (a `[[cell]]` with
the core's layout) and run one bench at a time with `signoff sim`, at the three corners. These
rows held with the extracted core:

| Row | tt | slow_cold | fast_hot | Limit |
|---|---|---|---|---|
| recovery_enable (mV) | 0.073 | 0.077 | 0.069 | at most 3 |
| recovery_step (mV) | 0.034 | 0.133 | 0.250 | at most 3 |
| passband droop (dB) | 0.32 | 0.26 | 0.39 | at most 1 |
| bandwidth (MHz) | 22.7 | 27.9 | 20.6 | at least 12 |
| acquire_corner (MHz) | 6.87 | 10.03 | 5.59 | at least 2.4 |
| dm_margin_normal / acquire (deg) | 90.1 / 82.8 | 90.1 / 86.5 | 90.0 / 80.5 | at least 55 |
| cm_margin_normal / acquire (deg) | 75.6 / 110.3 | 82.2 / 113.1 | 76.3 / 115.3 | at least 55 |
| local_loop_margin (deg) | 67.1 | 74.8 | 61.8 | at least 55 |
| conversion_gain (dB), drawn core configuration, KLU | 18.38 | 19.02 | no value | at least 10 |

The conversion and function benches did not run in CI time with the extracted core. With
ngspice's default solver the extracted coupling capacitors slow them by 5 to 15 times, past the
30-minute limit of a run at slow_cold, and with KLU, which is as fast as the schematic, the
operating point at fast_hot does not converge. The conversion gain with the extracted core is
therefore met at tt and slow_cold in the drawn core's configuration and open at fast_hot, and the
models configuration still simulates the schematic core. Both stand in `signoff/pending`.

![Baseband response at tt](doc/plots/passband_tt.png)
![Recovery at tt](doc/plots/recovery_tt.png)

Both plots are runs at tt (`make plots`, which runs `signoff sim` on the
passband and recovery benches and draws them with `tools/plots.py`). The shaded spans are the
two recovery windows. The bump between them is the 2 MHz probe that sizes the load step.

## Tools and commands

The project needs `signoff`, the sign-off command installed on the machine, together with
ngspice, KLayout, Magic, netgen and the IHP SG13G2 PDK under `$PDK_ROOT`. Only a run whose last
line is SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed is listed in
`signoff/pending`.

| Command | What it does |
|---|---|
| `make typical` | installs the Python packages, runs every bench on the whole circuit at the typical corner and prints signoff's row lines |
| `make test` | installs the Python packages, runs the measurement and sizing tests, draws the core, then runs `signoff run` on both configurations in `signoff/` side by side, prints each log with its time, and prints `signoff/pending` |

`.ci/run` installs make from apt and calls `make test`. Other targets:

| Target | What it does |
|---|---|
| `make layout` | writes `build/gds/eucos_core.gds` from `layout/core.py` |
| `make plots` | redraws the curves and the layout picture in `doc/plots/` |
| `make sizing` | prints the device sizes from the gm/ID and fT sweeps |
| `make recovery-mismatch CORNER=tt` | the recovery bench over 30 mismatch samples at one corner |
| `make headroom` | the headroom table over the corners and crossings |
| `make crossings` | each block's shortest bench at the crossings of the ranges |

## Signals

| Name | Direction | Domain | Description |
|---|---|---|---|
| vcc | supply | 3.0 to 3.6 V | supply |
| gnd | supply | 0 V | ground and substrate |
| rf | input | RF | single-ended 2.4 GHz input, matched to 50 ohm by the lumped network |
| lo | input | LO | 0 dBm at 2.44 GHz from a 50 ohm source connected between lob and lo |
| lob | inout | LO bias | LO bias, decoupled on chip, the return of the LO source |
| outp, outn | output | baseband | differential output, common mode about 1.16 V below VCC, each side loaded by 10 kohm and 1 pF |
| iref | input | bias | 50 uA pushed into the pin |
| en | input | 3.3 V CMOS | high enables the part; low turns every bias off and resets the Miller capacitors |
| acq | input | 3.3 V CMOS | high selects the acquire mode (loop corner above 2.4 MHz) |

The drawn block `eucos_core` has these ports besides the ones above (`vcc`, `gnd`, `outp`,
`outn`, `acq`, `en`). Every port is labelled on metal in the top cell.

| Name | Direction | Description |
|---|---|---|
| rfb | input | input-pair base, from the match |
| e1, e2 | inout | input-pair emitters, to the degeneration coils |
| vib | input | base bias from `bias_mirror` |
| lo_p, lo_n | input | quad bases, from `lo_buffer` |
| sensep, sensen | input | integrator inputs, joined to outp and outn at the top level |
| cm_ctl | input | common-mode control from `cmfb_amp` |
| ib1, is2 | input | stage-1 reference current and stage-2 tail |
| qe1, qe2 | output | quad emitters, for probes |
| c1p, c1n, e1p, e1n | output | stage-1 collectors and emitters, for probes |
| load_cm, load_gate | inout | stage-1 common-mode loop, joined at the top level so that the loop can be broken |

## Key parameters

From the same CI run, on the schematic. Min and max are over the three corners.

| Parameter | Min | Typ | Max | Unit | Source |
|---|---|---|---|---|---|
| Conversion gain (RF at LO + 8 MHz, -40 dBm) | 17.56 | 18.51 | 19.16 | dB | schematic |
| Conversion gain with the extracted core | 18.38 | 18.38 | 19.02 | dB | extracted, tt and slow_cold only |
| Conversion gain from enable, 1.0 to 1.5 us | 17.57 | 18.49 | 19.12 | dB | schematic |
| Upper -3 dB frequency | 20.6 | 22.6 | 27.8 | MHz | schematic |
| Normal-mode lower corner | 38.6 | 43.1 | 47.6 | kHz | schematic |
| Droop from 1 MHz to 150 kHz | 0.26 | 0.33 | 0.40 | dB | schematic |
| Acquire-mode lower corner | 5.63 | 6.84 | 9.51 | MHz | schematic |
| Residual offset, worst of 30 samples at each corner | 1.23 | 1.35 | 1.45 | mV | schematic |
| Recovery after the 100 mV load step | 0.058 | 0.058 | 0.22 | mV | schematic |
| DM loop phase margin, acquire | 80.2 | 82.2 | 85.3 | deg | schematic |
| CM loop phase margin, normal | 73.8 | 73.8 | 81.8 | deg | schematic |
| Smallest local loop margin (vib loop) | 61.9 | 67.0 | 74.7 | deg | schematic |
| Largest npn13G2 Vce | 1.17 | 1.24 | 1.29 | V | schematic |
| Supply power | 30.2 | 34.1 | 37.9 | mW | schematic |
| Output common mode | 1.74 | 2.14 | 2.55 | V | schematic |
| DSB noise figure, estimate | 7.3 | 8.4 | 9.4 | dB | schematic estimate |

The typical column is tt. The noise figure is an estimate. ngspice has no periodic noise
analysis, so the noise bench runs .noise with the LO static and takes the noise of the RF path
at 2.44 GHz, referred to the 50 ohm source at 290 K. It leaves out the switching noise of the
quad and the folding of baseband noise.

## Layout

![Layout of eucos_core](doc/plots/layout_core.png)

`layout/core.py` places the kit's devices for `eucos_core` and draws every wire itself: the
npn13G2 come from the kit's fixed cells in `sg13g2_pr.gds`, and sg13_hv MOS, rppd, rhigh and
cap_cmim are KLayout PCells made one at a time. The Gilbert half sits at the lower left with
its RF ports (`rfb`, `e1`, `e2`, `lo_p`, `lo_n`) at the left edge, the Miller capacitors above
it, and the offset loop to the right of a riser field. Metal4 buses run across each row, stubs
rise to them on Metal3 from below and drop on Metal5 from above, so they never cross.

| Group | Drawn as |
|---|---|
| input pair | 8 + 8 npn13G2 in two ABBA rows, the second mirrored, dummies at the row ends, one ptap ring |
| quad | one row Q3 Q5 Q6 Q4, the left half mirrored onto the right with outp/outn and lo_p/lo_n exchanged |
| loads | DABBAABBAD, shunt degeneration in a row with dummies at both ends |
| shunt pair | side by side and mirrored, each in its own source-tied well |
| stage 1 | 32 + 32 npn13G2 in a 4 x 16 common-centroid grid with dummies and ptap rings; tail and load resistors interleaved ABCDDCBA in one block; the rhigh pair ABBA |
| stage 2 | NMOS pair and PMOS loads each in quarters ABBA |
| Miller capacitors | each 25 pF as four 64.55 um cap_cmim units in an ABBA/BAAB array |

The core is 163,548 um² (488.7 by 334.7 um), with 4,178 fF of wiring capacitance (extracted,
`signoff run signoff/eucos_core.toml`). The largest nets besides the supplies are the stage-1
collectors (about 470 fF each) and the shunt gates (about 205 fF each). DRC has no violation
in the kit's KLayout deck, and LVS matches (162 devices and 25 ports). Density and antenna rules are not run by
signoff here.

## Status

| View or check | State | Shown by |
|---|---|---|
| Schematic | every block, hand-written SPICE in `cells/` | `make sizing` and `tests/test_sizing.py` tie the main sizes to the sweeps |
| Schematic simulation | every row of the limits at the three corners | `signoff run signoff/eucos.toml` (`build/signoff/eucos/report.json`), `make crossings`, `make headroom` and the records below |
| Layout | `eucos_core` drawn by `layout/core.py` | `make layout`, picture above |
| Extraction | Magic, capacitance only | `signoff run signoff/eucos_core.toml`, check pex (`build/signoff/eucos_core/report.json`) |
| Extracted simulation | core_gain met at tt and slow_cold, open at fast_hot; recovery, passband and stability met at the three corners | core_gain in `signoff run signoff/eucos_core.toml`; the others by `signoff sim` with the core's layout (table above) |
| DRC | no violation | `signoff run signoff/eucos_core.toml`, check drc |
| LVS | match | `signoff run signoff/eucos_core.toml`, check lvs |

## Records

Runs too long for CI, each made by its make target or command, failures included.

| Record | Command | Source | Result |
|---|---|---|---|
| offset shares and second draw | `python3 tools/offset_shares.py`, `signoff sim ... offset --samples 30 --seed 11` | schematic | `doc/offset-shares.md`: stage-1 npn arrays set most of the sigma (0.67 mV at tt); worst of 30 1.13 to 1.70 mV on both draws, before the stage-2 loads went to 325 ohm (the CI run above gives 1.23 to 1.45 mV) |
| loop-corner spread | scratch sweep of 270 points | schematic | `doc/corner-spread.md`: 33 to 55 kHz, droop 0.52 dB at worst, before the stage-2 loads went to 325 ohm |
| recovery over mismatch | `make recovery-mismatch CORNER=...` | schematic | `doc/recovery-mismatch.md`: every one of 30 samples within 3 mV at each corner, worst 1.72 mV |
| crossings | `make crossings` | schematic | `doc/crossings.md`: every row holds; the lob loop sits at its clamp at ff, bcs, 3.0 V, -40 C |
| headroom | `make headroom` | schematic | `doc/headroom.md` |
| common-mode settling | see the document | schematic | `doc/cm-settling.md` |

## Layout of the repository

| Folder | Contents |
|---|---|
| `cells/` | one subcircuit a block: `bias_mirror`, `lo_buffer`, `gilbert`, `offset_loop`, `cmfb_amp`, the drawn block `eucos_core` and the top level `eucos` |
| `layout/` | `core.py`, the layout script of `eucos_core`, and `png.py` for its picture |
| `benches/` | ngspice testbenches, one per bench of the limits, and the headroom bench |
| `eucos_meas/` | measurement code that the benches run as their post step |
| `sizing/` | gm/ID tables of sg13_hv MOS and the fT curve of npn13G2, and the sizes they give |
| `signoff/` | the two configurations, the locked limits and the open items |
| `records/` | the configuration of the crossings, for the recorded make targets |
| `tests/` | tests of the measurement code and the sizing, synthetic cases in `tests/cases/`, planted faults in `tests/faults/` |
| `tools/` | setup, the side-by-side sign-off run, plots, records and the offset-share script |
| `doc/` | design review table, records, design failure notes, plots |

## Notes on the design

The bias levels follow the plan's headroom structure. Only `vcmref` is an I R drop, in the same
rppd unit as the loads. The quad emitters, `lob` and `vib` follow a replica column of follower,
quad and input devices at their own current densities, held by two small amplifiers. The output
common mode therefore tracks the supply over corners. It sits about 60 mV below `vcmref`
(VCC - 1.1 V), because the stage-2 loads of the offset loop carry 325 ohm of degeneration against
the 4:1 mirror from `cmfb_amp`. That gives the shunt PMOS that carries the offset and a load step
enough room from source to drain at fast_hot, where it otherwise works in triode and the end of
acquire turns into a differential jump on dice with a large raw offset (`doc/recovery-mismatch.md`).

The residual offset is set mostly by the Vbe spread of the 32 stage-1 instances a side. The
stage-1 tail sinks are 10u/10u, drawn as two 10u/5u devices in series, and each Miller capacitor
is 25 pF, which centres the normal-mode corner at 42 kHz and keeps it under 55 kHz over the
ranges (`doc/offset-shares.md`, `doc/corner-spread.md`).

Where the circuit departs from the plan:

- `lo_buffer` has no `en` pin. Its followers take their emitter currents from `bias_mirror`,
  which `en` already turns off.
- `gilbert` decouples `vib` with 5 pF of cap_cmim. The two 100 ohm base feeds double as the RF
  termination at the base, and without the capacitor the bias buffer's impedance at 2.44 GHz
  moves S11 from -29 dB to -16 dB.
- Each shunt PMOS sits in its own well tied to its source (see `doc/failures/shunt-back-bias.md`).
- Every bench that needs no small-signal analysis starts from power-up with `uic` instead of a DC
  operating point, because the operating point of some mismatch samples and corners does not
  converge (the npn13G2 thermal node at near-zero current). The recovery bench sizes its load
  step from a 2 MHz probe inside the transient, which also avoids the 6 % error of an `.ac`
  reading that leaves out self-heating (`doc/failures/recovery-step-probe.md`).
- The stability bench breaks each loop with a series source, 0 V at DC, so its operating point
  is that of the closed circuit (`doc/failures/stability-break-operating-point.md`). It reads
  the DM and CM loops and every local loop (bias reference, `lob`, `vib`, stage-1 common mode)
  in both modes. The smallest local margin is the `vib` loop's.
- The function bench also prints offset_mv, the mean output from 1.0 to 1.5 us with the LO and
  RF running. It is about 13 mV at tt and is no row of the limits. It is the part of the 8 MHz
  test tone that the loop captured when acquire ended, since 8 MHz lies inside the acquire
  bandwidth, and it decays with the normal-mode time constant of about 3.8 us.
- At the crossing ff, bcs, 3.0 V, -40 C, `lob` sits at its clamp 0.1 V under VCC, so the `lob`
  loop has no gain and the quad emitters are not held at their replica level. Every row holds
  there (conversion gain 19.6 dB), and the case is listed in `signoff/pending`.

## Planted faults

| Fault | Patch | Configuration | Must fail | Seen |
|---|---|---|---|---|
| the core's `acq` pin wired to gnd at the top level | `tests/faults/acq_stage1.patch` | `signoff/eucos.toml` | recovery_step | caught: recovery_step 75.9 to 79.6 mV over the three corners (CI run of 2026-12-22) |
| quad device Q5's base drawn on lo_p instead of lo_n | `tests/faults/quad_base_swap.patch`, rebuilt by `make layout` | `signoff/eucos_core.toml` | lvs | caught by lvs: port lo_p has one npn13G2 base too many and lo_n one too few (CI run of 2026-12-22) |

The acquire fault patches the top level, because the models configuration simulates the netlist
extracted from the GDS, which a patch to the core's schematic would not reach. The fault with a
wrong load value waits for the model, whose gain it must move, and stands in `signoff/pending`.

Design failures met while building, with cause and fix, are in `doc/failures/`. The design review
table is `doc/design_review.rst`.
