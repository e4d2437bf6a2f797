"""Figures of each testbench, from the tables that its deck wrote into the run folder."""

import math
import os
from pathlib import Path

import numpy as np

from .table import MeasureError, column, read_table
from .waveform import rising_edge, tone_amplitude, window_max_abs, window_mean
from .headroom import headroom
from .response import corner_above, corner_below, droop_db, gain_at, phase_margin

# RF drive of the conversion and function benches: -40 dBm into a matched 50 ohm
RF_DBM = -40.0
SOURCE_OHM = 50.0
IF_HZ = 8e6
BOLTZMANN = 1.380649e-23


def matched_source_volts(dbm=RF_DBM, ohm=SOURCE_OHM):
    """Peak voltage that the source delivers into a matched load (half its EMF)."""
    return math.sqrt(2 * ohm * 1e-3 * 10 ** (dbm / 10))


def conversion_gain_db(time, differential, start, stop):
    amplitude = tone_amplitude(time, differential, IF_HZ, start, stop)
    if amplitude <= 0:
        raise MeasureError("no tone at the intermediate frequency")
    return 20 * math.log10(amplitude / matched_source_volts())


def worst_abs(*values):
    """Largest magnitude of several signed figures."""
    if not values:
        raise MeasureError("no figure to pick the worst of")
    return max(abs(value) for value in values)


# a run that goes on this long after the step window also gives the settled output
SETTLED_TAIL = 10e-6


def recovery(folder):
    """Largest |output| in each window; with a long tail, also against the settled output, which
    is the mean over the last 0.5 us with its drift against the mean 2 us earlier."""
    table = read_table(folder / "recovery.dat")
    time, out = column(table, "time"), column(table, "vdiff")
    enable_at = rising_edge(time, column(table, "enable"))
    step_at = rising_edge(time, column(table, "step"))
    windows = {"enable": (enable_at + 1.0e-6, enable_at + 1.5e-6), "step": (step_at + 1.0e-6, step_at + 1.5e-6)}
    figures = {f"{event}_mv": 1e3 * window_max_abs(time, out, *span) for event, span in windows.items()}

    end = time[-1]
    if end >= step_at + 1.5e-6 + SETTLED_TAIL:
        settled = window_mean(time, out, end - 0.5e-6, end)
        figures["settled_mv"] = 1e3 * settled
        figures["settled_drift_mv"] = 1e3 * (settled - window_mean(time, out, end - 2.5e-6, end - 2.0e-6))
        for event, span in windows.items():
            figures[f"{event}_settled_mv"] = 1e3 * window_max_abs(time, out - settled, *span)
    return figures


def offset(folder):
    """Settled offset of each static LO state: the mean over the last 0.5 us, with its drift
    against the mean 2 us earlier to show that the loop has settled."""
    means, drifts = [], []
    for state in ("a", "b"):
        table = read_table(folder / f"offset_{state}.dat")
        time, out = column(table, "time"), column(table, "vdiff")
        end = time[-1]
        means.append(window_mean(time, out, end - 0.5e-6, end))
        drifts.append(means[-1] - window_mean(time, out, end - 2.5e-6, end - 2.0e-6))
    return {
        "offset_mv": 1e3 * worst_abs(*means),
        "offset_a_mv": 1e3 * means[0],
        "offset_b_mv": 1e3 * means[1],
        "offset_drift_mv": 1e3 * worst_abs(*drifts),
    }


def conversion(folder):
    table = read_table(folder / "conversion.dat")
    time = column(table, "time")
    figures = {"gain_db": conversion_gain_db(time, column(table, "vdiff"), 75e-9, 200e-9)}

    vce = read_table(folder / "conversion_vce.dat")
    figures["vce_max_v"] = max(float(np.max(values)) for name, values in vce.items() if name != "time")
    figures["power_mw"] = 1e3 * window_mean(time, column(table, "psupply"), 0.0, time[-1])
    figures["vcm_v"] = window_mean(time, column(table, "vcm"), 75e-9, 200e-9)
    return figures


def passband(folder):
    normal = read_table(folder / "passband_normal.dat")
    acquire = read_table(folder / "passband_acquire.dat")
    frequency = column(normal, "frequency")
    gain = column(normal, "vdiff")
    reference = gain_at(frequency, gain, 1e6)

    # the acquire-mode corner is read against the normal-mode gain at 1 MHz
    acquire_frequency = column(acquire, "frequency")
    level = 10 ** ((reference - 3.0) / 20)
    return {
        "droop_db": droop_db(frequency, gain, 150e3, 1e6),
        "bw_mhz": corner_above(frequency, gain, 1e6) / 1e6,
        "normal_corner_khz": corner_below(frequency, gain, 1e6) / 1e3,
        "acquire_corner_mhz": rise_to(acquire_frequency, column(acquire, "vdiff"), level) / 1e6,
        "gain_1mhz_db": reference,
    }


def rise_to(frequency, response, level):
    """First frequency, from the bottom of the sweep, where |response| rises to level."""
    magnitude = np.abs(np.asarray(response))
    above = np.nonzero(magnitude >= level)[0]
    if above.size == 0:
        raise MeasureError(f"the response never rises to {level:.4g}")
    index = above[0]
    if index == 0:
        raise MeasureError("the response is already at the level at the bottom of the sweep")
    low, high = np.log10(magnitude[index - 1]), np.log10(magnitude[index])
    share = (np.log10(level) - low) / (high - low)
    log_f = np.log10(frequency[index - 1]) + share * (np.log10(frequency[index]) - np.log10(frequency[index - 1]))
    return float(10**log_f)


MAIN_LOOPS = ("dm", "cm")
LOCAL_LOOPS = ("ref", "lob", "vib", "stage1_cm")
MODES = ("normal", "acquire")


def smallest_margin(margins):
    """(name, margin) of the smallest of {name: margin}."""
    if not margins:
        raise MeasureError("no loop margin to pick the smallest of")
    name = min(margins, key=lambda key: margins[key])
    return name, margins[name]


def stability(folder):
    figures, local = {}, {}
    for loop in MAIN_LOOPS + LOCAL_LOOPS:
        for mode in MODES:
            table = read_table(folder / f"stability_{loop}_{mode}.dat")
            try:
                margin, crossover = phase_margin(column(table, "frequency"), column(table, "loopgain"))
            except MeasureError as error:
                raise MeasureError(f"{loop} loop, {mode} mode: {error}") from None
            figures[f"{loop}_{mode}_deg"] = margin
            figures[f"{loop}_{mode}_crossover_mhz"] = crossover / 1e6
            if loop in LOCAL_LOOPS:
                local[f"{loop} loop, {mode} mode"] = margin
    worst, figures["local_deg"] = smallest_margin(local)
    figures["local_worst"] = f"the {worst}"
    return figures


def function(folder):
    table = read_table(folder / "function.dat")
    time, out = column(table, "time"), column(table, "vdiff")
    enable_at = rising_edge(time, column(table, "enable"))
    start, stop = enable_at + 1.0e-6, enable_at + 1.5e-6
    return {
        "gain_db": conversion_gain_db(time, out, start, stop),
        "offset_mv": 1e3 * window_mean(time, out, start, stop),
    }


def noise(folder, temp_c=None):
    """Noise figure of the RF path with the LO static, from the input-referred noise at 2.44 GHz.

    ngspice refers the noise to the source EMF and includes the source resistor at the run's
    temperature, so that share is taken out and the source noise is put back at 290 K.
    """
    if temp_c is None:
        if "SIGNOFF_TEMP" not in os.environ:
            raise MeasureError("SIGNOFF_TEMP is not set, so the source noise is unknown")
        temp_c = float(os.environ["SIGNOFF_TEMP"])
    table = read_table(folder / "noise.dat", min_rows=2)
    frequency = column(table, "frequency")
    referred = float(np.interp(2.44e9, frequency, np.abs(column(table, "inoise_spectrum")) ** 2))
    source_run = 4 * BOLTZMANN * (temp_c + 273.15) * SOURCE_OHM
    source_290 = 4 * BOLTZMANN * 290.0 * SOURCE_OHM
    factor = 1 + (referred - source_run) / source_290
    if factor < 1:
        raise MeasureError("the input-referred noise is below the source's own")
    return {"nf_dsb_db": 10 * math.log10(factor)}


BENCHES = {
    "recovery": recovery,
    "offset": offset,
    "conversion": conversion,
    "passband": passband,
    "stability": stability,
    "function": function,
    "noise": noise,
    "headroom": headroom,
}


def run(bench, folder):
    if bench not in BENCHES:
        raise MeasureError(f"no bench {bench}")
    return BENCHES[bench](Path(folder))
