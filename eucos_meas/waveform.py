"""Figures from transient waveforms."""

import numpy as np

from .table import MeasureError


def window(time, values, start, stop):
    """Samples from start to stop; the waveform must cover the whole window."""
    time = np.asarray(time, dtype=float)
    values = np.asarray(values)
    if stop <= start:
        raise MeasureError(f"empty window {start:g} to {stop:g} s")
    if time[0] > start or time[-1] < stop * (1 - 1e-9):
        raise MeasureError(f"waveform runs {time[0]:g} to {time[-1]:g} s, window {start:g} to {stop:g} s")
    keep = (time >= start) & (time <= stop)
    if np.count_nonzero(keep) < 2:
        raise MeasureError(f"fewer than two samples from {start:g} to {stop:g} s")
    return time[keep], values[keep]


def window_max_abs(time, values, start, stop):
    _, part = window(time, values, start, stop)
    return float(np.max(np.abs(part)))


def window_mean(time, values, start, stop):
    """Time-weighted mean, so that a variable step does not bias it."""
    part_time, part = window(time, values, start, stop)
    return float(np.trapezoid(part, part_time) / (part_time[-1] - part_time[0]))


def tone_amplitude(time, values, frequency, start, stop, points=4096):
    """Peak amplitude at one frequency, by a least-squares fit of offset, slope, cosine and sine."""
    part_time, part = window(time, values, start, stop)
    grid = np.linspace(start, stop, points)
    sampled = np.interp(grid, part_time, part)
    phase = 2 * np.pi * frequency * grid
    span = (grid - start) / (stop - start)
    basis = np.column_stack([np.ones_like(grid), span, np.cos(phase), np.sin(phase)])
    coefficients, *_ = np.linalg.lstsq(basis, sampled, rcond=None)
    return float(np.hypot(coefficients[2], coefficients[3]))


def settling_time(time, values, band, final=None):
    """Time after which the waveform stays within band of its final value."""
    time = np.asarray(time, dtype=float)
    values = np.asarray(values, dtype=float)
    if final is None:
        final = values[-1]
    outside = np.nonzero(np.abs(values - final) > band)[0]
    if outside.size == 0:
        return float(time[0])
    last = outside[-1]
    if last == time.size - 1:
        raise MeasureError("the waveform has not settled by its end")

    # interpolate the band crossing between the last sample outside and the next
    error_out = abs(values[last] - final) - band
    error_in = band - abs(values[last + 1] - final)
    share = error_out / (error_out + error_in) if error_out + error_in > 0 else 1.0
    return float(time[last] + share * (time[last + 1] - time[last]))


def rising_edge(time, values, share=0.5):
    """First time the waveform rises through share of its span, interpolated."""
    time = np.asarray(time, dtype=float)
    values = np.asarray(values, dtype=float)
    low, high = float(np.min(values)), float(np.max(values))
    if high - low <= 0:
        raise MeasureError("the waveform has no edge")
    level = low + share * (high - low)
    above = np.nonzero(values >= level)[0]
    index = int(above[0])
    if index == 0:
        raise MeasureError("the waveform starts above its edge level")
    ratio = (level - values[index - 1]) / (values[index] - values[index - 1])
    return float(time[index - 1] + ratio * (time[index] - time[index - 1]))
