import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

from measure import clockphases
from measure.tones import MeasureError

ROOT = Path(__file__).resolve().parents[1]
VDD = 1.2
EDGE = 0.2e-9


def window(time, start, stop):
    """1 between start and stop, with linear edges centred on those times."""
    return np.clip((time - start) / EDGE + 0.5, 0, 1) - np.clip((time - stop) / EDGE + 0.5, 0, 1)


def phases(advance=(1.5, 1.5, 1.5, 1.5), skew=(0.0, 0.0, 0.0, 0.0), gap=(1.6, 1.6)):
    """Columns as the deck writes them: phase 1 on until 1.202 us, phase 2 until 1.252 us, then phase 1 again."""
    time = np.arange(1.15e-6, 1.3e-6, 0.01e-9)
    off1 = 1.202e-6
    on2 = off1 + gap[0] * 1e-9
    off2 = 1.252e-6
    on1 = off2 + gap[1] * 1e-9
    columns = [time]
    for k, name in enumerate(("p1", "p1b", "p2", "p2b")):
        early = advance[k] * 1e-9
        lead = skew[k] * 1e-9
        if name.startswith("p1"):
            late = 1 - window(time, off1, on1)
            first = 1 - window(time, off1 - early, on1 - lead)
        else:
            late = window(time, on2, off2)
            first = window(time, on2 - lead, off2 - early)
        if name.endswith("b"):
            late, first = 1 - late, 1 - first
        columns.append((name, late, first))
    by_name = {name: (late, first) for name, late, first in columns[1:]}
    data = [time]
    for phase in ("p1", "p2"):
        late, first = by_name[phase]
        late_b, first_b = by_name[phase + "b"]
        data += [VDD * late, VDD * late_b, VDD * first, VDD * first_b]
    data.append(np.full_like(time, VDD))
    return np.column_stack(data)


def test_known_advance_skew_and_gap():
    off, on = clockphases.edges(phases((1.2, 1.4, 1.6, 1.8), (0.05, -0.1, 0.2, 0.0), (1.3, 2.5)), 1.2e-6)
    advance, skew, gap12, gap21 = clockphases.figures(off, on)
    assert advance == pytest.approx([1.2, 1.4, 1.6, 1.8], abs=0.01)
    assert skew == pytest.approx([0.05, -0.1, 0.2, 0.0], abs=0.01)
    # p2a and p1a turn on 0.2 and 0.05 ns ahead of their late twins
    assert gap12 == pytest.approx(1.1, abs=0.01)
    assert gap21 == pytest.approx(2.45, abs=0.01)


def test_gap_ends_at_the_earliest_turn_on():
    # p1a turning on 0.3 ns ahead of p1 shortens the gap into phase 1; p2a turning on late leaves it alone
    off, on = clockphases.edges(phases(skew=(0.3, 0.0, -0.3, 0.0)), 1.2e-6)
    _, _, gap12, gap21 = clockphases.figures(off, on)
    assert gap21 == pytest.approx(1.3, abs=0.01)
    assert gap12 == pytest.approx(1.6, abs=0.01)


def test_gap_starts_at_the_latest_turn_off():
    # a negative advance puts the advanced signal last, and the gap is taken from it
    off, on = clockphases.edges(phases(advance=(1.5, -0.4, 1.5, 1.5)), 1.2e-6)
    _, _, gap12, gap21 = clockphases.figures(off, on)
    assert gap12 == pytest.approx(1.2, abs=0.01)
    assert gap21 == pytest.approx(1.6, abs=0.01)


@pytest.mark.parametrize("gap", [(1.1, 2.7), (2.7, 1.1)])
def test_each_direction_keeps_its_gap(gap):
    off, on = clockphases.edges(phases(gap=gap), 1.2e-6)
    _, _, gap12, gap21 = clockphases.figures(off, on)
    assert (gap12, gap21) == pytest.approx(gap, abs=0.01)


def test_swapped_late_and_advanced_give_a_negative_advance():
    data = phases((1.5, 1.5, 1.5, 1.5))
    data[:, [1, 3]] = data[:, [3, 1]]
    off, on = clockphases.edges(data, 1.2e-6)
    advance, _, _, _ = clockphases.figures(off, on)
    assert advance[0] == pytest.approx(-1.5, abs=0.01)
    assert advance[1] == pytest.approx(1.5, abs=0.01)


def test_a_signal_that_never_switches_fails():
    data = phases()
    data[:, 6] = VDD
    with pytest.raises(MeasureError):
        clockphases.edges(data, 1.2e-6)


def test_cli(tmp_path):
    np.savetxt(tmp_path / "phases.txt", phases((1.2, 1.4, 1.6, 1.8)))
    script = str(ROOT / "measure" / "clockphases.py")
    good = subprocess.run([sys.executable, script, str(tmp_path / "phases.txt")], capture_output=True, text=True)
    assert good.returncode == 0, good.stderr
    lines = good.stdout.splitlines()
    assert [line for line in lines if line.startswith("advance_ns")] == [
        "advance_ns = 1.2000", "advance_ns = 1.4000", "advance_ns = 1.6000", "advance_ns = 1.8000"]
    assert "advance_min_ns = 1.2000" in lines and "advance_max_ns = 1.8000" in lines
    assert len([line for line in lines if line.startswith("nonoverlap_ns")]) == 2

    missing = subprocess.run([sys.executable, script, str(tmp_path / "absent.txt")], capture_output=True, text=True)
    assert missing.returncode != 0
    (tmp_path / "garbled.txt").write_text("0 1 2\n1 x 3\n")
    garbled = subprocess.run([sys.executable, script, str(tmp_path / "garbled.txt")], capture_output=True, text=True)
    assert garbled.returncode != 0
    np.savetxt(tmp_path / "narrow.txt", phases()[:, :5])
    narrow = subprocess.run([sys.executable, script, str(tmp_path / "narrow.txt")], capture_output=True, text=True)
    assert narrow.returncode != 0
