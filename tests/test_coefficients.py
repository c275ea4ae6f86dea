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


@pytest.mark.parametrize("mode, k45, k6", [("250k", 0.0275, 0.2487), ("500k", 0.1222, 0.5593), ("1m", 0.5953, 1.4286)])
def test_ideal_poles_of_each_mode(mode, k45, k6):
    corner = coefficients.MODES[mode]["corner_hz"]
    found = coefficients.ideal_poles(corner)
    assert found == pytest.approx((k45, k6), abs=5e-4)
    assert coefficients.corner_hz(1.0, 1.0, *found) == pytest.approx(corner, rel=1e-4)


@pytest.mark.parametrize("mode", sorted(coefficients.MODES))
def test_each_mode_set_meets_its_corner_and_passband(mode):
    entry = coefficients.MODES[mode]
    figures = coefficients.evaluate(entry["units"], nominal=entry["corner_hz"])
    assert figures["corner_hz"] == pytest.approx(entry["corner_hz"], rel=0.005)
    assert abs(figures["gain_tenth_db"]) <= 0.05
    assert figures["peak_db"] <= 0.05


def test_swapped_mode_sets_miss_their_corners():
    figures = coefficients.evaluate(coefficients.MODES["1m"]["units"], nominal=250e3)
    assert figures["corner_hz"] > 3 * 250e3


@pytest.mark.parametrize("mode", sorted(coefficients.MODES))
def test_netlist_holds_each_mode_set(mode):
    units = coefficients.units_in_netlist(ROOT / "cells" / "filter.spice", mode)
    assert units == coefficients.MODES[mode]["units"]


def test_search_finds_the_chosen_sets():
    (cost, units, groups), low, high = coefficients.search_modes()[0]
    assert low == coefficients.MODES["250k"]["units"]
    assert high == coefficients.MODES["1m"]["units"]
    assert (units, groups) == (78, 8)


def test_no_mode_set_shrinks_a_base_count():
    base = coefficients.MODES["500k"]["units"]
    for entry in coefficients.MODES.values():
        assert all(entry["units"][branch] >= base[branch] for branch in coefficients.BRANCHES)


def test_unknown_bank_line_and_mode_fail(tmp_path):
    path = tmp_path / "bank.spice"
    path.write_text("XCca_1 n1 v1 cap_cmim w=10u l=10u\nXCca_sel2m_1 a b cap_cmim w=10u l=10u\n")
    with pytest.raises(ValueError):
        coefficients.units_in_netlist(path, "500k")
    path.write_text("XCca_1 n1 v1 cap_cmim w=10u l=10u\n")
    with pytest.raises(ValueError):
        coefficients.units_in_netlist(path, "2m")


def test_bank_units_count_only_in_their_modes(tmp_path):
    path = tmp_path / "bank.spice"
    path.write_text("XCcb_1 n2 vout cap_cmim w=10u l=10u\n"
                    "XCcb_sel250_1 t b cap_cmim w=10u l=10u\nXCcb_sel250_2 t b cap_cmim w=10u l=10u\n"
                    "XCcb_selnot500_1 t b cap_cmim w=10u l=10u\n")
    assert coefficients.units_in_netlist(path, "500k") == {"cb": 1}
    assert coefficients.units_in_netlist(path, "250k") == {"cb": 4}
    assert coefficients.units_in_netlist(path, "1m") == {"cb": 2}
