"""Measurements on the tables that the EUCOS testbenches write."""

from .table import MeasureError, read_table
from .waveform import settling_time, tone_amplitude, window, window_max_abs, window_mean
from .response import corner_above, corner_below, droop_db, phase_margin

__all__ = [
    "MeasureError",
    "read_table",
    "settling_time",
    "tone_amplitude",
    "window",
    "window_max_abs",
    "window_mean",
    "corner_above",
    "corner_below",
    "droop_db",
    "phase_margin",
]
