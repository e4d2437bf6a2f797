import math
from pathlib import Path

import pytest

from eucos_meas import MeasureError, read_table
from eucos_model import fit, records

CASES = Path(__file__).resolve().parent / "cases" / "records"


def card():
    return records.card_parameters(CASES / "eucos_fit.spice")


def two_tone():
    table = read_table(CASES / "two_tone_levels.dat")
    return table["level"], table["fundamental"], table["product"]


# load steps

def test_card_parameters():
    parameters = card()
    assert parameters["r0"] == 700
    assert parameters["fu_acquire"] == pytest.approx(7.4e6)
    assert len(parameters) == 12


def test_impedance_at_dc_is_both_outputs_against_their_loads():
    parameters = dict(card(), int_gain=1e-9)
    assert records.closed_loop_impedance(parameters, 1e-3).real == pytest.approx(2 / (1 / 700 + 1e-4), rel=1e-6)


def test_impedance_with_the_loop_closed():
    # one side r0 || 10 kohm || (c0 + 1 pF), fed back through the integrator as h / r0
    parameters = card()
    s = 2j * math.pi * 2e6
    half = 1 / (1 / 700 + 1e-4 + s * 1.4e-12)
    wu = 2 * math.pi * 45e3
    expected = 2 * half / (1 + half / 700 * wu / (s + wu / 3200))
    assert records.closed_loop_impedance(parameters, 2e6) == pytest.approx(expected, rel=1e-12)


def test_step_moves_the_open_loop_output_by_its_size():
    # at 2 MHz the loop gain is 0.04 and in quadrature, so the in-phase impedance is within 0.2 % of DC
    current = records.step_current(card(), 0.1)
    assert current * 2 / (1 / 700 + 1e-4) == pytest.approx(0.1, rel=2e-3)
    assert records.step_current(card(), -0.025) == pytest.approx(-current / 4, rel=1e-12)


def test_static_error_of_the_leaky_integrator():
    # DC loop gain int_gain * (r0 || 10 kohm) / r0
    loop = 3200 * 1e4 / (700 + 1e4)
    assert records.static_error(card(), 0.1) == pytest.approx(0.1 / (1 + loop), rel=1e-12)


def test_microvolts_never_shows_a_negative_zero():
    assert records.microvolts(-2e-8) == "0.0"
    assert records.microvolts(1.26e-5) == "12.6"


# two-tone test

def test_slopes_between_neighbours():
    assert list(records.local_slopes([-50, -47.5, -45], [-40, -37.5, -32.5])) == pytest.approx([1, 2])


def test_small_signal_span_leaves_out_the_floor_and_compression():
    levels, fundamental, product = two_tone()
    chosen = records.small_signal_span(levels, fundamental, product)
    assert levels[chosen[0]] == -47.5
    assert levels[chosen[-1]] == -25


def test_intercept_of_a_known_cubic():
    levels, fundamental, product = two_tone()
    chosen = records.small_signal_span(levels, fundamental, product)
    iip3, oip3 = records.intercept(levels, fundamental, product, chosen)
    assert iip3 == pytest.approx(fit.dbm(0.3), abs=0.05)
    assert oip3 == pytest.approx(iip3 + 20 * math.log10(8 * math.sqrt(2 * 50e-3)), abs=0.05)


def test_intercept_of_exact_lines():
    levels = [-40, -35, -30]
    iip3, oip3 = records.intercept(levels, [x + 20 for x in levels], [3 * x - 10 for x in levels], [0, 1, 2])
    assert iip3 == pytest.approx(15)
    assert oip3 == pytest.approx(35)


def test_no_span_without_three_good_levels():
    with pytest.raises(MeasureError):
        records.small_signal_span([-40, -35, -30], [-20, -15, -12], [-100, -85, -70])


def test_single_level_intercept_matches_the_line_fit():
    assert records.single_point_iip3(-30, -20, -80) == pytest.approx(0)


# held offset

def test_phase_envelope_of_a_sine():
    held = [0.5e-3 + 2e-3 * math.cos(math.radians(phase) - 0.7) for phase in (0, 90, 180, 270)]
    mean, amplitude = records.phase_envelope(held)
    assert mean == pytest.approx(0.5e-3)
    assert amplitude == pytest.approx(2e-3)
    found = {"mean": mean, "quadrature": ((held[0] - held[2]) / 2, (held[1] - held[3]) / 2)}
    assert records.phase_value(found, 45) == pytest.approx(0.5e-3 + 2e-3 * math.cos(math.radians(45) - 0.7))


def test_phase_envelope_needs_four_phases():
    with pytest.raises(MeasureError):
        records.phase_envelope([1e-3, 2e-3])


def test_held_ratio():
    assert records.held_ratio(13e-3, 26e-3) == pytest.approx(0.5)
    with pytest.raises(MeasureError):
        records.held_ratio(1e-3, 0)


def test_held_points_name_their_commands():
    for point in records.read_held_points():
        assert point["command"].startswith(f"signoff sim signoff/eucos.toml function --corner {point['corner']}")
        assert point["if_offset_hz"] > 0 and point["rf_emf_v"] > 0
