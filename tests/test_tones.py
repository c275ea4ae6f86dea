import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

from filter import coefficients
from measure import tones

ROOT = Path(__file__).resolve().parents[1]
PERIOD = 100e-9
FIRST = 18.048e-6
CORNER_KHZ = 499.132
UNITS = {"cin": 2, "cfb": 2, "ca": 11, "ccp": 6, "cb": 9, "cdamp": 5}


def held_output(gains, phases=None, amplitude=0.03, level=0.65, stop=41.2e-6, step=1e-9):
    """A sampled-and-held output whose value changes once a clock period, as vout does."""
    time = np.arange(0, stop, step)
    held = np.floor(time / PERIOD) * PERIOD
    vout = np.full_like(time, level)
    for tone, gain in gains.items():
        phase = 0.0 if phases is None else phases[tone]
        vout += amplitude * gain * np.sin(2 * np.pi * tone * held + phase)
    return time, vout


def ideal_gains(frequencies=tones.TONES_HZ):
    k1 = UNITS["cin"] / UNITS["ca"]
    k4 = UNITS["cfb"] / UNITS["ca"]
    k5 = UNITS["ccp"] / UNITS["cb"]
    k6 = UNITS["cdamp"] / UNITS["cb"]
    return {tone: abs(coefficients.response(k1, k4, k5, k6, tone)) for tone in frequencies}


def test_known_filter_is_measured():
    gains = ideal_gains()
    time, vout = held_output(gains)
    result = tones.figures(time, vout, 0.03, FIRST, PERIOD, 200)
    assert result["gain_50k_db"] == pytest.approx(20 * np.log10(gains[50e3]), abs=0.005)
    assert result["rejection_db"] == pytest.approx(20 * np.log10(gains[50e3] / gains[2.5e6]), abs=0.01)
    # 3 dB below its 50 kHz gain, the ideal set crosses at 499.132 kHz
    assert result["corner_khz"] == pytest.approx(CORNER_KHZ, abs=0.1)


def test_factor_of_two_in_amplitude_is_seen():
    gains = ideal_gains()
    time, vout = held_output(gains, amplitude=0.06)
    result = tones.figures(time, vout, 0.03, FIRST, PERIOD, 200)
    assert result["gain_50k_db"] == pytest.approx(20 * np.log10(2 * gains[50e3]), abs=0.01)


def test_flat_response_has_no_corner():
    gains = {tone: 1.0 for tone in tones.TONES_HZ}
    time, vout = held_output(gains)
    with pytest.raises(tones.MeasureError):
        tones.figures(time, vout, 0.03, FIRST, PERIOD, 200)


def test_swapped_tones_change_the_figures():
    gains = ideal_gains()
    swapped = dict(gains)
    swapped[50e3], swapped[2.5e6] = gains[2.5e6], gains[50e3]
    time, vout = held_output(swapped)
    with pytest.raises(tones.MeasureError):
        # the passband tone is now the smallest, so no -3 dB crossing follows it
        tones.figures(time, vout, 0.03, FIRST, PERIOD, 200)
    swapped = dict(gains)
    swapped[450e3], swapped[550e3] = gains[550e3], gains[450e3]
    time, vout = held_output(swapped)
    result = tones.figures(time, vout, 0.03, FIRST, PERIOD, 200)
    assert abs(result["corner_khz"] - CORNER_KHZ) > 10


def test_phase_does_not_move_gain():
    gains = ideal_gains()
    rng = np.random.default_rng(7)
    phases = {tone: rng.uniform(0, 2 * np.pi) for tone in tones.TONES_HZ}
    time, vout = held_output(gains, phases)
    result = tones.figures(time, vout, 0.03, FIRST, PERIOD, 200)
    assert result["gain_50k_db"] == pytest.approx(20 * np.log10(gains[50e3]), abs=0.005)


def test_off_bin_tone_fails():
    with pytest.raises(tones.MeasureError):
        tones.tone_amplitudes(np.zeros(200), 10e6, [123e3])


def test_window_outside_waveform_fails():
    time, vout = held_output(ideal_gains(), stop=30e-6)
    with pytest.raises(tones.MeasureError):
        tones.figures(time, vout, 0.03, FIRST, PERIOD, 200)



# four tones on a 100-sample record, as the model bench's transistor run takes them

MODEL_TONES_HZ = (100e3, 400e3, 500e3, 600e3)
MODEL_REFERENCE_HZ = 100e3


def model_record(gains, amplitude=0.03):
    time, vout = held_output(gains, amplitude=amplitude)
    return tones.sample(time, vout, FIRST, PERIOD, 100)


def test_four_tones_give_the_corner_of_the_exact_response():
    gains = ideal_gains(MODEL_TONES_HZ)
    exact_db = {tone: 20 * np.log10(gain) for tone, gain in gains.items()}
    expected = tones.corner({tone: exact_db[tone] for tone in (400e3, 500e3, 600e3)}, exact_db[MODEL_REFERENCE_HZ])
    gains_db, corner_hz = tones.gains_and_corner(model_record(gains), 1 / PERIOD, 0.03, MODEL_TONES_HZ, MODEL_REFERENCE_HZ)
    for tone in MODEL_TONES_HZ:
        assert gains_db[tone] == pytest.approx(exact_db[tone], abs=0.005)
    assert corner_hz == pytest.approx(expected, abs=100)
    # against 100 kHz instead of 50 kHz the ideal set crosses a little higher than 499.132 kHz
    assert CORNER_KHZ * 1e3 < corner_hz < CORNER_KHZ * 1e3 + 5e3


def test_four_tones_see_a_factor_of_two_in_amplitude():
    gains = ideal_gains(MODEL_TONES_HZ)
    plain_db, plain_hz = tones.gains_and_corner(model_record(gains), 1 / PERIOD, 0.03, MODEL_TONES_HZ, MODEL_REFERENCE_HZ)
    double_db, double_hz = tones.gains_and_corner(model_record(gains, amplitude=0.06), 1 / PERIOD, 0.03,
                                                  MODEL_TONES_HZ, MODEL_REFERENCE_HZ)
    for tone in MODEL_TONES_HZ:
        assert double_db[tone] - plain_db[tone] == pytest.approx(20 * np.log10(2), abs=0.01)
    assert double_hz == pytest.approx(plain_hz, abs=1)


def test_tone_missing_from_the_record_fails():
    gains = ideal_gains(MODEL_TONES_HZ)
    del gains[500e3]
    with pytest.raises(tones.MeasureError, match="missing"):
        tones.gains_and_corner(model_record(gains), 1 / PERIOD, 0.03, MODEL_TONES_HZ, MODEL_REFERENCE_HZ)


def test_tone_missing_from_the_list_fails():
    gains = ideal_gains(MODEL_TONES_HZ)
    record = model_record(gains)
    with pytest.raises(tones.MeasureError, match="three"):
        tones.gains_and_corner(record, 1 / PERIOD, 0.03, (100e3, 400e3, 600e3), MODEL_REFERENCE_HZ)
    with pytest.raises(tones.MeasureError, match="reference"):
        tones.gains_and_corner(record, 1 / PERIOD, 0.03, (400e3, 500e3, 600e3), MODEL_REFERENCE_HZ)


def test_four_tones_must_fall_on_bins():
    record = model_record(ideal_gains(MODEL_TONES_HZ))
    with pytest.raises(tones.MeasureError, match="bin"):
        tones.gains_and_corner(record, 1 / PERIOD, 0.03, (100e3, 400e3, 450e3, 500e3, 600e3), MODEL_REFERENCE_HZ)

def write(path, text):
    path.write_text(text)
    return path


def run_cli(*args, env=None):
    return subprocess.run([sys.executable, str(ROOT / "measure" / "tones.py"), *args],
                          capture_output=True, text=True, env=env)


def test_cli_prints_figures(tmp_path):
    time, vout = held_output(ideal_gains())
    np.savetxt(tmp_path / "vout.txt", np.column_stack([time, vout]))
    result = run_cli(str(tmp_path / "vout.txt"))
    assert result.returncode == 0, result.stderr
    names = [line.split(" = ")[0] for line in result.stdout.splitlines()]
    assert {"corner_khz", "gain_50k_db", "rejection_db"} <= set(names)


@pytest.mark.parametrize("content", ["", "0 0.65\n", "0 0.65\n1e-9 abc\n", "0 0.65 1\n1e-9 0.65\n"])
def test_cli_fails_on_bad_file(tmp_path, content):
    result = run_cli(str(write(tmp_path / "vout.txt", content)))
    assert result.returncode != 0
    assert "error" in result.stderr


def test_cli_fails_on_missing_file(tmp_path):
    result = run_cli(str(tmp_path / "absent.txt"))
    assert result.returncode != 0
    assert "no such waveform" in result.stderr


def test_cli_needs_a_folder():
    env = {key: value for key, value in __import__("os").environ.items() if key != "SIGNOFF_DIR"}
    result = run_cli(env=env)
    assert result.returncode != 0


MODE_RECORDS = {"250k": (7.248e-6, 200), "1m": (3.048e-6, 100)}


def mode_gains(mode, scale_stop=1.0):
    units = coefficients.MODES[mode]["units"]
    plan = tones.MODE_TONES[mode]
    frequencies = (plan["passband"], *plan["corner"], plan["stopband"])
    gains = {tone: abs(coefficients.response(*coefficients.coefficients_of(units), tone)) for tone in frequencies}
    gains[plan["stopband"]] *= scale_stop
    return gains, units


@pytest.mark.parametrize("mode", sorted(tones.MODE_TONES))
def test_known_mode_filter_is_measured(mode):
    gains, units = mode_gains(mode)
    first, count = MODE_RECORDS[mode]
    time, vout = held_output(gains, stop=first + count * PERIOD + 1e-6)
    result = tones.mode_figures(time, vout, 0.03, first, PERIOD, count, mode, units)
    ideal = coefficients.corner_hz(*coefficients.coefficients_of(units)) / 1e3
    # three tones 20% apart put the quadratic's crossing within 0.5% of the ideal corner
    assert result["corner_khz"] == pytest.approx(ideal, rel=0.005)
    assert result["gain_pass_db"] == pytest.approx(20 * np.log10(gains[tones.MODE_TONES[mode]["passband"]]), abs=0.005)
    assert abs(result["stop_error_db"]) < 0.02


@pytest.mark.parametrize("mode", sorted(tones.MODE_TONES))
def test_halved_stopband_tone_is_six_db_off(mode):
    gains, units = mode_gains(mode, scale_stop=0.5)
    first, count = MODE_RECORDS[mode]
    time, vout = held_output(gains, stop=first + count * PERIOD + 1e-6)
    result = tones.mode_figures(time, vout, 0.03, first, PERIOD, count, mode, units)
    assert result["stop_error_db"] == pytest.approx(-6.02, abs=0.05)


def test_mode_set_of_the_other_mode_is_caught():
    gains, _ = mode_gains("1m")
    first, count = MODE_RECORDS["1m"]
    time, vout = held_output(gains, stop=first + count * PERIOD + 1e-6)
    wrong = coefficients.MODES["500k"]["units"]
    result = tones.mode_figures(time, vout, 0.03, first, PERIOD, count, "1m", wrong)
    assert abs(result["stop_error_db"]) > 5


def test_mode_record_off_the_grid_fails():
    gains, units = mode_gains("250k")
    time, vout = held_output(gains, stop=20e-6)
    with pytest.raises(tones.MeasureError):
        # 100 samples are a 10 us record, on which 50 and 650 kHz are no bins
        tones.mode_figures(time, vout, 0.03, 7.248e-6, PERIOD, 100, "250k", units)


def test_mode_cli_fails_on_missing_waveform(tmp_path):
    result = subprocess.run([sys.executable, str(ROOT / "measure" / "tones.py"), str(tmp_path / "absent.txt"),
                             "--mode", "1m", "--first", "3.048e-6", "--count", "100"], capture_output=True, text=True)
    assert result.returncode != 0
    assert "error" in result.stderr
