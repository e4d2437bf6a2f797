#!/usr/bin/env python3
"""Share of each matched group in the residual offset: the offset bench's mismatch run with
the kit's mismatch switched off (mm_ok=0) on every device outside one group."""

import argparse
import csv
import math
import re
import shutil
import subprocess
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
KIT_DEVICES = ("npn13G2", "rppd", "rhigh", "sg13_hv_nmos", "sg13_hv_pmos", "cap_cmim")

# group: (cell, instance-name pattern), all patterns of a group together
GROUPS = {
    "input_pair": [("gilbert", r"XQ[12][A-H]")],
    "quad": [("gilbert", r"XQ[3-6]")],
    "loads": [("gilbert", r"XRL[PN]\d")],
    "shunt": [("gilbert", r"XMS[PN]|XRS[PN]")],
    "base_feed": [("gilbert", r"XRB\d|XCB2[AB]|XCVIB")],
    "stage1_npn": [("offset_loop", r"XQ[PN]\d+")],
    "stage1_tails": [("offset_loop", r"XMT[PN]\d?|XRT[PN]")],
    "stage1_loads": [("offset_loop", r"XML[PN]|XRL[PN]")],
    "emitter_resistor": [("offset_loop", r"XRE")],
    "collector_cm": [("offset_loop", r"XRC[PN]|XCF[PN]")],
    "acquire_branches": [("offset_loop", r"XSWE|XRAG|XMAT[PN]|XRAT[PN]|XSWT[PN]|XDMT[PN]"
                                         r"|XRAL[PN]|XMAL[PN]|XSWL[PN]|XDML[PN]")],
    "stage2": [("offset_loop", r"XM2[PN]|XML2[PN]|XRL2[PN]")],
    "miller": [("offset_loop", r"XRZ[PN]|XCM[PN]|XSWM[PN]|XSPM[PN]")],
    "loop_rest": [("offset_loop", r"XIA\d[NP]|XIE\d[NP]|XMREF|XRREF|XCS[PN]")],
    "other_blocks": [("bias_mirror", r"X\w+"), ("lo_buffer", r"X\w+"), ("cmfb_amp", r"X\w+")],
}


def in_group(cell, name, group):
    return any(cell == group_cell and re.fullmatch(pattern, name)
               for group_cell, pattern in GROUPS[group])


def freeze_others(text, cell, group):
    """Add mm_ok=0 to every kit device of the cell outside the group."""
    lines = []
    for line in text.splitlines():
        words = line.split(";")[0].split()
        if (words and words[0].upper().startswith("X") and any(w in KIT_DEVICES for w in words)
                and not in_group(cell, words[0], group)):
            body, _, comment = line.partition(";")
            line = body.rstrip() + " mm_ok=0" + (" ;" + comment if comment else "")
        lines.append(line)
    return "\n".join(lines) + "\n"


def make_project(group, work):
    """Scratch copy of the project whose cells carry the group's mismatch alone."""
    project = work / group
    if project.exists():
        shutil.rmtree(project)
    project.mkdir(parents=True)
    for name in ("benches", "eucos_meas", "signoff"):
        shutil.copytree(ROOT / name, project / name)
    (project / "cells").mkdir()
    for path in (ROOT / "cells").glob("*.sp"):
        (project / "cells" / path.name).write_text(freeze_others(path.read_text(), path.stem, group))
    return project


def signed_offsets(project):
    """Signed offset of state A for every sample, from the runs' post logs."""
    values = []
    for log in sorted((project / "build/signoff").glob("*/spec/offset/*/post.log")):
        match = re.search(r"offset_a_mv\s*=\s*(\S+)", log.read_text())
        if match:
            values.append(float(match.group(1)))
    return values


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("groups", nargs="*", default=list(GROUPS))
    parser.add_argument("--corner", default="tt")
    parser.add_argument("--samples", type=int, default=30)
    parser.add_argument("--work", type=Path, default=Path("/tmp/offset_shares"))
    parser.add_argument("--out", type=Path, default=None)
    args = parser.parse_args()

    rows = []
    for group in args.groups:
        project = make_project(group, args.work / args.corner)
        subprocess.run(["signoff", "sim", "signoff/eucos.toml", "offset", "--corner", args.corner,
                        "--samples", str(args.samples)], cwd=project,
                       stdout=subprocess.DEVNULL)
        values = signed_offsets(project)
        mean = sum(values) / len(values)
        sigma = math.sqrt(sum((v - mean) ** 2 for v in values) / (len(values) - 1))
        rows.append((group, len(values), mean, sigma, max(abs(v) for v in values)))
        print(f"{group:18s} n={len(values):3d} mean={mean:8.4f} sigma={sigma:7.4f} "
              f"worst={rows[-1][4]:7.4f} mV", flush=True)

    if args.out:
        with args.out.open("w", newline="") as handle:
            writer = csv.writer(handle)
            writer.writerow(["group", "samples", "mean_mv", "sigma_mv", "worst_mv"])
            writer.writerows(rows)


if __name__ == "__main__":
    main()
