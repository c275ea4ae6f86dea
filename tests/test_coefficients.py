from pathlib import Path

import pytest

from filter import coefficients

ROOT = Path(__file__).resolve().parents[1]


def test_ideal_poles_are_maximally_flat_at_500k():
    k45, k6 = coefficients.ideal_poles()
    assert coefficients.corner_hz(1.0, 1.0, k45, k6) == pytest.approx(500e3, rel=1e-4)
    assert k45 == pytest.approx(0.1222, abs=5e-4)
    assert k6 == pytest.approx(0.5593, abs=5e-4)


def test_chosen_set_in_the_netlist():
    units = coefficients.units_in_netlist(ROOT / "cells" / "filter.spice")
    assert units == {"cin": 2, "cfb": 2, "ca": 11, "ccp": 6, "cb": 9, "cdamp": 5}
    figures = coefficients.evaluate(units)
    assert figures["corner_hz"] == pytest.approx(500e3, rel=0.005)
    assert abs(figures["gain_50k_db"]) <= 0.05
    assert figures["rejection_2m5_db"] > 25


def test_unequal_branches_move_the_gain():
    units = {"cin": 3, "cfb": 2, "ca": 11, "ccp": 6, "cb": 9, "cdamp": 5}
    assert coefficients.evaluate(units)["gain_50k_db"] == pytest.approx(3.52, abs=0.05)


def test_netlist_without_capacitors_fails(tmp_path):
    path = tmp_path / "empty.spice"
    path.write_text("* nothing\n")
    with pytest.raises(ValueError):
        coefficients.units_in_netlist(path)
