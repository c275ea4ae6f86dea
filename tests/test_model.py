import json
import math
from pathlib import Path

import numpy as np
import pytest

from filter import coefficients
from model import filter as model

ROOT = Path(__file__).resolve().parents[1]
CASE = ROOT / "tests" / "cases" / "model_params.json"
UNITS = {"cin": 2, "cfb": 2, "ca": 11, "ccp": 6, "cb": 9, "cdamp": 5}
K1, K4, K5, K6 = 2 / 11, 2 / 11, 6 / 9, 5 / 9
FAST = 1e15


def amplifier(gain, integrating_beta, ugf=FAST, slew=1e15, noise=0.0):
    return model.Amplifier(np.array([-1.0, 1.0]), np.array([gain, gain]),
                           model.Phase(ugf, integrating_beta, slew), model.Phase(ugf, 1.0, slew), noise)


def biquad(gain=1e12, ugf=FAST, noise=0.0, charge=None):
    """The filter with no parasitic capacitance, so that each beta is set by the branches alone."""
    beta1 = UNITS["ca"] / (UNITS["ca"] + UNITS["cin"] + UNITS["cfb"])
    beta2 = (UNITS["cb"] + UNITS["cdamp"]) / (UNITS["cb"] + UNITS["cdamp"] + UNITS["ccp"])
    return model.Biquad(amplifier(gain, beta1, ugf, noise=noise), amplifier(gain, beta2, ugf, noise=noise), UNITS,
                        charge=charge)


def transfer(filter_model, count=2048):
    impulse = np.zeros(count)
    impulse[0] = 1e-3
    spectrum = np.fft.rfft(filter_model.run(impulse)) / 1e-3
    return np.arange(len(spectrum)) * model.CLOCK_HZ / count, spectrum


def finite_gain_response(gain, freq):
    """H(z) of the biquad with op-amps of DC gain A and no parasitic capacitance."""
    z = np.exp(2j * np.pi * freq / model.CLOCK_HZ)
    a1, b1 = 1 + 1 / gain + (K1 + K4) / gain, 1 + 1 / gain
    a2, b2 = (1 + K6) * (1 + 1 / gain) + K5 / gain, 1 + 1 / gain
    return -K1 * K5 * z / ((a2 * z - b2) * (a1 * z - b1) + K4 * K5 * z)


def corner(response):
    grid = np.linspace(300e3, 700e3, 40001)
    magnitude = np.abs(response(grid)) / abs(response(np.array([0.0]))[0])
    return grid[np.nonzero(magnitude < 1 / np.sqrt(2))[0][0]]


# charge transfer against the coefficient script

def test_ideal_opamps_give_the_coefficient_response():
    freq, spectrum = transfer(biquad())
    expected = coefficients.response(K1, K4, K5, K6, freq)
    assert np.max(np.abs(spectrum - expected)) < 1e-9


def test_swapped_phases_are_caught():
    freq, spectrum = transfer(biquad())
    # OA2 integrating ahead of OA1 would put the output a period earlier
    early = coefficients.response(K1, K4, K5, K6, freq) * np.exp(2j * np.pi * freq / model.CLOCK_HZ)
    assert np.max(np.abs(spectrum - early)) > 0.1


def test_finite_gain_moves_the_corner_as_the_closed_form_says():
    gain = 100.0
    freq, spectrum = transfer(biquad(gain=gain))
    assert np.max(np.abs(spectrum - finite_gain_response(gain, freq))) < 1e-9

    ideal = corner(lambda f: coefficients.response(K1, K4, K5, K6, f))
    lossy = corner(lambda f: finite_gain_response(gain, f))
    assert abs(ideal - 499.13e3) < 50
    assert abs(lossy - ideal) > 1e3


def test_tone_gains_of_the_ideal_filter():
    tones = (100e3, 400e3, 500e3, 600e3)
    gains, corner_hz = model.tone_gains(biquad(), tones, 0.03)
    assert corner_hz == pytest.approx(499.45e3, abs=50)
    for tone in tones:
        expected = 20 * np.log10(abs(coefficients.response(K1, K4, K5, K6, tone)))
        assert gains[tone] == pytest.approx(expected, abs=1e-6)


# switch charge

def test_zero_charge_changes_no_sample():
    level = np.linspace(-0.5, 0.5, 101)
    bent = model.Amplifier(level, 3000 * (1 - (level / 0.6) ** 2), model.Phase(20e6, 0.73, 30e6),
                           model.Phase(25e6, 0.95, 30e6), 16e-9, 0.4e-3)
    plain = model.Biquad(bent, bent, UNITS)
    zero = model.Biquad(bent, bent, UNITS, charge={name: [0.0] * 4 for name in model.BRANCH_KINDS})
    count = 2048
    vin = 0.125 * np.sin(2 * np.pi * 41 / count * np.arange(count))
    kicks = plain.noise_record(count, np.random.default_rng(1))
    assert np.array_equal(plain.run(vin, kicks), zero.run(vin, kicks))


@pytest.mark.parametrize("branch", ["cin", "cfb", "ccp", "cdamp"])
@pytest.mark.parametrize("slope", [0.02, -0.03])
def test_linear_charge_scales_its_branch(branch, slope):
    freq, spectrum = transfer(biquad(charge={branch: [0.0, slope, 0.0, 0.0]}))
    scaled = dict(zip(("cin", "cfb", "ccp", "cdamp"), (K1, K4, K5, K6)))
    scaled[branch] *= 1 + slope
    expected = coefficients.response(scaled["cin"], scaled["cfb"], scaled["ccp"], scaled["cdamp"], freq)
    assert np.max(np.abs(spectrum - expected)) < 1e-9
    assert np.max(np.abs(spectrum - coefficients.response(K1, K4, K5, K6, freq))) > 0.01


def test_linear_input_charge_sets_the_dc_gain():
    vin = np.full(400, 0.1)
    out = biquad(charge={"cin": [0.0, 0.02, 0.0, 0.0]}).run(vin)
    assert out[-1] == pytest.approx(-0.1 * (UNITS["cin"] * 1.02) / UNITS["cfb"], rel=1e-9)


def test_constant_input_charge_offsets_the_output():
    out = biquad(charge={"cin": [1e-3, 0.0, 0.0, 0.0]}).run(np.zeros(400))
    assert out[-1] == pytest.approx(-1e-3 * UNITS["cin"] / UNITS["cfb"], rel=1e-9)


@pytest.mark.parametrize("order, term", [(2, 0.02), (3, 0.5)])
def test_curved_input_charge_gives_its_harmonic(order, term):
    """v + q v^2 holds q A^2 / 2 at twice the tone, and v + q v^3 holds q A^3 / 4 at three times it."""
    count, cycles = 4096, 41
    terms = [0.0] * 4
    terms[order] = term
    result = model.sfdr(biquad(charge={"cin": terms}), count=count, cycles=cycles, noise=False)
    amplitude = model.FULL_SCALE_PEAK * 10 ** (-6 / 20)
    tone = cycles * model.CLOCK_HZ / count
    gain = abs(coefficients.response(K1, K4, K5, K6, np.array([tone, order * tone])))
    expected = 20 * np.log10(term * amplitude ** (order - 1) / 2 ** (order - 1) * gain[1] / gain[0])
    assert result[f"h{order}_dbc"] == pytest.approx(expected, abs=0.1)
    assert result["sfdr_db"] == pytest.approx(-expected, abs=0.1)


# settling

def test_linear_settling_follows_the_loop_time_constant():
    phase = model.Phase(20e6, 0.7, 1e9)
    seconds = 3 * phase.tau
    end = model.settle(0.0, 0.01, seconds, phase)
    assert 0.01 - end == pytest.approx(0.01 * math.exp(-3), rel=1e-9)
    assert phase.tau == pytest.approx(1 / (2 * math.pi * 20e6))

    # twice the gain-bandwidth would leave exp(-6) of the step
    faster = model.settle(0.0, 0.01, seconds, model.Phase(40e6, 0.7, 1e9))
    assert abs((0.01 - faster) - 0.01 * math.exp(-3)) > 0.5 * 0.01 * math.exp(-3)


def test_slewing_ramps_at_the_slew_rate():
    phase = model.Phase(20e6, 0.7, 10e6)
    assert model.settle(0.0, 1.0, 20e-9, phase) == pytest.approx(0.2, rel=1e-12)
    assert model.settle(0.5, -0.5, 20e-9, phase) == pytest.approx(0.3, rel=1e-12)

    # past the slew, the tail starts at SR tau from the end
    slewing = (1.0 - 10e6 * phase.tau) / 10e6
    end = model.settle(0.0, 1.0, slewing + phase.tau, phase)
    assert 1.0 - end == pytest.approx(10e6 * phase.tau * math.exp(-1), rel=1e-9)


def test_slow_settling_lowers_the_corner_gain():
    tones = (100e3, 400e3, 500e3, 600e3)
    fast, _ = model.tone_gains(biquad(), tones, 0.03)
    slow, _ = model.tone_gains(biquad(ugf=8e6), tones, 0.03)
    assert abs(slow[500e3] - fast[500e3]) > 0.05


# noise

def test_one_sampled_capacitor_gives_kt_over_c():
    sigma = math.sqrt(model.BOLTZMANN * 300 / 1e-12)
    flat = np.ones(2049)
    assert model.folded_noise(sigma, flat, model.CLOCK_HZ, model.CLOCK_HZ / 2) == pytest.approx(sigma, rel=1e-12)
    assert sigma == pytest.approx(64.4e-6, rel=1e-3)
    half = model.folded_noise(sigma, flat, model.CLOCK_HZ, model.CLOCK_HZ / 4)
    assert half == pytest.approx(sigma / math.sqrt(2), rel=2e-3)


def test_input_branch_noise_is_its_kt_over_c_through_the_filter():
    filter_model = biquad()
    count = 4096
    noise = filter_model.noise(count=count)

    freq = np.arange(count // 2 + 1) * model.CLOCK_HZ / count
    cin = UNITS["cin"] * model.UNIT_F
    sigma = math.sqrt(2 * model.BOLTZMANN * filter_model.kelvin / cin)
    expected = model.folded_noise(sigma, coefficients.response(K1, K4, K5, K6, freq), model.CLOCK_HZ, model.BAND_HZ)
    assert noise["cin"] == pytest.approx(expected, rel=1e-4)
    assert noise["cfb"] == pytest.approx(expected, rel=1e-4)
    assert noise["oa1_int"] == 0.0


def test_opamp_noise_follows_its_density():
    quiet = biquad().noise()
    loud = biquad(noise=16e-9).noise()
    doubled = biquad(noise=32e-9).noise()
    opamp = [name for name in model.SOURCES if name.startswith("oa")]
    assert all(quiet[name] == 0.0 for name in opamp)
    for name in opamp:
        assert doubled[name] == pytest.approx(2 * loud[name], rel=1e-6)
    assert loud["total"] > quiet["total"]


# distortion

def test_linear_opamps_make_no_spur():
    result = model.sfdr(biquad(gain=1e4), count=4096, cycles=41, noise=False)
    assert result["sfdr_db"] > 140


def test_falling_gain_makes_spurs():
    level = np.linspace(-0.5, 0.5, 101)
    gain = 3000 * (1 - (level / 0.6) ** 2)
    bent = model.Amplifier(level, gain, model.Phase(FAST, 0.73, 1e15), model.Phase(FAST, 1.0, 1e15))
    straight = model.Amplifier(level, np.full_like(level, 3000.0),
                               model.Phase(FAST, 0.73, 1e15), model.Phase(FAST, 1.0, 1e15))
    curved = model.sfdr(model.Biquad(bent, bent, UNITS), count=4096, cycles=41, noise=False)
    flat = model.sfdr(model.Biquad(straight, straight, UNITS), count=4096, cycles=41, noise=False)
    assert 60 < curved["sfdr_db"] < flat["sfdr_db"] - 20


def test_noise_floor_falls_with_the_record():
    filter_model = biquad(gain=1e4, ugf=30e6, noise=16e-9)
    total = filter_model.noise()["total"]
    signal = (model.FULL_SCALE_PEAK / 2) ** 2 / 2
    for count in (4096, 16384):
        result = model.sfdr(filter_model, count=count)
        expected = 10 * np.log10(total**2 / (signal * count * model.BAND_HZ / model.CLOCK_HZ))
        assert result["floor_db"] == pytest.approx(expected, abs=0.5)
    assert result["tone_hz"] == pytest.approx(100e3, rel=1e-2)


def test_record_is_long_enough_for_a_90_db_floor():
    filter_model = biquad()
    assert model.record_length(filter_model, 100e-6) == 65536
    assert model.record_length(filter_model, 300e-6) == 262144
    assert model.record_length(filter_model, 300e-6, floor_db=-100) == 4194304


def test_repeating_sample_phases_are_refused():
    with pytest.raises(model.ModelError, match="repeat"):
        model.sfdr(biquad(), count=4096, cycles=40)


# calibration

@pytest.mark.parametrize("sigma_count", np.linspace(-5, 5, 41))
def test_search_residual_lies_within_one_step(sigma_count):
    step = 0.158e-3
    offset = sigma_count * 0.77e-3
    code, residual = model.calibrate(offset, step)
    assert 0 < residual <= step
    assert residual == pytest.approx(offset - (code - model.MID_CODE) * step, abs=1e-15)


def test_search_moves_the_code_the_right_way():
    code, residual = model.calibrate(1.0e-3, 0.158e-3)
    assert code == 38
    assert residual == pytest.approx(1.0e-3 - 6 * 0.158e-3)
    code, _ = model.calibrate(-1.0e-3, 0.158e-3)
    assert code == 25


def test_decision_error_widens_the_residual():
    _, residual = model.calibrate(0.0, 0.158e-3, decision_error=-20e-6)
    assert residual == pytest.approx(0.158e-3)
    _, residual = model.calibrate(0.0, 0.158e-3, decision_error=20e-6)
    assert residual == pytest.approx(0.0)


@pytest.mark.parametrize("offset", [5.3e-3, -5.3e-3])
def test_offset_beyond_the_trim_range_fails(offset):
    with pytest.raises(model.ModelError, match="beyond the trim range"):
        model.calibrate(offset, 0.158e-3)


# parameter file

def test_case_parameters_give_every_figure():
    result = model.figures(model.load_parameters(CASE), record=4096)
    for name in ("noise_uvrms", "dr_db", "sfdr_db", "a0_db", "a0_min_db"):
        assert math.isfinite(result[name])
    assert result["a0_db"] == pytest.approx(20 * math.log10(3000), abs=0.01)


def test_missing_parameter_file_fails(tmp_path):
    with pytest.raises(model.ModelError, match="no such parameter file"):
        model.load_parameters(tmp_path / "params.json")


def test_empty_parameter_file_fails(tmp_path):
    path = tmp_path / "params.json"
    path.write_text("\n")
    with pytest.raises(model.ModelError, match="empty"):
        model.load_parameters(path)


def test_garbled_parameter_file_fails(tmp_path):
    path = tmp_path / "params.json"
    path.write_text(CASE.read_text()[:200])
    with pytest.raises(model.ModelError, match="not a JSON parameter file"):
        model.load_parameters(path)


@pytest.mark.parametrize("change, message", [
    (lambda p: p["configs"].pop("oa2_hold"), "configs.oa2_hold is missing"),
    (lambda p: p["configs"]["oa1_int"].update(gb_mhz="fast"), "gb_mhz is not a finite number"),
    (lambda p: p["configs"]["oa1_int"].update(beta=-0.5), "beta must be above zero"),
    (lambda p: p["a0"]["a0"].pop(), "equal length"),
    (lambda p: p["a0"].update(vout=p["a0"]["vout"][::-1]), "must rise"),
    (lambda p: p.pop("vn_100k_nv"), "vn_100k_nv is missing"),
    (lambda p: p.pop("branch_charge"), "branch_charge is missing"),
    (lambda p: p["branch_charge"].pop("sampling"), "branch_charge.sampling is missing"),
    (lambda p: p["branch_charge"].update(transfer="-0.7e-3"), "q0 to q3"),
    (lambda p: p["branch_charge"]["transfer"].__setitem__(2, "1e-3"), "branch_charge.transfer is not a finite"),
    (lambda p: p["branch_charge"]["sampling"].__setitem__(0, math.nan), "branch_charge.sampling is not a finite"),
    (lambda p: p["branch_charge"]["transfer"].pop(), "q0 to q3"),
    (lambda p: p["branch_charge"]["sampling"].append(1e-3), "q0 to q3"),
])
def test_incomplete_parameters_fail(tmp_path, change, message):
    parameters = json.loads(CASE.read_text())
    change(parameters)
    path = tmp_path / "params.json"
    path.write_text(json.dumps(parameters))
    with pytest.raises(model.ModelError, match=message):
        model.load_parameters(path)


def test_command_line_fails_on_a_bad_file(tmp_path, capsys):
    assert model.main([str(tmp_path / "none.json")]) == 1
    assert "no such parameter file" in capsys.readouterr().err
