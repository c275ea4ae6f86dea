import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

from measure import okfalls, tones

ROOT = Path(__file__).resolve().parents[1]
VDD = 1.2


def ok_record(edges, stop=10e-6, step=1e-9):
    """ok from 0 V, switching to the given level at each (time, level) edge."""
    time = np.arange(0, stop, step)
    ok = np.zeros_like(time)
    for at, level in edges:
        ok[time >= at] = level
    return time, ok


def test_one_rise_counts_no_fall():
    assert okfalls.falls(*ok_record([(1e-6, VDD)]), VDD) == 0


def test_each_drop_after_the_first_rise_counts():
    edges = [(1e-6, VDD), (3e-6, 0.0), (4e-6, VDD), (6e-6, 0.1), (7e-6, VDD), (8e-6, 0.0)]
    assert okfalls.falls(*ok_record(edges), VDD) == 3


def test_dip_that_stays_above_the_low_threshold_is_no_fall():
    # ripple on a high ok, down to 0.5 of the supply, is not a logic fall
    assert okfalls.falls(*ok_record([(1e-6, VDD), (3e-6, 0.5 * VDD), (4e-6, VDD)]), VDD) == 0


def test_chatter_near_mid_rail_counts_once():
    # after a fall, ok must come back above the high threshold before a second fall counts
    edges = [(1e-6, VDD), (3e-6, 0.2), (3.5e-6, 0.6), (4e-6, 0.2), (4.5e-6, 0.6), (5e-6, 0.1)]
    assert okfalls.falls(*ok_record(edges), VDD) == 1


def test_low_before_the_first_rise_is_not_counted():
    edges = [(0.5e-6, 0.5), (0.7e-6, 0.0), (1e-6, VDD)]
    assert okfalls.falls(*ok_record(edges), VDD) == 0


@pytest.mark.parametrize("dip, expected", [(0.34, 1), (0.38, 0)])
def test_fall_threshold_is_three_tenths_of_the_supply(dip, expected):
    assert okfalls.falls(*ok_record([(1e-6, VDD), (3e-6, dip), (4e-6, VDD)]), VDD) == expected


def test_supply_twice_the_swing_is_no_rise():
    with pytest.raises(tones.MeasureError, match="never rose"):
        okfalls.falls(*ok_record([(1e-6, VDD)]), 2 * VDD)


def test_ok_that_never_rises_fails():
    with pytest.raises(tones.MeasureError, match="never rose"):
        okfalls.falls(*ok_record([]), VDD)


def test_non_finite_record_fails():
    time, ok = ok_record([(1e-6, VDD)])
    ok[500] = np.nan
    with pytest.raises(tones.MeasureError, match="not finite"):
        okfalls.falls(time, ok, VDD)


def run_cli(*arguments, environment=None):
    return subprocess.run([sys.executable, str(ROOT / "measure" / "okfalls.py"), *arguments],
                          capture_output=True, text=True, env=environment)


def test_cli_prints_the_count(tmp_path):
    time, ok = ok_record([(1e-6, VDD), (3e-6, 0.0), (4e-6, VDD)])
    np.savetxt(tmp_path / "ok.txt", np.column_stack([time, ok]))
    result = run_cli(str(tmp_path / "ok.txt"), "--vdd", "1.2")
    assert result.returncode == 0, result.stderr
    assert result.stdout.strip() == "ok_falls = 1"


def test_cli_reads_the_run_folder_and_its_supply(tmp_path):
    time, ok = ok_record([(1e-6, 1.14)])
    np.savetxt(tmp_path / "ok.txt", np.column_stack([time, ok]))
    environment = {"PATH": "/usr/bin:/bin", "SIGNOFF_DIR": str(tmp_path), "SIGNOFF_VDD": "1.14"}
    result = run_cli(environment=environment)
    assert result.returncode == 0, result.stderr
    assert result.stdout.strip() == "ok_falls = 0"


@pytest.mark.parametrize("content", ["", "0 0\n", "0 0\n1e-9 abc\n"])
def test_cli_fails_on_bad_file(tmp_path, content):
    (tmp_path / "ok.txt").write_text(content)
    result = run_cli(str(tmp_path / "ok.txt"), "--vdd", "1.2")
    assert result.returncode != 0 and "error" in result.stderr


def test_cli_fails_without_a_supply(tmp_path):
    time, ok = ok_record([(1e-6, VDD)])
    np.savetxt(tmp_path / "ok.txt", np.column_stack([time, ok]))
    result = run_cli(str(tmp_path / "ok.txt"), environment={"PATH": "/usr/bin:/bin"})
    assert result.returncode != 0 and "SIGNOFF_VDD" in result.stderr
