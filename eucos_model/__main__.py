"""Fit the model to block runs of the transistors at one corner, then compare the two conversion gains."""

import math
import os
import sys
from pathlib import Path

import numpy as np

from eucos_meas.benches import conversion_gain_db
from eucos_meas.table import MeasureError, column, read_table

from . import decks, fit
from .run import compile_model, simulate

# integrator of a model fitted to a circuit whose offset loop does not act
NO_LOOP_HZ = 1e-3


def _point(folder, name, frequency=decks.RF_HZ):
    """One frequency of an .ac table."""
    table = read_table(folder / name, min_rows=1)
    index = int(np.argmin(np.abs(table["frequency"] - frequency)))
    if abs(table["frequency"][index] / frequency - 1) > 1e-6:
        raise MeasureError(f"{name} has no point at {frequency:g} Hz")
    return complex(column(table, "vdiff")[index])


def fit_parameters(folder, printed):
    """Module parameters of the model, and what else the fit shows, from the block runs' tables."""
    folder = Path(folder)
    for name in ("vb_static", "vcm", *(f"vb_steer{k}" for k in range(1, len(decks.STEER_LO_EMF) + 1))):
        if name not in printed:
            raise MeasureError(f"the block runs printed no {name}")

    # output and offset loop
    normal = read_table(folder / "z_normal.dat")
    acquire = read_table(folder / "z_acquire.dat")
    output = fit.output_fit(normal["frequency"], column(normal, "vdiff"))
    acquired = fit.output_fit(acquire["frequency"], column(acquire, "vdiff"))
    r0, c0 = fit.intrinsic_output(output["conductance"], output["capacitance"], decks.LOAD_OHM, decks.LOAD_FARAD)
    loop_found = output["loop"] > 0 and acquired["loop"] > 0
    if loop_found:
        fu_normal = fit.unity_frequency(output["loop"], r0)
        fu_acquire = fit.unity_frequency(acquired["loop"], r0)
        int_gain = 2 * math.pi * fu_normal / output["leak"]
    else:
        fu_normal = fu_acquire = NO_LOOP_HZ
        int_gain = 1.0

    # LO port and quad-base drive, from the mixing run
    mixing = read_table(folder / "mixing.dat")
    window = (decks.MIX_START, decks.MIX_STOP)
    port = abs(fit.tones(mixing["time"], column(mixing, "vport"), [decks.LO_HZ], *window)[0])
    base = abs(fit.tones(mixing["time"], column(mixing, "vbase"), [decks.LO_HZ], *window)[0])
    rlo = 50 * port / (decks.LO_EMF - port)
    lo_gain = base / port

    # steering of the RF current by a static LO, for vsw
    static = _point(folder, "rf_static.dat")
    levels = [printed[f"vb_steer{k}"] for k in range(1, len(decks.STEER_LO_EMF) + 1)] + [printed["vb_static"]]
    responses = [_point(folder, f"rf_steer{k}.dat") for k in range(1, len(decks.STEER_LO_EMF) + 1)] + [static]
    curve = fit.steering(levels, responses, static)
    vsw = fit.half_steering_voltage(*curve)

    # transconductance: the IF current of the mixing run over the model's switching fundamental
    source = decks.emf(decks.SMALL_DBM)
    intermediate = fit.tones(mixing["time"], column(mixing, "vdiff"), [decks.MIX_IF_HZ, decks.LO_HZ, 2 * decks.LO_HZ], *window)[0]
    z_if = fit.transimpedance(output, decks.MIX_IF_HZ)
    gm = fit.conversion_transconductance(abs(intermediate), source, z_if, fit.tanh_fundamental(base, vsw))

    # input compression, LO static
    small = read_table(folder / "rf_small.dat")
    large = read_table(folder / "rf_large.dat")
    window = (decks.COMPRESSION_START, decks.COMPRESSION_STOP)
    out_small = abs(fit.tones(small["time"], column(small, "vdiff"), [decks.RF_HZ], *window)[0])
    out_large = abs(fit.tones(large["time"], column(large, "vdiff"), [decks.RF_HZ], *window)[0])
    aip3 = fit.intercept_amplitude(decks.emf(decks.SMALL_DBM) / 2, out_small, decks.emf(decks.LARGE_DBM) / 2, out_large)

    # common mode, for the load's divider against rcm
    rcm = 10.0
    vcm = printed["vcm"] * (1 + rcm / decks.LOAD_OHM)

    parameters = {
        "gm": gm, "aip3": aip3, "rlo": rlo, "lo_gain": lo_gain, "vsw": vsw,
        "r0": r0, "c0": c0, "vcm": vcm, "rcm": rcm,
        "fu_normal": fu_normal, "fu_acquire": fu_acquire, "int_gain": int_gain,
    }
    static_share = fit.fundamental(*curve, base)
    shown = {
        "loop_found": int(loop_found),
        "output_fit_error_pct": 100 * output["rms_error"],
        "static_gm_ms": 1e3 * 4 * abs(static) / abs(_point(folder, "z_rf.dat")),
        "static_switching_share": static_share,
    }
    if loop_found:
        shown["loop_corner_normal_khz"] = fit.corner_frequency(normal["frequency"], column(normal, "vdiff")) / 1e3
        shown["loop_corner_acquire_mhz"] = fit.corner_frequency(acquire["frequency"], column(acquire, "vdiff"), 100e6) / 1e6
    return parameters, shown


def figures(folder):
    folder = Path(folder)
    header, netlist = os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"]
    osdi = compile_model(folder)

    printed = simulate(folder, "blocks", decks.blocks(header, netlist))
    parameters, shown = fit_parameters(folder, printed)
    (folder / "eucos_fit.spice").write_text(decks.model_card(parameters))

    simulate(folder, "conversion", decks.transistor_conversion(header, netlist))
    table = read_table(folder / "conversion.dat")
    transistor_db = conversion_gain_db(table["time"], column(table, "vdiff"), 75e-9, 200e-9)

    simulate(folder, "model_conversion", decks.model_conversion(osdi, parameters))
    table = read_table(folder / "model_conversion.dat")
    model_db = conversion_gain_db(table["time"], column(table, "vdiff"), 75e-9, 200e-9)

    simulate(folder, "model_two_tone", decks.model_two_tone(osdi, parameters))
    table = read_table(folder / "model_two_tone.dat")
    amplitudes = fit.tones(table["time"], column(table, "vdiff"), decks.TONE_FIT_HZ, decks.TONE_START, decks.TONE_STOP)
    iip3 = fit.two_tone_iip3(decks.TONE_DBM, amplitudes[:2], amplitudes[2:])

    result = {
        "gain_error_db": abs(model_db - transistor_db),
        "gain_db": model_db,
        "transistor_gain_db": transistor_db,
        "iip3_dbm": iip3,
        "gm_ms": 1e3 * parameters["gm"],
        "vsw_mv": 1e3 * parameters["vsw"],
        "lo_gain": parameters["lo_gain"],
        "rlo_ohm": parameters["rlo"],
        "r0_ohm": parameters["r0"],
        "c0_ff": 1e15 * parameters["c0"],
        "vcm_v": parameters["vcm"],
        "fu_normal_khz": parameters["fu_normal"] / 1e3,
        "fu_acquire_mhz": parameters["fu_acquire"] / 1e6,
        "int_gain": parameters["int_gain"],
        "aip3_mv": 1e3 * parameters["aip3"],
        "aip3_dbm": fit.dbm(parameters["aip3"]),
    }
    result.update(shown)
    usage = os.times()
    result["cpu_s"] = usage.user + usage.system + usage.children_user + usage.children_system
    return result


def main():
    folder = os.environ.get("SIGNOFF_DIR", ".")
    try:
        result = figures(folder)
    except (MeasureError, KeyError) as error:
        print(f"eucos_model: {error}", file=sys.stderr)
        return 1
    for name, value in result.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
