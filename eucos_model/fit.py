"""Fits of the model's parameters to the block runs, and the model's own figures."""

import math

import numpy as np

from eucos_meas.table import MeasureError


def tones(time, values, frequencies, start, stop, spacing=5e-12):
    """Complex amplitude (peak, cosine phase) of each frequency, fitted together with an offset and a slope.

    The waveform is resampled every 5 ps, because the LO's products near 5 GHz would alias into a
    coarser grid.
    """
    time = np.asarray(time, dtype=float)
    values = np.asarray(values, dtype=float)
    if stop <= start or time[0] > start or time[-1] < stop * (1 - 1e-9):
        raise MeasureError(f"waveform runs {time[0]:g} to {time[-1]:g} s, window {start:g} to {stop:g} s")
    grid = np.linspace(start, stop, max(64, int(round((stop - start) / spacing)) + 1))
    sampled = np.interp(grid, time, values)
    columns = [np.ones_like(grid), (grid - start) / (stop - start)]
    for frequency in frequencies:
        phase = 2 * np.pi * frequency * grid
        columns += [np.cos(phase), np.sin(phase)]
    coefficients, *_ = np.linalg.lstsq(np.column_stack(columns), sampled, rcond=None)
    return np.array([coefficients[2 + 2 * k] - 1j * coefficients[3 + 2 * k] for k in range(len(frequencies))])


def _admittance_terms(omega, leak):
    """Columns of 2 / Z = G + j w C + k / (j w + leak), linear in G, C and k."""
    s = 1j * omega
    return np.column_stack([np.ones_like(s), s, 1 / (s + leak)])


def _solve(omega, admittance, leak):
    """Least squares for (G, C, k) at one leak, weighted to relative error."""
    weight = 1 / np.abs(admittance)
    matrix = _admittance_terms(omega, leak) * weight[:, None]
    stacked = np.vstack([matrix.real, matrix.imag])
    goal = np.concatenate([(admittance * weight).real, (admittance * weight).imag])

    # the columns span some twenty decades, so solve on unit columns
    scale = np.linalg.norm(stacked, axis=0)
    solution, *_ = np.linalg.lstsq(stacked / scale, goal, rcond=None)
    solution = solution / scale
    residual = float(np.sum((stacked @ solution - goal) ** 2))
    return solution, residual


def output_fit(frequency, transimpedance, fmax=300e6):
    """G, C, the loop constant k and its leak from the normal-mode differential transimpedance.

    The output seen differentially is 2 / Z = G + j w C + k / (j w + leak), where G and C are one
    side's conductance and capacitance to ground, loads included, and k / (j w + leak) is the offset
    loop feeding back through the integrator. The leak is found by a golden search on its logarithm.
    """
    frequency = np.asarray(frequency, dtype=float)
    keep = frequency <= fmax
    if np.count_nonzero(keep) < 8:
        raise MeasureError("too few points of the transimpedance to fit")
    omega = 2 * np.pi * frequency[keep]
    admittance = 2 / np.asarray(transimpedance)[keep]

    def cost(log_leak):
        return _solve(omega, admittance, math.exp(log_leak))[1]

    low, high = math.log(2 * np.pi * 1e-2), math.log(2 * np.pi * 1e5)
    ratio = (math.sqrt(5) - 1) / 2
    a, b = high - ratio * (high - low), low + ratio * (high - low)
    cost_a, cost_b = cost(a), cost(b)
    for _ in range(80):
        if cost_a < cost_b:
            high, b, cost_b = b, a, cost_a
            a = high - ratio * (high - low)
            cost_a = cost(a)
        else:
            low, a, cost_a = a, b, cost_b
            b = low + ratio * (high - low)
            cost_b = cost(b)
    leak = math.exp((low + high) / 2)
    (conductance, capacitance, loop), residual = _solve(omega, admittance, leak)

    # A circuit whose offset loop does not act (saturated or broken) leaves a flat transimpedance
    # down to DC. Its output is then fitted without a loop, so that the model still gives a gain.
    if loop <= 0:
        weight = 1 / np.abs(admittance)
        matrix = _admittance_terms(omega, leak)[:, :2] * weight[:, None]
        stacked = np.vstack([matrix.real, matrix.imag])
        goal = np.concatenate([(admittance * weight).real, (admittance * weight).imag])
        scale = np.linalg.norm(stacked, axis=0)
        solution, *_ = np.linalg.lstsq(stacked / scale, goal, rcond=None)
        (conductance, capacitance), loop = solution / scale, 0.0
        residual = float(np.sum((stacked @ (solution / scale) - goal) ** 2))
    if conductance <= 0 or capacitance <= 0:
        raise MeasureError("the transimpedance does not fit a loaded output")
    return {"conductance": float(conductance), "capacitance": float(capacitance), "loop": float(loop),
            "leak": leak, "rms_error": math.sqrt(residual / (2 * omega.size))}


def intrinsic_output(conductance, capacitance, load_ohm, load_farad):
    """One side's r0 and c0 without the bench's load."""
    own = conductance - 1 / load_ohm
    if own <= 0:
        raise MeasureError("the output conductance is below that of the load alone")
    c0 = capacitance - load_farad
    if c0 < 0:
        raise MeasureError("the output capacitance is below that of the load alone")
    return 1 / own, c0


def unity_frequency(loop, r0):
    """Integrator unity-gain frequency of the model, whose feedback is the integrator's voltage over r0."""
    return loop * r0 / (2 * np.pi)


def corner_frequency(frequency, transimpedance, reference_hz=1e6):
    """Lowest frequency at which |Z| rises to 3 dB below its value at the reference, interpolated in log f."""
    frequency = np.asarray(frequency, dtype=float)
    magnitude = np.abs(np.asarray(transimpedance))
    level = np.interp(math.log(reference_hz), np.log(frequency), magnitude) / math.sqrt(2)
    above = np.nonzero(magnitude >= level)[0]
    if above.size == 0 or above[0] == 0:
        raise MeasureError("no corner below the reference")
    k = above[0]
    share = (level - magnitude[k - 1]) / (magnitude[k] - magnitude[k - 1])
    return float(math.exp(math.log(frequency[k - 1]) + share * math.log(frequency[k] / frequency[k - 1])))


def steering(base_volts, responses, static_response):
    """Share of the RF current steered to the outputs at each static quad-base voltage, from 0 up."""
    base = np.asarray(base_volts, dtype=float)
    share = np.abs(np.asarray(responses) / static_response)
    order = np.argsort(base)
    base, share = base[order], share[order]
    if base[0] <= 0 or np.any(np.diff(base) <= 0):
        raise MeasureError("the static LO levels must be positive and distinct")
    if np.any(np.diff(share) <= 0):
        raise MeasureError("the steered share does not rise with the quad-base voltage")
    return np.concatenate([[0.0], base]), np.concatenate([[0.0], share])


def fundamental(curve_x, curve_y, amplitude, points=2001):
    """Fundamental of an odd curve driven by amplitude * sin, flat past its last point."""
    theta = np.linspace(0, np.pi, points)
    drive = amplitude * np.sin(theta)
    return float(2 / np.pi * np.trapezoid(np.interp(drive, curve_x, curve_y) * np.sin(theta), theta))


def tanh_fundamental(amplitude, vsw, points=2001):
    theta = np.linspace(0, np.pi, points)
    return float(2 / np.pi * np.trapezoid(np.tanh(amplitude * np.sin(theta) / vsw) * np.sin(theta), theta))


def half_steering_voltage(curve_x, curve_y):
    """Quad-base voltage at which the steered share reaches tanh(1), the vsw of a tanh switch."""
    target = math.tanh(1.0)
    y = np.asarray(curve_y)
    if y[-1] < target:
        raise MeasureError("the static LO levels never steer tanh(1) of the RF current")
    return float(np.interp(target, y, curve_x))


def transimpedance(output, frequency):
    """|2 / Y| of an output fit at one frequency: the differential output voltage per test current."""
    s = 2j * np.pi * frequency
    admittance = output["conductance"] + s * output["capacitance"] + output["loop"] / (s + output["leak"])
    return float(abs(2 / admittance))


def conversion_transconductance(if_volts, source_emf, transimpedance_ohm, switching):
    """gm of the model from an IF amplitude: v_if = |Z| / 2 * gm * (emf / 2) * switching / 2."""
    if min(if_volts, source_emf, transimpedance_ohm, switching) <= 0:
        raise MeasureError("no intermediate frequency to fit the transconductance to")
    return 8 * if_volts / (source_emf * transimpedance_ohm * switching)


def intercept_amplitude(small_in, small_out, large_in, large_out):
    """Input amplitude A of y = v - 4 v^3 / (3 A^2), from the fundamental's gain at two levels."""
    ratio = (large_out / large_in) / (small_out / small_in)
    if not 0 < ratio < 1:
        raise MeasureError(f"the gain at the large level is {ratio:.4g} of the small one, not compressed")
    square = (large_in ** 2 - ratio * small_in ** 2) / (1 - ratio)
    return math.sqrt(square)


def dbm(amplitude, ohm=50.0):
    """Power in dBm of a sine of peak amplitude across ohm."""
    return 10 * math.log10(amplitude ** 2 / (2 * ohm) / 1e-3)


def two_tone_levels_db(fundamentals, products):
    """Mean output level in dB of the two tones and of the two third-order products."""
    return (20 * math.log10(float(np.mean(np.abs(fundamentals)))),
            20 * math.log10(float(np.mean(np.abs(products)))))


def two_tone_iip3(input_dbm, fundamentals, products):
    """IIP3 in dBm from the output amplitudes of the two tones and of the two third-order products."""
    fundamental_db, product_db = two_tone_levels_db(fundamentals, products)
    return input_dbm + (fundamental_db - product_db) / 2
