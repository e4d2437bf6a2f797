import re
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
SUFFIX = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3, "": 1.0}


def number(text):
    match = re.fullmatch(r"([-+0-9.eE]+)([fpnumk]?)", text)
    if not match:
        raise ValueError(f"not a SPICE number: {text}")
    return float(match.group(1)) * SUFFIX[match.group(2)]


def instance_parameters(cell, instance):
    for line in (ROOT / "cells" / f"{cell}.sp").read_text().splitlines():
        fields = line.split(";")[0].split()
        if fields and fields[0] == instance:
            return {key.lower(): value for key, value in (field.split("=", 1) for field in fields if "=" in field)}
    raise LookupError(f"{instance} is not in cells/{cell}.sp")


@pytest.fixture(scope="module")
def printed(tmp_path_factory):
    out = tmp_path_factory.mktemp("sizing")
    result = subprocess.run(
        [sys.executable, str(ROOT / "sizing" / "size.py"), "--out", str(out)],
        capture_output=True, text=True, timeout=600, check=True,
    )
    rows = [line.split() for line in result.stdout.splitlines() if line.strip()]
    assert rows, "the sizing script printed no sizes"
    return rows


def test_netlists_use_the_printed_sizes(printed):
    for cell, instance, parameter, value in printed:
        found = instance_parameters(cell, instance)
        assert parameter.lower() in found, f"{cell} {instance} has no {parameter}"
        assert number(found[parameter.lower()]) == pytest.approx(number(value), rel=1e-6), (
            f"{cell} {instance}: netlist {parameter}={found[parameter.lower()]}, sizing prints {value}"
        )


def test_every_instance_of_a_matched_array_is_sized_alike():
    arrays = {"gilbert": "XQ1", "offset_loop": "XQP"}
    for cell, prefix in arrays.items():
        sizes = {
            field for line in (ROOT / "cells" / f"{cell}.sp").read_text().splitlines()
            if line.startswith(prefix) and "npn13G2" in line
            for field in line.split() if field.startswith("Nx=")
        }
        assert sizes == {"Nx=1"}, f"{cell} {prefix}: {sizes}"
