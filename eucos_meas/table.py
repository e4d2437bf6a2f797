"""Reader for ngspice wrdata tables written with wr_vecnames and wr_singlescale."""

import math
from pathlib import Path

import numpy as np


class MeasureError(Exception):
    """A table or a waveform cannot give the figure asked for."""


def read_table(path, min_rows=2):
    """Return {name: array} from a wrdata file; a name given twice is a complex vector (re, im)."""
    path = Path(path)
    if not path.is_file():
        raise MeasureError(f"{path}: no such table")
    lines = [line.split() for line in path.read_text().splitlines() if line.strip() and not line.startswith("#")]
    if not lines:
        raise MeasureError(f"{path}: empty table")

    header = lines[0]
    try:
        float(header[0])
        raise MeasureError(f"{path}: no header line with vector names")
    except ValueError:
        pass

    rows = []
    for number, fields in enumerate(lines[1:], start=2):
        if len(fields) != len(header):
            raise MeasureError(f"{path}:{number}: {len(fields)} fields where the header has {len(header)}")
        try:
            values = [float(field) for field in fields]
        except ValueError:
            raise MeasureError(f"{path}:{number}: a field is not a number") from None
        if not all(math.isfinite(value) for value in values):
            raise MeasureError(f"{path}:{number}: a field is not finite")
        rows.append(values)
    if len(rows) < min_rows:
        raise MeasureError(f"{path}: {len(rows)} rows, at least {min_rows} needed")

    data = np.array(rows)
    table = {header[0]: data[:, 0]}
    column = 1
    while column < len(header):
        name = header[column]
        if column + 1 < len(header) and header[column + 1] == name:
            table[name] = data[:, column] + 1j * data[:, column + 1]
            column += 2
        else:
            table[name] = data[:, column]
            column += 1

    scale = table[header[0]]
    if np.any(np.diff(scale) <= 0):
        raise MeasureError(f"{path}: the scale {header[0]} does not rise monotonically")
    return table


def column(table, name):
    if name not in table:
        raise MeasureError(f"no vector {name} in the table (has {', '.join(table)})")
    return table[name]
