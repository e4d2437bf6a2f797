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

Both configurations end SIGNOFF PASS. `signoff run signoff/eucos.toml` runs every row of the
specification on the whole circuit, with the drawn core extracted from its layout (capacitance
only) and the other blocks as schematics, and `signoff run signoff/eucos_core.toml` checks the
drawn core alone (DRC, LVS, extraction and the conversion gain with the extracted core). The
figures below are from the `make test` step of `.ci/run` on a clean clone on 2026-12-22 (commit
1988287; 2085 s and 513 s, side by side on eight cores, 34 min 53 s in all, which is over the
30-minute aim and listed as open; a second clean-clone run on commit 01b8002 gave the same
figures in 33 min 56 s). The corners are those of the limits: tt
(3.3 V, 27 C), slow_cold (ss, wcs, 3.0 V, -40 C) and fast_hot (ff, bcs, 3.6 V, 85 C). The
residual offset is the worst of 30 fixed-seed mismatch samples at each corner. The worst case is
the corner nearest the limit. signoff labels a row "on the schematic" while any block is
simulated from its schematic; here only the core is drawn, and it is always extracted.

| Row | Limit | Worst | Corner | Source |
|---|---|---|---|---|
| recovery_enable | at most 3 mV | 0.077 mV | slow_cold | extracted |
| recovery_step | at most 3 mV | 0.25 mV | fast_hot | extracted |
| residual_offset | at most 4 mV | 2.79 mV | fast_hot, sample 24 (worst of 30 at each corner) | extracted |
| conversion_gain | at least 10 dB | 17.44 dB | fast_hot | extracted |
| npn_vce | at most 1.5 V | 1.29 V | fast_hot | extracted |
| power | at most 43 mW | 34.1 mW | tt | extracted |
| passband (droop) | at most 1 dB | 0.39 dB | fast_hot | extracted |
| passband_fast_cold (project row, fast_hot at -40 C and 3.0 V) | at most 1 dB | 0.51 dB | fast_hot | extracted |
| bandwidth | at least 12 MHz | 20.6 MHz | fast_hot | extracted |
| acquire_corner | at least 2.4 MHz | 5.59 MHz | fast_hot | extracted |
| dm_margin_normal | at least 55 deg | 90.0 deg | fast_hot | extracted |
| dm_margin_acquire | at least 55 deg | 80.5 deg | fast_hot | extracted |
| cm_margin_normal | at least 55 deg | 75.6 deg | tt | extracted |
| cm_margin_acquire | at least 55 deg | 110.3 deg | tt | extracted |
| local_loop_margin | at least 55 deg | 61.8 deg | fast_hot, vib loop in acquire mode | extracted |
| function_tt | at least 10 dB | 18.36 dB | tt | extracted |
| function | at least 10 dB | 17.43 dB | fast_hot | extracted |
| model_gain | at most 0.5 dB | 0.25 dB | slow_cold | model against extracted |
| model_own_gain (project row) | at least 10 dB | 17.51 dB | fast_hot | model |
| core_gain (drawn core configuration) | at least 10 dB | 17.44 dB | fast_hot | extracted |
| noise_figure (stretch) | at most 14 dB | 9.33 dB | fast_hot | extracted, estimate |
| iip3 (stretch) | at least 0 dBm | -3.11 dBm | slow_cold; -0.54 dBm at tt, 1.23 dBm at fast_hot | model, missed at two corners |

The drawn core has no DRC violation in the kit's KLayout deck and its LVS matches. Each planted
fault was caught (table below). `signoff/pending` lists what stays open: the `lob` clamp at one
crossing of the ranges, the stretch IIP3 and CI's time. The datasheet, `doc/datasheet.md`, has the key
parameters over the corners and the main curves.

![Baseband response at tt](doc/plots/passband_tt.png)
![Recovery at tt](doc/plots/recovery_tt.png)

Both plots are runs at tt (`make plots`, which runs `signoff sim` on the
passband and recovery benches and draws them with `tools/plots.py`). The shaded spans are the
two recovery windows. The bump between them is the 2 MHz probe that sizes the load step.

## Tools and commands

The project needs `signoff`, the sign-off command installed on the machine, together with
ngspice, OpenVAF, KLayout, Magic, netgen and the IHP SG13G2 PDK under `$PDK_ROOT`. Only a run whose last
line is SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed is listed in
`signoff/pending`.

| Command | What it does |
|---|---|
| `make typical` | installs the Python packages, runs every bench on the whole circuit at the typical corner and prints signoff's row lines |
| `make test` | installs the Python packages, runs the measurement, model and sizing tests, draws the core, builds the model, then runs `signoff run` on both configurations in `signoff/` side by side, prints each log with its time, and prints `signoff/pending` |

`.ci/run` installs make from apt and calls `make test`. Other targets:

| Target | What it does |
|---|---|
| `make layout` | writes `build/gds/eucos_core.gds` from `layout/core.py` |
| `make model` | compiles `model/eucos.va` to `build/model/eucos.osdi` |
| `make plots` | redraws the curves and the layout picture in `doc/plots/` |
| `make datasheet-plots` | the transistor curves of the datasheet, with their runs in `doc/datasheet-curves.md` |
| `make model-steps`, `make model-two-tone`, `make model-held` | the records on the model: gain-step sequences, the two-tone test and the offset held after acquire |
| `make noise-estimate` | the baseband noise estimate beside the noise bench's figure, in `doc/noise.md` |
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

From the same CI run. Min and max are over the three corners, and typ is tt. The datasheet
(`doc/datasheet.md`) has the full table and the curves.

| Parameter | Min | Typ | Max | Unit | Source |
|---|---|---|---|---|---|
| Conversion gain (RF at LO + 8 MHz, -40 dBm) | 17.44 | 18.38 | 19.02 | dB | extracted |
| Conversion gain from enable, 1.0 to 1.5 us | 17.43 | 18.36 | 18.97 | dB | extracted |
| Conversion gain of the model | 17.51 | 18.56 | 19.27 | dB | model |
| Upper -3 dB frequency | 20.6 | 22.7 | 27.9 | MHz | extracted |
| Normal-mode lower corner | 38.3 | 42.8 | 47.2 | kHz | extracted |
| Droop from 1 MHz to 150 kHz | 0.26 | 0.32 | 0.39 | dB | extracted |
| Acquire-mode lower corner | 5.59 | 6.87 | 10.03 | MHz | extracted |
| Residual offset, worst of 30 samples at each corner | 1.84 | 2.35 | 2.79 | mV | extracted |
| Recovery after the 100 mV load step | 0.034 | 0.034 | 0.25 | mV | extracted |
| DM loop phase margin, acquire | 80.5 | 82.8 | 86.5 | deg | extracted |
| CM loop phase margin, normal | 75.6 | 75.6 | 82.2 | deg | extracted |
| Smallest local loop margin (vib loop) | 61.8 | 67.0 | 74.8 | deg | extracted |
| Largest npn13G2 Vce | 1.17 | 1.24 | 1.29 | V | extracted |
| Supply power | 30.2 | 34.1 | 37.9 | mW | extracted |
| Output common mode | 1.74 | 2.15 | 2.55 | V | extracted |
| DSB noise figure, RF estimate with the LO static | 7.31 | 8.38 | 9.33 | dB | extracted, estimate |
| IIP3, two tones at LO + 8 and + 9 MHz | -3.11 | -0.54 | 1.23 | dBm | model |

The noise figure is an estimate. ngspice has no periodic noise analysis, so the noise bench runs
.noise with the LO static and takes the noise of the RF path at 2.44 GHz, referred to the 50 ohm
source at 290 K. It leaves out the switching noise of the quad and the folding of baseband noise.
A second estimate, which refers the baseband output noise to the input by the conversion gain,
gives 20.0 to 20.3 dB (`doc/noise.md`).

## The model

`model/eucos.va` is one Verilog-A module, compiled by OpenVAF, with the conversion gain and output
pole, the offset loop as a leaky integrator whose corner moves smoothly with `acq`, the offsets
and a third-order input term. The `model` bench of the models configuration fits its parameters
at each corner to block runs of the transistors (output transimpedance in both modes, the RF
response with the LO static, a short mixing run and a compression run, all with the extracted
core), runs the conversion bench's own deck on the transistors, then the model on the same
stimulus and a two-tone run on the model. It prints the gain error, the model's own gain, IIP3 and
every fitted parameter (`doc/model.md`). The bench takes 4 to 5 minutes of one core a corner,
over the 4 minutes that the architecture's budget gives it, because the transistors' own
conversion run alone takes 3 minutes with the extracted core.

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
| Schematic simulation | every row at the three corners, before the core was drawn, and the records on the schematic | `make crossings`, `make headroom` and the records below |
| Layout | `eucos_core` drawn by `layout/core.py` | `make layout`, picture above |
| Extraction | Magic, capacitance only | `signoff run signoff/eucos_core.toml`, check pex (`build/signoff/eucos_core/report.json`) |
| Extracted simulation | every row of the specification met at the three corners with the extracted core | `signoff run signoff/eucos.toml` and `signoff run signoff/eucos_core.toml`, CI run of 2026-12-22 (`build/signoff/eucos/report.json`) |
| DRC | no violation | `signoff run signoff/eucos_core.toml`, check drc |
| LVS | match | `signoff run signoff/eucos_core.toml`, check lvs |
| Model | fitted at each corner, within 0.25 dB of the transistors | `model` bench in `signoff run signoff/eucos.toml` |

## Records

Runs too long for CI, each made by its make target or command, failures included.

| Record | Command | Source | Result |
|---|---|---|---|
| offset shares and second draw | `python3 tools/offset_shares.py`, `signoff sim ... offset --samples 30 --seed 11` | schematic | `doc/offset-shares.md`: stage-1 npn arrays set most of the sigma (0.67 mV at tt); worst of 30 1.13 to 1.70 mV on both draws, before the stage-2 loads went to 325 ohm (the CI run above, on the extracted core and so on other dice, gives 1.84 to 2.79 mV) |
| loop-corner spread | scratch sweep of 270 points | schematic | `doc/corner-spread.md`: 33 to 55 kHz, droop 0.52 dB at worst, before the stage-2 loads went to 325 ohm |
| recovery over mismatch | `make recovery-mismatch CORNER=...` | schematic | `doc/recovery-mismatch.md`: every one of 30 samples within 3 mV at each corner, worst 1.72 mV |
| crossings | `make crossings` | schematic | `doc/crossings.md`: every row holds; the lob loop sits at its clamp at ff, bcs, 3.0 V, -40 C |
| headroom | `make headroom` | schematic | `doc/headroom.md` |
| common-mode settling | see the document | schematic | `doc/cm-settling.md` |
| datasheet curves | `make datasheet-plots` | extracted | `doc/datasheet-curves.md`: passband, recovery, loop gains, gain against LO power and over the channels, offset over 30 samples at each corner (worst 2.79 mV at fast_hot) |
| noise estimate | `make noise-estimate` | extracted | `doc/noise.md`: baseband output noise referred to the input, 19.9 to 20.3 dB DSB, beside the RF estimate of 7.3 to 9.3 dB |
| gain-step sequences | `make model-steps` | model, with the transistors' recovery bench | `doc/model-steps.md`: 16 steps of 25 to 200 mV in both directions, worst 0.064 mV on the model; the model reads the first step 3.7 to 25 times lower than the transistors |
| two-tone test | `make model-two-tone` | model | `doc/model-two-tone.md`: IIP3 -0.49, -3.07 and 1.26 dBm at tt, slow_cold and fast_hot |
| offset held after acquire | `make model-held` | model, with five transistor points | `doc/held-offset.md`: 10.9 to 17.2 mV worst over phase for a -40 dBm tone at 8 MHz, 9.2 to 12.0 mV on the transistors at the function bench's phase |

## Layout of the repository

| Folder | Contents |
|---|---|
| `cells/` | one subcircuit a block: `bias_mirror`, `lo_buffer`, `gilbert`, `offset_loop`, `cmfb_amp`, the drawn block `eucos_core` and the top level `eucos` |
| `layout/` | `core.py`, the layout script of `eucos_core`, and `png.py` for its picture |
| `benches/` | ngspice testbenches, one per bench of the limits, and the headroom bench |
| `eucos_meas/` | measurement code that the benches run as their post step |
| `model/` | the Verilog-A model |
| `eucos_model/` | the model bench (block runs, fit, comparison) and the records on the model |
| `sizing/` | gm/ID tables of sg13_hv MOS and the fT curve of npn13G2, and the sizes they give |
| `signoff/` | the two configurations, the locked limits and the open items |
| `records/` | the configuration of the crossings and the transistor points of the held-offset record |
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
- The conversion and function benches run ngspice's KLU solver, which keeps them within CI's time
  with the extracted core's 1,600 coupling capacitors. KLU needs a 1 Tohm shunt on every node for
  the conversion bench's operating point at fast_hot, and 1 nS of gmin for the function bench's,
  which starts with every block off (`doc/failures/extracted-transient-time.md`). The noise bench
  keeps the default solver, because KLU breaks `.noise`.
- The stability bench breaks each loop with a series source, 0 V at DC, so its operating point
  is that of the closed circuit (`doc/failures/stability-break-operating-point.md`). It reads
  the DM and CM loops and every local loop (bias reference, `lob`, `vib`, stage-1 common mode)
  in both modes. The smallest local margin is the `vib` loop's.
- The function bench also prints offset_mv, the mean output from 1.0 to 1.5 us with the LO and
  RF running. It is 9.2 to 12.0 mV over the corners (extracted) and is no row of the limits. It
  is the part of the 8 MHz test tone that the loop captured when acquire ended, since 8 MHz lies
  inside the acquire bandwidth, and it decays with the normal-mode time constant of about 3.8 us.
  The record on the model gives it against tone offset, level and phase (`doc/held-offset.md`).
- The conversion gain has not saturated at the 0 dBm LO of the specification. It grows by about
  1 dB for each dB of LO power (10.8 dB at -6 dBm at tt, `doc/datasheet-curves.md`).
- At the crossing ff, bcs, 3.0 V, -40 C, `lob` sits at its clamp 0.1 V under VCC, so the `lob`
  loop has no gain and the quad emitters are not held at their replica level. Every row holds
  there (conversion gain 19.6 dB), and the case is listed in `signoff/pending`.

## Planted faults

| Fault | Patch | Configuration | Must fail | Seen in the CI run of 2026-12-22 |
|---|---|---|---|---|
| the core's `acq` pin wired to gnd at the top level | `tests/faults/acq_stage1.patch` | `signoff/eucos.toml` | recovery_step | caught: 76.4 to 80.1 mV over the three corners |
| the load unit's length slipped by ten (4.17 um) in the layout script, all eight units | `tests/faults/load_length.patch`, rebuilt by `make layout` | `signoff/eucos.toml` | conversion_gain (fault load_length_gain) | caught: -0.27 to 1.29 dB |
| the same slip | the same | `signoff/eucos.toml` | model_own_gain (fault load_length_model) | caught: -1.47 to 0.20 dB |
| quad device Q5's base drawn on lo_p instead of lo_n | `tests/faults/quad_base_swap.patch`, rebuilt by `make layout` | `signoff/eucos_core.toml` | lvs | caught by lvs |

The acquire fault patches the top level, because the models configuration simulates the netlist
extracted from the GDS, which a patch to the core's schematic would not reach. The load-length
slip draws a legal layout because the load row keeps its height and the units hang from the
vcc bus (`doc/failures/load-length-fault.md`). With it the offset loop no longer acts, and the
model is then fitted without one.

Design failures met while building, with cause and fix, are in `doc/failures/`. The design review
table is `doc/design_review.rst`.
