import math
from pathlib import Path

import numpy as np
import pytest

from eucos_meas import MeasureError, read_table
from eucos_model import fit

CASES = Path(__file__).resolve().parent / "cases" / "model"


def load(name):
    return read_table(CASES / name)


# output and offset loop

def test_output_fit_recovers_conductance_capacitance_and_loop():
    table = load("z_normal.dat")
    output = fit.output_fit(table["frequency"], table["vdiff"])
    assert output["conductance"] == pytest.approx(1 / 640, rel=1e-3)
    assert output["capacitance"] == pytest.approx(1.4e-12, rel=1e-3)
    assert output["loop"] == pytest.approx(400, rel=1e-3)
    assert output["leak"] == pytest.approx(90, rel=1e-2)
    assert output["rms_error"] < 1e-4


def test_output_with_no_loop_fits_without_one():
    frequency = np.logspace(1, 9, 81)
    s = 2j * np.pi * frequency
    output = fit.output_fit(frequency, 2 / (1 / 70 + s * 1.4e-12))
    assert output["loop"] == 0
    assert output["conductance"] == pytest.approx(1 / 70, rel=1e-6)
    assert output["capacitance"] == pytest.approx(1.4e-12, rel=1e-6)


def test_acquire_loop_is_sixty_times_normal():
    normal = fit.output_fit(load("z_normal.dat")["frequency"], load("z_normal.dat")["vdiff"])
    acquire = fit.output_fit(load("z_acquire.dat")["frequency"], load("z_acquire.dat")["vdiff"])
    assert acquire["loop"] / normal["loop"] == pytest.approx(60, rel=1e-2)


def test_transimpedance_of_the_fit_at_40_mhz():
    s = 2j * math.pi * 40e6
    expected = abs(2 / (1 / 640 + s * 1.4e-12 + 400 / (s + 90)))
    table = load("z_normal.dat")
    output = fit.output_fit(table["frequency"], table["vdiff"])
    assert fit.transimpedance(output, 40e6) == pytest.approx(expected, rel=1e-3)


def test_intrinsic_output_takes_off_the_load():
    r0, c0 = fit.intrinsic_output(1 / 640, 1.4e-12, 10e3, 1e-12)
    assert r0 == pytest.approx(1 / (1 / 640 - 1e-4), rel=1e-9)
    assert c0 == pytest.approx(0.4e-12, rel=1e-9)
    with pytest.raises(MeasureError):
        fit.intrinsic_output(0.5e-4, 1.4e-12, 10e3, 1e-12)


def test_unity_frequency():
    assert fit.unity_frequency(400, 700) == pytest.approx(400 * 700 / (2 * math.pi))


def test_corner_of_the_normal_mode():
    # |2 / Y| falls 3 dB below its mid-band value where the loop term equals G: about k / (2 pi G)
    table = load("z_normal.dat")
    corner = fit.corner_frequency(table["frequency"], table["vdiff"])
    assert corner == pytest.approx(400 * 640 / (2 * math.pi), rel=0.03)


def test_truncated_transimpedance_fails():
    with pytest.raises(MeasureError):
        read_table(CASES / "truncated.dat")


def test_too_few_points_fail():
    table = load("z_normal.dat")
    with pytest.raises(MeasureError):
        fit.output_fit(table["frequency"][:5], table["vdiff"][:5])


# tones and drive

def test_tones_of_the_mixing_run():
    table = load("mixing.dat")
    amplitudes = fit.tones(table["time"], table["vdiff"], [40e6, 2.44e9, 4.88e9], 10e-9, 35e-9)
    assert abs(amplitudes[0]) == pytest.approx(0.020, rel=2e-3)
    assert np.angle(amplitudes[0]) == pytest.approx(0.3, abs=0.01)
    assert abs(amplitudes[1]) == pytest.approx(1e-4, rel=0.05)
    assert abs(amplitudes[2]) == pytest.approx(2e-4, rel=0.05)


def test_lo_port_and_base_amplitudes():
    table = load("mixing.dat")
    port = abs(fit.tones(table["time"], table["vport"], [2.44e9], 10e-9, 35e-9)[0])
    base = abs(fit.tones(table["time"], table["vbase"], [2.44e9], 10e-9, 35e-9)[0])
    assert port == pytest.approx(0.3, rel=1e-2)
    assert base / port == pytest.approx(0.5, rel=2e-3)


def test_tones_need_the_whole_window():
    table = load("mixing.dat")
    with pytest.raises(MeasureError):
        fit.tones(table["time"], table["vdiff"], [40e6], 10e-9, 40e-9)


# switching

def test_tanh_fundamental_limits():
    assert fit.tanh_fundamental(10.0, 1e-3) == pytest.approx(4 / math.pi, rel=1e-3)
    assert fit.tanh_fundamental(1e-4, 1.0) == pytest.approx(1e-4, rel=1e-3)


def test_fundamental_of_a_straight_curve_is_its_slope():
    assert fit.fundamental([0, 0.2], [0, 1.0], 0.1) == pytest.approx(0.5, rel=1e-4)


def test_half_steering_voltage_of_a_tanh():
    levels = np.array([0.015, 0.05, 0.1, 0.16])
    vsw = 0.12
    shares = np.tanh(levels / vsw) / np.tanh(levels[-1] / vsw)
    x, y = fit.steering(levels[::-1], shares[::-1], 1.0)
    assert fit.half_steering_voltage(x, y) == pytest.approx(vsw * np.arctanh(math.tanh(1) * math.tanh(0.16 / vsw)), rel=0.03)


def test_steering_that_falls_fails():
    with pytest.raises(MeasureError):
        fit.steering([0.015, 0.05, 0.16], [0.2, 0.1, 1.0], 1.0)


def test_conversion_transconductance():
    # 20 mV of IF from a 6.325 mV EMF through |Z| = 1200 ohm and a switching fundamental of 0.9
    gm = fit.conversion_transconductance(0.020, 6.325e-3, 1200.0, 0.9)
    assert gm == pytest.approx(8 * 0.020 / (6.325e-3 * 1200 * 0.9), rel=1e-9)
    assert 1200 / 2 * gm * 6.325e-3 / 2 * 0.9 / 2 == pytest.approx(0.020, rel=1e-9)
    with pytest.raises(MeasureError):
        fit.conversion_transconductance(0.0, 6.325e-3, 1200.0, 0.9)


# compression and intercept

def test_intercept_of_a_known_cubic():
    small, large = load("rf_small.dat"), load("rf_large.dat")
    out_small = abs(fit.tones(small["time"], small["vdiff"], [2.448e9], 2.5e-9, 5e-9)[0])
    out_large = abs(fit.tones(large["time"], large["vdiff"], [2.448e9], 2.5e-9, 5e-9)[0])
    assert fit.intercept_amplitude(3.1623e-3, out_small, 56.234e-3, out_large) == pytest.approx(0.3, rel=0.01)


def test_expansion_fails():
    with pytest.raises(MeasureError):
        fit.intercept_amplitude(3e-3, 0.1, 56e-3, 2.0)


def test_dbm_of_one_volt_peak():
    assert fit.dbm(1.0) == pytest.approx(10.0, abs=1e-9)


def test_two_tone_intercept_in_either_order():
    table = load("two_tone.dat")
    amplitudes = fit.tones(table["time"], table["vdiff"], [8e6, 9e6, 7e6, 10e6], 100e-9, 1.1e-6)
    expected = -30 + (20 * math.log10(0.07) - 20 * math.log10(1.5e-4)) / 2
    assert fit.two_tone_iip3(-30, amplitudes[:2], amplitudes[2:]) == pytest.approx(expected, abs=0.01)
    assert fit.two_tone_iip3(-30, amplitudes[1::-1], amplitudes[:1:-1]) == pytest.approx(expected, abs=0.01)
