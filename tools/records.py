"""Recorded runs at the crossings of the specification's ranges: the headroom table and each block's
shortest benches, written to doc/headroom.md and doc/crossings.md."""

import datetime
from concurrent.futures import ThreadPoolExecutor
import subprocess
import sys
import tomllib
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
from eucos_meas.benches import run  # noqa: E402
from eucos_meas.headroom import VBC_MAX_V, VCE_MAX_V, margins  # noqa: E402
from eucos_meas.table import MeasureError  # noqa: E402

CONFIG = "records/crossings.toml"
MAIN_CORNERS = ("tt", "slow_cold", "fast_hot")
CROSSING_BENCHES = ("recovery", "conversion", "passband", "stability")


def corners():
    config = tomllib.loads((ROOT / CONFIG).read_text())
    return {corner["name"]: corner for corner in config["corner"]}


def describe(corner):
    devices = corner["process"]
    passives = {corner.get(key, "typ") for key in ("res", "cap", "hbt")}
    return f"{devices}, {'/'.join(sorted(passives))}, {corner['vdd']} V, {corner['temp']} C"


def simulate(bench, corner):
    """One bench at one corner through signoff; the figures come from our own measurement code."""
    command = ["signoff", "sim", CONFIG, bench, "--corner", corner]
    result = subprocess.run(command, cwd=ROOT, capture_output=True, text=True)
    print(f"{bench} at {corner}: exit {result.returncode}", flush=True)
    folder = ROOT / "build" / "signoff" / f"crossings.sim.{bench}" / "spec" / bench / corner
    if result.returncode != 0:
        # our own measurement on the run folder says why, where the simulation itself ran
        try:
            run(bench, folder)
        except MeasureError as error:
            return None, f"`{' '.join(command)}` exited {result.returncode}: {error}"
        return None, f"`{' '.join(command)}` exited {result.returncode}"
    return folder, None


def headroom(names):
    table, smallest, failures = {}, {}, []
    for name in names:
        folder, error = simulate("headroom", name)
        if error:
            failures.append((name, error))
            continue
        try:
            found = margins(folder)
        except MeasureError as problem:
            failures.append((name, str(problem)))
            continue
        smallest[name] = found[0]
        for group, state, margin, level in found:
            if group not in table.setdefault(name, {}) or margin < table[name][group][0]:
                table[name][group] = (margin, level, state)

    lines = [
        "<!-- Written by tools/records.py (make headroom). -->",
        "# Headroom",
        "",
        "Every npn13G2 group's collector-emitter and base-collector voltage, and every MOS current",
        "source's drain-source voltage above its saturation voltage, settled in normal mode with the LO",
        "static in each state (the static states are the two peaks of the LO swing). The schematic is",
        f"simulated (`make headroom`, which runs `signoff sim {CONFIG} headroom` at each corner), on",
        f"{datetime.date.today().isoformat()}. The margin of an npn13G2 is {VCE_MAX_V} V less its Vce (the specification's",
        f"limit) and {VBC_MAX_V} V less its forward Vbc (the edge of saturation that we allow). A MOS margin is",
        "|Vds| - |Vdsat|. Each cell is the worse of the two LO states, in volts.",
        "",
        "## Smallest margin at each corner",
        "",
        "| Corner | Conditions | Smallest margin | Where | LO state |",
        "|---|---|---|---|---|",
    ]
    described = corners()
    for name in names:
        if name in smallest:
            group, state, margin, _level = smallest[name]
            lines.append(f"| {name} | {describe(described[name])} | {margin:.3f} | {group} | {state.upper()} |")
        else:
            lines.append(f"| {name} | {describe(described[name])} | failed | | |")
    lines += ["", "## Every group", "", "Vce and Vbc rows give the level itself, sat rows the margin.", ""]
    done = [name for name in names if name in table]
    lines.append("| Group | " + " | ".join(done) + " |")
    lines.append("|---|" + "---|" * len(done))
    groups = sorted({group for name in done for group in table[name]}, key=lambda g: (g[:3], g))
    for group in groups:
        cells = []
        for name in done:
            margin, level, _state = table[name].get(group, (None, None, None))
            cells.append("" if margin is None else f"{level:.3f}")
        lines.append(f"| {group} | " + " | ".join(cells) + " |")
    if failures:
        lines += ["", "## Runs that failed", ""]
        lines += [f"- {name}: {error}" for name, error in failures]
    (ROOT / "doc" / "headroom.md").write_text("\n".join(lines) + "\n")
    return not failures


def crossings(names):
    def bench_over_corners(bench):
        found, failed = {}, []
        for name in names:
            folder, error = simulate(bench, name)
            if error is None:
                try:
                    for figure, value in run(bench, folder).items():
                        found.setdefault(f"{bench}.{figure}", {})[name] = value
                    continue
                except MeasureError as problem:
                    error = str(problem)
            failed.append((bench, name, error))
        return found, failed

    # Each bench has its own run folder, so the benches go side by side and the corners of one
    # bench one after the other.
    figures, failures = {}, []
    with ThreadPoolExecutor(max_workers=len(CROSSING_BENCHES)) as pool:
        for found, failed in pool.map(bench_over_corners, CROSSING_BENCHES):
            figures.update(found)
            failures += failed

    described = corners()
    lines = [
        "<!-- Written by tools/records.py (make crossings). -->",
        "# Crossings",
        "",
        "The shortest bench of each block, run once on the nominal die at the crossings of the",
        "specification's ranges, which the three corners of the limits do not reach. The schematic is",
        f"simulated (`make crossings`, which runs `signoff sim {CONFIG} BENCH --corner NAME`), on",
        f"{datetime.date.today().isoformat()}.",
        "",
        "| Corner | Conditions |",
        "|---|---|",
    ]
    lines += [f"| {name} | {describe(described[name])} |" for name in names]
    lines += ["", "| Figure | " + " | ".join(names) + " |", "|---|" + "---|" * len(names)]
    for figure in sorted(figures):
        cells = [shown(figures[figure].get(name, "")) for name in names]
        lines.append(f"| {figure} | " + " | ".join(cells) + " |")
    if failures:
        lines += ["", "## Runs that failed", ""]
        lines += [f"- {bench} at {name}: {error}" for bench, name, error in failures]
    (ROOT / "doc" / "crossings.md").write_text("\n".join(lines) + "\n")
    return not failures


def shown(value):
    """A figure to four digits; a name (the loop that set a smallest margin) as it is."""
    return f"{value:.4g}" if isinstance(value, float) else str(value)


def main(argv):
    if len(argv) != 2 or argv[1] not in ("headroom", "crossings"):
        print("usage: python3 tools/records.py headroom|crossings", file=sys.stderr)
        return 2
    names = list(corners())
    if argv[1] == "headroom":
        return 0 if headroom(names) else 1
    return 0 if crossings([name for name in names if name not in MAIN_CORNERS]) else 1


if __name__ == "__main__":
    sys.exit(main(sys.argv))
