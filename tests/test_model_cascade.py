import json
import math
from pathlib import Path

import numpy as np
import pytest

from filter import cascade as filter4
from filter import coefficients
from model import bench, params, transistors
from model import filter as model

ROOT = Path(__file__).resolve().parents[1]
CASE = ROOT / "tests" / "cases" / "model_params.json"
SECTIONS = tuple(filter4.SECTIONS[name] for name in filter4.ORDER)
TONES = (50e3, 500e3, 2.5e6)
# 57 dB, the op-amp's A0 at vref on the extraction
MEASURED_A0 = 10 ** (57 / 20)


def product(sections, freq):
    total = np.ones(len(freq), dtype=complex)
    for units in sections:
        total = total * coefficients.response(*coefficients.coefficients_of(units), np.asarray(freq))
    return total


def finite_gain_response(units, gain, freq):
    """H(z) of a section with op-amps of DC gain A and no parasitic capacitance."""
    k1, k4, k5, k6 = coefficients.coefficients_of(units)
    z = np.exp(2j * np.pi * np.asarray(freq) / model.CLOCK_HZ)
    a1, b1 = 1 + 1 / gain + (k1 + k4) / gain, 1 + 1 / gain
    a2, b2 = (1 + k6) * (1 + 1 / gain) + k5 / gain, 1 + 1 / gain
    return -k1 * k5 * z / ((a2 * z - b2) * (a1 * z - b1) + k4 * k5 * z)


def closed_form_q(units, gain):
    k1, k4, k5, k6 = coefficients.coefficients_of(units)
    a1, b1 = 1 + 1 / gain + (k1 + k4) / gain, 1 + 1 / gain
    a2, b2 = (1 + k6) * (1 + 1 / gain) + k5 / gain, 1 + 1 / gain
    poles = np.roots(np.polyadd(np.polymul([a2, -b2], [a1, -b1]), [0, k4 * k5, 0]))
    s = np.log(poles[0]) * model.CLOCK_HZ
    return abs(s) / (2 * abs(s.real))


def case_parameters(a0_db=None):
    """The test case's parameters, with the A0 curve scaled to a0_db at vref if given."""
    parameters = model.load_parameters(CASE)
    if a0_db is not None:
        gains = np.array(parameters["a0"]["a0"])
        at_vref = np.interp(parameters["vref"], parameters["a0"]["vout"], gains)
        parameters["a0"]["a0"] = list(gains * 10 ** (a0_db / 20) / at_vref)
    return parameters


class SampledInPhase1:
    """A section that samples its input at the end of phase 1, one half period early for the output before it."""

    def __init__(self, section):
        self.section = section
        self.clock_hz = section.clock_hz

    def run(self, vin, noise=None, levels=None):
        return self.section.run(np.append(vin[1:], vin[-1]), noise, levels)


class PhasesExchanged(SampledInPhase1):
    """A section on exchanged clock phases: it samples in phase 1 and its output moves in phase 2."""

    def run(self, vin, noise=None, levels=None):
        return self.section.run(np.concatenate([vin[1:], vin[-1:], vin[-1:]]), noise, levels)[1:]


@pytest.fixture(scope="module")
def ideal():
    return model.ideal_cascade(SECTIONS)


# the chain against the sections' H(z)

def test_ideal_cascade_gives_the_product_of_the_sections(ideal):
    expected = product(SECTIONS, TONES)
    for tone, want in zip(TONES, expected):
        found = model.tone_response(ideal, tone)
        assert 20 * math.log10(abs(found)) == pytest.approx(20 * math.log10(abs(want)), abs=0.01)
        assert abs(found / want - 1) < 1e-6
    assert max(model.check_product(ideal, SECTIONS).values()) < 1e-6


def test_finite_gain_cascade_follows_the_closed_form():
    gain = 300.0
    chain = model.ideal_cascade(SECTIONS, gain=gain)
    count = 2048
    impulse = np.zeros(count)
    impulse[0] = 1e-3
    spectrum = np.fft.rfft(chain.run(impulse)) / 1e-3
    freq = np.arange(len(spectrum)) * model.CLOCK_HZ / count
    expected = finite_gain_response(SECTIONS[0], gain, freq) * finite_gain_response(SECTIONS[1], gain, freq)
    assert np.max(np.abs(spectrum - expected)) < 1e-9
    assert np.max(np.abs(spectrum - product(SECTIONS, freq))) > 0.01


@pytest.mark.parametrize("fault, least", [(SampledInPhase1, 0.03), (PhasesExchanged, 0.06)])
def test_high_q_section_in_the_wrong_phase_is_caught(fault, least):
    chain = model.ideal_cascade(SECTIONS)
    chain.sections[1] = fault(chain.sections[1])
    mismatch = model.product_mismatch(chain, SECTIONS)
    # the magnitudes stay, but each tone turns by w T a period of advance
    assert all(error > least for error in mismatch.values())
    assert abs(abs(model.tone_response(chain, 500e3)) / abs(product(SECTIONS, [500e3])[0]) - 1) < 1e-6
    with pytest.raises(model.ModelError, match="departs from the product"):
        model.check_product(chain, SECTIONS)


def test_coupling_and_damping_counts_exchanged_are_caught():
    wrong = dict(SECTIONS[1], ccp=SECTIONS[1]["cdamp"], cdamp=SECTIONS[1]["ccp"])
    with pytest.raises(model.ModelError, match="500 kHz"):
        model.check_product(model.ideal_cascade((SECTIONS[0], wrong)), SECTIONS)


# figures with ideal op-amps

def test_unit_sets_meet_the_cascade_figures(ideal):
    response = model.cascade_response(ideal, SECTIONS)
    assert abs(response["corner_khz"] / 500 - 1) < 0.005
    assert abs(response["gains_db"][50e3]) < 0.05
    assert response["rejection_db"] >= 52
    # the tones resolve the corner of the capacitor sets within 0.1%
    assert response["corner_khz"] * 1e3 == pytest.approx(filter4.corner_hz(SECTIONS), rel=1e-3)
    assert response["corner_khz"] == pytest.approx(500.36, abs=0.05)


def test_peak_swing_at_full_scale(ideal):
    peaks = model.peak_levels(ideal, SECTIONS)
    assert sorted(peaks) == ["oa1", "oa2", "oa3", "oa4"]
    assert max(peaks.values()) <= 0.3
    expected = filter4.evaluate(SECTIONS)["peak_v"]
    assert [peaks[f"oa{k}"] for k in range(1, 5)] == pytest.approx(expected, rel=0.01)


def test_swapped_sections_swing_further():
    swapped = SECTIONS[::-1]
    peaks = model.peak_levels(model.ideal_cascade(swapped, names=filter4.ORDER[::-1]), swapped)
    assert peaks["oa2"] == pytest.approx(0.3525, abs=2e-3)
    assert max(peaks.values()) > 0.3


def test_noise_of_the_first_input_branch_passes_both_sections(ideal):
    count = 2048
    noise = ideal.noise(count=count)
    freq = np.arange(count // 2 + 1) * model.CLOCK_HZ / count
    kelvin = ideal.sections[0].kelvin

    def expected(section, units, spectrum):
        sigma = math.sqrt(2 * model.BOLTZMANN * kelvin / (units["cin"] * model.UNIT_F))
        return model.folded_noise(sigma, spectrum, model.CLOCK_HZ, model.BAND_HZ)

    assert noise["lowq_cin"] == pytest.approx(expected(0, SECTIONS[0], product(SECTIONS, freq)), rel=1e-4)
    assert noise["highq_cin"] == pytest.approx(expected(1, SECTIONS[1], product(SECTIONS[1:], freq)), rel=1e-4)
    assert noise["highq_oa1_int"] == 0.0
    assert noise["total"] > noise["lowq_cin"]


# loads and measured op-amps

def test_output_loads():
    measured = coefficients.MODES["500k"]["units"]
    assert model.output_load(measured, "oa2_hold", model.NEXT_STAGE_F) == pytest.approx(1.325e-12, rel=1e-12)
    # ca in series with cin and cfb, and ccp
    assert model.output_load(measured, "oa1_int") == pytest.approx((11 * 4 / 15 + 6) * 150e-15 + 25e-15, rel=1e-12)
    loads = model.next_stage_loads(SECTIONS)
    assert loads[0] == {"oa2_int": 0.0, "oa2_hold": pytest.approx(300e-15)}
    assert loads[1] == {"oa2_int": 1e-12, "oa2_hold": 1e-12}


def crossover(factor_gb, pole):
    """Loop ugf of beta GB / (s (1 + s / p2)), by bisection."""
    low, high = 0.0, factor_gb
    for _ in range(200):
        middle = 0.5 * (low + high)
        if middle * math.sqrt(1 + (middle / pole) ** 2) < factor_gb:
            low = middle
        else:
            high = middle
    return middle


def test_each_section_sees_its_own_loops():
    parameters = case_parameters()
    lowq, highq = (model.section_phases(parameters, units, load)
                   for units, load in zip(SECTIONS, model.next_stage_loads(SECTIONS)))
    # the high-Q OA2 has the measured set's feedback factors and loads in both phases
    for name in ("oa2_int", "oa2_hold"):
        assert highq[name].ugf_hz == pytest.approx(parameters["configs"][name]["ugf_mhz"] * 1e6, rel=1e-12)
        assert highq[name].beta == pytest.approx(parameters["configs"][name]["beta"], rel=1e-12)
    # the low-Q OA2 drives 300 fF of input branch where the measured loop drives 1 pF
    config = parameters["configs"]["oa2_hold"]
    pole = config["ugf_mhz"] * 1e6 / math.sqrt((config["gb_mhz"] / config["ugf_mhz"]) ** 2 - 1)
    lighter = crossover(config["gb_mhz"] * 1e6, pole * 1.325 / 0.625)
    assert lowq["oa2_hold"].ugf_hz == pytest.approx(lighter, rel=1e-9)
    assert lowq["oa2_hold"].ugf_hz > 1.05 * highq["oa2_hold"].ugf_hz
    # ccp of 11 units on the low-Q OA1 against 6 on the high-Q one
    assert lowq["oa1_int"].ugf_hz < highq["oa1_int"].ugf_hz


@pytest.mark.parametrize("ratio", [0.5, 2.0])
def test_load_moves_the_loop_ugf(ratio):
    config = {"ugf_mhz": 40.0, "gb_mhz": 60.0}
    assert model.loaded_ugf(config, 0.8, 0.8, 1e-12, 1e-12) == pytest.approx(40e6, rel=1e-12)
    pole = 40e6 / math.sqrt((0.8 * 60 / 40) ** 2 - 1)
    found = model.loaded_ugf(config, 0.8, 0.8, ratio * 1e-12, 1e-12)
    assert found == pytest.approx(crossover(0.8 * 60e6, pole / ratio), rel=1e-9)
    assert (found > 40e6) == (ratio < 1)


def test_measured_a0_lowers_the_high_q():
    finite = model.ideal_section(SECTIONS[1], gain=MEASURED_A0)
    assert model.section_q(finite) == pytest.approx(closed_form_q(SECTIONS[1], MEASURED_A0), rel=1e-6)
    assert model.section_q(model.ideal_section(SECTIONS[1])) == pytest.approx(1.2931, abs=1e-4)
    assert model.section_q(finite) / model.section_q(model.ideal_section(SECTIONS[1])) - 1 == pytest.approx(
        -0.0058, abs=5e-4)

    result = model.a0_comparison(case_parameters(57.0), SECTIONS)
    assert result["ideal_corner_khz"] == pytest.approx(500.36, abs=0.05)
    assert -0.8 < result["a0_corner_shift_pct"] < -0.3
    assert -0.9 < result["a0_q_highq_shift_pct"] < -0.4
    assert result["a0_q_highq_shift_pct"] < result["a0_q_lowq_shift_pct"] < 0
    assert result["a0_gain_500k_db"] < result["ideal_gain_500k_db"] - 0.05


def test_case_parameters_meet_the_cascade_figures():
    result = model.cascade_figures(case_parameters(), SECTIONS, record=4096, noise=False)
    assert abs(result["corner_khz"] / 500 - 1) < 0.005
    assert abs(result["gain_50k_db"]) < 0.05
    assert result["rejection_db"] > 52
    assert 60 < result["sfdr_db"] < 140
    assert result["peak_v"] == max(result[f"peak_oa{k}_v"] for k in range(1, 5)) <= 0.3
    assert result["a0_db"] == pytest.approx(20 * math.log10(3000), abs=0.01)


# bad input

def test_bad_cascades_are_refused(ideal):
    with pytest.raises(model.ModelError, match="at least one section"):
        model.Cascade([])
    with pytest.raises(model.ModelError, match="1 names for 2 sections"):
        model.Cascade(ideal.sections, ["lowq"])
    with pytest.raises(model.ModelError, match="not a bin"):
        model.tone_response(ideal, 502e3)
    with pytest.raises(model.ModelError, match="noise records for 1 of 2"):
        ideal.run(np.zeros(10), [None])


def test_missing_section_netlists_fail(tmp_path):
    with pytest.raises(model.ModelError, match="section_lowq.spice"):
        model.cascade_units(tmp_path)


def test_a_missing_loop_fails():
    parameters = case_parameters()
    parameters["configs"].pop("oa2_hold")
    with pytest.raises(KeyError, match="oa2_hold"):
        model.cascade_from(parameters, SECTIONS)


# command line and bench

FIGURES = {"corner_khz": 498.25, "gain_50k_db": -0.043, "rejection_db": 52.52, "sfdr_db": 80.9}
COMPARISON = {"ideal_corner_khz": 500.36, "a0_corner_khz": 497.73, "a0_corner_shift_pct": -0.53}


def test_command_line_prints_the_cascade(monkeypatch, capsys):
    monkeypatch.setattr(model, "cascade_figures", lambda *args, **kwargs: dict(FIGURES))
    monkeypatch.setattr(model, "a0_comparison", lambda *args, **kwargs: dict(COMPARISON))
    assert model.main([str(CASE), "--cascade"]) == 0
    printed = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines())
    assert list(printed) == [*FIGURES, *COMPARISON]
    assert float(printed["corner_khz"]) == 498.25
    assert float(printed["a0_corner_shift_pct"]) == -0.53


def test_command_line_fails_on_a_bad_file(tmp_path, capsys):
    assert model.main([str(tmp_path / "none.json"), "--cascade"]) == 1
    assert "no such parameter file" in capsys.readouterr().err


def fake_environment(monkeypatch, tmp_path):
    for name, value in {"HEADER": "header.spice", "NETLIST": "cells.spice", "DIR": str(tmp_path),
                        "CORNER": "tt", "VDD": "1.2", "TEMP": "27", "VREF": "0.65"}.items():
        monkeypatch.setenv(f"SIGNOFF_{name}", value)


def measured():
    case = json.loads(CASE.read_text())
    configs = {name: dict(case["configs"]["oa1_int"]) for name in bench.CONFIGS}
    configs.update(case["configs"])
    return {"a0": case["a0"], "configs": configs, "vn_100k_nv": case["vn_100k_nv"],
            "trim_step_mv": case["trim_step_mv"], "trim_halfspan_mv": case["trim_halfspan_mv"],
            "opamp_supply_ua": 140.0, "bias_supply_ua": 60.0, "branch_charge": case["branch_charge"]}


def test_cascade_bench_prints_the_model_without_transistors(monkeypatch, tmp_path, capsys):
    fake_environment(monkeypatch, tmp_path)
    monkeypatch.setattr(params, "measure", lambda *args: measured())

    def no_transistors(*args):
        raise AssertionError("the cascade bench ran the transistors")

    monkeypatch.setattr(transistors, "tone_run", no_transistors)
    monkeypatch.setattr(bench.model, "cascade_figures", lambda parameters, sections: dict(FIGURES))
    monkeypatch.setattr(bench.model, "a0_comparison", lambda parameters, sections: dict(COMPARISON))
    assert bench.main(["--cascade"]) == 0
    printed = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines())
    for name in ("corner_khz", "sfdr_db", "gain_50k_db", "rejection_db", "a0_corner_shift_pct", "ugf_mhz_oa2_hold"):
        assert name in printed
    assert float(printed["rejection_db"]) == 52.52
    assert "model_corner_khz" not in printed
    assert json.loads((tmp_path / "params.json").read_text())["vref"] == 0.65


def test_cascade_bench_needs_signoff(monkeypatch, capsys):
    monkeypatch.delenv("SIGNOFF_DIR", raising=False)
    assert bench.main(["--cascade"]) == 1
    assert "SIGNOFF_DIR" in capsys.readouterr().err
