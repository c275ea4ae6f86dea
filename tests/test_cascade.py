import numpy as np
import pytest

from filter import cascade
from filter import coefficients

SECTIONS = tuple(cascade.SECTIONS[name] for name in cascade.ORDER)
SWAPPED = SECTIONS[::-1]


def pole_q(k45, k6):
    """Q of the section's z-plane poles, mapped to s by s = fs ln z."""
    poles = np.roots([1 + k6, k45 - k6 - 2, 1])
    s = np.log(poles[0]) * coefficients.CLOCK_HZ
    return abs(s) / (2 * abs(s.real))


def falling_edge(poles):
    """-3 dB point of the pole pairs against DC, by bisection."""
    dc = abs(cascade.cascade(poles, 0.0)) ** 2
    low, high = 100e3, 1e6
    for _ in range(80):
        middle = 0.5 * (low + high)
        if abs(cascade.cascade(poles, middle)) ** 2 / dc > 0.5:
            low = middle
        else:
            high = middle
    return 0.5 * (low + high)


# ideal poles

@pytest.mark.parametrize("k45, k6", [(0.12, 0.4), (0.09, 0.15)])
def test_denominator_in_u_is_the_magnitude_on_the_unit_circle(k45, k6):
    freq = np.array([10e3, 480e3, 2.2e6, 4.7e6])
    z = np.exp(2j * np.pi * freq / coefficients.CLOCK_HZ)
    direct = abs((1 + k6) * z**2 + (k45 - k6 - 2) * z + 1) ** 2
    u = 1 - np.cos(2 * np.pi * freq / coefficients.CLOCK_HZ)
    assert np.polyval(cascade.denominator_in_u(k45, k6)[::-1], u) == pytest.approx(direct, rel=1e-12)


def test_ideal_poles_are_maximally_flat_with_the_corner_at_500_khz():
    low, high = cascade.ideal_poles()
    quartic = np.convolve(cascade.denominator_in_u(*low), cascade.denominator_in_u(*high))
    assert np.max(np.abs(quartic[1:4] / quartic[0])) < 1e-9
    assert abs(quartic[4] / quartic[0]) > 1e-3
    assert falling_edge([low, high]) == pytest.approx(coefficients.CORNER_HZ, rel=1e-4)


def test_low_q_section_comes_first():
    assert cascade.ORDER == ("lowq", "highq")
    low, high = cascade.ideal_poles()
    # the analog prototype's Q are 0.541 and 1.307
    assert pole_q(*low) == pytest.approx(0.541, abs=0.02)
    assert pole_q(*high) == pytest.approx(1.307, abs=0.03)

    k = {name: coefficients.coefficients_of(units) for name, units in cascade.SECTIONS.items()}
    assert pole_q(k["lowq"][1] * k["lowq"][2], k["lowq"][3]) < 0.6
    assert pole_q(k["highq"][1] * k["highq"][2], k["highq"][3]) > 1.2


# unit sets

def test_figures_of_the_unit_sets():
    figures = cascade.evaluate(SECTIONS)
    assert figures["corner_hz"] == pytest.approx(500.476e3, abs=50)
    assert figures["gain_50k_db"] == pytest.approx(0.0040, abs=0.001)
    assert figures["rejection_2m5_db"] == pytest.approx(52.513, abs=0.01)
    assert figures["peak_v"] == pytest.approx([0.2273, 0.2500, 0.1682, 0.2516], abs=1e-3)
    assert figures["units"] == 85
    assert abs(figures["corner_hz"] / coefficients.CORNER_HZ - 1) < 0.005
    assert max(figures["peak_v"]) < cascade.SWING_LIMIT_V


def test_swapped_sections_keep_the_transfer_but_not_the_peaks():
    freq = np.linspace(1e3, 5e6, 777)
    assert np.max(np.abs(cascade.cascade_of_units(SWAPPED, freq) - cascade.cascade_of_units(SECTIONS, freq))) < 1e-12

    right, swapped = cascade.evaluate(SECTIONS)["peak_v"], cascade.evaluate(SWAPPED)["peak_v"]
    assert right[3] == pytest.approx(swapped[3], rel=1e-9)
    assert swapped[1] == pytest.approx(0.3526, abs=1e-3)
    assert max(right) < cascade.SWING_LIMIT_V < max(swapped)


def test_last_output_is_the_cascade_and_the_middle_one_the_first_section():
    freq = np.array([50e3, 500e3, 2.5e6])
    found = cascade.outputs(SECTIONS, freq)
    assert np.allclose(found[3], cascade.cascade_of_units(SECTIONS, freq), rtol=1e-12)
    assert np.allclose(found[1], cascade.section_response(SECTIONS[0], freq), rtol=1e-12)


def test_section_netlists_hold_the_unit_sets():
    assert cascade.sections_in_netlists() == SECTIONS


# bad input

def test_a_cascade_that_never_falls_fails():
    resonant = {"cin": 2, "cfb": 2, "ca": 2, "ccp": 12, "cb": 2, "cdamp": 1}
    with pytest.raises(ValueError, match="never falls 3 dB"):
        cascade.corner_hz((resonant, resonant))


def test_a_missing_branch_fails():
    broken = dict(SECTIONS[1])
    broken.pop("cdamp")
    with pytest.raises(KeyError, match="cdamp"):
        cascade.evaluate((SECTIONS[0], broken))


def test_a_netlist_without_units_fails(tmp_path):
    (tmp_path / "cells").mkdir()
    for name in cascade.ORDER:
        (tmp_path / cascade.NETLISTS[name]).write_text("* empty section\n.subckt x a b\n.ends x\n")
    with pytest.raises(ValueError, match="no XC<branch>_<k>"):
        cascade.sections_in_netlists(tmp_path)
