import json
import math
from pathlib import Path

import numpy as np
import pytest

from filter import coefficients
from model import filter as model
from model import params

ROOT = Path(__file__).resolve().parents[1]
PM_TEXT = (ROOT / "benches/opamp_pm.sp").read_text()
VREF = 0.65


# deck composition

def test_compose_puts_includes_under_the_title():
    deck = params.compose("my title\n* comment\nr1 a 0 1k\n.end\n", "/h/header.spice", "/n/cells.spice")
    assert deck.splitlines() == ["my title", ".include /h/header.spice", ".include /n/cells.spice",
                                 "* comment", "r1 a 0 1k", ".end"]


def test_compose_keeps_a_bench_whole_below_the_includes():
    deck = params.compose(PM_TEXT, "h.spice", "n.spice").splitlines()
    bench = PM_TEXT.splitlines()
    assert deck[:3] == [bench[0], ".include h.spice", ".include n.spice"]
    assert deck[3:] == bench[1:]
    assert deck.count(bench[0]) == 1


def test_slew_deck_rewrites_only_the_six_probes():
    circuit = params.pm_circuit(PM_TEXT)
    deck = params.slew_deck(PM_TEXT).splitlines()
    assert deck[0] != PM_TEXT.splitlines()[0]
    assert deck[1:len(circuit) + 1] != circuit

    changed = [(old, new) for old, new in zip(circuit, deck[1:]) if old != new]
    assert [old.split()[0] for old, _ in changed] == [f"vt{k}" for k in range(1, 7)]
    for old, new in changed:
        assert new == old + " pulse(-0.2 0.2 2e-08 2e-10 2e-10 3e-07 6e-07)"
    assert "vt7 sense7 o7 dc 0 ac 1" in deck
    assert deck.count(".control") == 1
    assert "foreach k 1 2 3 4 5 6 7" not in deck
    assert not any(line.startswith(".include") for line in deck)


def test_slew_deck_reads_gb_at_each_inverting_input():
    deck = params.slew_deck(PM_TEXT)
    for k, node in enumerate(["n1_1", "n1_2", "n1_3", "n2_4", "n2_5", "n2_6"], 1):
        assert f"let gb = mag(v(o{k}) / v({node})) * 5" in deck
        assert f'echo "gb{k}_mhz = $&gb"' in deck
    assert "ac lin 1 5meg 5meg" in deck
    assert "tran 1e-10 6e-07" in deck


def test_missing_probe_is_refused():
    text = PM_TEXT.replace("vt4 vout_4 o4 dc 0 ac 1", "vt4 vout_4 o4 dc 0")
    with pytest.raises(params.ParameterError, match="vt1 to vt6"):
        params.slew_deck(text)


# parsers

def test_figures_are_read_in_order():
    text = "Circuit: x\nugf1                =  3.3e+07\nugf_mhz = 33.5\npm_deg = 76.5\nugf_mhz = 45\n" \
           "pm_deg = 77.6\nother = 3\n"
    found = params.figures("opamp_pm", text, {"ugf_mhz": 2, "pm_deg": 2})
    assert found == {"ugf_mhz": [33.5, 45.0], "pm_deg": [76.5, 77.6]}


@pytest.mark.parametrize("text, match", [
    ("step_mv = 0.158\n", "halfspan_mv printed 0 times"),
    ("step_mv = 0.158\nhalfspan_mv = 4.99\nstep_mv = 0.158\n", "step_mv printed 2 times"),
    ("step_mv = 0.1.58\nhalfspan_mv = 4.99\n", "not a number"),
    ("step_mv = nan\nhalfspan_mv = 4.99\n", "step_mv is nan"),
    ("step_mv =\nhalfspan_mv = 4.99\n", "not a number"),
    ("step_mv = 0.158\nhalfspan_mv = inf\n", "halfspan_mv is inf"),
])
def test_bad_figures_are_refused(text, match):
    with pytest.raises(params.ParameterError, match=match):
        params.figures("opamp_trim", text, {"step_mv": 1, "halfspan_mv": 1})


@pytest.mark.parametrize("line", ["Error: no such vector ugf7", "error: trim reference converter",
                                  "  Error on line 268 or its substitute:"])
def test_error_lines_are_refused(line):
    with pytest.raises(params.ParameterError, match="reported an error"):
        params.check_errors("opamp_pm", f"Circuit: x\n{line}\nugf_mhz = 33.5\n")


def test_warnings_pass():
    params.check_errors("opamp_pm", "Warning: Model issue on line 232\nNote: Starting dynamic gmin stepping\n")


def a0_text(points=31, low=0.15, high=1.05, supply=1.2):
    lines = [f"vdd_v = {supply}", f"vref_v = {VREF}"]
    for vout in np.linspace(low, high, points):
        lines.append(f"a0_point = {vout:.6g} {700 - 500 * (vout - VREF) ** 2:.6g}")
    return "\n".join(lines) + "\n"


def test_a0_points():
    a0 = params.a0_points("a0_sweep", a0_text())
    assert len(a0["vout"]) == 31
    assert a0["vout"][0] == pytest.approx(0.15)
    assert a0["a0"][10] == pytest.approx(700 - 500 * (0.45 - VREF) ** 2, rel=1e-5)


@pytest.mark.parametrize("text, match", [
    (a0_text(points=16), "16 gain points"),
    (a0_text(low=0.4), "short of"),
    (a0_text(high=0.9), "short of"),
    (a0_text().replace("a0_point = 0.6", "a0_point = 0.6 12"), "two numbers"),
    (a0_text().replace("a0_point = 0.6", "a0_point = 0.6x"), "not a number"),
    (a0_text() + "a0_point =\n", "two numbers"),
    (a0_text().replace("vref_v = 0.65\n", ""), "vref_v printed 0 times"),
])
def test_bad_a0_sweeps_are_refused(text, match):
    with pytest.raises(params.ParameterError, match=match):
        params.a0_points("a0_sweep", text)


def test_waveform_file_must_hold_the_six_outputs(tmp_path):
    names = "time v(o1) v(o2) v(o3) v(o4) v(o5) v(o6) v(vref)"
    path = tmp_path / "slew.txt"
    path.write_text(f" {names}\n" + " 0 1 2 3 4 5 6 7\n 1e-9 1 2 3 4 5 6 7\n")
    assert params.read_waveforms(path).shape == (2, 8)
    path.write_text(" time v(o1) v(o2)\n 0 1 2\n")
    with pytest.raises(params.ParameterError, match="expected"):
        params.read_waveforms(path)


# slew rate

def edge(time, start, size, rate_v_us):
    """The source kicks the output 0.1 V in its edge and 0.06 V more just after it, and the output
    rebounds 0.06 V at 60 V/us. A ramp at rate_v_us then joins an exponential of the same slope."""
    rate = rate_v_us * 1e6
    kick = 0.1
    tail = 0.03
    ramp_start = start + 3.3e-9
    ramp_end = ramp_start + (abs(size) - kick - tail) / rate
    jump = np.interp(time - start, [0, params.STEP_EDGE_S, 0.7e-9, 2.3e-9, 3.3e-9],
                     [0, 0.1, 0.16, 0.16, kick])
    ramp = np.clip(rate * (time - ramp_start), 0, None)
    settle = abs(size) - kick - tail * np.exp(-(time - ramp_end) * rate / tail)
    moved = jump + np.where(time < ramp_end, ramp, settle)
    return np.sign(size) * np.where(time < start, 0.0, moved)


def waveform(fall_v_us, rise_v_us):
    time = np.arange(0, params.TRAN_STOP_S + 1e-13, 0.02e-9)
    second = params.STEP_DELAY_S + params.STEP_EDGE_S + params.PULSE_WIDTH_S
    high = VREF + 0.2
    down = edge(time, params.STEP_DELAY_S, -0.4, fall_v_us)
    up = edge(time, second, 0.4, rise_v_us)
    return time, high + down + up


@pytest.mark.parametrize("fall, rise", [(30.0, 45.0), (45.0, 30.0)])
def test_slew_rates_of_each_edge(fall, rise):
    time, voltage = waveform(fall, rise)
    rates = params.slew_rates(time, voltage)
    assert rates == pytest.approx([fall, rise], rel=0.02)
    params.check_steps("oa1_int", time, voltage, VREF)


def test_slew_rates_on_a_coarse_uneven_grid():
    fine_time, fine_voltage = waveform(30.0, 45.0)
    rng = np.random.default_rng(1)
    time = np.unique(np.concatenate([[0, params.TRAN_STOP_S],
                                     rng.uniform(0, params.TRAN_STOP_S, 8000)]))
    voltage = np.interp(time, fine_time, fine_voltage)
    assert params.slew_rates(time, voltage) == pytest.approx([30.0, 45.0], rel=0.05)


def test_step_of_the_wrong_size_is_refused():
    time, voltage = waveform(30.0, 45.0)
    with pytest.raises(params.ParameterError, match="falling step"):
        params.check_steps("oa1_int", time, np.where(time > 100e-9, voltage + 0.1, voltage), VREF)


def test_wrong_start_is_refused():
    time, voltage = waveform(30.0, 45.0)
    with pytest.raises(params.ParameterError, match="starts at"):
        params.check_steps("oa1_int", time, voltage - 0.4, VREF)


def test_slewed_step_passes():
    params.check_slewed("oa1_int", 31.0, 33.5)
    params.check_slewed("oa2_int", 47.3, 36.1)


def test_linear_settling_is_refused():
    linear = 0.4 * 2 * math.pi * 33.5
    with pytest.raises(params.ParameterError, match="did not slew"):
        params.check_slewed("oa1_int", 0.7 * linear, 33.5)


# branch charge

TRANSFER_Q = [-0.7e-3, 0.8e-3, 1.5e-3, -6e-3]
SAMPLING_Q = [1.1e-3, -0.5e-3, -2e-3, 4e-3]


def charge_record(transfer=TRANSFER_Q, sampling=SAMPLING_Q, creep=0.0, step=0.5e-9, supply=1.2):
    """The deck's record built by hand: each transfer moves C (v + q(v)) about a virtual ground
    0.4 mV above vref (transfer) or 0.3 mV below it (sampling), and the voltage across each
    integrator creeps by creep of itself a second."""
    time = np.arange(0, 12 * params.BLOCK_S + step / 2, step)
    block = np.floor((time + 25e-9) / params.BLOCK_S)
    level = -0.25 + 0.0625 * np.clip(block - params.LEAD_BLOCKS, 0, params.LEVEL_COUNT - 1)
    within = time % params.PERIOD_S
    p2 = np.where((within > 5e-9) & (within < 50e-9), supply, 0.0)
    p1 = np.where(within > 55e-9, supply, 0.0)
    ratio = params.BRANCH_UNITS / params.INTEGRATOR_UNITS
    ground1, ground2 = 0.4e-3, -0.3e-3

    across1 = np.zeros_like(time)
    across2 = np.zeros_like(time)
    for k in range(1, len(time)):
        in_block = time[k] % params.BLOCK_S
        phase = time[k] % params.PERIOD_S
        held1 = across1[k - 1] * (1 - creep * step)
        held2 = across2[k - 1] * (1 - creep * step)
        if abs(phase - 20e-9) < step / 2:
            held1 -= ratio * (level[k] + np.polynomial.polynomial.polyval(level[k], transfer) - ground1)
        if abs(phase - 70e-9) < step / 2:
            sample = level[k - 30]
            held2 += ratio * (sample + np.polynomial.polynomial.polyval(sample, sampling) + ground2)
        across1[k] = 0.0 if 11e-9 <= in_block <= 71e-9 else held1
        across2[k] = 0.0 if in_block >= 261e-9 or in_block <= 21e-9 else held2
    vref = np.full_like(time, VREF)
    n1, n2 = vref + ground1, vref + ground2
    return np.column_stack([time, vref + level, p1, p2, n1 + across1, n1, n2 + across2, n2, vref])


def test_branch_charge_recovers_each_polynomial():
    result = params.branch_charge(charge_record())
    assert result["transfer"] == pytest.approx(TRANSFER_Q, abs=1e-9)
    assert result["sampling"] == pytest.approx(SAMPLING_Q, abs=1e-9)
    assert result["level_v"][0] == pytest.approx(-0.25)
    assert result["level_v"][-1] == pytest.approx(0.25)
    assert len(result["transfer_v"]) == 2 * params.LEVEL_COUNT


def test_branch_charge_sets_the_integrator_creep_apart():
    result = params.branch_charge(charge_record(creep=3e3))
    assert result["transfer"] == pytest.approx(TRANSFER_Q, abs=2e-6)
    assert result["sampling"] == pytest.approx(SAMPLING_Q, abs=2e-6)


def test_ideal_branches_give_no_charge():
    result = params.branch_charge(charge_record([0.0] * 4, [0.0] * 4))
    assert result["transfer"] == pytest.approx([0.0] * 4, abs=1e-9)
    assert result["sampling"] == pytest.approx([0.0] * 4, abs=1e-9)


def test_swapped_phases_are_refused():
    data = charge_record()
    with pytest.raises(params.ParameterError, match="not alone"):
        params.branch_charge(data[:, [0, 1, 3, 2, 4, 5, 6, 7, 8]])


def test_short_record_is_refused():
    data = charge_record()
    with pytest.raises(params.ParameterError, match="record ends"):
        params.branch_charge(data[data[:, 0] < 11 * params.BLOCK_S])


def test_level_that_does_not_step_is_refused():
    data = charge_record()
    data[:, 1] = VREF
    with pytest.raises(params.ParameterError, match="does not rise"):
        params.branch_charge(data)


def test_unsettled_lead_is_refused():
    data = charge_record()
    lead = data[:, 0] < params.LEAD_BLOCKS * params.BLOCK_S
    data[lead, 4] += 1e-4 * data[lead, 0] / params.PERIOD_S
    with pytest.raises(params.ParameterError, match="lead block"):
        params.branch_charge(data)


def test_scattered_charge_is_refused():
    data = charge_record()
    rng = np.random.default_rng(1)
    later = data[:, 0] >= (params.LEAD_BLOCKS + 1) * params.BLOCK_S
    data[later, 6] += np.repeat(rng.normal(0, 1e-4, 300), 100)[:later.sum()]
    with pytest.raises(params.ParameterError, match="rms"):
        params.branch_charge(data)


def test_charge_table_must_hold_its_columns(tmp_path):
    path = tmp_path / "charge.txt"
    path.write_text(" " + " ".join(params.CHARGE_NAMES) + "\n 0 1 2 3 4 5 6 7 8\n")
    assert params.read_table(path, params.CHARGE_NAMES, "branch_charge").shape == (1, 9)
    path.write_text(" time v(level) v(p1)\n 0 1 2\n")
    with pytest.raises(params.ParameterError, match="expected"):
        params.read_table(path, params.CHARGE_NAMES, "branch_charge")
    path.write_text(" " + " ".join(params.CHARGE_NAMES) + "\n 0 1 2 3 x 5 6 7 8\n")
    with pytest.raises(params.ParameterError, match="garbled"):
        params.read_table(path, params.CHARGE_NAMES, "branch_charge")


def test_charge_deck_has_the_units_the_fit_assumes():
    units = coefficients.units_in_netlist(ROOT / "model/branch_charge.sp")
    assert units == {"cin": params.BRANCH_UNITS, "ccp": params.BRANCH_UNITS,
                     "ca": params.INTEGRATOR_UNITS, "cb": params.INTEGRATOR_UNITS}
    deck = (ROOT / "model/branch_charge.sp").read_text()
    blocks = params.LEAD_BLOCKS + params.LEVEL_COUNT
    assert f"tran 0.1n {blocks * params.BLOCK_S * 1e6:.1f}u 0 1n" in deck
    assert deck.count("300n)") == 4


# branch charge in the parameter file

CASE = ROOT / "tests" / "cases" / "model_params.json"


def test_parameter_file_gives_each_branch_its_kind():
    parameters = model.load_parameters(CASE)
    case = json.loads(CASE.read_text())["branch_charge"]
    assert parameters["branch_charge"] == {"transfer": case["transfer"], "sampling": case["sampling"]}
    biquad = model.biquad_from(parameters)
    for name in ("cin", "cfb", "cdamp"):
        assert biquad.error[name] == tuple(case["transfer"])
    assert biquad.error["ccp"] == tuple(case["sampling"])
