import math

import numpy as np
import pytest

from eucos_meas import MeasureError
from eucos_meas.noise_estimate import band_power, dsb_noise_figure_db, referred_density


def test_white_noise_band_power():
    frequency = np.logspace(6, 7, 41)
    density = np.full_like(frequency, 10e-9)
    assert band_power(frequency, density, 1e6, 10e6) == pytest.approx(1e-16 * 9e6, rel=1e-9)


def test_band_power_rises_with_the_density_slope():
    frequency = np.linspace(1e6, 10e6, 901)
    density = np.sqrt(frequency) * 1e-12
    # integral of f from 1 to 10 MHz
    assert band_power(frequency, density, 1e6, 10e6) == pytest.approx(1e-24 * (1e14 - 1e12) / 2, rel=1e-6)


def test_band_outside_the_spectrum_fails():
    frequency = np.logspace(6, 7, 11)
    with pytest.raises(MeasureError):
        band_power(frequency, np.ones_like(frequency), 1e5, 10e6)
    with pytest.raises(MeasureError):
        band_power(frequency, np.ones_like(frequency), 10e6, 1e6)


def test_noiseless_circuit_has_no_noise_figure():
    with pytest.raises(MeasureError):
        dsb_noise_figure_db(0.0, 20.0, 9e6)


def test_circuit_noise_equal_to_the_source_gives_3_db():
    source = 2 * 1.380649e-23 * 290 * 50 * 9e6
    # 20 dB of gain: the output noise is 100 times the input's
    assert dsb_noise_figure_db(100 * source, 20.0, 9e6) == pytest.approx(10 * math.log10(2), abs=1e-9)
    # half the gain in dB leaves ten times the referred noise
    assert dsb_noise_figure_db(100 * source, 10.0, 9e6) == pytest.approx(10 * math.log10(11), abs=1e-9)


def test_referred_density_divides_by_the_voltage_gain():
    assert referred_density(1e-16 * 9e6, 20.0, 9e6) == pytest.approx(1e-9, rel=1e-9)
