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
    # M7 has the mirror's VEB of 0.25 V, so Vimin is 0.2 + 0.25 + 0.6 V, inside the 1.1 V asked for
    swing = run_case(example())["swing"]
    assert close(swing["vi_min"], 1.05)
    assert swing["vi_min"] <= 1.1
    assert close(swing["vi_max"], 3.0)
    assert close(swing["vo_max"], 3.1)
    assert close(swing["vo_min"], 0.25)


STEP_8 = [("m1", 6.79), ("m3", 13.89), ("m5", 27.0), ("m6", 8.7), ("m7", 8.7)]


@pytest.mark.parametrize("device, target", STEP_8)
def test_example_step_8_ratios(device, target):
    # step 8 of the example: (W/L)1,2 = 6.79, (W/L)3,4 = 13.89, (W/L)5 = 27, (W/L)6,7 = 8.7 from VEB6
    assert close(run_case(example())["wl"][device], target, 0.03)


# one excess bias for the M6 and M7 mirror (review finding 11)

def test_mirror_veb_taken_from_veb6():
    result = run_case(example())
    assert result["mirror_veb"] == {"veb": 0.25, "from": "veb7 taken from veb6"}
    assert result["swing"]["vo_min"] == 0.25
    assert result["wl"]["m6"] == pytest.approx(result["theta"] * result["wl"]["m7"])


def test_mirror_veb_taken_from_veb7():
    case = example()
    case["design"].pop("veb6")
    case["design"]["veb7"] = 0.25
    result = run_case(case)
    assert result["mirror_veb"]["from"] == "veb6 taken from veb7"
    assert result["swing"]["vo_min"] == 0.25
    assert close(result["wl"]["m6"], 8.7, 0.03)


def test_equal_mirror_vebs_are_accepted():
    case = example()
    case["design"]["veb7"] = 0.25
    assert run_case(case)["mirror_veb"]["from"] == "veb6 = veb7"


def test_unequal_mirror_vebs_are_rejected():
    case = example()
    case["design"]["veb7"] = 0.3
    with pytest.raises(opamp_sizing.SizingError, match="share one gate"):
        run_case(case)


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


# Cc as cap_cmim units of at most 30 um a side (review finding 13)

def check_units(units, cc, per_um2, per_um):
    side = units["side_um"]
    assert units["count"] >= 1 and 0 < side <= opamp_sizing.CMIM_MAX_SIDE_UM
    unit = per_um2 * side ** 2 + 4 * per_um * side
    assert units["unit"] == pytest.approx(unit)
    assert units["total"] == pytest.approx(units["count"] * unit)
    # the total covers Cc and is no more than one grid step of every unit above it
    step = units["count"] * (2 * per_um2 * side + 4 * per_um) * opamp_sizing.CMIM_GRID_UM
    assert cc <= units["total"] <= cc + step + 1e-21
    # one unit fewer would need a side above 30 um
    if units["count"] > 1:
        largest = opamp_sizing.CMIM_MAX_SIDE_UM
        assert (units["count"] - 1) * (per_um2 * largest ** 2 + 4 * per_um * largest) < cc


@pytest.mark.parametrize("cc_pf", [0.3, 1.35, 1.36, 2.2, 3.75, 10.0, 25.0])
def test_cc_units_are_squares_of_at_most_30_um(cc_pf):
    per_um2, per_um = 1.5e-15, 40e-18
    units = opamp_sizing.cmim_units(cc_pf * 1e-12, per_um2, per_um)
    check_units(units, cc_pf * 1e-12, per_um2, per_um)


def test_script_writes_cc_as_units(tmp_path):
    result, out = run_cli(tmp_path, (CASES / "worked_example.toml").read_text())
    assert result.returncode == 0, result.stderr
    data = json.loads(out.read_text())
    units = data["cc_units"]
    check_units(units, data["cc"], opamp_sizing.CMIM_FF_PER_UM2 * 1e-15, opamp_sizing.CMIM_AF_PER_UM * 1e-18)
    # 3.75 pF is 2500 um2, too much for one or two squares of 30 um
    assert units["count"] == 3
    row = next(line for line in result.stdout.splitlines() if line.startswith("Cc units"))
    assert f"3 x {units['side_um']:.3f} um square" in row and "pF in all" in row


def test_drawn_cc_above_30_um_is_rejected(tmp_path):
    text = (ROOT / "cells" / "opamp.spice").read_text()
    lines = [line for line in text.splitlines() if not line.startswith(("XCc2", "XCc3", "XCc4"))]
    netlist = tmp_path / "opamp.spice"
    netlist.write_text("\n".join(line.replace("w=19.2u l=19.2u", "w=38.4u l=38.4u") for line in lines))
    with pytest.raises(opamp_sizing.SizingError, match="30 um"):
        opamp_sizing.read_drawn(netlist, ROOT / "cells" / "trimdac.spice")


def test_drawn_op_amp_is_read():
    drawn = opamp_sizing.read_drawn(ROOT / "cells" / "opamp.spice", ROOT / "cells" / "trimdac.spice")
    devices = drawn["devices"]
    assert (drawn["cc_units"], drawn["cc_side_um"]) == (4, 19.2)
    assert devices["m1"]["w"] == 70 and devices["m1"]["l"] == 1 and devices["m1"]["ng"] == 14
    assert devices["m5"]["w"] == 115 and devices["m7"]["ng"] == 10 and devices["mb"]["w"] == 5
    # six DAC switches and the half unit have their drains on the first-stage output
    assert drawn["node"] == "n1" and len(drawn["dac"]) == 7


# the extended equations reduce to the paper's

def bare_stage(**change):
    values = dict(iss=100e-6, i6=200e-6, gm1=1e-3, gm5=2.6e-3, g1=0.0, g2=0.0,
                  node=opamp_sizing.Node(parts={}), cc=2.2e-12, cl=1e-12)
    values.update(change)
    return opamp_sizing.Stage(**values)


def test_without_node_and_conductances_gb_and_sr_are_6_and_10():
    figures = opamp_sizing.two_stage(bare_stage(), None)
    assert figures["gb_hz"] == pytest.approx(1e-3 / 2.2e-12 / (2 * math.pi))
    assert figures["sr_v_per_s"] == pytest.approx(100e-6 / 2.2e-12)


def test_node_and_conductances_lower_gb_as_b1_says():
    node = opamp_sizing.Node(c1=0.4e-12, cgd5=0.05e-12, c2=0.1e-12, parts={})
    stage = bare_stage(node=node, g1=45e-6, g2=80e-6)
    figures = opamp_sizing.two_stage(stage, lambda current: (2.6e-3, 80e-6))
    cm, c2 = 2.25e-12, 1.1e-12
    b1 = 2.6e-3 * cm + 45e-6 * (c2 + cm) + 80e-6 * (0.4e-12 + cm)
    assert figures["gb_hz"] == pytest.approx(1e-3 * 2.6e-3 / b1 / (2 * math.pi))
    assert figures["sr_v_per_s"] == pytest.approx(100e-6 / (cm + 80e-6 * (0.4e-12 + cm) / 2.6e-3))
    p2 = 2.6e-3 * cm / (0.4e-12 * c2 + cm * (0.4e-12 + c2))
    assert figures["p2_hz"] == pytest.approx(p2 / (2 * math.pi))


def test_second_stage_limits_when_m6_cannot_sink_iss():
    stage = bare_stage(i6=120e-6, cl=5e-12)
    figures = opamp_sizing.two_stage(stage, lambda current: (2.6e-3, 80e-6))
    assert figures["sr_limit"] == "falling edge, second stage (10b)"
    assert figures["sr_v_per_s"] == pytest.approx((120e-6 - 100e-6) / 5e-12)


def test_equation_9a_meets_the_pole_q_of_8a():
    configuration = opamp_sizing.Configuration("c", 0.8, 1.2e-12)
    node = opamp_sizing.Node(c1=0.4e-12, cgd5=0.05e-12, c2=0.1e-12, parts={})
    cc = opamp_sizing.compensation([configuration], 1e-3, 2.6e-3, 1 / math.sqrt(2), node)["c"]
    q = opamp_sizing.pole_q(0.8, 1e-3, 2.6e-3, cc + 0.05e-12, 0.4e-12, 1.3e-12)
    assert q == pytest.approx(1 / math.sqrt(2))
    # and C1 asks for more Cc than (9) without it
    assert cc > opamp_sizing.compensation([configuration], 1e-3, 2.6e-3, 1 / math.sqrt(2))["c"]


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


# corner modes from filter/coefficients.py

def test_case_without_netlist_sizes_every_mode():
    case = example()
    case.pop("config")
    case["filter"] = {"load_pf": 1.0, "parasitic_in_pf": 0.35, "parasitic_out_pf": 0.1, "sense_pf": 0.05}
    result = run_case(case)
    # the unity-gain steps once, since the banks are out in calibration, and four phases a mode
    assert len(result["cc_by_configuration"]) == 2 + 4 * len(opamp_sizing.coefficients.MODES)
    assert result["cc"] == max(result["cc_by_configuration"].values())
    assert result["cc_worst"].startswith("oa2_phase2")


def test_worst_mode_has_the_largest_load():
    # with gm5 far above gm1, (9) goes as beta CL; OA2's hold phase has the same beta in the 500 kHz
    # and 1 MHz modes, and the 1 MHz mode's five cfb units give it the largest load
    configurations = opamp_sizing.mode_configurations(1e-12, 0.35e-12, 0.1e-12, 0.05e-12)
    largest = max((c for c in configurations if c.name.startswith("oa2_phase2")), key=lambda c: c.cl)
    cc = opamp_sizing.compensation(configurations, 1e-3, 10e-3, 1 / math.sqrt(2))
    assert largest.mode == "1m"
    assert max(cc, key=cc.get) == largest.name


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
    # the first-stage output carries M5's gate and the drains on it, a few hundred fF at these sizes
    assert 0.1e-12 < result["node"]["c1"] < 1e-12 and result["node"]["cgd5"] > 0
    check_units(result["cc_units"], result["cc"], 1.5e-15, 40e-18)


@pytest.mark.parametrize("corner, vdd", [("tt", 1.2), ("slow", 1.14), ("fast", 1.26)])
def test_drawn_op_amp_is_evaluated_at_each_corner(corner, vdd):
    case = tomllib.loads((CASES / f"opamp_{corner}.toml").read_text())
    drawn = opamp_sizing.run(case, ROOT, filter_override=str(CASES / "filter_units.spice"))["drawn"]
    assert drawn["corner"] == corner and drawn["vdd"] == vdd
    # ten tail fingers on one bias finger, moved a few percent by the tail's lower VDS
    assert drawn["iss"] == pytest.approx(10 * drawn["ibias"], rel=0.08)
    assert drawn["gm1"] == pytest.approx(drawn["iss"] / drawn["veb"]["veb1"])
    # the drawn Cc: four 19.2 um squares, scaled with the corner's cap_cmim
    assert (drawn["cc_units"]["count"], drawn["cc_units"]["side_um"]) == (4, 19.2)
    expected = {"tt": 2.224e-12, "slow": 2.445e-12, "fast": 2.003e-12}[corner]
    assert drawn["cc"] == pytest.approx(expected, rel=0.005)
    cm = drawn["cc"] + drawn["node"]["cgd5"]
    assert drawn["gb_hz"] < drawn["gm1"] / cm / (2 * math.pi)
    assert drawn["sr_v_per_s"] < drawn["iss"] / cm
    assert drawn["sr_limit"].endswith("first stage (10a)")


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
    "unequal mirror vebs": (lambda c: c["design"].update(veb7=0.3), "veb7"),
    "no mirror veb": (lambda c: c["design"].pop("veb6"), "veb6"),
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


def test_comparison_takes_the_drawn_evaluation_at_its_corner():
    sizing = {"corner": "tt", "gm1": 5e-3, "drawn": dict(SIZING, corner="tt")}
    assert compare_gbw.prediction(sizing, "tt")["gm1"] == 1.0e-3
    with pytest.raises(compare_gbw.CompareError, match="for tt, not slow"):
        compare_gbw.prediction(sizing, "slow")


def test_bench_corner_is_read_from_the_log():
    assert compare_gbw.bench_corner("noise\nCircuit: * run at ss, 1.14 v, -40 c\n") == "slow"
    assert compare_gbw.bench_corner("Circuit: * run at ff, 1.26 v, 85 c") == "fast"
    assert compare_gbw.bench_corner("gb_mhz = 60") is None


def test_comparison_refuses_another_corner(tmp_path):
    log = tmp_path / "run.log"
    log.write_text("Circuit: * run at ff, 1.26 v, 85 c\ngm1_ms = 1.0\ngb_mhz = 70\nsr_v_us = 44\n")
    sizing = tmp_path / "sizing.json"
    sizing.write_text(json.dumps(dict(SIZING, corner="fast")))
    script = str(ROOT / "sizing" / "compare_gbw.py")
    result = subprocess.run([sys.executable, script, str(sizing), str(log), "--corner", "slow"],
                            capture_output=True, text=True)
    assert result.returncode == 2 and "not slow" in result.stderr
    result = subprocess.run([sys.executable, script, str(sizing), str(log), "--corner", "fast"],
                            capture_output=True, text=True)
    assert result.returncode == 0, result.stderr


def test_comparison_needs_every_figure(tmp_path):
    log = tmp_path / "run.log"
    log.write_text("gm1_ms = 1.0\ngb_mhz = \n")
    sizing = tmp_path / "sizing.json"
    sizing.write_text(json.dumps(SIZING))
    result = subprocess.run([sys.executable, str(ROOT / "sizing" / "compare_gbw.py"), str(sizing), str(log)],
                            capture_output=True, text=True)
    assert result.returncode == 2 and "sr_v_us" in result.stderr
