# The load-length fault could not be drawn

The planted fault `tests/faults/load_length.patch` sets `LOAD_LENGTH` in `layout/core.py` to
4.17 um instead of 41.7 um, so all eight load units lose nine tenths of their value. With the
layout script as it stands, `make layout` runs on the patched copy but the drawing is broken.
The script puts the vcc bus of the load row at `y_load + LOAD_LENGTH + 1.3` and the shunt
degeneration resistors at `y_load + LOAD_LENGTH - SHUNT_LENGTH`, so both move down with the
unit length. At 4.17 um the vcc bus crosses the output and stage-1 collector wiring, and the
shunt resistors move onto the shunt pair. We saw this on a scratch copy of the project:

| Check | Result |
|---|---|
| `signoff extract signoff/eucos_core.toml` | vcc shorted to outp, outn, c1p and c1n |
| `signoff run signoff/eucos_core.toml --only drc,lvs` | LVS the same shorts; DRC 14 rules fail (Gat.b1, Gat.f, Sal.c to Sal.e, Cnt.j, CntB.b2 to CntB.j, M1.c1, M3.c1 and 2 more) near the shunt pair |
| `signoff sim signoff/eucos.toml conversion --corner tt` | no value, because the core cannot be extracted |

A fault that only crashes the bench is no catch. Shorter slips fail the same way (14.7 um and
20 um short vcc to the outputs, 30 um joins the shunt sources to vcc). Of the lengths we tried,
only 37.5 um drew without a short, and a load 10 % low cannot pull the gain under 10 dB.

The layout script needs a load row of fixed height. With `LOAD_ROW = 41.7` for that height, the
vcc bus and the shunt resistors are placed from it, and each load unit hangs from the vcc bus at
`y_load + LOAD_ROW - LOAD_LENGTH`, so only its Metal5 strap down to the output bus grows. At
41.7 um this draws a GDS identical to the present one (KLayout's layout compare). With that
change and the same patch, on a scratch copy:

| Check | Result |
|---|---|
| `signoff run signoff/eucos_core.toml --only drc,lvs` | DRC clean; LVS fails on the size only (XRLP1 and XRLN1 are L=41.7 in the schematic and L=4.17 in the layout) |
| `signoff sim signoff/eucos.toml conversion --corner tt`, then `--corner slow_cold,fast_hot` | conversion_gain 0.63, 1.29 and -0.27 dB at tt, slow_cold and fast_hot (at least 10), npn_vce 1.83 to 1.85 V (at most 1.5), extracted core |

The models configuration simulates an extracted core whose sizes differ from its schematic, so
the fault reaches the conversion bench once the drawing stays legal. The layout script now has
this change.

The model bench then stopped on the patched copy ("the transimpedance does not fit a loaded output
with an offset loop"), because with 68 ohm loads the offset loop no longer acts and the output
transimpedance is flat down to 10 Hz (142.7 ohm differential at tt). A row with no value is no
catch either. The fit now falls back to an output with no loop when the loop term comes out
non-positive, and the model's integrator is then set to 1 mHz. On the patched copy at tt the
model bench gave a model gain of -0.49 dB against 0.63 dB on the transistors, and the CI run of
2026-12-22 caught both faults (conversion_gain -0.27 to 1.29 dB, model_own_gain -1.47 to
0.20 dB, extracted and model).
