import subprocess
import sys
from pathlib import Path

import pytest

from measure import trip
from measure.tones import MeasureError

ROOT = Path(__file__).resolve().parents[1]


def log(offset_error1=30.0, offset_error2=-50.0, systematic=140.0):
    """Step lines as the deck prints them: the sign is 1 once the effective offset passes the error."""
    lines = ["Circuit: calib_trip"]
    for residual in range(-300, 301, 20):
        offset1 = residual + systematic
        offset2 = residual - systematic
        sign1 = int(offset1 > offset_error1)
        sign2 = int(offset2 > offset_error2)
        lines.append(f"step {residual}e-6 {offset1} {sign1} {offset2} {sign2}")
    return "\n".join(lines) + "\n"


def test_trip_points_are_found():
    steps = trip.read_steps(log(30.0, -50.0))
    assert trip.trip([s[1] for s in steps], [s[2] for s in steps]) == pytest.approx(30.0, abs=10.1)
    assert trip.trip([s[3] for s in steps], [s[4] for s in steps]) == pytest.approx(-50.0, abs=10.1)


@pytest.mark.parametrize("error1, error2", [(-90.0, 70.0), (70.0, -90.0)])
def test_each_op_amp_keeps_its_own_trip(error1, error2):
    steps = trip.read_steps(log(error1, error2))
    assert trip.trip([s[1] for s in steps], [s[2] for s in steps]) == pytest.approx(error1, abs=10.1)
    assert trip.trip([s[3] for s in steps], [s[4] for s in steps]) == pytest.approx(error2, abs=10.1)


def test_reversed_sign_fails():
    with pytest.raises(MeasureError):
        trip.trip([-20.0, 0.0, 20.0, 40.0], [1, 1, 0, 0])


def test_no_flip_or_chatter_fails():
    with pytest.raises(MeasureError):
        trip.trip([-20.0, 0.0, 20.0], [0, 0, 0])
    with pytest.raises(MeasureError):
        trip.trip([-20.0, 0.0, 20.0, 40.0], [0, 1, 0, 1])


@pytest.mark.parametrize("text", ["", "step 1e-6 2 1 3\n" * 3, "step a b c d e\n" * 3, "step 0 0 2 0 1\n" * 3])
def test_garbled_log_fails(text):
    with pytest.raises(MeasureError):
        trip.read_steps(text)


def test_cli(tmp_path):
    (tmp_path / "run.log").write_text(log())
    good = subprocess.run([sys.executable, str(ROOT / "measure" / "trip.py"), str(tmp_path / "run.log")],
                          capture_output=True, text=True)
    assert good.returncode == 0, good.stderr
    assert good.stdout.startswith("trip1_uv = ")
    missing = subprocess.run([sys.executable, str(ROOT / "measure" / "trip.py"), str(tmp_path / "absent.log")],
                             capture_output=True, text=True)
    assert missing.returncode != 0
