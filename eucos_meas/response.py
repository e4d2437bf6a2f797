"""Figures from small-signal (.ac) responses."""

import numpy as np

from .table import MeasureError


def _gain_db(response):
    magnitude = np.abs(np.asarray(response))
    if np.any(magnitude <= 0):
        raise MeasureError("the response has a zero point")
    return 20 * np.log10(magnitude)


def gain_at(frequency, response, at):
    """Gain in dB at one frequency, interpolated in log frequency."""
    frequency = np.asarray(frequency, dtype=float)
    if not frequency[0] <= at <= frequency[-1]:
        raise MeasureError(f"{at:g} Hz lies outside the sweep {frequency[0]:g} to {frequency[-1]:g} Hz")
    return float(np.interp(np.log10(at), np.log10(frequency), _gain_db(response)))


def _crossing(frequency, gain, level, indices):
    """First frequency, walking along indices, where the gain falls below level."""
    for previous, index in zip(indices[:-1], indices[1:]):
        if gain[index] < level <= gain[previous]:
            share = (gain[previous] - level) / (gain[previous] - gain[index])
            low, high = np.log10(frequency[previous]), np.log10(frequency[index])
            return float(10 ** (low + share * (high - low)))
    return None


def _corner(frequency, response, reference, drop_db, upward):
    frequency = np.asarray(frequency, dtype=float)
    gain = _gain_db(response)
    level = gain_at(frequency, response, reference) - drop_db
    start = int(np.searchsorted(frequency, reference))
    if upward:
        indices = list(range(max(start - 1, 0), frequency.size))
    else:
        indices = list(range(min(start, frequency.size - 1), -1, -1))
    found = _crossing(frequency, gain, level, indices)
    if found is None:
        side, end = ("above", frequency[-1]) if upward else ("below", frequency[0])
        raise MeasureError(f"the gain stays within {drop_db:g} dB {side} {reference:g} Hz to {end:g} Hz")
    return found


def corner_above(frequency, response, reference, drop_db=3.0):
    """Upper corner: first frequency above reference where the gain is drop_db under its value there."""
    return _corner(frequency, response, reference, drop_db, upward=True)


def corner_below(frequency, response, reference, drop_db=3.0):
    """Lower corner: first frequency below reference where the gain is drop_db under its value there."""
    return _corner(frequency, response, reference, drop_db, upward=False)


def droop_db(frequency, response, low, reference):
    """|gain at low - gain at reference| in dB."""
    return abs(gain_at(frequency, response, low) - gain_at(frequency, response, reference))


def phase_margin(frequency, loop_gain):
    """Phase margin and crossover of a loop gain T, taken with T > 0 at DC for negative feedback.

    The phase is unwrapped from the lowest frequency, so an integrator starts near -90 degrees.
    Returns (margin in degrees, crossover in Hz).
    """
    frequency = np.asarray(frequency, dtype=float)
    loop_gain = np.asarray(loop_gain, dtype=complex)
    magnitude = np.abs(loop_gain)
    if magnitude[0] <= 1:
        raise MeasureError(f"the loop gain is {magnitude[0]:.3g} at the lowest frequency, no crossover to find")
    below = np.nonzero(magnitude < 1)[0]
    if below.size == 0:
        raise MeasureError("the loop gain never falls to unity in the sweep")
    index = below[0]

    # a negative-feedback loop starts between 0 (flat) and -180 degrees (double integrator), so the
    # first point is brought into (-225, 45]; positive feedback then shows a negative margin
    phase = np.degrees(np.unwrap(np.angle(loop_gain)))
    phase -= 360 * np.ceil((phase[0] - 45) / 360)

    low, high = np.log10(magnitude[index - 1]), np.log10(magnitude[index])
    share = low / (low - high)
    log_f = np.log10(frequency[index - 1]) + share * (np.log10(frequency[index]) - np.log10(frequency[index - 1]))
    crossing_phase = phase[index - 1] + share * (phase[index] - phase[index - 1])
    return float(180 + crossing_phase), float(10**log_f)
