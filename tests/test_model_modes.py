import json
from pathlib import Path

import numpy as np
import pytest

from filter import coefficients
from model import filter as model
from test_model import transfer

ROOT = Path(__file__).resolve().parents[1]
CASE = ROOT / "tests" / "cases" / "model_params.json"
MODES = list(coefficients.MODES)


def ideal_parameters():
    """The case parameters with op-amps of 1e12 gain and 1 THz GB, and no switch charge."""
    parameters = model.load_parameters(CASE)
    parameters["a0"]["a0"] = [1e12] * len(parameters["a0"]["a0"])
    for config in parameters["configs"].values():
        config.update(ugf_mhz=1e6 * config["beta"], gb_mhz=1e6, sr_v_us=1e9)
    parameters["branch_charge"] = {kind: [0.0] * model.CHARGE_TERMS for kind in ("transfer", "sampling")}
    return parameters


def deviation(units, expected):
    """Largest distance of the model with the units from the H(z) of the expected set."""
    freq, spectrum = transfer(model.biquad_from(ideal_parameters(), units=units))
    return np.max(np.abs(spectrum - coefficients.response(*coefficients.coefficients_of(expected), freq)))


def corner_error(units, expected, mode):
    """Distance of the model's corner with the units from the ideal corner of the expected set."""
    measured = model.mode_figures(model.biquad_from(ideal_parameters(), units=units), mode)["corner_khz"] * 1e3
    return abs(measured / coefficients.corner_hz(*coefficients.coefficients_of(expected)) - 1)


def swapped(units, first, second):
    result = dict(units)
    result[first], result[second] = units[second], units[first]
    return result


# unit sets

@pytest.mark.parametrize("mode", MODES)
def test_netlist_holds_each_mode_set(mode):
    assert model.mode_units(mode) == coefficients.MODES[mode]["units"]


def test_biquad_takes_the_mode_set():
    parameters = ideal_parameters()
    for mode in MODES:
        capacitance = model.biquad_from(parameters, mode=mode).c
        assert capacitance == {name: count * model.UNIT_F for name, count in model.mode_units(mode).items()}


def test_unknown_mode_fails():
    with pytest.raises(model.ModelError, match="unknown mode"):
        model.mode_units("2m")


def test_bank_units_follow_their_lines(tmp_path):
    netlist = tmp_path / "filter.spice"
    netlist.write_text("\n".join([f"XCca_{k} n1 v1 cap_cmim w=10u l=10u" for k in range(1, 4)]
                                 + ["XCca_sel1m_1 n1 v1 cap_cmim w=10u l=10u",
                                    "XCca_selnot500_1 n1 v1 cap_cmim w=10u l=10u"]) + "\n")
    assert model.mode_units("500k", netlist) == {"ca": 3}
    assert model.mode_units("250k", netlist) == {"ca": 4}
    assert model.mode_units("1m", netlist) == {"ca": 5}


# feedback factors

def test_the_500k_set_keeps_the_measured_loops():
    parameters = model.load_parameters(CASE)
    biquad = model.biquad_from(parameters, mode="500k")
    for amplifier, name in ((biquad.oa1, "oa1"), (biquad.oa2, "oa2")):
        for phase, kind in ((amplifier.integrating, "int"), (amplifier.holding, "hold")):
            config = parameters["configs"][f"{name}_{kind}"]
            assert phase.beta == pytest.approx(config["beta"], rel=1e-12)
            assert phase.ugf_hz == pytest.approx(config["ugf_mhz"] * 1e6, rel=1e-12)


def test_other_sets_scale_beta_by_their_branches():
    parameters = model.load_parameters(CASE)
    base = coefficients.MODES["500k"]["units"]
    units = coefficients.MODES["1m"]["units"]
    biquad = model.biquad_from(parameters, mode="1m")
    ideal = (units["cb"] + units["cdamp"]) / (units["cb"] + units["cdamp"] + units["ccp"])
    ideal_base = (base["cb"] + base["cdamp"]) / (base["cb"] + base["cdamp"] + base["ccp"])
    config = parameters["configs"]["oa2_int"]
    assert biquad.oa2.integrating.beta == pytest.approx(config["beta"] * ideal / ideal_base, rel=1e-12)
    assert biquad.oa2.integrating.ugf_hz == pytest.approx(config["ugf_mhz"] * 1e6 * ideal / ideal_base, rel=1e-12)
    assert biquad.oa1.integrating.beta < config["beta"]
    assert biquad.oa2.holding.beta == parameters["configs"]["oa2_hold"]["beta"]


# each mode against the coefficient script

@pytest.mark.parametrize("mode", MODES)
def test_ideal_opamps_give_each_mode_response(mode):
    units = model.mode_units(mode)
    assert deviation(units, units) < 1e-9


@pytest.mark.parametrize("mode", MODES)
def test_model_corner_of_each_mode(mode):
    units = model.mode_units(mode)
    assert corner_error(units, units, mode) < 0.005
    nominal = coefficients.MODES[mode]["corner_hz"]
    assert coefficients.corner_hz(*coefficients.coefficients_of(units)) == pytest.approx(nominal, rel=0.005)


# ccp and cdamp hold the same count in the 1 MHz and 250 kHz sets, so other pairs are swapped there
@pytest.mark.parametrize("mode, first, second", [
    ("1m", "ca", "cb"),
    ("1m", "ccp", "cb"),
    ("1m", "cin", "ca"),
    ("250k", "ca", "cb"),
    ("500k", "ccp", "cdamp"),
])
def test_swapped_branches_are_caught(mode, first, second):
    units = model.mode_units(mode)
    assert units[first] != units[second]
    wrong = swapped(units, first, second)
    assert deviation(wrong, units) > 0.01
    assert corner_error(wrong, units, mode) > 0.005


def test_another_mode_set_is_caught():
    assert deviation(model.mode_units("1m"), model.mode_units("500k")) > 0.1
    assert corner_error(model.mode_units("250k"), model.mode_units("500k"), "500k") > 0.1


# figures of a mode

def test_mode_gains_follow_the_ideal_response():
    for mode in MODES:
        units = model.mode_units(mode)
        result = model.mode_figures(model.biquad_from(ideal_parameters(), mode=mode), mode)
        k = coefficients.coefficients_of(units)
        nominal = coefficients.MODES[mode]["corner_hz"]
        for name, tone in (("gain_tenth_db", nominal / 10), ("gain_50k_db", 50e3),
                           ("gain_2x5_db", model.STOP_TONE_HZ[mode])):
            assert result[name] == pytest.approx(20 * np.log10(abs(coefficients.response(*k, tone))), abs=1e-6)


def test_measured_parameters_lower_each_corner():
    parameters = model.load_parameters(CASE)
    for mode in MODES:
        ideal = model.mode_figures(model.biquad_from(ideal_parameters(), mode=mode), mode)
        real = model.mode_figures(model.biquad_from(parameters, mode=mode), mode)
        assert real["corner_khz"] != pytest.approx(ideal["corner_khz"], rel=1e-4)
        assert real["corner_khz"] == pytest.approx(ideal["corner_khz"], rel=0.05)


def test_command_line_prints_the_mode_figures(tmp_path, capsys):
    path = tmp_path / "params.json"
    path.write_text(json.dumps(ideal_parameters()))
    assert model.main([str(path), "--mode", "1m"]) == 0
    printed = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines())
    assert set(printed) == {"corner_khz", "gain_tenth_db", "gain_50k_db", "gain_2x5_db", "ideal_corner_khz"}
    assert float(printed["corner_khz"]) == pytest.approx(float(printed["ideal_corner_khz"]), rel=0.005)
    assert float(printed["ideal_corner_khz"]) == pytest.approx(1000.34, abs=0.01)


def test_command_line_refuses_an_unknown_mode(tmp_path):
    with pytest.raises(SystemExit):
        model.main([str(CASE), "--mode", "2m"])
