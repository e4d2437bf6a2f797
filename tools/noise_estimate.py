"""Writes doc/noise.md from the runs of `make noise-estimate`."""

import argparse
import datetime
import os
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
from eucos_meas import MeasureError, limits, read_table  # noqa: E402
from eucos_meas.benches import conversion, noise  # noqa: E402
from eucos_meas.noise_estimate import band_power, dsb_noise_figure_db, referred_density  # noqa: E402
from eucos_meas.table import column  # noqa: E402

CONFIG = "signoff/eucos.toml"
CORNERS = ("tt", "slow_cold", "fast_hot")
BAND = (1e6, 10e6)
NOISE_RUNS = ROOT / "build" / "noise" / "noise" / "spec" / "noise"
CONVERSION_RUNS = ROOT / "build" / "noise" / "conversion" / "spec" / "conversion"
JOBS = os.environ.get("JOBS", "3")
COMMANDS = [
    ["signoff", "sim", CONFIG, "noise", "--corner", ",".join(CORNERS), "--at", "baseband=1", "-j", JOBS, "--out", "build/noise/noise"],
    ["signoff", "sim", CONFIG, "conversion", "--corner", ",".join(CORNERS), "-j", JOBS, "--out", "build/noise/conversion"],
]


def corner_temperatures():
    return {name: float(corner["temp"]) for name, corner in limits.corners().items()}


def noise_folder(corner):
    found = sorted(NOISE_RUNS.glob(f"{corner}_baseband*"))
    if not found:
        raise MeasureError(f"no noise run for {corner} under {NOISE_RUNS.relative_to(ROOT)}")
    return found[0]


def estimate(corner, temp_c):
    folder = noise_folder(corner)
    gain_db = conversion(CONVERSION_RUNS / corner)["gain_db"]
    result = {"gain_db": gain_db, "rf_nf_db": noise(folder, temp_c)["nf_dsb_db"]}
    bandwidth = BAND[1] - BAND[0]
    for state in ("a", "b"):
        table = read_table(folder / f"noise_baseband_{state}.dat")
        output = band_power(column(table, "frequency"), column(table, "onoise_spectrum"), *BAND)
        result[state] = {
            "output_uv": 1e6 * output ** 0.5,
            "referred_nv": 1e9 * referred_density(output, gain_db, bandwidth),
            "nf_db": dsb_noise_figure_db(output, gain_db, bandwidth),
        }
    result["worst"] = max(("a", "b"), key=lambda state: result[state]["nf_db"])
    return result


def write(results, failures):
    lines = [
        "<!-- Written by tools/noise_estimate.py (make noise-estimate); edit the script, not this file. -->",
        "# Noise estimate",
        "",
        "Both figures below are estimates, not simulations of the mixer's noise. ngspice has no periodic",
        "noise analysis and its devices are silent in transient, so the noise of the switching quad cannot",
        "be simulated. We take two static views of the circuit instead, with the LO source held at a peak",
        "of its swing (an EMF of +0.63 V from `lob` to `lo` in state A, -0.63 V in state B).",
        "",
        "The RF estimate is the figure of the noise bench (noise.nf_dsb_db). It runs .noise at 2.44 GHz",
        "with the LO static in state A and refers the output noise to the 50 ohm source. It counts the",
        "noise of the match, the input pair and the quad devices that are on, at 2.44 GHz.",
        "",
        "The baseband estimate runs .noise at the outputs from 1 to 10 MHz in each static state, integrates",
        "the differential output noise over that band, and refers it to the matched input by the conversion",
        "gain that the conversion bench measures at the same corner. The source noise is counted in both",
        "sidebands at 290 K, so the figure is a double-sideband one. The 50 ohm source adds almost nothing",
        "at baseband, because the DC block of the match stops it. This view counts the loads, the shunt",
        "pair, the offset loop and the common-mode loop at their real baseband gain, but it also counts the",
        "input pair's own baseband noise at the full low-frequency gain of the cell. With the LO running,",
        "the quad moves that noise up to the LO frequency and converts the input pair's RF-band noise",
        "instead, which this view leaves out.",
        "",
        "Neither estimate has the noise of the LO path (the LO source and the buffer), the switching noise",
        "of the quad during its transitions, or the folding of noise at LO harmonics into the baseband.",
        "",
        "## Results",
        "",
        "The extracted core is simulated with the schematics of the other blocks (the models configuration,",
        "which gives the core its layout). Gain is the conversion bench's figure (RF at LO + 8 MHz, -40 dBm).",
        "The output noise is integrated from 1 to 10 MHz, and the input-referred density is that noise over",
        "9 MHz, divided by the gain.",
        "",
        "| Corner | Gain (dB) | Output noise A / B (uV rms) | Input-referred A / B (nV/rtHz) | Baseband DSB NF A / B (dB) | RF DSB NF, state A (dB) |",
        "|---|---|---|---|---|---|",
    ]
    for corner, result in results.items():
        a, b = result["a"], result["b"]
        lines.append(
            f"| {corner} | {result['gain_db']:.2f} | {a['output_uv']:.0f} / {b['output_uv']:.0f} "
            f"| {a['referred_nv']:.2f} / {b['referred_nv']:.2f} | {a['nf_db']:.1f} / {b['nf_db']:.1f} "
            f"| {result['rf_nf_db']:.2f} |"
        )
    for corner, reason in failures.items():
        lines.append(f"| {corner} | no value: {reason} | | | | |")
    if results:
        worst_corner = max(results, key=lambda name: results[name][results[name]["worst"]]["nf_db"])
        worst = results[worst_corner]
        lines += [
            "",
            f"The worst baseband estimate is {worst[worst['worst']]['nf_db']:.1f} dB, at {worst_corner} in state "
            f"{worst['worst'].upper()}, and the worst RF estimate {max(r['rf_nf_db'] for r in results.values()):.1f} dB.",
            "The specification's stretch row (a DSB noise figure of at most 14 dB, from .noise with the LO",
            "static) is judged on the RF estimate. The baseband estimate misses that figure, and the share of",
            "the input pair's baseband noise in it has not been separated.",
        ]
    lines += [
        "",
        "## How it was made",
        "",
        f"`make noise-estimate` on {datetime.date.today().isoformat()} runs these commands and then this script:",
        "",
        "```",
        *(" ".join(command) for command in COMMANDS),
        "```",
        "",
        "The parameter `baseband` turns on the two baseband analyses of the noise bench, so the runs of",
        "sign-off, which leave it at 0, are unchanged.",
    ]
    (ROOT / "doc" / "noise.md").write_text("\n".join(lines) + "\n")


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--no-run", action="store_true", help="write the document from the runs already in build/noise")
    if not parser.parse_args().no_run:
        for command in COMMANDS:
            print(" ".join(command), flush=True)
            # a corner that gives no value is written into the document below
            subprocess.run(command, cwd=ROOT)

    temperatures = corner_temperatures()
    results, failures = {}, {}
    for corner in CORNERS:
        try:
            results[corner] = estimate(corner, temperatures[corner])
        except MeasureError as error:
            failures[corner] = str(error)
    write(results, failures)
    for corner, reason in failures.items():
        print(f"noise estimate at {corner}: {reason}", file=sys.stderr)
    print(f"wrote doc/noise.md ({len(results)} of {len(CORNERS)} corners)")
    return 1 if failures else 0


if __name__ == "__main__":
    sys.exit(main())
