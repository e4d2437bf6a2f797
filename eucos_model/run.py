"""ngspice and OpenVAF in the run folder."""

import re
import subprocess
from pathlib import Path

from eucos_meas.table import MeasureError

ROOT = Path(__file__).resolve().parent.parent
SOURCE = ROOT / "model" / "eucos.va"

_FAILED = re.compile(r"^\s*((Error|ERROR|Fatal|FATAL)\b(?!\s*=)|error:)|simulation\(s\) aborted|interrupted due to error|"
                     r"Timestep too small|no such command|Unable to open input file|^Undefined parameter", re.M)
_PRINTED = re.compile(r"^\s*([A-Za-z_]\w*)\s*=\s*([-+0-9.eE]+)\s*$", re.M)


def compile_model(folder):
    """Build the model from its source into the run folder, so a stale build is never simulated."""
    osdi = Path(folder) / "eucos.osdi"
    done = subprocess.run(["openvaf", str(SOURCE), "-o", str(osdi)], capture_output=True, text=True)
    if done.returncode != 0 or not osdi.is_file():
        raise MeasureError(f"openvaf failed on {SOURCE}: {done.stderr.strip()[:300]}")
    return osdi


def simulate(folder, name, deck):
    """Run one deck in the folder; its log is NAME.log. Returns {name: value} of the lines that it printed."""
    folder = Path(folder)
    (folder / f"{name}.sp").write_text(deck)
    with open(folder / f"{name}.log", "w") as log:
        done = subprocess.run(["ngspice", "-b", f"{name}.sp"], cwd=folder, stdout=log, stderr=subprocess.STDOUT)
    text = (folder / f"{name}.log").read_text(errors="replace")
    failed = _FAILED.search(text)
    if done.returncode != 0 or failed:
        reason = failed.group(0).strip() if failed else f"exit code {done.returncode}"
        raise MeasureError(f"ngspice failed on {name}.sp: {reason}; see {folder / name}.log")
    return {match[1].lower(): float(match[2]) for match in _PRINTED.finditer(text)}
