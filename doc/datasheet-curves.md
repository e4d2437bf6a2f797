<!-- Written by tools/datasheet_plots.py (make datasheet-plots); edit the script, not this file. -->
# Datasheet curves

These curves come from the transistors. Every run is a `signoff sim` of the models configuration,
which simulates the core extracted from its layout (capacitance only) and the schematics of the
other blocks. The conversion sweeps set the bench's own parameters (`lo_dbm`, `lo_freq`,
`rf_offset`), whose defaults are the sign-off conditions. The plots are in `doc/plots/`.

| Plot | What it shows | Run | Corner | Source | Reading |
|---|---|---|---|---|---|
| `datasheet_baseband.png` | Baseband response in both modes | baseband | tt | extracted core | normal-mode corner 42.8 kHz, droop 0.32 dB, acquire corner 6.87 MHz, upper edge 22.7 MHz |
| `datasheet_recovery.png` | Recovery after enable and after a load step | baseband | tt | extracted core | largest output in the window 0.073 mV after enable, 0.034 mV after the step |
| `datasheet_loop_gain.png` | Loop gains of the offset and common-mode loops | baseband | tt | extracted core | margins DM 90.1 / 82.8 deg, CM 75.6 / 110.3 deg (normal / acquire); the CM reading rises above 0 dB again from 141 MHz |
| `datasheet_gain_lo_power.png` | Conversion gain against LO power | lo_power | tt | extracted core | 10.79 dB at -6 dBm, 14.53 dB at -3 dBm, 18.38 dB at +0 dBm, 21.05 dB at +3 dBm |
| `datasheet_gain_channels.png` | Conversion gain over the channels, both sidebands | channels | tt | extracted core | 18.28 to 18.51 dB over 6 points |
| `datasheet_offset_spread.png` | Residual offset over 30 mismatch samples | offset_tt, offset_slow_cold, offset_fast_hot | tt, slow_cold, fast_hot | extracted core | tt: worst 2.35 mV, sigma 0.89 mV (30 samples)<br>slow_cold: worst 1.84 mV, sigma 0.72 mV (30 samples)<br>fast_hot: worst 2.79 mV, sigma 1.04 mV (30 samples) |

Each run is one command, started from the project's root:

| Run | Command |
|---|---|
| baseband | `signoff sim signoff/eucos.toml passband recovery stability --corner tt -j 3 --out build/datasheet/baseband` |
| lo_power | `signoff sim signoff/eucos.toml conversion --corner tt --at lo_dbm=-6,-3,0,3 -j 3 --out build/datasheet/lo_power` |
| channels | `signoff sim signoff/eucos.toml conversion --corner tt --at lo_freq=2.412g,2.442g,2.472g --at rf_offset=-8meg,8meg -j 3 --out build/datasheet/channels` |
| offset_tt | `signoff sim signoff/eucos.toml offset --corner tt --samples 30 -j 3 --out build/datasheet/offset_tt` |
| offset_slow_cold | `signoff sim signoff/eucos.toml offset --corner slow_cold --samples 30 -j 3 --out build/datasheet/offset_slow_cold` |
| offset_fast_hot | `signoff sim signoff/eucos.toml offset --corner fast_hot --samples 30 -j 3 --out build/datasheet/offset_fast_hot` |

Made by `make datasheet-plots` on 2026-12-22. The residual offset of each sample is
the settled output of each static LO state, and the limit of the specification is 4 mV. These
samples are drawn on the extracted core, as are those of the residual_offset row in CI. The same
seed gives another die than on the schematic, because ngspice draws the mismatch in netlist order
and the extracted netlist lists its devices in another order.

The conversion gain has not saturated at the LO power of the specification (0 dBm). It grows by
roughly a dB for each dB of LO power over the sweep, so a weaker LO source eats into the gain
margin directly.

The common-mode loop's reading climbs back above 0 dB above 100 MHz (the frequency is in its
reading) and stays near +12 dB with its phase near 0 degrees up to 10 GHz. The bench breaks the
loop with a series voltage source alone, between the output of `cmfb_amp` (cm_out) and the
core's common-mode input (cm_in). Such a break reads the ratio of the two node impedances once
the capacitance at cm_in is no longer small against the amplifier's output impedance, so we take
this part of the curve for the break and not for loop gain. It has not been checked with a
current injection at the same point.
