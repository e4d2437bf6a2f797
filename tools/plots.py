"""Draws the main curves at the typical corner from the runs of `make plots` into doc/plots/."""

import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt
import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
from eucos_meas import read_table  # noqa: E402
from eucos_meas.waveform import rising_edge  # noqa: E402

RUNS = ROOT / "build" / "signoff"
OUT = ROOT / "doc" / "plots"
FOOT = "extracted core, tt 3.3 V 27 C, signoff sim; drawn by tools/plots.py"


def passband():
    folder = RUNS / "eucos.sim.passband" / "spec" / "passband" / "tt"
    figure, axes = plt.subplots(figsize=(6, 3.6), dpi=100)
    for mode in ("normal", "acquire"):
        table = read_table(folder / f"passband_{mode}.dat")
        axes.semilogx(table["frequency"], 20 * np.log10(np.abs(table["vdiff"])), label=f"{mode} mode")
    axes.axvline(150e3, color="grey", linestyle=":", linewidth=1)
    axes.axvline(12e6, color="grey", linestyle=":", linewidth=1)
    axes.set_xlabel("frequency (Hz)")
    axes.set_ylabel("differential gain (dB)")
    axes.set_title("Baseband response, LO static, driven at the input base")
    axes.grid(True, which="both", alpha=0.3)
    axes.legend()
    figure.text(0.01, 0.01, FOOT, fontsize=6, color="grey")
    figure.tight_layout(rect=(0, 0.03, 1, 1))
    figure.savefig(OUT / "passband_tt.png")


def recovery():
    table = read_table(RUNS / "eucos.sim.recovery" / "spec" / "recovery" / "tt" / "recovery.dat")
    figure, axes = plt.subplots(figsize=(6, 3.6), dpi=100)
    time = table["time"]
    events = [rising_edge(time, table["enable"]), rising_edge(time, table["step"])]
    shown = time >= events[0] - 0.5e-6
    axes.plot(time[shown] * 1e6, table["vdiff"][shown] * 1e3, linewidth=1)
    for start in events:
        axes.axvspan((start + 1.0e-6) * 1e6, (start + 1.5e-6) * 1e6, color="green", alpha=0.15)
    axes.set_ylim(-120, 120)
    axes.set_xlabel("time (us)")
    axes.set_ylabel("outp - outn (mV)")
    axes.set_title(f"Recovery after enable ({events[0] * 1e6:.1f} us) and a 100 mV load step ({events[1] * 1e6:.1f} us)")
    axes.grid(True, alpha=0.3)
    figure.text(0.01, 0.01, FOOT + "; shaded: 3 mV windows", fontsize=6, color="grey")
    figure.tight_layout(rect=(0, 0.03, 1, 1))
    figure.savefig(OUT / "recovery_tt.png")


def main():
    OUT.mkdir(parents=True, exist_ok=True)
    passband()
    recovery()


if __name__ == "__main__":
    main()
