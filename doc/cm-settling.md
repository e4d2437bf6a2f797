# Output common-mode settling

The output common mode is held near `vcmref` (VCC - 1.1 V) by `cmfb_amp`, which compares the output
average with `vcmref` and drives the stage-2 PMOS loads of the offset loop through `cm_ctl`. The stage-2
outputs are the shunt gates, so the loop closes through the shunt pair onto the load nodes. In
normal mode its gain is about 40 dB at low frequency and crosses over near 13.5 MHz with 75 deg
of margin at tt (stability bench).

## The doublet near 10 kHz

The loop gain has a shelf of about 9 dB between 3 kHz and 100 kHz in normal mode, a pole near
10 kHz followed by a zero near 30 kHz (29 deg of phase lag at the bottom of the dip). It comes from the interaction with the stage-1
common-mode loop, which holds the stage-1 collectors through `load_cm` and the load gates.
Below that loop's crossover (30 kHz in normal mode at tt) the collectors stand still in common
mode, so the two Miller capacitors load the shunt gates as if they were grounded. Above
it the collectors follow the shunt gates and the Miller capacitors drop out of the common-mode
path. In acquire mode the stage-1 loop crosses over at 1.5 MHz and the shelf turns into a plain
pole near 15 kHz.

We checked this by opening the stage-1 common-mode loop at its break ports (`load_gate` held
at its operating point for AC) in a copy of the stability bench. The common-mode loop gain is
then flat at 37.8 dB up to 30 kHz, with no shelf.

Removing the doublet would take a stage-1 common-mode loop that crosses over well above 10 kHz
in normal mode, about 30 times the transconductance of the 2 uA stage-1 loads, or a different
common-mode sense. That is not cheap, and the tail it leaves is small, so the design keeps it.

## Settling after enable

![Output common mode after enable](plots/cm_settling_tt.png)

The recovery bench writes the output common mode with its differential output. With the load
step moved to 40 us after enable, the common mode after `en` rises settles as follows (schematic,
tt, nominal die).

| Figure | Value |
|---|---|
| Final common mode | 2.2010 V |
| Within 10 mV of final | 0.25 us after `en` |
| Within 1 mV | 0.32 us |
| Within 0.1 mV | 0.47 us |
| Slow tail | +0.10 mV at 0.5 us, -0.04 mV near 12 us, under 0.01 mV from 30 us |

The slow tail is the doublet. It stays under 0.1 mV, which is far below anything that the
1.0 to 1.5 us windows or the conversion gain can see.

The figures and the plot were made by

```
signoff sim signoff/eucos.toml recovery --corner tt --at t_step=45u --out build/cm-settling
python3 -m eucos_meas.cm_settling build/cm-settling/spec/recovery/tt_t_step_45u/recovery.dat doc/plots/cm_settling_tt.png
```

The second command needs matplotlib for the plot, which `make plots` installs.

The figures in this note were taken before the Miller capacitors went from 20 to 25 pF and the
stage-2 load degeneration from 500 to 325 ohm. The second change leaves the outputs about 60 mV
below `vcmref` and moves the CM margins by a few degrees. The settling was not
rerun since.
