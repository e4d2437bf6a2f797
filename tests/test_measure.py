import math
from pathlib import Path

import numpy as np
import pytest

from eucos_meas import (
    MeasureError,
    corner_above,
    corner_below,
    droop_db,
    phase_margin,
    read_table,
    settling_time,
    tone_amplitude,
    window_max_abs,
    window_mean,
)
from eucos_meas.benches import (
    conversion_gain_db,
    matched_source_volts,
    offset,
    recovery,
    rise_to,
    smallest_margin,
    stability,
    worst_abs,
)
from eucos_meas.waveform import rising_edge

CASES = Path(__file__).resolve().parent / "cases"


def load(name):
    return read_table(CASES / name)


# waveforms

def test_settling_time_of_exponential():
    table = load("settle.dat")
    settled = settling_time(table["time"], table["vdiff"], 1e-3, final=0.0)
    assert settled == pytest.approx(80e-9 * math.log(100), rel=0.01)


def test_unsettled_waveform_fails():
    table = load("settle.dat")
    with pytest.raises(MeasureError):
        settling_time(table["time"][:100], table["vdiff"][:100], 1e-3, final=0.0)


@pytest.mark.parametrize("name, expected", [("offset_a.dat", 2.5e-3), ("offset_b.dat", -1.2e-3)])
def test_offset_mean_keeps_its_sign(name, expected):
    table = load(name)
    mean = window_mean(table["time"], table["vdiff"], 3.5e-6, 4.0e-6)
    assert mean == pytest.approx(expected, abs=0.05e-3)


def test_offset_bench_picks_the_larger_state_in_either_order(tmp_path):
    figures = offset(CASES)
    assert figures["offset_mv"] == pytest.approx(2.5, abs=0.05)
    def settling_mean(start_us):
        return 0.4 / 0.5 * (math.exp(-start_us) - math.exp(-start_us - 0.5))

    drift = settling_mean(3.5) - settling_mean(1.5)
    assert figures["offset_drift_mv"] == pytest.approx(abs(drift), rel=0.02)
    for source, target in (("offset_a.dat", "offset_b.dat"), ("offset_b.dat", "offset_a.dat")):
        (tmp_path / target).write_text((CASES / source).read_text())
    swapped = offset(tmp_path)
    assert swapped["offset_mv"] == pytest.approx(2.5, abs=0.05)
    assert swapped["offset_a_mv"] == pytest.approx(-1.2, abs=0.05)


def test_worst_of_unequal_values_in_both_orders():
    assert worst_abs(-3.0, 2.0) == 3.0
    assert worst_abs(2.0, -3.0) == 3.0
    assert worst_abs(1.0, 4.0) == 4.0
    assert worst_abs(4.0, 1.0) == 4.0


def test_tone_fit_amplitude():
    table = load("tone.dat")
    amplitude = tone_amplitude(table["time"], table["vdiff"], 8e6, 75e-9, 200e-9)
    assert amplitude == pytest.approx(20e-3, rel=0.01)


def test_conversion_gain_against_matched_source():
    assert matched_source_volts() == pytest.approx(3.1623e-3, rel=1e-4)
    table = load("tone.dat")
    gain = conversion_gain_db(table["time"], table["vdiff"], 75e-9, 200e-9)
    assert gain == pytest.approx(20 * math.log10(20e-3 / 3.1623e-3), abs=0.1)


def test_window_extreme_after_the_enable_edge():
    table = load("edge.dat")
    edge = rising_edge(table["time"], table["enable"])
    assert edge == pytest.approx(100e-9, abs=1e-9)
    largest = window_max_abs(table["time"], table["vdiff"], edge + 1.0e-6, edge + 1.5e-6)
    assert largest == pytest.approx(2.2e-3, rel=0.02)


def test_recovery_against_the_settled_output():
    figures = recovery(CASES / "recovery_tail")
    assert figures["settled_mv"] == pytest.approx(1.0, abs=0.01)
    assert figures["enable_mv"] == pytest.approx(1.5, abs=0.02)
    assert figures["step_mv"] == pytest.approx(1.5, abs=0.02)
    assert figures["enable_settled_mv"] == pytest.approx(2.5, abs=0.02)
    assert figures["step_settled_mv"] == pytest.approx(2.5, abs=0.02)


def test_recovery_without_a_tail_has_no_settled_figures(tmp_path):
    lines = (CASES / "recovery_tail" / "recovery.dat").read_text().splitlines()
    (tmp_path / "recovery.dat").write_text("\n".join(lines[:1040]) + "\n")
    figures = recovery(tmp_path)
    assert figures["step_mv"] == pytest.approx(1.5, abs=0.02)
    assert "settled_mv" not in figures


def test_window_outside_the_waveform_fails():
    table = load("edge.dat")
    with pytest.raises(MeasureError):
        window_max_abs(table["time"], table["vdiff"], 1.8e-6, 2.3e-6)


# responses

def test_band_edges_are_not_swapped():
    table = load("band.dat")
    frequency, response = table["frequency"], table["vdiff"]
    assert corner_below(frequency, response, 1e6) == pytest.approx(40e3, rel=0.03)
    assert corner_above(frequency, response, 1e6) == pytest.approx(25e6, rel=0.03)


def test_droop_of_a_first_order_high_pass():
    table = load("band.dat")
    expected = 10 * math.log10(1 + (40e3 / 150e3) ** 2) - 10 * math.log10(1 + (40e3 / 1e6) ** 2)
    assert droop_db(table["frequency"], table["vdiff"], 150e3, 1e6) == pytest.approx(expected, abs=0.02)


def test_rise_to_level_from_below():
    table = load("band.dat")
    found = rise_to(table["frequency"], table["vdiff"], 5 / math.sqrt(2))
    assert found == pytest.approx(40e3, rel=0.03)


def test_phase_margin_of_integrator_with_second_pole():
    table = load("loop.dat")
    squared = (-1 + math.sqrt(1 + 4 / 3)) * 1.5
    crossover = math.sqrt(squared) * 1e6
    expected = 90 - math.degrees(math.atan(crossover / 1.7320508e6))
    margin, found = phase_margin(table["frequency"], table["loopgain"])
    assert found == pytest.approx(crossover, rel=0.01)
    assert margin == pytest.approx(expected, abs=0.5)


def test_positive_feedback_has_no_margin():
    table = load("loop.dat")
    margin, _ = phase_margin(table["frequency"], -table["loopgain"])
    assert margin < 0


def integrator_margin(second_pole_hz, unity_hz=1e6):
    """Analytic margin of an integrator through unity_hz with one more pole."""
    ratio = unity_hz / second_pole_hz
    crossover = second_pole_hz * math.sqrt((-1 + math.sqrt(1 + 4 * ratio**2)) / 2)
    return 90 - math.degrees(math.atan(crossover / second_pole_hz))


def test_local_margin_is_the_smallest_local_loop():
    figures = stability(CASES / "stability")
    assert figures["local_deg"] == pytest.approx(integrator_margin(1.5e6), abs=0.5)
    assert figures["lob_acquire_deg"] == figures["local_deg"]
    assert figures["local_worst"] == "the lob loop, acquire mode"
    assert figures["ref_normal_deg"] == pytest.approx(integrator_margin(3e6), abs=0.5)

    # the main loops have smaller margins still, and must not set the local figure
    assert figures["dm_normal_deg"] == pytest.approx(integrator_margin(1e6), abs=0.5)
    assert figures["dm_normal_deg"] < figures["local_deg"]


def test_smallest_margin_of_unequal_values_in_both_orders():
    assert smallest_margin({"ref": 70.0, "vib": 60.0}) == ("vib", 60.0)
    assert smallest_margin({"vib": 60.0, "ref": 70.0}) == ("vib", 60.0)
    assert smallest_margin({"lob": -5.0, "ref": 70.0}) == ("lob", -5.0)
    assert smallest_margin({"ref": 70.0, "lob": -5.0}) == ("lob", -5.0)


def test_local_worst_follows_the_loop_in_either_order(tmp_path):
    for path in (CASES / "stability").iterdir():
        (tmp_path / path.name).write_text(path.read_text())
    low = (CASES / "stability" / "stability_lob_acquire.dat").read_text()
    high = (CASES / "stability" / "stability_vib_normal.dat").read_text()
    (tmp_path / "stability_lob_acquire.dat").write_text(high)
    (tmp_path / "stability_vib_normal.dat").write_text(low)
    figures = stability(tmp_path)
    assert figures["local_worst"] == "the vib loop, normal mode"
    assert figures["local_deg"] == pytest.approx(integrator_margin(1.5e6), abs=0.5)


def test_missing_local_loop_fails_the_stability_bench(tmp_path):
    for path in (CASES / "stability").iterdir():
        if path.name != "stability_stage1_cm_normal.dat":
            (tmp_path / path.name).write_text(path.read_text())
    with pytest.raises(MeasureError, match="no such table"):
        stability(tmp_path)


def test_garbled_local_loop_fails_the_stability_bench(tmp_path):
    for path in (CASES / "stability").iterdir():
        (tmp_path / path.name).write_text(path.read_text())
    (tmp_path / "stability_ref_acquire.dat").write_text((CASES / "garbled.dat").read_text())
    with pytest.raises(MeasureError):
        stability(tmp_path)


def test_no_loop_to_pick_fails():
    with pytest.raises(MeasureError):
        smallest_margin({})


# bad input

def test_truncated_waveform_fails_the_fit():
    table = load("truncated.dat")
    with pytest.raises(MeasureError, match="waveform runs"):
        conversion_gain_db(table["time"], table["vdiff"], 75e-9, 200e-9)


def test_row_cut_short_fails(tmp_path):
    text = (CASES / "truncated.dat").read_text()
    (tmp_path / "cut.dat").write_text(text[: text.rindex(" ")] + "\n2.5e-08\n")
    with pytest.raises(MeasureError, match="fields"):
        read_table(tmp_path / "cut.dat")


def test_garbled_table_fails():
    with pytest.raises(MeasureError, match="not a number"):
        load("garbled.dat")


def test_missing_table_fails(tmp_path):
    with pytest.raises(MeasureError, match="no such table"):
        read_table(tmp_path / "absent.dat")


def test_missing_state_fails_the_offset_bench(tmp_path):
    (tmp_path / "offset_a.dat").write_text((CASES / "offset_a.dat").read_text())
    with pytest.raises(MeasureError):
        offset(tmp_path)


def test_empty_and_headerless_tables_fail(tmp_path):
    (tmp_path / "empty.dat").write_text("")
    (tmp_path / "bare.dat").write_text("1 2\n3 4\n")
    with pytest.raises(MeasureError):
        read_table(tmp_path / "empty.dat")
    with pytest.raises(MeasureError, match="header"):
        read_table(tmp_path / "bare.dat")
