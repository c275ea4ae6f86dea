import json
import math
import subprocess
import sys
import tomllib
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"
SCRIPT = ROOT / "sizing" / "opamp_sizing.py"
sys.path.insert(0, str(ROOT / "sizing"))

import compare_gbw  # noqa: E402
import opamp_sizing  # noqa: E402


def close(value, target, tolerance=0.02):
    return abs(value - target) <= tolerance * abs(target)


def example():
    return tomllib.loads((CASES / "worked_example.toml").read_text())


def run_case(case):
    return opamp_sizing.run(case, ROOT)


def run_cli(tmp_path, text):
    case = tmp_path / "case.toml"
    case.write_text(text)
    out = tmp_path / "out.json"
    result = subprocess.run([sys.executable, str(SCRIPT), str(case), "--out", str(out)],
                            capture_output=True, text=True, cwd=ROOT)
    return result, out


def to_toml(case):
    lines = []
    for section, table in case.items():
        if isinstance(table, list):
            for entry in table:
                lines.append(f"[[{section}]]")
                lines += [f"{key} = {json.dumps(value)}" for key, value in entry.items()]
        else:
            lines.append(f"[{section}]")
            lines += [f"{key} = {json.dumps(value)}" for key, value in table.items()]
    return "\n".join(lines) + "\n"


# worked example

def test_example_tail_current():
    result = run_case(example())
    assert close(result["iss"], 25.7e-6)


def test_example_closed_forms():
    result = run_case(example())
    assert close(result["cc_eq24"], 4.00e-12)
    assert close(result["gb_eq25_hz"], 5.12e6)


def test_example_drawn_input_pair():
    result = run_case(example())
    assert close(result["cc"], 3.7e-12)
    assert close(result["gb_hz"], 5.38e6)


def test_example_swing():
    swing = run_case(example())["swing"]
    assert close(swing["vi_min"], 1.1)
    assert close(swing["vi_max"], 3.0)
    assert close(swing["vo_max"], 3.1)
    assert close(swing["vo_min"], 0.25)


def test_half_feedback_moves_cc_as_equation_9():
    case = example()
    full = run_case(case)
    case["config"] = [{"name": "half", "beta": 0.5, "cl_pf": 1.0}]
    half = run_case(case)
    ratio = full["gm5"] / full["gm1"]
    expected = 0.5 * (ratio - 1) ** 2 / (ratio - 0.5) ** 2
    assert math.isclose(half["cc"] / full["cc"], expected, rel_tol=1e-6)
    assert half["cc"] < 0.5 * full["cc"]


@pytest.mark.parametrize("order", [(0.4, 1.0), (1.0, 0.4)])
def test_largest_cc_is_kept_in_either_order(order):
    case = example()
    case["config"] = [{"name": f"beta{beta}", "beta": beta, "cl_pf": 1.0} for beta in order]
    result = run_case(case)
    assert result["cc_worst"] == "beta1.0"
    assert result["cc"] == max(result["cc_by_configuration"].values())


# filter capacitors

def test_filter_units_are_counted():
    totals, units = opamp_sizing.filter_capacitors(CASES / "filter_units.spice")
    assert units == {"ca": 4, "cb": 3, "cin": 1, "cfb": 1, "ccp": 2, "cdamp": 1}
    assert math.isclose(totals["ca"], 4 * 150e-15, rel_tol=1e-9)


def test_filter_configurations():
    totals, _ = opamp_sizing.filter_capacitors(CASES / "filter_units.spice")
    unit = 150e-15
    configurations = {c.name: c for c in opamp_sizing.filter_configurations(totals, 1e-12, 0.0, 0.0, 0.0)}
    assert math.isclose(configurations["oa1_phase2"].beta, 4 / 6)
    assert math.isclose(configurations["oa2_phase1"].beta, 3 / 6)
    assert math.isclose(configurations["oa2_phase1"].cl, 1e-12 + 1.5 * unit)
    assert math.isclose(configurations["oa2_unity"].cl, 1e-12)
    assert configurations["oa1_unity"].beta == 1.0


def test_filter_without_a_branch_fails(tmp_path):
    netlist = tmp_path / "filter.spice"
    text = (CASES / "filter_units.spice").read_text()
    netlist.write_text("\n".join(line for line in text.splitlines() if not line.startswith("XCcdamp")))
    with pytest.raises(opamp_sizing.SizingError, match="cdamp"):
        opamp_sizing.filter_capacitors(netlist)


# kit path

def test_kit_case_meets_gb(tmp_path):
    case = tomllib.loads((CASES / "opamp_tt.toml").read_text())
    result = opamp_sizing.run(case, ROOT, filter_override=str(CASES / "filter_units.spice"))
    assert result["gb_hz"] >= 65e6
    assert result["gm1"] == pytest.approx(result["iss"] / case["design"]["veb1"])
    assert all(count >= 1 for count in result["fingers"].values())


# command line

def test_cli_writes_json(tmp_path):
    result, out = run_cli(tmp_path, (CASES / "worked_example.toml").read_text())
    assert result.returncode == 0, result.stderr
    assert close(json.loads(out.read_text())["cc"], 3.7e-12)


def broken(change):
    case = example()
    change(case)
    return to_toml(case)


BAD = {
    "missing power": (lambda c: c["design"].pop("power_mw"), "power_mw"),
    "negative theta": (lambda c: c["design"].update(theta=-1.0), "theta"),
    "zero load": (lambda c: c["config"][0].update(cl_pf=0.0), "cl_pf"),
    "beta above one": (lambda c: c["config"][0].update(beta=1.2), "beta"),
    "veb above supply": (lambda c: c["design"].update(veb5=3.5), "veb5"),
    "text for a number": (lambda c: c["design"].update(vdd="3.3"), "vdd"),
    "missing length": (lambda c: c["length"].pop("l7_um"), "l7_um"),
    "gm5 below beta gm1": (lambda c: c["design"].update(theta=0.2), "theta"),
}


@pytest.mark.parametrize("name", BAD)
def test_bad_input_fails_without_output(tmp_path, name):
    change, word = BAD[name]
    result, out = run_cli(tmp_path, broken(change))
    assert result.returncode != 0
    assert "error" in result.stderr and word in result.stderr
    assert not out.exists()


def test_garbled_case_fails(tmp_path):
    result, out = run_cli(tmp_path, "[design\npower_mw = = 1\n")
    assert result.returncode != 0 and "TOML" in result.stderr
    assert not out.exists()


def test_missing_case_fails(tmp_path):
    out = tmp_path / "out.json"
    result = subprocess.run([sys.executable, str(SCRIPT), str(tmp_path / "none.toml"), "--out", str(out)],
                            capture_output=True, text=True)
    assert result.returncode != 0 and "does not exist" in result.stderr
    assert not out.exists()


# bench comparison

SIZING = {"gm1": 1.0e-3, "gb_hz": 70e6, "sr_v_per_s": 44e6}


def test_comparison_within_tolerance():
    bench = compare_gbw.bench_figures("gm1_ms = 1.02\ngb_mhz = 66.5\nnoise\nsr_v_us = 41\n")
    assert all(row[4] for row in compare_gbw.compare(SIZING, bench, 0.10))


def test_comparison_catches_a_factor_of_two():
    bench = compare_gbw.bench_figures("gm1_ms = 0.5\ngb_mhz = 70\nsr_v_us = 44\n")
    rows = {row[0]: row for row in compare_gbw.compare(SIZING, bench, 0.10)}
    assert not rows["gm1_ms"][4] and rows["gb_mhz"][4]
    assert rows["gm1_ms"][3] == pytest.approx(-0.5)


def test_comparison_needs_every_figure(tmp_path):
    log = tmp_path / "run.log"
    log.write_text("gm1_ms = 1.0\ngb_mhz = \n")
    sizing = tmp_path / "sizing.json"
    sizing.write_text(json.dumps(SIZING))
    result = subprocess.run([sys.executable, str(ROOT / "sizing" / "compare_gbw.py"), str(sizing), str(log)],
                            capture_output=True, text=True)
    assert result.returncode == 2 and "sr_v_us" in result.stderr
