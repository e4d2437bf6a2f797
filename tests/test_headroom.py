import shutil
from pathlib import Path

import pytest

from eucos_meas import MeasureError
from eucos_meas.headroom import headroom, margins

CASES = Path(__file__).resolve().parent / "cases" / "headroom"


def test_known_margins():
    figures = headroom(CASES)
    assert figures["margin_v"] == pytest.approx(0.05)
    assert figures["vce_max_v"] == pytest.approx(1.3)
    assert figures["vce_min_v"] == pytest.approx(0.9)
    assert figures["vbc_max_v"] == pytest.approx(0.25)
    assert figures["source_margin_v"] == pytest.approx(0.15)
    assert figures["gate_margin_v"] == pytest.approx(0.35)


def test_smallest_is_named_with_its_state():
    name, state, margin, level = margins(CASES)[0]
    assert (name, state) == ("vbc_input", "b")
    assert level == pytest.approx(0.25)


def test_worst_is_found_with_the_states_swapped(tmp_path):
    shutil.copy(CASES / "headroom_a.dat", tmp_path / "headroom_b.dat")
    shutil.copy(CASES / "headroom_b.dat", tmp_path / "headroom_a.dat")
    name, state, margin, _level = margins(tmp_path)[0]
    assert (name, state, margin) == ("vbc_input", "a", pytest.approx(0.05))
    assert headroom(tmp_path)["vce_max_v"] == pytest.approx(1.3)


def test_missing_state_fails(tmp_path):
    shutil.copy(CASES / "headroom_a.dat", tmp_path / "headroom_a.dat")
    with pytest.raises(MeasureError):
        headroom(tmp_path)


def test_garbled_table_fails(tmp_path):
    shutil.copy(CASES / "headroom_a.dat", tmp_path / "headroom_a.dat")
    text = (CASES / "headroom_b.dat").read_text().replace("0.150", "0.1x0")
    (tmp_path / "headroom_b.dat").write_text(text)
    with pytest.raises(MeasureError):
        headroom(tmp_path)


def test_table_without_margins_fails(tmp_path):
    for state in ("a", "b"):
        (tmp_path / f"headroom_{state}.dat").write_text(" time supply\n 0 3.3\n 1e-6 3.3\n")
    with pytest.raises(MeasureError):
        headroom(tmp_path)
