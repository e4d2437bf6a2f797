"""Double-sideband noise figure from the baseband output noise with the LO static."""

import math

import numpy as np

from .table import MeasureError

BOLTZMANN = 1.380649e-23
REFERENCE_KELVIN = 290.0


def band_power(frequency, density, low, high):
    """Integral of density squared (V/rtHz) from low to high, in V^2."""
    frequency = np.asarray(frequency, dtype=float)
    density = np.abs(np.asarray(density, dtype=float))
    if low >= high:
        raise MeasureError(f"the band {low:g} to {high:g} Hz is empty or reversed")
    if frequency[0] > low * (1 + 1e-9) or frequency[-1] < high * (1 - 1e-9):
        raise MeasureError(f"the spectrum from {frequency[0]:g} to {frequency[-1]:g} Hz does not cover {low:g} to {high:g} Hz")
    inside = (frequency >= low * (1 - 1e-9)) & (frequency <= high * (1 + 1e-9))
    if np.count_nonzero(inside) < 2:
        raise MeasureError("fewer than two points of the spectrum lie in the band")
    power, points = density[inside] ** 2, frequency[inside]
    return float(np.sum(0.5 * (power[1:] + power[:-1]) * np.diff(points)))


def dsb_noise_figure_db(output_v2, gain_db, bandwidth_hz, source_ohm=50.0):
    """Noise figure with the circuit's own output noise referred to the matched input by the
    conversion gain, against the source noise of both sidebands at 290 K over the same band."""
    if output_v2 <= 0 or bandwidth_hz <= 0:
        raise MeasureError("the output noise and the bandwidth must be positive")
    referred = output_v2 / 10 ** (gain_db / 10)
    source = 2 * BOLTZMANN * REFERENCE_KELVIN * source_ohm * bandwidth_hz
    return 10 * math.log10(1 + referred / source)


def referred_density(output_v2, gain_db, bandwidth_hz):
    """Input-referred noise density at the matched input, in V/rtHz."""
    return math.sqrt(output_v2 / bandwidth_hz) / 10 ** (gain_db / 20)
