"""Sizes of the EUCOS devices from ngspice sweeps of the kit's sg13_hv MOS and npn13G2.

Writes gm/ID tables of sg13_hv_nmos and sg13_hv_pmos and the fT curve of npn13G2 into
build/sizing/, then prints one line per sized device: cell, instance, parameter, value.
"""

import argparse
import csv
import math
import os
import subprocess
import sys
import tempfile
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
PDK_ROOT = Path(os.environ.get("PDK_ROOT", "/opt/pdk"))
MODELS = PDK_ROOT / "ihp-sg13g2" / "libs.tech" / "ngspice" / "models"
SPICEINIT = PDK_ROOT / "ihp-sg13g2" / "libs.tech" / "ngspice" / ".spiceinit"

LENGTHS = [0.45e-6, 0.5e-6, 0.6e-6, 1e-6, 2e-6, 5e-6]
SWEEP_WIDTH = 10e-6
SWEEP_VDS = 1.0
NPN_VCE = [0.6, 0.8, 1.0, 1.2]
NPN_CURRENTS = np.geomspace(20e-6, 8e-3, 28)


def ngspice(deck, folder):
    (folder / "deck.sp").write_text(deck)
    (folder / ".spiceinit").write_text(SPICEINIT.read_text())
    environment = dict(os.environ, PDK="ihp-sg13g2", PDK_ROOT=str(PDK_ROOT))
    result = subprocess.run(
        ["ngspice", "-b", "deck.sp"], cwd=folder, env=environment, capture_output=True, text=True, timeout=600
    )
    if result.returncode != 0 or "error" in result.stdout.lower().replace("errors: 0", ""):
        sys.stderr.write(result.stdout[-3000:] + result.stderr[-3000:])
        raise RuntimeError("ngspice failed in the sizing sweep")
    return result.stdout


def read_rows(path):
    lines = [line.split() for line in path.read_text().splitlines() if line.strip()]
    if len(lines) < 2:
        raise RuntimeError(f"{path}: no sweep data")
    return lines[0], np.array([[float(value) for value in line] for line in lines[1:]])


# MOS gm/ID tables

def sweep_mos(kind, folder):
    """One operating point per gate voltage, because PSP's gm and cgg cannot be saved in a DC sweep."""
    device = f"sg13_hv_{kind}"
    instance = f"@n.xm.n{device}"
    sign = 1 if kind == "nmos" else -1
    gate_volts = np.round(np.arange(0.30, 3.301, 0.05), 3)
    lines = [
        f"{device} gm/ID sweep",
        f".lib {MODELS}/cornerMOShv.lib mos_tt",
        ".param length=1u",
        f"Vd d 0 {sign * SWEEP_VDS}",
        "Vg g 0 0",
        f"XM d g 0 0 {device} w={SWEEP_WIDTH} l={{length}} ng=1",
        ".control",
        "set num_threads=1",
    ]
    for length in LENGTHS:
        lines += [f"alterparam length={length}", "reset"]
        for volts in gate_volts:
            lines += [
                f"alter Vg dc={sign * volts}",
                "op",
                f"echo ROW {length} {volts} $&{instance}[ids] $&{instance}[gm] $&{instance}[gds] $&{instance}[cgg]",
            ]
    lines += [".endc", ".end"]
    output = ngspice("\n".join(lines) + "\n", folder)

    rows = []
    for line in output.splitlines():
        if not line.startswith("ROW "):
            continue
        length, vgs, ids, gm, gds, cgg = (abs(float(field)) for field in line.split()[1:])
        if ids < 1e-10:
            continue
        rows.append(
            {
                "l_um": length * 1e6,
                "vgs": vgs,
                "gm_id": gm / ids,
                "id_w": ids / (SWEEP_WIDTH * 1e6),
                "ft_ghz": gm / (2 * math.pi * cgg) / 1e9,
                "gds_id": gds / ids,
            }
        )
    if len(rows) < len(LENGTHS) * 20:
        raise RuntimeError(f"{device}: only {len(rows)} sweep points were read")
    return rows


def current_density(rows, length, gm_id):
    """ID/W in A/um at a gm/ID and L, interpolated along that L's curve (strong to weak inversion)."""
    curve = sorted((row for row in rows if abs(row["l_um"] - length * 1e6) < 1e-6), key=lambda row: row["gm_id"])
    if not curve:
        raise ValueError(f"no sweep at L = {length * 1e6:g} um")
    ratios = np.array([row["gm_id"] for row in curve])
    densities = np.array([row["id_w"] for row in curve])
    if not ratios[0] <= gm_id <= ratios[-1]:
        raise ValueError(f"gm/ID {gm_id} outside {ratios[0]:.1f} to {ratios[-1]:.1f} at L = {length * 1e6:g} um")
    return float(np.exp(np.interp(gm_id, ratios, np.log(densities))))


# npn13G2 fT against collector current

def sweep_npn(folder):
    lines = [
        "npn13G2 fT sweep",
        f".lib {MODELS}/cornerHBT.lib hbt_typ",
        ".param vce=0.8 ic=1m",
        "Vc c 0 {vce}",
        "Ib 0 b dc 0 ac 1",
        "Vb bb 0 0.85",
        "Lbias bb b 1",
        "Vsense e 0 0",
        "XQ c b e 0 npn13G2 Nx=1",
        ".control",
        "set num_threads=1",
        "set wr_vecnames",
        "set wr_singlescale",
    ]
    # the base voltage is searched by a short DC sweep per point; the AC drive is a base current
    # and the collector current gain is read at 10 GHz, where |h21| * f gives fT
    for index, vce in enumerate(NPN_VCE):
        lines += [
            f"alterparam vce={vce}",
            "reset",
            "dc Vb 0.70 1.05 0.0025",
            f"wrdata npn_dc_{index}.dat i(Vc)",
        ]
    lines += [".endc", ".end"]
    ngspice("\n".join(lines) + "\n", folder)

    table = []
    for index, vce in enumerate(NPN_VCE):
        _, data = read_rows(folder / f"npn_dc_{index}.dat")
        vbe, ic = data[:, 0], -data[:, 1]
        for target in NPN_CURRENTS:
            table.append({"vce": vce, "ic": float(target), "vbe": float(np.interp(np.log(target), np.log(np.maximum(ic, 1e-15)), vbe))})

    ac_lines = [
        "npn13G2 fT points",
        f".lib {MODELS}/cornerHBT.lib hbt_typ",
        ".param vce=0.8 vbe=0.85",
        "Vc c 0 {vce}",
        "Vb bb 0 {vbe}",
        "Lbias bb b 1",
        "Ib 0 b dc 0 ac 1",
        "XQ c b 0 0 npn13G2 Nx=1",
        ".control",
        "set num_threads=1",
        "set wr_vecnames",
        "set wr_singlescale",
    ]
    for index, point in enumerate(table):
        ac_lines += [
            f"alterparam vce={point['vce']}",
            f"alterparam vbe={point['vbe']:.6f}",
            "reset",
            "ac lin 1 10G 10G",
            f"let h21 = abs(i(Vc)) * 10e9",
            f"wrdata ft_{index}.dat h21",
        ]
    ac_lines += [".endc", ".end"]
    ngspice("\n".join(ac_lines) + "\n", folder)
    for index, point in enumerate(table):
        _, data = read_rows(folder / f"ft_{index}.dat")
        point["ft_ghz"] = float(data[0, 1]) / 1e9
    return table


def peak_ft_current(table, vce):
    """Collector current of one Nx = 1 npn13G2 at its fT peak, for the Vce nearest the one asked."""
    nearest = min(NPN_VCE, key=lambda value: abs(value - vce))
    curve = [point for point in table if point["vce"] == nearest]
    best = max(curve, key=lambda point: point["ft_ghz"])
    return best["ic"], best["ft_ghz"]


# Design targets: (cell, instances, device, L, drain current, gm/ID, width step)
MOS_TARGETS = [
    ("gilbert", ["XMSP", "XMSN"], "pmos", 0.5e-6, 0.6e-3, 6.1, 10e-6),
    ("offset_loop", ["XM2P", "XM2N"], "nmos", 1e-6, 0.2e-3, 13.8, 16e-6),
    ("offset_loop", ["XML2P", "XML2N"], "pmos", 0.6e-6, 0.2e-3, 5.4, 4e-6),
    ("offset_loop", ["XMLP", "XMLN"], "pmos", 5e-6, 2e-6, 6.9, 1e-6),
    ("cmfb_amp", ["XM1", "XM2"], "nmos", 1e-6, 50e-6, 8.3, 2e-6),
    ("cmfb_amp", ["XMP1", "XMP2"], "pmos", 0.6e-6, 50e-6, 5.4, 1e-6),
    ("bias_mirror", ["XMT"], "nmos", 2e-6, 4e-3, 6.0, 40e-6),
]

# Bipolar roles: (cell, instances, collector current of one instance, Vce)
NPN_TARGETS = [
    ("gilbert", ["XQ3", "XQ4", "XQ5", "XQ6"], 2e-3, 0.8),
    ("gilbert", ["XQ1A", "XQ2A"], 0.25e-3, 0.6),
    ("lo_buffer", ["XQP1", "XQN1"], 0.5e-3, 1.1),
    ("offset_loop", ["XQP1", "XQN1"], 62e-9, 0.4),
]


def micron(value):
    return f"{round(value * 1e6, 3):g}u"


def sizes(tables, npn):
    """Yield (cell, instance, parameter, value) for every sized device."""
    for cell, instances, kind, length, current, gm_id, step in MOS_TARGETS:
        width = current / current_density(tables[kind], length, gm_id) * 1e-6
        width = max(step, step * round(width / step))
        for instance in instances:
            yield cell, instance, "w", micron(width)
            yield cell, instance, "l", micron(length)

    for cell, instances, current, vce in NPN_TARGETS:
        peak, _ = peak_ft_current(npn, vce)
        # one Nx unit carries the peak-fT current; smaller currents still take the smallest device
        units = min(10, max(1, round(current / peak)))
        for instance in instances:
            yield cell, instance, "Nx", str(units)


def write_csv(path, rows):
    path.parent.mkdir(parents=True, exist_ok=True)
    with path.open("w", newline="") as handle:
        writer = csv.DictWriter(handle, fieldnames=list(rows[0]))
        writer.writeheader()
        writer.writerows(rows)


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("--out", default=str(ROOT / "build" / "sizing"), help="folder for the tables")
    arguments = parser.parse_args(argv)
    out = Path(arguments.out)
    out.mkdir(parents=True, exist_ok=True)

    with tempfile.TemporaryDirectory() as scratch:
        scratch = Path(scratch)
        tables = {kind: sweep_mos(kind, scratch) for kind in ("nmos", "pmos")}
        npn = sweep_npn(scratch)
    for kind, rows in tables.items():
        write_csv(out / f"gmid_{kind}.csv", rows)
    write_csv(out / "npn13g2_ft.csv", npn)

    for line in sizes(tables, npn):
        print(" ".join(str(field) for field in line))
    return 0


if __name__ == "__main__":
    sys.exit(main())
