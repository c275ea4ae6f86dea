import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "flow"))

import run  # noqa: E402

REPORT = (ROOT / "tests" / "cases" / "power_typ.rpt").read_text()


def test_total_in_microwatts():
    assert run.read_power(REPORT, "TYPICAL") == pytest.approx(20.142, abs=1e-6)


def test_other_liberty_fails():
    with pytest.raises(ValueError, match="typical Liberty"):
        run.read_power(REPORT, "SLOW")
    with pytest.raises(ValueError, match="typical Liberty"):
        run.read_power(REPORT + "liberty SLOW\n", "TYPICAL")


def test_other_clock_fails():
    with pytest.raises(ValueError, match="not 100 ns"):
        run.read_power(REPORT.replace("100.00", "50.00"), "TYPICAL")


def test_missing_total_fails():
    with pytest.raises(ValueError, match="no Total"):
        run.read_power(REPORT.replace("Total ", "Sum "), "TYPICAL")


def test_garbled_total_fails():
    with pytest.raises(ValueError, match="not a number"):
        run.read_power(REPORT.replace("2.0142e-05", "2.0142x-05"), "TYPICAL")
