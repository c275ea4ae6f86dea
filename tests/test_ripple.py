import math
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

from measure import ripple

ROOT = Path(__file__).resolve().parents[1]
PERIOD = 100e-9
FIRST = 6.048e-6


def held_output(amplitude, frequency=100e3, level=0.65, stop=26e-6, step=1e-9, extra=None):
    """An output held once a clock period, carrying ripple at one frequency."""
    time = np.arange(0, stop, step)
    held = np.floor(time / PERIOD) * PERIOD
    vout = level + amplitude * np.sin(2 * np.pi * frequency * held + 0.3)
    if extra is not None:
        vout += extra(held)
    return time, vout


def measure(time, vout, **keywords):
    settings = {"ripple": 0.01, "frequency": 100e3, "first": FIRST, "period": PERIOD, "count": 200}
    settings.update(keywords)
    return ripple.figures(time, vout, **settings)


def test_known_ripple_is_measured():
    time, vout = held_output(242e-6)
    result = measure(time, vout)
    assert result["ripple_uv"] == pytest.approx(242, rel=1e-3)
    assert result["psrr_db"] == pytest.approx(20 * math.log10(0.01 / 242e-6), abs=0.01)


def test_factor_of_two_is_six_db():
    small = measure(*held_output(100e-6))
    large = measure(*held_output(200e-6))
    assert small["psrr_db"] - large["psrr_db"] == pytest.approx(20 * math.log10(2), abs=0.01)


def test_other_frequency_is_not_counted():
    # a tone at 150 kHz, on its own bin, leaves the 100 kHz figure alone
    time, vout = held_output(50e-6, extra=lambda t: 1e-3 * np.sin(2 * np.pi * 150e3 * t))
    assert measure(time, vout)["ripple_uv"] == pytest.approx(50, rel=1e-3)


def test_ripple_off_its_bin_fails():
    time, vout = held_output(100e-6)
    with pytest.raises(ripple.MeasureError, match="not a bin"):
        measure(time, vout, frequency=123e3)


def test_window_past_the_record_fails():
    time, vout = held_output(100e-6, stop=20e-6)
    with pytest.raises(ripple.MeasureError, match="outside the waveform"):
        measure(time, vout)


def test_silent_output_fails():
    time, vout = held_output(0.0)
    with pytest.raises(ripple.MeasureError, match="no 100000 Hz"):
        measure(time, vout)


def run_cli(*arguments):
    return subprocess.run([sys.executable, str(ROOT / "measure" / "ripple.py"), *arguments],
                          capture_output=True, text=True)


def test_cli_prints_figures(tmp_path):
    time, vout = held_output(242e-6)
    np.savetxt(tmp_path / "vout.txt", np.column_stack([time, vout]))
    result = run_cli(str(tmp_path / "vout.txt"))
    assert result.returncode == 0, result.stderr
    values = dict(line.split(" = ") for line in result.stdout.splitlines())
    assert float(values["ripple_uv"]) == pytest.approx(242, rel=1e-3)
    assert float(values["psrr_db"]) == pytest.approx(32.3, abs=0.05)


@pytest.mark.parametrize("content", ["", "0 0.65\n", "0 0.65\n1e-9 abc\n"])
def test_cli_fails_on_bad_file(tmp_path, content):
    path = tmp_path / "vout.txt"
    path.write_text(content)
    result = run_cli(str(path))
    assert result.returncode != 0 and "error" in result.stderr


def test_cli_fails_on_missing_file(tmp_path):
    result = run_cli(str(tmp_path / "absent.txt"))
    assert result.returncode != 0 and "no such waveform" in result.stderr
