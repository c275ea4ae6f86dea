#!/usr/bin/env python3
"""Two-stage Miller op-amp sizing in the excess-bias design space.

The equations are those of Chen, Schlarmann and Geiger, "An Improved Design
Formulation for Design and Optimization of Operational Amplifiers", numbered
as there. VEB of every device is 2 ID/gm, and its current density comes either
from a square law with typed-in uCox (the worked example) or from an ngspice
sweep of the kit's devices at the chosen corner.
"""

import argparse
import json
import math
import re
import sys
import tomllib
from dataclasses import dataclass
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))

import characterize  # noqa: E402

CMIM_FF_PER_UM2 = 1.5
BRANCHES = ("ca", "cb", "cin", "cfb", "ccp", "cdamp")
DEVICES = ("m1", "m3", "m5", "m6", "m7")
CHANNEL = {"m1": "n", "m3": "p", "m5": "p", "m6": "n", "m7": "n"}


class SizingError(ValueError):
    pass


@dataclass
class Configuration:
    name: str
    beta: float
    cl: float


# input checks

def _number(table, key, where, positive=True, default=None):
    if key not in table:
        if default is not None:
            return default
        raise SizingError(f"missing {where}.{key}")
    value = table[key]
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
        raise SizingError(f"{where}.{key} must be a number, not {value!r}")
    if positive and value <= 0:
        raise SizingError(f"{where}.{key} must be above zero, not {value}")
    return float(value)


def _section(case, name):
    section = case.get(name)
    if not isinstance(section, dict):
        raise SizingError(f"missing section [{name}]")
    return section


# filter capacitors

def filter_capacitors(netlist):
    """Sum the cap_cmim units of every XC<branch>_<k> instance, in farads per branch."""
    path = Path(netlist)
    if not path.is_file():
        raise SizingError(f"filter netlist {path} does not exist")
    pattern = re.compile(
        r"^\s*XC(" + "|".join(BRANCHES) + r")_(\d+)\s+\S+\s+\S+\s+cap_cmim\s+(.*)$", re.IGNORECASE
    )
    totals = {branch: 0.0 for branch in BRANCHES}
    units = {branch: set() for branch in BRANCHES}
    for line in path.read_text().splitlines():
        match = pattern.match(line)
        if not match:
            continue
        branch, index, rest = match.group(1).lower(), int(match.group(2)), match.group(3)
        size = dict(re.findall(r"(\w+)\s*=\s*([0-9.]+)u", rest, re.IGNORECASE))
        size = {key.lower(): float(value) for key, value in size.items()}
        if "w" not in size or "l" not in size:
            raise SizingError(f"capacitor XC{branch}_{index} in {path} has no w and l in um")
        if index in units[branch]:
            raise SizingError(f"capacitor XC{branch}_{index} appears twice in {path}")
        units[branch].add(index)
        totals[branch] += size["w"] * size["l"] * CMIM_FF_PER_UM2 * 1e-15
    missing = [branch for branch in BRANCHES if not units[branch]]
    if missing:
        raise SizingError(f"no XC<branch>_<k> capacitors for {', '.join(missing)} in {path}")
    return totals, {branch: len(units[branch]) for branch in BRANCHES}


def _series(a, b):
    return a * b / (a + b)


def filter_configurations(caps, load, parasitic_in, parasitic_out, sense):
    """Feedback factor and load of each op-amp in each phase and in the calibration step."""
    ca, cb = caps["ca"], caps["cb"]
    cin, cfb, ccp, cdamp = caps["cin"], caps["cfb"], caps["ccp"], caps["cdamp"]

    oa1_in = cin + cfb + parasitic_in
    oa2_in = ccp + cdamp + parasitic_in
    return [
        Configuration("oa1_phase2", ca / (ca + oa1_in), ccp + _series(ca, oa1_in) + parasitic_out),
        Configuration("oa1_phase1", ca / (ca + parasitic_in), _series(ca, parasitic_in) + parasitic_out),
        Configuration("oa1_unity", 1.0, sense + parasitic_out),
        Configuration("oa2_phase1", cb / (cb + oa2_in), load + _series(cb, oa2_in) + parasitic_out),
        Configuration("oa2_phase2", cb / (cb + parasitic_in),
                      load + cfb + _series(cb, parasitic_in) + parasitic_out),
        Configuration("oa2_unity", 1.0, load + sense + parasitic_out),
    ]


def read_configurations(case, base, filter_override=None):
    if "config" in case:
        entries = case["config"]
        if not isinstance(entries, list) or not entries:
            raise SizingError("[[config]] must list at least one configuration")
        configurations = []
        for k, entry in enumerate(entries):
            where = f"config[{k}]"
            beta = _number(entry, "beta", where)
            if beta > 1:
                raise SizingError(f"{where}.beta of {beta} is above 1, which no passive feedback gives")
            configurations.append(Configuration(str(entry.get("name", where)), beta,
                                                 _number(entry, "cl_pf", where) * 1e-12))
        return configurations

    section = _section(case, "filter")
    netlist = filter_override or section.get("netlist")
    if not netlist:
        raise SizingError("missing filter.netlist")
    netlist = Path(netlist)
    if not netlist.is_absolute() and filter_override is None:
        netlist = base / netlist
    caps, _ = filter_capacitors(netlist)
    return filter_configurations(
        caps,
        _number(section, "load_pf", "filter") * 1e-12,
        _number(section, "parasitic_in_pf", "filter") * 1e-12,
        _number(section, "parasitic_out_pf", "filter") * 1e-12,
        _number(section, "sense_pf", "filter") * 1e-12,
    )


# device models

class SquareLaw:
    """Typed-in uCox, used for the worked example only."""

    def __init__(self, ucox_n, ucox_p):
        self.ucox = {"n": ucox_n, "p": ucox_p}

    def density(self, device, veb, length):
        return 0.5 * self.ucox[CHANNEL[device]] * veb ** 2

    def gm(self, device, current, veb, ratio):
        return math.sqrt(2 * self.ucox[CHANNEL[device]] * ratio * current)

    def gds(self, device, current, veb, length):
        return None

    def vgs(self, device, veb, length):
        return None


class Kit:
    """Current density, gm and gds interpolated from the kit sweep at one corner."""

    def __init__(self, corner, lengths):
        try:
            self.tables = characterize.characterize(corner, lengths)
        except characterize.CharacterizationError as error:
            raise SizingError(str(error)) from error

    def _at(self, device, veb, length):
        try:
            return self.tables[(CHANNEL[device], float(length))].at_veb(veb)
        except characterize.CharacterizationError as error:
            raise SizingError(f"{device}: {error}") from error

    def density(self, device, veb, length):
        return self._at(device, veb, length)[0]

    def gm(self, device, current, veb, ratio):
        return 2 * current / veb

    def gds(self, device, current, veb, length):
        density, _, gds, _ = self._at(device, veb, length)
        return gds / density * current

    def vgs(self, device, veb, length):
        return self._at(device, veb, length)[3]


# the method

def compensation(configurations, gm1, gm5, q):
    """Equation (9) for every configuration; returns {name: Cc}."""
    result = {}
    for configuration in configurations:
        margin = gm5 - configuration.beta * gm1
        if margin <= 0:
            raise SizingError(
                f"{configuration.name}: gm5 of {gm5 * 1e3:.3f} mS is not above beta gm1 "
                f"({configuration.beta * gm1 * 1e3:.3f} mS), so equation (9) has no Cc; raise theta"
            )
        result[configuration.name] = (configuration.cl * configuration.beta / q ** 2
                                      * gm5 * gm1 / margin ** 2)
    return result


def size(design, lengths, model, configurations, drawn=None):
    power, vdd, theta, q = design["power"], design["vdd"], design["theta"], design["q"]
    veb = {device: design[f"veb{device[1]}"] for device in DEVICES}

    iss = power / (vdd * (1 + theta))                                          # (15)
    currents = {"m1": iss / 2, "m3": iss / 2, "m5": theta * iss, "m6": theta * iss, "m7": iss}

    ratio = {}
    for device in ("m1", "m3", "m5", "m7"):
        ratio[device] = currents[device] / model.density(device, veb[device], lengths[device])  # (16)-(19)
    ratio["m6"] = theta * ratio["m7"]                                          # (20)

    drawn = drawn or {}
    gm1_ratio = drawn.get("m1", ratio["m1"])
    gm5_ratio = drawn.get("m5", ratio["m5"])
    gm1 = model.gm("m1", currents["m1"], veb["m1"], gm1_ratio)
    gm5 = model.gm("m5", currents["m5"], veb["m5"], gm5_ratio)

    per_configuration = compensation(configurations, gm1, gm5, q)              # (9)
    worst = max(per_configuration, key=per_configuration.get)
    cc = per_configuration[worst]

    # closed forms for the worst configuration
    beta, cl = next((c.beta, c.cl) for c in configurations if c.name == worst)
    v1, v5 = veb["m1"], veb["m5"]
    if 2 * theta * v1 - beta * v5 == 0:
        raise SizingError("2 theta VEB1 equals beta VEB5, so equation (24) has no Cc")
    cc24 = 4 * cl * theta * beta * v1 * v5 / (2 * theta * v1 - beta * v5) ** 2  # (24)
    gb25 = power / (vdd * (1 + theta) * v1 * cc24) / (2 * math.pi)            # (25)

    gb = gm1 / cc / (2 * math.pi)                                              # (6)
    result = {
        "iss": iss,
        "i5": theta * iss,
        "gm1": gm1,
        "gm5": gm5,
        "cc": cc,
        "cc_worst": worst,
        "cc_by_configuration": per_configuration,
        "cc_eq24": cc24,
        "gb_eq25_hz": gb25,
        "gb_hz": gb,
        "sr_v_per_s": iss / cc,                                                # (10)
        "rz": design["rz_ratio"] / gm5,
        "wl": ratio,
        "currents": currents,
        "configurations": [vars(c) for c in configurations],
    }

    # swing, (27) to (30), with VT taken as VGS - VEB where the kit gives VGS
    vgs1 = model.vgs("m1", v1, lengths["m1"])
    vgs3 = model.vgs("m3", veb["m3"], lengths["m3"])
    vt1 = design.get("vt1") if vgs1 is None else vgs1 - v1
    vt3 = design.get("vt3") if vgs3 is None else vgs3 - veb["m3"]
    swing = {"vo_max": vdd - v5, "vo_min": veb["m6"]}
    if vt1 is not None:
        swing["vi_min"] = v1 + veb["m7"] + vt1
        if vt3 is not None:
            swing["vi_max"] = vdd - veb["m3"] - abs(vt3) + vt1
    result["swing"] = swing

    # open-loop gain from the sweep's output conductance
    gds = {device: model.gds(device, currents[device], veb[device], lengths[device]) for device in DEVICES}
    if all(value is not None for value in gds.values()):
        a0 = gm1 / (gds["m1"] + gds["m3"]) * gm5 / (gds["m5"] + gds["m6"])   # (5)
        result["a0_db"] = 20 * math.log10(a0)
    return result


def run(case, base, filter_override=None):
    design_in = _section(case, "design")
    design = {
        "power": _number(design_in, "power_mw", "design") * 1e-3,
        "vdd": _number(design_in, "vdd", "design"),
        "theta": _number(design_in, "theta", "design"),
        "q": _number(design_in, "q", "design", default=1 / math.sqrt(2)),
        "rz_ratio": _number(design_in, "rz_ratio", "design", default=1.2),
    }
    for device in DEVICES:
        key = f"veb{device[1]}"
        value = _number(design_in, key, "design")
        if value >= design["vdd"]:
            raise SizingError(f"design.{key} of {value} V is not below the supply of {design['vdd']} V")
        design[key] = value
    if design["veb1"] + design["veb7"] >= design["vdd"]:
        raise SizingError("VEB1 + VEB7 leaves no room under the supply")
    if design["veb5"] + design["veb6"] >= design["vdd"]:
        raise SizingError("VEB5 + VEB6 leaves no output swing")
    if design["rz_ratio"] < 1:
        raise SizingError("design.rz_ratio below 1 leaves the zero in the right half-plane")
    if design["q"] >= 1 / math.sqrt(2) * 1.5:
        raise SizingError(f"design.q of {design['q']} is far above 1/sqrt(2)")
    gb_min = _number(design_in, "gb_min_mhz", "design", default=0.0, positive=False) * 1e6
    theta_max = _number(design_in, "theta_max", "design", default=design["theta"])
    if theta_max < design["theta"]:
        raise SizingError("design.theta_max is below design.theta")

    lengths_in = _section(case, "length")
    lengths = {device: _number(lengths_in, f"l{device[1]}_um", "length") for device in DEVICES}

    process = _section(case, "process")
    if "corner" in process:
        corner = process["corner"]
        if corner not in characterize.CORNERS:
            raise SizingError(f"process.corner {corner!r} is not one of {', '.join(characterize.CORNERS)}")
        model = Kit(corner, lengths.values())
        design["source"] = f"kit sweep, {corner}"
    else:
        model = SquareLaw(_number(process, "ucox_n_ua", "process") * 1e-6,
                          _number(process, "ucox_p_ua", "process") * 1e-6)
        design["vt1"] = process.get("vt1")
        design["vt3"] = process.get("vt3")
        design["source"] = "square law"

    drawn = {}
    for device, entry in case.get("drawn", {}).items():
        if device not in DEVICES:
            raise SizingError(f"drawn.{device} is not one of {', '.join(DEVICES)}")
        drawn[device] = _number(case["drawn"], device, "drawn")

    configurations = read_configurations(case, base, filter_override)

    # step 7: raise theta at constant power until GB is met
    theta = design["theta"]
    while True:
        design["theta"] = theta
        result = size(design, lengths, model, configurations, drawn)
        if result["gb_hz"] >= gb_min:
            break
        theta = round(theta + 0.05, 6)
        if theta > theta_max + 1e-9:
            raise SizingError(
                f"GB reaches only {result['gb_hz'] / 1e6:.1f} MHz of {gb_min / 1e6:.1f} MHz "
                f"with theta up to {theta_max}"
            )

    result["theta"] = design["theta"]
    result["power"] = design["power"]
    result["vdd"] = design["vdd"]
    result["source"] = design["source"]
    result["lengths_um"] = lengths
    result["widths_um"] = {device: round(result["wl"][device] * lengths[device], 2) for device in DEVICES}
    if "corner" in process:
        # the kit's current density depends on finger width, so widths are whole fingers of the swept one
        result["fingers"] = {device: max(1, round(result["widths_um"][device] / characterize.FINGER_UM))
                             for device in DEVICES}
    return result


def table(result):
    rows = [
        ("source", result["source"], ""),
        ("theta", f"{result['theta']:.3g}", ""),
        ("ISS", f"{result['iss'] * 1e6:.2f}", "uA"),
        ("I5", f"{result['i5'] * 1e6:.2f}", "uA"),
        ("gm1", f"{result['gm1'] * 1e3:.4g}", "mS"),
        ("gm5", f"{result['gm5'] * 1e3:.4g}", "mS"),
        ("Cc (9)", f"{result['cc'] * 1e12:.3f}", f"pF, set by {result['cc_worst']}"),
        ("Cc (24)", f"{result['cc_eq24'] * 1e12:.3f}", "pF"),
        ("GB (6)", f"{result['gb_hz'] / 1e6:.2f}", "MHz"),
        ("GB (25)", f"{result['gb_eq25_hz'] / 1e6:.2f}", "MHz"),
        ("SR (10)", f"{result['sr_v_per_s'] / 1e6:.1f}", "V/us"),
        ("Rz", f"{result['rz'] / 1e3:.3f}", "kOhm"),
    ]
    if "a0_db" in result:
        rows.append(("A0 (5)", f"{result['a0_db']:.1f}", "dB"))
    for key, value in result["swing"].items():
        rows.append((key, f"{value:.3f}", "V"))
    for device in DEVICES:
        drawn = f"{result['widths_um'][device]}u/{result['lengths_um'][device]}u"
        if "fingers" in result:
            drawn += f", {result['fingers'][device]} x {characterize.FINGER_UM}u"
        rows.append((f"W/L {device}", f"{result['wl'][device]:.2f}", drawn))
    for name, cc in result["cc_by_configuration"].items():
        configuration = next(c for c in result["configurations"] if c["name"] == name)
        rows.append((f"Cc {name}", f"{cc * 1e12:.3f}",
                     f"pF, beta {configuration['beta']:.3f}, CL {configuration['cl'] * 1e12:.3f} pF"))
    width = max(len(row[0]) for row in rows)
    return "\n".join(f"{name:<{width}}  {value:>10}  {unit}" for name, value, unit in rows)


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("case", help="TOML design case")
    parser.add_argument("--out", required=True, help="JSON result")
    parser.add_argument("--filter", help="filter netlist in place of the case's own")
    args = parser.parse_args(argv)

    out = Path(args.out)
    if out.exists():
        out.unlink()
    try:
        path = Path(args.case)
        if not path.is_file():
            raise SizingError(f"case file {path} does not exist")
        try:
            case = tomllib.loads(path.read_text())
        except tomllib.TOMLDecodeError as error:
            raise SizingError(f"{path} is not valid TOML: {error}") from error
        result = run(case, Path.cwd(), args.filter)
    except SizingError as error:
        print(f"opamp_sizing: error: {error}", file=sys.stderr)
        return 2

    print(table(result))
    out.parent.mkdir(parents=True, exist_ok=True)
    out.write_text(json.dumps(result, indent=2) + "\n")
    return 0


if __name__ == "__main__":
    sys.exit(main())
