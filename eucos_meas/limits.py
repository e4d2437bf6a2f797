"""Corners and rows of the specification's limits, from the project's copy."""

import tomllib
from pathlib import Path

from .table import MeasureError

LIMITS = Path(__file__).resolve().parent.parent / "signoff" / "eucos.limits.toml"


def _entries(kind):
    return tomllib.loads(LIMITS.read_text())[kind]


def corners():
    return {entry["name"]: entry for entry in _entries("corner")}


def corner(name):
    found = corners().get(name)
    if found is None:
        raise MeasureError(f"no corner {name} in the limits")
    return found


def spec(name):
    for entry in _entries("spec"):
        if entry["name"] == name:
            return entry
    raise MeasureError(f"no {name} row in the limits")
