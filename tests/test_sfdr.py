import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

from measure import sfdr, tones

ROOT = Path(__file__).resolve().parents[1]
PERIOD = sfdr.PERIOD


def held_output(harmonics_dbc=None, amplitude=0.125, tone=sfdr.TONE_HZ, level=0.65, stop=17e-6, step=1e-9):
    """A sampled-and-held output carrying the tone and harmonics at given levels below it."""
    time = np.arange(0, stop, step)
    held = np.floor(time / PERIOD) * PERIOD
    vout = level + amplitude * np.sin(2 * np.pi * tone * held)
    for order, dbc in (harmonics_dbc or {}).items():
        vout += amplitude * 10 ** (dbc / 20) * np.sin(2 * np.pi * order * tone * held + 0.3 * order)
    return time, vout


def measured(**kwargs):
    return sfdr.figures(*held_output(**kwargs))


def test_planted_second_harmonic_is_read():
    result = measured(harmonics_dbc={2: -55.0})
    assert result["h2_dbc"] == pytest.approx(-55.0, abs=0.1)
    assert result["sfdr_db"] == pytest.approx(55.0, abs=0.1)
    assert result["thd_db"] == pytest.approx(-55.0, abs=0.1)
    assert result["h3_dbc"] < -150


def test_planted_third_harmonic_lands_in_h3():
    result = measured(harmonics_dbc={3: -72.0})
    assert result["h3_dbc"] == pytest.approx(-72.0, abs=0.1)
    assert result["h2_dbc"] < -150
    assert result["sfdr_db"] == pytest.approx(72.0, abs=0.1)


@pytest.mark.parametrize("second, third", [(-60.0, -70.0), (-70.0, -60.0)])
def test_sfdr_takes_the_larger_spur(second, third):
    result = measured(harmonics_dbc={2: second, 3: third})
    assert result["sfdr_db"] == pytest.approx(60.0, abs=0.1)
    assert result["h2_dbc"] == pytest.approx(second, abs=0.1)
    assert result["h3_dbc"] == pytest.approx(third, abs=0.1)
    assert result["thd_db"] == pytest.approx(10 * np.log10(1e-6 + 1e-7), abs=0.1)


def test_spur_off_the_harmonics_sets_sfdr_but_not_thd():
    time, vout = held_output(harmonics_dbc={2: -70.0})
    vout += 0.125 * 10 ** (-62 / 20) * np.sin(2 * np.pi * 1.2e6 * np.floor(time / PERIOD) * PERIOD)
    result = sfdr.figures(time, vout)
    assert result["sfdr_db"] == pytest.approx(62.0, abs=0.1)
    assert result["thd_db"] == pytest.approx(-70.0, abs=0.1)


def test_factor_of_two_in_amplitude_is_six_db():
    plain = measured(harmonics_dbc={2: -60.0})
    time, vout = held_output(amplitude=0.25)
    vout += 0.125 * 1e-3 * np.sin(2 * np.pi * 2 * sfdr.TONE_HZ * np.floor(time / PERIOD) * PERIOD + 0.6)
    double = sfdr.figures(time, vout)
    assert double["tone_dbfs"] - plain["tone_dbfs"] == pytest.approx(20 * np.log10(2), abs=0.01)
    assert plain["tone_dbfs"] == pytest.approx(-6.02, abs=0.01)
    assert double["h2_dbc"] == pytest.approx(-60.0 - 20 * np.log10(2), abs=0.1)


def test_harmonics_alias_about_half_the_rate():
    # 40 cycles in 200 samples: the third harmonic of bin 40 is bin 120, read back at bin 80
    assert sfdr.harmonic_bin(3, 40, 200) == 80
    assert sfdr.harmonic_bin(2, 2, 200) == 4


def test_declared_tone_off_its_bin_fails():
    with pytest.raises(tones.MeasureError, match="not a bin"):
        sfdr.figures(*held_output(), tone_hz=101e3)


@pytest.mark.parametrize("tone", [110e3, 101e3, 99e3])
def test_record_with_its_tone_off_the_bin_fails(tone):
    # at bin 1 of 100 samples the tone's neighbours are DC and the second harmonic
    with pytest.raises(tones.MeasureError, match="off its bin"):
        sfdr.figures(*held_output(tone=tone))


def test_record_still_settling_fails():
    time, vout = held_output()
    vout += 0.01 * np.exp(-(time - sfdr.FIRST) / 2e-6)
    with pytest.raises(tones.MeasureError, match="not settled"):
        sfdr.figures(time, vout)


def test_tone_at_bin_one_of_one_hundred_samples():
    result = measured(harmonics_dbc={2: -80.0, 3: -90.0})
    assert result["h2_dbc"] == pytest.approx(-80.0, abs=0.1)
    assert result["h3_dbc"] == pytest.approx(-90.0, abs=0.1)
    assert sfdr.COUNT == 100 and sfdr.TONE_HZ * sfdr.COUNT * sfdr.PERIOD == pytest.approx(1.0)


def test_harmonics_on_shared_bins_fail():
    # a tone at a quarter of the rate puts its second harmonic at half the rate and its fourth on DC
    with pytest.raises(tones.MeasureError, match="share bins"):
        sfdr.spectrum(np.sin(np.pi / 2 * np.arange(200)), 10e6, 2.5e6, 1.0)


def test_short_record_fails():
    with pytest.raises(tones.MeasureError, match="shorter"):
        sfdr.figures(*held_output(), count=50)


def test_waveform_ending_before_the_record_fails():
    with pytest.raises(tones.MeasureError, match="outside the waveform"):
        sfdr.figures(*held_output(stop=12e-6))


def test_missing_tone_fails():
    with pytest.raises(tones.MeasureError, match="missing"):
        sfdr.figures(*held_output(amplitude=1e-3))


def run_cli(*args):
    return subprocess.run([sys.executable, str(ROOT / "measure" / "sfdr.py"), *args],
                          capture_output=True, text=True)


def test_cli_prints_figures(tmp_path):
    time, vout = held_output(harmonics_dbc={2: -56.0, 3: -75.0})
    np.savetxt(tmp_path / "vout.txt", np.column_stack([time, vout]))
    result = run_cli(str(tmp_path / "vout.txt"))
    assert result.returncode == 0, result.stderr
    printed = dict(line.split(" = ") for line in result.stdout.splitlines())
    assert set(printed) == {"sfdr_db", "thd_db", "h2_dbc", "h3_dbc", "tone_dbfs", "tone_mv"}
    assert float(printed["h2_dbc"]) == pytest.approx(-56.0, abs=0.1)


def test_cli_fails_on_missing_file(tmp_path):
    result = run_cli(str(tmp_path / "absent.txt"))
    assert result.returncode != 0
    assert "no such waveform" in result.stderr


def test_cli_fails_on_garbled_line(tmp_path):
    time, vout = held_output()
    np.savetxt(tmp_path / "vout.txt", np.column_stack([time, vout]))
    lines = (tmp_path / "vout.txt").read_text().splitlines()
    lines[12000] = lines[12000][:12] + " 6.5e-0.1"
    (tmp_path / "vout.txt").write_text("\n".join(lines) + "\n")
    result = run_cli(str(tmp_path / "vout.txt"))
    assert result.returncode != 0
    assert "not a row of numbers" in result.stderr


def test_cli_fails_on_off_bin_tone(tmp_path):
    time, vout = held_output()
    np.savetxt(tmp_path / "vout.txt", np.column_stack([time, vout]))
    result = run_cli(str(tmp_path / "vout.txt"), "--tone", "99e3")
    assert result.returncode != 0
    assert "not a bin" in result.stderr
