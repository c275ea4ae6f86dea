import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

from measure import settle
from measure.tones import MeasureError

ROOT = Path(__file__).resolve().parents[1]
VREF = 0.65


def enable_run(start=14e-6, tau=0.5e-6, step=-0.1, vos1=0.3e-3, vos2=-0.6e-3, stop=22.1e-6, kick=5e-3):
    """vout steps at start and settles exponentially; n1 and n2 carry offsets plus kicks that decay in each phase."""
    time = np.arange(0, stop, 0.5e-9)
    vout = np.where(time < start, VREF, VREF + step * (1 - np.exp(-(time - start) / tau)))
    since_edge = np.mod(time - 50e-9, 50e-9)
    glitch = kick * np.exp(-since_edge / 2e-9)
    n1 = VREF + vos1 + glitch
    n2 = VREF + vos2 - glitch
    return np.column_stack([time, vout, np.full_like(time, VREF), n1, n2])


def test_known_settling_time():
    # 1% of the step is reached 4.6 tau after the output starts to move
    data = enable_run(start=14e-6, tau=0.5e-6)
    result, _ = settle.figures(data, 1e-6, -0.1, 50e-9, 100e-9, 3e-6)
    assert result == pytest.approx(13e-6 + 4.61 * 0.5e-6, abs=0.11e-6)


def test_slower_settling_is_longer():
    fast, _ = settle.figures(enable_run(tau=0.3e-6), 1e-6, -0.1, 50e-9, 100e-9, 3e-6)
    slow, _ = settle.figures(enable_run(tau=0.6e-6), 1e-6, -0.1, 50e-9, 100e-9, 3e-6)
    assert slow - fast == pytest.approx(4.61 * 0.3e-6, abs=0.11e-6)


@pytest.mark.parametrize("vos1, vos2", [(0.3e-3, -1.5e-3), (-1.5e-3, 0.3e-3)])
def test_offsets_in_both_orders(vos1, vos2):
    data = enable_run(vos1=vos1, vos2=vos2)
    _, (got1, got2) = settle.figures(data, 1e-6, -0.1, 50e-9, 100e-9, 3e-6)
    assert got1 == pytest.approx(vos1, abs=20e-6)
    assert got2 == pytest.approx(vos2, abs=20e-6)


@pytest.mark.parametrize("order", [(0.2e-3, -0.9e-3, 0.5e-3, -0.1e-3), (-0.1e-3, 0.5e-3, -0.9e-3, 0.2e-3)])
def test_four_offsets_in_both_orders(order):
    data = enable_run(step=0.1, vos1=order[0], vos2=order[1])
    extra = [VREF + order[2] + 0 * data[:, 0], VREF + order[3] + 0 * data[:, 0]]
    data = np.column_stack([data, *extra])
    _, found = settle.figures(data, 1e-6, 0.1, 50e-9, 100e-9, 3e-6, ops=4)
    assert found == pytest.approx(list(order), abs=20e-6)


def test_four_op_amps_need_seven_columns(tmp_path):
    path = tmp_path / "enable.txt"
    np.savetxt(path, enable_run())
    result = subprocess.run([sys.executable, str(ROOT / "measure" / "settle.py"), str(path), "--ops", "4"],
                            capture_output=True, text=True)
    assert result.returncode == 1
    assert "columns" in result.stderr


def test_wrong_sign_step_fails():
    with pytest.raises(MeasureError):
        settle.figures(enable_run(step=+0.1), 1e-6, -0.1, 50e-9, 100e-9, 3e-6)


def test_half_step_fails():
    with pytest.raises(MeasureError):
        settle.figures(enable_run(step=-0.05), 1e-6, -0.1, 50e-9, 100e-9, 3e-6)


def test_still_moving_fails():
    with pytest.raises(MeasureError):
        settle.figures(enable_run(start=19e-6, tau=2e-6, stop=22.1e-6), 1e-6, -0.1, 50e-9, 100e-9, 3e-6)


def run_cli(path):
    return subprocess.run([sys.executable, str(ROOT / "measure" / "settle.py"), str(path)],
                          capture_output=True, text=True)


def test_cli_prints_each_offset_as_magnitude(tmp_path):
    np.savetxt(tmp_path / "enable.txt", enable_run(vos1=0.3e-3, vos2=-1.5e-3)[::4])
    result = run_cli(tmp_path / "enable.txt")
    assert result.returncode == 0, result.stderr
    values = [float(line.split(" = ")[1]) for line in result.stdout.splitlines() if line.startswith("vos_mv")]
    assert values == pytest.approx([0.3, 1.5], abs=0.02)


@pytest.mark.parametrize("content", ["", "0 0.65 0.65 0.65 0.65\n", "0 0.65 0.65\n1e-9 0.65 0.65\n",
                                     "0 0.65 0.65 0.65 0.65\n1e-9 x 0.65 0.65 0.65\n"])
def test_cli_fails_on_bad_file(tmp_path, content):
    (tmp_path / "enable.txt").write_text(content)
    result = run_cli(tmp_path / "enable.txt")
    assert result.returncode != 0
    assert "error" in result.stderr


def test_cli_fails_on_missing_file(tmp_path):
    result = run_cli(tmp_path / "absent.txt")
    assert result.returncode != 0


def first_order_step(start, tau, step=-0.1, stop=22.1e-6, sample=1e-9):
    time = np.arange(0, stop, sample)
    vout = VREF + step * (1 - np.exp(-np.clip(time - start, 0, None) / tau))
    return time, vout, np.full_like(time, VREF)


@pytest.mark.parametrize("tau", [0.15e-6, 0.6e-6])
def test_known_rise_time(tau):
    time, vout, vref = first_order_step(14.05e-6, tau)
    instants = np.arange(50e-9 - 2e-9, time[-1], 100e-9)
    rise = settle.rise_time(instants, np.interp(instants, time, vout), np.interp(instants, time, vref), 14.05e-6)
    # a single pole rises from 10 to 90% in tau ln 9
    assert rise == pytest.approx(tau * np.log(9), rel=0.03)


def test_rise_of_a_falling_and_a_rising_step_agree():
    instants = np.arange(48e-9, 22e-6, 100e-9)
    rises = []
    for step in (-0.1, 0.1):
        time, vout, vref = first_order_step(14.05e-6, 0.3e-6, step)
        rises.append(settle.rise_time(instants, np.interp(instants, time, vout), np.interp(instants, time, vref),
                                      14.05e-6))
    assert rises[0] == pytest.approx(rises[1], rel=1e-6)


def test_no_step_after_start_fails():
    instants = np.arange(48e-9, 22e-6, 100e-9)
    with pytest.raises(MeasureError):
        settle.rise_time(instants, np.full_like(instants, VREF), np.full_like(instants, VREF), 14e-6)


def test_done_time_and_missing_done(tmp_path):
    path = tmp_path / "done.txt"
    time = np.arange(0, 20e-6, 10e-9)
    done = np.where(time > 14.05e-6, 1.2, 0.0)
    np.savetxt(path, np.column_stack([time, done]))
    assert settle.done_time(path, 0.6) == pytest.approx(14.05e-6, abs=11e-9)
    np.savetxt(path, np.column_stack([time, np.zeros_like(time)]))
    with pytest.raises(MeasureError):
        settle.done_time(path, 0.6)
    with pytest.raises(MeasureError):
        settle.done_time(tmp_path / "absent.txt", 0.6)
