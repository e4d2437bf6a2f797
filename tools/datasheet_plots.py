"""Runs the transistor-level sweeps of the datasheet through signoff sim and draws them into doc/plots/."""

import argparse
import datetime
import os
import subprocess
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt
import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
from eucos_meas import MeasureError, read_table  # noqa: E402
from eucos_meas.benches import conversion, offset, passband, recovery as recovery_figures, stability  # noqa: E402
from eucos_meas.waveform import rising_edge  # noqa: E402

plt.rcParams["axes.titlesize"] = 11

CONFIG = "signoff/eucos.toml"
BUILD = ROOT / "build" / "datasheet"
OUT = ROOT / "doc" / "plots"
CORNERS = ("tt", "slow_cold", "fast_hot")
JOBS = os.environ.get("JOBS", "3")
SOURCE = "extracted core"

# one signoff sim a sweep, each into its own folder under build/datasheet
RUNS = {
    "baseband": ["passband", "recovery", "stability", "--corner", "tt"],
    "lo_power": ["conversion", "--corner", "tt", "--at", "lo_dbm=-6,-3,0,3"],
    "channels": ["conversion", "--corner", "tt", "--at", "lo_freq=2.412g,2.442g,2.472g", "--at", "rf_offset=-8meg,8meg"],
}
for corner in CORNERS:
    RUNS[f"offset_{corner}"] = ["offset", "--corner", corner, "--samples", "30"]


def command(name):
    return ["signoff", "sim", CONFIG, *RUNS[name], "-j", JOBS, "--out", f"build/datasheet/{name}"]


def simulate(names):
    failed = []
    for name in names:
        print(" ".join(command(name)), flush=True)
        if subprocess.run(command(name), cwd=ROOT).returncode != 0:
            failed.append(name)
    return failed


def run_folders(name, bench):
    """Every run folder of one bench in a sweep, keyed by the folder's name (corner and parameters)."""
    folder = BUILD / name / "spec" / bench
    if not folder.is_dir():
        raise MeasureError(f"no runs of {bench} under {folder.relative_to(ROOT)}")
    return {path.name: path for path in sorted(folder.iterdir()) if path.is_dir()}


def sweep_values(where):
    """The parameters of a run folder's name, such as tt_lo_freq_2.412g_rf_offset_-8meg."""
    values = {}
    for key in ("lo_dbm", "lo_freq", "rf_offset"):
        marker = f"_{key}_"
        if marker in where:
            text = where.split(marker, 1)[1].split("_")[0]
            values[key] = spice_number(text)
    return values


def spice_number(text):
    scales = {"meg": 1e6, "g": 1e9, "k": 1e3, "m": 1e-3, "u": 1e-6}
    for suffix, scale in scales.items():
        if text.lower().endswith(suffix):
            return float(text[: -len(suffix)]) * scale
    return float(text)


def new_figure(rows=1):
    figure, axes = plt.subplots(rows, 1, figsize=(6, 4), dpi=100, sharex=rows > 1)
    return figure, axes


def finish(figure, name, foot):
    figure.text(0.01, 0.01, foot, fontsize=6, color="grey")
    figure.tight_layout(rect=(0, 0.03, 1, 1))
    figure.savefig(OUT / name)
    plt.close(figure)


def foot(corner, command_name):
    return f"{SOURCE}, {corner}; run {command_name} in doc/datasheet-curves.md; drawn by tools/datasheet_plots.py"


def baseband_response():
    folder = run_folders("baseband", "passband")["tt"]
    figure, axes = new_figure()
    for mode in ("normal", "acquire"):
        table = read_table(folder / f"passband_{mode}.dat")
        axes.semilogx(table["frequency"], 20 * np.log10(np.abs(table["vdiff"])), label=f"{mode} mode")
    for edge in (150e3, 12e6):
        axes.axvline(edge, color="grey", linestyle=":", linewidth=1)
    axes.set_xlabel("frequency (Hz)")
    axes.set_ylabel("differential gain (dB)")
    axes.set_title("Baseband response, LO static, driven at the input base")
    axes.grid(True, which="both", alpha=0.3)
    axes.legend()
    finish(figure, "datasheet_baseband.png", foot("tt", "baseband"))
    figures = passband(folder)
    return (
        f"normal-mode corner {figures['normal_corner_khz']:.1f} kHz, droop {figures['droop_db']:.2f} dB, "
        f"acquire corner {figures['acquire_corner_mhz']:.2f} MHz, upper edge {figures['bw_mhz']:.1f} MHz"
    )


def recovery():
    folder = run_folders("baseband", "recovery")["tt"]
    table = read_table(folder / "recovery.dat")
    time, out = table["time"], table["vdiff"] * 1e3
    events = {"enable": rising_edge(time, table["enable"]), "load step": rising_edge(time, table["step"])}
    figure, axes = plt.subplots(1, 2, figsize=(6, 4), dpi=100, sharey=True)
    for panel, (event, start) in zip(axes, events.items()):
        shown = (time >= start - 0.2e-6) & (time <= start + 1.6e-6)
        panel.plot((time[shown] - start) * 1e6, out[shown], linewidth=1)
        panel.axvspan(1.0, 1.5, color="green", alpha=0.15)
        panel.axhline(3, color="grey", linestyle=":", linewidth=1)
        panel.axhline(-3, color="grey", linestyle=":", linewidth=1)
        panel.set_xlabel(f"time after {event} (us)")
        panel.set_title(f"after {event}")
        panel.grid(True, alpha=0.3)
    axes[0].set_ylim(-15, 15)
    axes[0].set_ylabel("outp - outn (mV)")
    finish(figure, "datasheet_recovery.png", foot("tt", "baseband") + "; shaded: 3 mV window")
    figures = recovery_figures(folder)
    return f"largest output in the window {figures['enable_mv']:.3f} mV after enable, {figures['step_mv']:.3f} mV after the step"


def loop_gain():
    folder = run_folders("baseband", "stability")["tt"]
    figure, (magnitude, phase) = new_figure(2)
    for loop in ("dm", "cm"):
        for mode, style in (("normal", "-"), ("acquire", "--")):
            table = read_table(folder / f"stability_{loop}_{mode}.dat")
            gain = table["loopgain"]
            label = f"{loop.upper()} loop, {mode}"
            magnitude.semilogx(table["frequency"], 20 * np.log10(np.abs(gain)), style, label=label, linewidth=1)
            phase.semilogx(table["frequency"], np.degrees(np.unwrap(np.angle(gain))), style, linewidth=1)
    magnitude.axhline(0, color="grey", linewidth=1)
    phase.axhline(-180, color="grey", linewidth=1)
    magnitude.set_ylabel("loop gain (dB)")
    phase.set_ylabel("phase (deg)")
    phase.set_xlabel("frequency (Hz)")
    magnitude.set_title("Offset (DM) and common-mode (CM) loop gains")
    magnitude.set_ylim(-60, 100)
    for panel in (magnitude, phase):
        panel.grid(True, which="both", alpha=0.3)
    magnitude.legend(fontsize=7, ncol=2)
    finish(figure, "datasheet_loop_gain.png", foot("tt", "baseband"))
    figures = stability(folder)
    return (
        f"margins DM {figures['dm_normal_deg']:.1f} / {figures['dm_acquire_deg']:.1f} deg, "
        f"CM {figures['cm_normal_deg']:.1f} / {figures['cm_acquire_deg']:.1f} deg (normal / acquire); "
        f"the CM reading rises above 0 dB again from {high_crossing(folder / 'stability_cm_normal.dat') / 1e6:.0f} MHz"
    )


def high_crossing(path):
    """Lowest frequency above the first crossover where |loop gain| climbs back through 1."""
    table = read_table(path)
    above = np.abs(table["loopgain"]) >= 1
    below_from = np.argmax(~above)
    again = np.nonzero(above[below_from:])[0]
    if not above[0] or again.size == 0:
        raise MeasureError(f"{path.name}: no second crossing")
    return float(table["frequency"][below_from + again[0]])


def gains(name):
    found = []
    for where, folder in run_folders(name, "conversion").items():
        found.append((sweep_values(where), conversion(folder)["gain_db"]))
    if not found:
        raise MeasureError(f"no conversion runs in {name}")
    return found


def gain_lo_power():
    points = sorted((values["lo_dbm"], gain) for values, gain in gains("lo_power"))
    figure, axes = new_figure()
    axes.plot([p for p, _ in points], [g for _, g in points], "o-")
    axes.axhline(10, color="grey", linestyle=":", linewidth=1)
    axes.set_xlabel("LO power available from 50 ohm (dBm)")
    axes.set_ylabel("conversion gain (dB)")
    axes.set_title("Conversion gain against LO power, RF at LO + 8 MHz, -40 dBm")
    axes.set_ylim(8, 24)
    axes.grid(True, alpha=0.3)
    finish(figure, "datasheet_gain_lo_power.png", foot("tt", "lo_power"))
    return ", ".join(f"{gain:.2f} dB at {power:+.0f} dBm" for power, gain in points)


def gain_channels():
    points = sorted(
        (values["lo_freq"] + values["rf_offset"], values["rf_offset"], gain) for values, gain in gains("channels")
    )
    figure, axes = new_figure()
    for sideband, marker in ((8e6, "o"), (-8e6, "s")):
        chosen = [(rf, gain) for rf, offset_hz, gain in points if np.isclose(offset_hz, sideband)]
        label = "upper sideband, RF at LO + 8 MHz" if sideband > 0 else "lower sideband, RF at LO - 8 MHz"
        axes.plot([rf / 1e9 for rf, _ in chosen], [g for _, g in chosen], marker, label=label)
    axes.set_xlabel("RF frequency (GHz), LO at 2.412, 2.442 and 2.472 GHz")
    axes.set_ylabel("conversion gain (dB)")
    axes.set_title("Conversion gain over the channels, LO 0 dBm, RF -40 dBm")
    axes.set_ylim(17, 20)
    axes.grid(True, alpha=0.3)
    axes.legend()
    finish(figure, "datasheet_gain_channels.png", foot("tt", "channels"))
    values = [gain for _, _, gain in points]
    return f"{min(values):.2f} to {max(values):.2f} dB over {len(values)} points"


def offset_spread():
    spread = {}
    for corner in CORNERS:
        samples = [offset(folder) for folder in run_folders(f"offset_{corner}", "offset").values()]
        spread[corner] = np.array([(sample["offset_a_mv"], sample["offset_b_mv"]) for sample in samples])
    figure, axes = new_figure()
    for index, (corner, values) in enumerate(spread.items()):
        jitter = np.linspace(-0.15, 0.15, len(values))
        axes.plot(index + jitter, values[:, 0], "o", markersize=3, color=f"C{index}", label="LO state A" if index == 0 else None)
        axes.plot(index + jitter, values[:, 1], "x", markersize=4, color=f"C{index}", label="LO state B" if index == 0 else None)
    for limit in (4, -4):
        axes.axhline(limit, color="grey", linestyle=":", linewidth=1)
    axes.set_xticks(range(len(spread)), [f"{corner} ({len(values)} samples)" for corner, values in spread.items()])
    axes.set_ylabel("residual offset (mV)")
    axes.set_title("Residual offset over mismatch samples, normal mode, no trim")
    axes.set_ylim(-4.5, 4.5)
    axes.grid(True, axis="y", alpha=0.3)
    axes.legend(fontsize=7)
    finish(figure, "datasheet_offset_spread.png", foot(", ".join(CORNERS), "offset_CORNER"))
    return "<br>".join(
        f"{corner}: worst {np.max(np.abs(values)):.2f} mV, sigma {np.std(values[:, 0], ddof=1):.2f} mV ({len(values)} samples)"
        for corner, values in spread.items()
    )


PLOTS = [
    (baseband_response, "datasheet_baseband.png", "Baseband response in both modes", ["baseband"], "tt"),
    (recovery, "datasheet_recovery.png", "Recovery after enable and after a load step", ["baseband"], "tt"),
    (loop_gain, "datasheet_loop_gain.png", "Loop gains of the offset and common-mode loops", ["baseband"], "tt"),
    (gain_lo_power, "datasheet_gain_lo_power.png", "Conversion gain against LO power", ["lo_power"], "tt"),
    (gain_channels, "datasheet_gain_channels.png", "Conversion gain over the channels, both sidebands", ["channels"], "tt"),
    (offset_spread, "datasheet_offset_spread.png", "Residual offset over 30 mismatch samples",
     [f"offset_{corner}" for corner in CORNERS], ", ".join(CORNERS)),
]


def write_record(readings):
    lines = [
        "<!-- Written by tools/datasheet_plots.py (make datasheet-plots); edit the script, not this file. -->",
        "# Datasheet curves",
        "",
        "These curves come from the transistors. Every run is a `signoff sim` of the models configuration,",
        "which simulates the core extracted from its layout (capacitance only) and the schematics of the",
        "other blocks. The conversion sweeps set the bench's own parameters (`lo_dbm`, `lo_freq`,",
        "`rf_offset`), whose defaults are the sign-off conditions. The plots are in `doc/plots/`.",
        "",
        "| Plot | What it shows | Run | Corner | Source | Reading |",
        "|---|---|---|---|---|---|",
    ]
    for draw, png, title, names, corners in PLOTS:
        runs = ", ".join(names)
        lines.append(f"| `{png}` | {title} | {runs} | {corners} | {SOURCE} | {readings.get(png, 'not drawn')} |")
    lines += ["", "Each run is one command, started from the project's root:", "", "| Run | Command |", "|---|---|"]
    lines += [f"| {name} | `{' '.join(command(name))}` |" for name in RUNS]
    lines += [
        "",
        f"Made by `make datasheet-plots` on {datetime.date.today().isoformat()}. The residual offset of each sample is",
        "the settled output of each static LO state, and the limit of the specification is 4 mV. These",
        "samples are drawn on the extracted core, as are those of the residual_offset row in CI. The same",
        "seed gives another die than on the schematic, because ngspice draws the mismatch in netlist order",
        "and the extracted netlist lists its devices in another order.",
        "",
        "The conversion gain has not saturated at the LO power of the specification (0 dBm). It grows by",
        "roughly a dB for each dB of LO power over the sweep, so a weaker LO source eats into the gain",
        "margin directly.",
        "",
        "The common-mode loop's reading climbs back above 0 dB above 100 MHz (the frequency is in its",
        "reading) and stays near +12 dB with its phase near 0 degrees up to 10 GHz. The bench breaks the",
        "loop with a series voltage source alone, between the output of `cmfb_amp` (cm_out) and the",
        "core's common-mode input (cm_in). Such a break reads the ratio of the two node impedances once",
        "the capacitance at cm_in is no longer small against the amplifier's output impedance, so we take",
        "this part of the curve for the break and not for loop gain. It has not been checked with a",
        "current injection at the same point.",
    ]
    (ROOT / "doc" / "datasheet-curves.md").write_text("\n".join(lines) + "\n")


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--no-run", action="store_true", help="draw from the runs already in build/datasheet")
    arguments = parser.parse_args()

    failed = [] if arguments.no_run else simulate(RUNS)
    OUT.mkdir(parents=True, exist_ok=True)
    readings, problems = {}, []
    for draw, png, *_ in PLOTS:
        try:
            readings[png] = draw()
        except MeasureError as error:
            readings[png] = "not drawn: " + str(error).replace(f"{ROOT}/", "")
            problems.append(f"{png}: {error}")
    write_record(readings)
    for name in failed:
        print(f"signoff sim for {name} exited non-zero", file=sys.stderr)
    for problem in problems:
        print(problem, file=sys.stderr)
    return 1 if failed or problems else 0


if __name__ == "__main__":
    sys.exit(main())
