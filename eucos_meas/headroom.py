"""Headroom of every npn13G2 group and MOS current source, from the headroom bench's tables."""

from .table import MeasureError, read_table

# npn13G2: the specification's collector-emitter limit, and a base-collector forward bias that we
# take as the edge of saturation
VCE_MAX_V = 1.5
VBC_MAX_V = 0.3

STATES = ("a", "b")


def settled(folder):
    """Last row of each LO state's table: {state: {vector: value}}."""
    rows = {}
    for state in STATES:
        table = read_table(folder / f"headroom_{state}.dat")
        rows[state] = {name: float(values[-1]) for name, values in table.items() if name != "time"}
    return rows


def margins(folder):
    """Every margin in volts as (name, state, margin, level), smallest first."""
    found = []
    for state, row in settled(folder).items():
        for name, value in row.items():
            if name.startswith("vce_"):
                found.append((name, state, VCE_MAX_V - value, value))
            elif name.startswith("vbc_"):
                found.append((name, state, VBC_MAX_V - value, value))
            elif name.startswith("sat_"):
                found.append((name, state, value, value))
    if not found:
        raise MeasureError(f"{folder}: the headroom tables hold no vce_, vbc_ or sat_ vector")
    return sorted(found, key=lambda item: item[2])


def headroom(folder):
    found = margins(folder)
    npn = [item for item in found if item[0].startswith("vce_")]
    base = [item for item in found if item[0].startswith("vbc_")]
    sources = [item for item in found if item[0].startswith("sat_")]
    gates = [item for item in sources if item[0].startswith(("sat_stage2_pair", "sat_stage2_load"))]
    if not (npn and base and sources and gates):
        raise MeasureError(f"{folder}: a group of the headroom bench is missing")
    return {
        "margin_v": found[0][2],
        "vce_max_v": max(item[3] for item in npn),
        "vce_min_v": min(item[3] for item in npn),
        "vbc_max_v": max(item[3] for item in base),
        "source_margin_v": sources[0][2],
        "gate_margin_v": gates[0][2],
    }
