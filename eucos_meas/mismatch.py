"""Per-sample table and worst case of a recovery run over mismatch samples, from signoff's run folders."""

import re
import sys
from pathlib import Path

COLUMNS = ("step_ua", "enable_mv", "step_mv", "settled_mv", "enable_settled_mv", "step_settled_mv")
WORST = ("enable_mv", "step_mv", "enable_settled_mv", "step_settled_mv")
FIGURE = re.compile(r"^\s*(\w+)\s*=\s*([-+0-9.eE]+)\s*$")


def read_figures(path):
    figures = {}
    if path.is_file():
        for line in path.read_text(errors="replace").splitlines():
            match = FIGURE.match(line)
            if match:
                figures[match.group(1)] = float(match.group(2))
    return figures


def first_error(run_log):
    if not run_log.is_file():
        return "no run log"
    for line in run_log.read_text(errors="replace").splitlines():
        if "error" in line.lower() or "nan" in line.lower():
            return line.strip()
    return "no figures printed"


def samples(folder):
    found = []
    for path in Path(folder).iterdir():
        match = re.search(r"_sample_(\d+)$", path.name)
        if path.is_dir() and match:
            found.append((int(match.group(1)), path))
    return sorted(found)


def report(folder):
    runs = samples(folder)
    if not runs:
        print(f"no sample folders in {folder}")
        return 1

    print("sample " + " ".join(f"{name:>17}" for name in COLUMNS))
    worst = {name: (None, 0.0) for name in WORST}
    failed = []
    for number, path in runs:
        figures = read_figures(path / "run.log")
        figures.update(read_figures(path / "post.log"))
        if any(name not in figures for name in COLUMNS):
            failed.append(number)
            print(f"{number:6d} failed: {first_error(path / 'run.log')}")
            continue
        print(f"{number:6d} " + " ".join(f"{figures[name]:17.4f}" for name in COLUMNS))
        for name in WORST:
            if worst[name][0] is None or abs(figures[name]) > worst[name][1]:
                worst[name] = (number, abs(figures[name]))

    print(f"{len(runs) - len(failed)} of {len(runs)} samples ran" + (f", failed: {failed}" if failed else ""))
    for name in WORST:
        number, value = worst[name]
        if number is not None:
            print(f"worst {name} = {value:.4f} (sample {number})")
    return 1 if failed else 0


if __name__ == "__main__":
    if len(sys.argv) != 2:
        print("usage: python3 -m eucos_meas.mismatch RUN_FOLDER", file=sys.stderr)
        sys.exit(2)
    sys.exit(report(sys.argv[1]))
