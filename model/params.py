"""Op-amp and branch-charge parameters at one corner for the filter model, from the extracted op-amp."""

import json
import math
import re
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))
from model import spice  # noqa: E402

RUN_SECONDS = 600

A0_MIN_POINTS = 17
A0_SPAN_V = 0.3
RAIL_MARGIN_V = 0.15

CONFIGS = ["oa1_int", "oa1_hold", "oa1_cal", "oa2_int", "oa2_hold", "oa2_cal"]
INVERTING_INPUTS = ["n1_1", "n1_2", "n1_3", "n2_4", "n2_5", "n2_6"]
GB_FREQUENCY_MHZ = 5

# probe step: vt rises at STEP_DELAY_S and falls PULSE_WIDTH_S later, and the output moves against it
STEP_V = 0.4
STEP_DELAY_S = 20e-9
STEP_EDGE_S = 0.2e-9
PULSE_WIDTH_S = 300e-9
TRAN_STEP_S = 0.1e-9
TRAN_STOP_S = 600e-9
PULSE = f"pulse({-STEP_V / 2:g} {STEP_V / 2:g} {STEP_DELAY_S:g} {STEP_EDGE_S:g} {STEP_EDGE_S:g} " \
        f"{PULSE_WIDTH_S:g} {2 * PULSE_WIDTH_S:g})"
STEP_TOLERANCE_V = 0.02
START_TOLERANCE_V = 0.05

# The probe source sits in series with the output, so the source itself kicks the output during
# its edge and a little after. We skip 2 ns after each edge before looking for the slew.
SLEW_GUARD_S = 2e-9

# The step response of a linear two-pole loop of 55 to 76 degrees margin peaks at 0.69 to 0.76 of
# the one-pole slope STEP_V * 2 pi ugf, so a slope above 0.6 of it is taken as linear settling.
SLEW_LIMIT_FRACTION = 0.6

# model/branch_charge.sp holds one level in each 300 ns block after three blocks at the first level.
# Samples are taken late in each phase, when p2 has run from about 5 to 40 ns of a period and p1
# from 55 to 90 ns.
BLOCK_S = 300e-9
PERIOD_S = 100e-9
LEAD_BLOCKS = 3
LEVEL_COUNT = 9
LATE_P2_S = 40e-9
LATE_P1_S = 90e-9
BRANCH_UNITS = 2
INTEGRATOR_UNITS = 11
CHARGE_ORDER = 3
CHARGE_NAMES = ["time", "v(level)", "v(p1)", "v(p2)", "v(v1)", "v(n1)", "v(v2)", "v(n2)", "v(vref)"]
LEAD_TOLERANCE_V = 0.1e-3
FIT_TOLERANCE_V = 0.1e-3

PROBE_LINE = re.compile(r"^(vt[1-6]) \S+ \S+ dc 0 ac 1$")
FIGURE_LINE = re.compile(r"^(\w+)\s*=\s*(.*)$")


class ParameterError(Exception):
    pass


# decks

def compose(body, header, netlist):
    lines = body.splitlines()
    return "\n".join([lines[0], f".include {header}", f".include {netlist}"] + lines[1:]) + "\n"


def pm_circuit(text):
    lines = text.splitlines()
    stripped = [line.strip() for line in lines]
    if ".control" not in stripped:
        raise ParameterError("opamp_pm: no .control line")
    return lines[1:stripped.index(".control")]


def step_probes(lines):
    out = []
    names = []
    for line in lines:
        match = PROBE_LINE.match(line.strip())
        if match:
            names.append(match.group(1))
            line = f"{line.strip()} {PULSE}"
        out.append(line)
    if names != [f"vt{k}" for k in range(1, 7)]:
        raise ParameterError(f"opamp_pm: expected probes vt1 to vt6 in order, found {names}")
    return out


def slew_deck(pm_text):
    control = [".control", "set wr_singlescale", "set wr_vecnames", "", f"ac lin 1 {GB_FREQUENCY_MHZ}meg {GB_FREQUENCY_MHZ}meg"]
    for k, node in enumerate(INVERTING_INPUTS, 1):
        control.append(f"let gb = mag(v(o{k}) / v({node})) * {GB_FREQUENCY_MHZ}")
        control.append(f'echo "gb{k}_mhz = $&gb"')
    outputs = " ".join(f"v(o{k})" for k in range(1, 7))
    control += ["", f"tran {TRAN_STEP_S:g} {TRAN_STOP_S:g}",
                f"wrdata slew.txt {outputs} v(vref)", ".endc", ".end"]
    title = "opamp GB and slew rate in each loop of opamp_pm"
    return "\n".join([title] + step_probes(pm_circuit(pm_text)) + [""] + control) + "\n"


# running

def run(folder, name, text):
    (folder / f"{name}.sp").write_text(text)
    try:
        code, out, err = spice.execute(folder / f"{name}.sp", folder, RUN_SECONDS)
    except spice.SpiceError as error:
        raise ParameterError(f"{name}: {error}") from None
    if code != 0:
        raise ParameterError(f"{name}: ngspice exited with {code}\n{spice.tail(out + err)}")
    check_errors(name, out + "\n" + err)
    return out


def check_errors(name, text):
    if spice.error_lines(text):
        raise ParameterError(f"{name}: ngspice reported an error\n{spice.tail(text)}")


# parsing

def number(name, text, deck):
    try:
        value = float(text)
    except ValueError:
        raise ParameterError(f"{deck}: {name} is not a number: {text!r}") from None
    if not math.isfinite(value):
        raise ParameterError(f"{deck}: {name} is {value}")
    return value


def figures(deck, text, counts):
    """Values of each expected figure in print order; counts gives how often each must appear."""
    found = {name: [] for name in counts}
    for line in text.splitlines():
        match = FIGURE_LINE.match(line.strip())
        if match and match.group(1) in counts:
            found[match.group(1)].append(number(match.group(1), match.group(2).strip(), deck))
    for name, count in counts.items():
        if len(found[name]) != count:
            raise ParameterError(f"{deck}: {name} printed {len(found[name])} times, "
                                 f"expected {count}\n{spice.tail(text)}")
    return found


def a0_points(deck, text):
    vout = []
    gain = []
    for line in text.splitlines():
        if not line.strip().startswith("a0_point"):
            continue
        match = FIGURE_LINE.match(line.strip())
        fields = match.group(2).split() if match else []
        if len(fields) != 2:
            raise ParameterError(f"{deck}: a0_point needs two numbers: {line!r}")
        vout.append(number("a0_point output", fields[0], deck))
        gain.append(number("a0_point gain", fields[1], deck))

    supply = figures(deck, text, {"vdd_v": 1})["vdd_v"][0]
    reference = figures(deck, text, {"vref_v": 1})["vref_v"][0]
    if len(vout) < A0_MIN_POINTS:
        raise ParameterError(f"{deck}: {len(vout)} gain points, expected at least {A0_MIN_POINTS}")
    if np.any(np.diff(vout) <= 0):
        raise ParameterError(f"{deck}: the output does not rise through the sweep")
    low = max(reference - A0_SPAN_V, RAIL_MARGIN_V)
    high = min(reference + A0_SPAN_V, supply - RAIL_MARGIN_V)
    if vout[0] > low + 0.01 or vout[-1] < high - 0.01:
        raise ParameterError(f"{deck}: the sweep covers {vout[0]:.3f} to {vout[-1]:.3f} V, "
                             f"short of {low:.3f} to {high:.3f} V")
    return {"vout": vout, "a0": gain}


def read_table(path, expected, deck):
    lines = path.read_text().splitlines()
    names = lines[0].split() if lines else []
    if names != expected:
        raise ParameterError(f"{deck}: {path.name} holds {names}, expected {expected}")
    try:
        data = np.loadtxt(lines[1:], ndmin=2)
    except ValueError:
        raise ParameterError(f"{deck}: {path.name} is garbled") from None
    if data.shape[1] != len(expected) or not np.all(np.isfinite(data)):
        raise ParameterError(f"{deck}: {path.name} is garbled")
    return data


def read_waveforms(path):
    return read_table(path, ["time"] + [f"v(o{k})" for k in range(1, 7)] + ["v(vref)"], "opamp_slew")


# slew

def slew_rates(time, voltage):
    """Largest slope (V/us) after each probe edge: the falling output, then the rising one."""
    slope = np.diff(voltage) / np.diff(time) / 1e6
    edges = [(-1, STEP_DELAY_S + STEP_EDGE_S, STEP_DELAY_S + STEP_EDGE_S + PULSE_WIDTH_S),
             (1, STEP_DELAY_S + 2 * STEP_EDGE_S + PULSE_WIDTH_S, TRAN_STOP_S)]
    rates = []

    # only slopes in the step's own direction count, because the output rebounds from the kick
    # against it, and at 1 pF of load faster than it slews
    for sign, start, stop in edges:
        inside = (time[:-1] >= start + SLEW_GUARD_S) & (time[1:] <= stop)
        if not np.any(inside):
            raise ParameterError(f"opamp_slew: no samples between {start:g} and {stop:g} s")
        rates.append(float(np.max(sign * slope[inside])))
    return rates


def check_steps(name, time, voltage, reference):
    """The output starts at vref + 0.2 V and moves by STEP_V on each edge."""
    def level(at):
        return float(np.interp(at, time, voltage))

    if abs(voltage[0] - (reference + STEP_V / 2)) > START_TOLERANCE_V:
        raise ParameterError(f"opamp_slew: {name} starts at {voltage[0]:.3f} V, not near "
                             f"{reference + STEP_V / 2:.3f} V")
    second = STEP_DELAY_S + STEP_EDGE_S + PULSE_WIDTH_S
    fall = level(STEP_DELAY_S) - level(second)
    rise = level(TRAN_STOP_S) - level(second)
    for edge, size in [("falling", fall), ("rising", rise)]:
        if abs(size - STEP_V) > STEP_TOLERANCE_V:
            raise ParameterError(f"opamp_slew: {name} {edge} step is {size:.3f} V, not {STEP_V} V")


def check_slewed(name, rate_v_us, ugf_mhz):
    linear = STEP_V * 2 * math.pi * ugf_mhz
    if rate_v_us >= SLEW_LIMIT_FRACTION * linear:
        raise ParameterError(f"opamp_slew: {name} peaks at {rate_v_us:.1f} V/us against "
                             f"{linear:.1f} V/us of linear settling, so it did not slew")


# branch charge

def branch_transfers(data, kind):
    """Level, charge error and mean integrator voltage of each transfer, all about vref.

    A transfer branch moves C (v - vn) onto its integrator in p2, and a sampling branch moves
    C (v + vn) off it in p1, where vn is the virtual ground's distance from vref when the transfer
    ends. The error is what moves beyond that, over C. The integrator's charge is read from the
    voltage across its 11 units late in the phase before and after each transfer.
    """
    if kind == "transfer":
        out, node, sign = 4, 5, 1
        before, end, sampled = LATE_P1_S, PERIOD_S + LATE_P2_S, PERIOD_S + LATE_P2_S
    else:
        out, node, sign = 6, 7, -1
        before, end, sampled = LATE_P2_S, LATE_P1_S, LATE_P2_S
    time = data[:, 0]
    across = data[:, out] - data[:, node]
    ground = data[:, node] - data[:, 8]
    level = data[:, 1] - data[:, 8]

    levels, errors, held = [], [], []
    for block in range(LEAD_BLOCKS - 1, LEAD_BLOCKS + LEVEL_COUNT):
        for period in range(2):
            start = block * BLOCK_S + period * PERIOD_S
            first, last = start + before, start + before + PERIOD_S
            moved = sign * INTEGRATOR_UNITS / BRANCH_UNITS * (np.interp(first, time, across) -
                                                              np.interp(last, time, across))
            sample = np.interp(start + sampled, time, level)
            levels.append(sample)
            errors.append(moved - sample + sign * np.interp(start + end, time, ground))

            inside = (time > first) & (time < last)
            span = np.concatenate([[first], time[inside], [last]])
            values = np.interp(span, time, across)
            held.append(np.sum(np.diff(span) * (values[1:] + values[:-1]) / 2) / PERIOD_S)
    return np.array(levels), np.array(errors), np.array(held)


def check_charge_record(data):
    """The record spans every block, p2 and p1 are on where samples are taken, and the level steps."""
    time = data[:, 0]
    blocks = LEAD_BLOCKS + LEVEL_COUNT
    if abs(time[-1] - blocks * BLOCK_S) > PERIOD_S / 10:
        raise ParameterError(f"branch_charge: the record ends at {time[-1] * 1e6:.3f} us, "
                             f"not after {blocks} blocks of {BLOCK_S * 1e9:.0f} ns")
    supply = max(np.max(data[:, 2]), np.max(data[:, 3]))
    periods = np.arange(blocks * round(BLOCK_S / PERIOD_S)) * PERIOD_S
    for name, on, off, offset in [("p2", 3, 2, LATE_P2_S), ("p1", 2, 3, LATE_P1_S)]:
        high = np.interp(periods + offset, time, data[:, on])
        low = np.interp(periods + offset, time, data[:, off])
        if np.min(high) < 0.9 * supply or np.max(low) > 0.1 * supply:
            raise ParameterError(f"branch_charge: {name} is not alone on {offset * 1e9:.0f} ns into each period")
    steps = np.interp(np.arange(LEAD_BLOCKS, blocks) * BLOCK_S + LATE_P2_S, time, data[:, 1])
    if np.any(np.diff(steps) <= 1e-3):
        raise ParameterError("branch_charge: the level does not rise from block to block")


def charge_fit(levels, errors, held):
    """q0 to q3 of the charge error over C against level, apart from the integrator's own creep.

    Between transfers the voltage across each integrator creeps by about 0.04% of itself a period,
    at tt, slow and fast alike, so it is not junction leakage. That belongs to the integrator and
    not to the branch, so the mean of that voltage over each transfer is fitted alongside the
    polynomial.
    """
    columns = np.column_stack([levels**k for k in range(CHARGE_ORDER + 1)] + [held])
    solution, *_ = np.linalg.lstsq(columns, errors, rcond=None)
    residual = errors - columns @ solution
    rms = float(np.sqrt(np.mean(residual**2)))
    if rms > FIT_TOLERANCE_V:
        raise ParameterError(f"branch_charge: the fit leaves {rms * 1e3:.3f} mV rms, "
                             f"more than {FIT_TOLERANCE_V * 1e3:.3f} mV")
    return [float(value) for value in solution[:CHARGE_ORDER + 1]], rms


def branch_charge(data):
    """Polynomial of each kind of branch, and the levels and errors it was fitted to."""
    check_charge_record(data)
    result = {}
    for kind in ("transfer", "sampling"):
        levels, errors, held = branch_transfers(data, kind)

        # the last lead block must already give what the first measured block gives
        lead = np.abs(errors[:2] - errors[2:4])
        if np.max(lead) > LEAD_TOLERANCE_V:
            raise ParameterError(f"branch_charge: {kind} branch still moves {np.max(lead) * 1e3:.3f} mV "
                                 f"between the last lead block and the first level")
        coefficients, rms = charge_fit(levels[2:], errors[2:], held[2:])
        result[kind] = coefficients
        result[f"{kind}_rms_v"] = rms
        result[f"{kind}_v"] = errors[2:].tolist()
    result["level_v"] = levels[2:].tolist()
    return result


# measurement

def measure(header, netlist, folder, root):
    # the decks run inside folder, so every path they include must be absolute
    header = Path(header).resolve()
    netlist = Path(netlist).resolve()
    folder = Path(folder).resolve()
    root = Path(root).resolve()
    folder.mkdir(parents=True, exist_ok=True)
    try:
        spice.start_up(folder)
    except spice.SpiceError as error:
        raise ParameterError(str(error)) from None

    def bench(name, path):
        return run(folder, name, compose(Path(path).read_text(), header, netlist))

    # gain against output
    text = bench("a0_sweep", root / "model/a0_sweep.sp")
    a0 = a0_points("a0_sweep", text)
    supply = figures("a0_sweep", text, {"opamp_supply_ua": 1, "bias_supply_ua": 1})

    # loop unity-gain frequency
    pm_text = (root / "benches/opamp_pm.sp").read_text()
    text = bench("opamp_pm", root / "benches/opamp_pm.sp")
    ugf = figures("opamp_pm", text, {"ugf_mhz": 7, "pm_deg": 7})["ugf_mhz"][:6]

    # GB and slew rate
    text = run(folder, "opamp_slew", compose(slew_deck(pm_text), header, netlist))
    gb = figures("opamp_slew", text, {f"gb{k}_mhz": 1 for k in range(1, 7)})
    data = read_waveforms(folder / "slew.txt")
    time = data[:, 0]
    reference = float(data[0, 7])
    configs = {}
    for k, name in enumerate(CONFIGS, 1):
        check_steps(name, time, data[:, k], reference)
        rates = slew_rates(time, data[:, k])
        check_slewed(name, max(rates), ugf[k - 1])
        gb_mhz = gb[f"gb{k}_mhz"][0]
        configs[name] = {"ugf_mhz": ugf[k - 1], "gb_mhz": gb_mhz, "beta": ugf[k - 1] / gb_mhz,
                         "sr_v_us": min(rates)}

    # noise and trim
    text = bench("opamp_noise", root / "benches/opamp_noise.sp")
    noise = figures("opamp_noise", text, {"vn_100k": 1})["vn_100k"][0]
    text = bench("opamp_trim", root / "benches/opamp_trim.sp")
    trim = figures("opamp_trim", text, {"step_mv": 1, "halfspan_mv": 1})

    # switch charge of each kind of branch
    bench("branch_charge", root / "model/branch_charge.sp")
    charge = branch_charge(read_table(folder / "charge.txt", CHARGE_NAMES, "branch_charge"))

    return {"a0": a0, "configs": configs, "vn_100k_nv": noise, "branch_charge": charge,
            "opamp_supply_ua": supply["opamp_supply_ua"][0], "bias_supply_ua": supply["bias_supply_ua"][0],
            "trim_step_mv": trim["step_mv"][0], "trim_halfspan_mv": trim["halfspan_mv"][0]}


if __name__ == "__main__":
    if len(sys.argv) != 4:
        sys.exit("usage: python3 model/params.py HEADER NETLIST FOLDER")
    try:
        result = measure(*sys.argv[1:], Path(__file__).resolve().parent.parent)
    except ParameterError as error:
        sys.exit(f"error: {error}")
    print(json.dumps(result, indent=2))
