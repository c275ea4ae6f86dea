#!/usr/bin/env python3
"""Two-stage Miller op-amp sizing in the excess-bias design space.

The equations are those of Chen, Schlarmann and Geiger, "An Improved Design
Formulation for Design and Optimization of Operational Amplifiers", numbered
as there. VEB of every device is 2 ID/gm, and its current density comes either
from a square law with typed-in uCox (the worked example) or from an ngspice
sweep of the kit's devices at the chosen corner.

Terms the paper leaves out carry a letter after the number of the equation they
extend: the capacitance C1 of the first-stage output node, M5's gate-drain
capacitance beside Cc, the output conductances, and the move of M5's gate while
the output slews. Each reduces to the paper's equation when those terms are zero,
which is the case for the square-law worked example.

A case whose [filter] section names no netlist takes the feedback factor and load of
every phase of every corner mode from the unit sets of filter/coefficients.py, and Cc
is set by the worst of them.

A case with an [evaluate] section also evaluates the drawn op-amp
(cells/opamp.spice) at the case's corner with the same equations, from the drawn
device sizes, the drawn Cc and the bias current at that corner; that is what the
opamp_gbw bench is compared with (make gbw).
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
sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

import characterize  # noqa: E402
from filter import coefficients  # noqa: E402

# typical cap_cmim (the kit's cap_typ): area and perimeter terms, used for the filter's branches and
# for a square-law case; a kit case takes both from the characterisation at its corner
CMIM_FF_PER_UM2 = 1.5
CMIM_AF_PER_UM = 40.0
# the kit's Magic generator cuts a cap_cmim above 30 um a side down with only a warning (review finding 13)
CMIM_MAX_SIDE_UM = 30.0
# layout grid of the side of a unit
CMIM_GRID_UM = 0.005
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
    mode: str = None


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


def mode_configurations(load, parasitic_in, parasitic_out, sense, modes=None):
    """Every phase of every corner mode from the unit sets of filter/coefficients.py.

    The banks are out while the filter calibrates, so the unity-gain steps are the same in every
    mode and are listed once."""
    modes = modes or coefficients.MODES
    configurations = []
    for mode, entry in modes.items():
        caps = {branch: entry["units"][branch] * coefficients.UNIT_FF * 1e-15 for branch in BRANCHES}
        for configuration in filter_configurations(caps, load, parasitic_in, parasitic_out, sense):
            if configuration.name.endswith("_unity"):
                if not any(c.name == configuration.name for c in configurations):
                    configurations.append(configuration)
                continue
            configuration.name = f"{configuration.name}_{mode}"
            configuration.mode = mode
            configurations.append(configuration)
    return configurations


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
    loads = (
        _number(section, "load_pf", "filter") * 1e-12,
        _number(section, "parasitic_in_pf", "filter") * 1e-12,
        _number(section, "parasitic_out_pf", "filter") * 1e-12,
        _number(section, "sense_pf", "filter") * 1e-12,
    )

    # a netlist gives its one capacitor set; without one, every corner mode is sized for
    netlist = filter_override or section.get("netlist")
    if not netlist:
        return mode_configurations(*loads)
    netlist = Path(netlist)
    if not netlist.is_absolute() and filter_override is None:
        netlist = base / netlist
    caps, _ = filter_capacitors(netlist)
    return filter_configurations(caps, *loads)


# drawn netlists

_VALUE = re.compile(r"(\w+)\s*=\s*([-+0-9.eE]+)([munpf]?)", re.IGNORECASE)
# lengths in um and areas in um2: 5u is 5 um, 1.7p (square um) is 1.7 um2
_SCALE = {"": 1.0, "m": 1e3, "u": 1.0, "n": 1e-3, "p": 1.0, "f": 1e-3}


def _subckt(path, name):
    """Ports and element lines of one subcircuit of a SPICE file."""
    path = Path(path)
    if not path.is_file():
        raise SizingError(f"netlist {path} does not exist")
    ports, lines, inside = None, [], False
    for line in path.read_text().splitlines():
        words = line.split()
        if not words or line.lstrip().startswith("*"):
            continue
        if words[0].lower() == ".subckt" and len(words) > 1 and words[1].lower() == name:
            ports, inside = [word.lower() for word in words[2:]], True
        elif inside and words[0].lower() == ".ends":
            break
        elif inside:
            lines.append(words)
    if ports is None:
        raise SizingError(f"{path} has no subcircuit {name}")
    return ports, lines


def _sizes(words):
    """w, l, ad, as, pd, ps in um and um2 and ng of an instance line."""
    values = {}
    for key, number, unit in _VALUE.findall(" ".join(words)):
        values[key.lower()] = float(number) * _SCALE[unit.lower()]
    return values


def _mos(words, where):
    # X<name> d g s b model w= l= ...
    if len(words) < 7 or not words[5].lower().startswith("sg13_lv_"):
        return None
    values = _sizes(words[6:])
    if "w" not in values or "l" not in values:
        raise SizingError(f"{words[0]} in {where} has no w and l")
    return {
        "name": words[0], "d": words[1].lower(), "g": words[2].lower(), "s": words[3].lower(),
        "kind": "p" if "pmos" in words[5].lower() else "n",
        "w": values["w"], "l": values["l"], "ng": int(values.get("ng", 1)),
        "ad": values.get("ad"), "as": values.get("as"), "pd": values.get("pd"), "ps": values.get("ps"),
    }


def _merge(parts):
    """One device from the parallel halves of a matched device (the input pair's quad)."""
    first = parts[0]
    if any(part["l"] != first["l"] or part["kind"] != first["kind"] for part in parts):
        raise SizingError(f"{', '.join(part['name'] for part in parts)} differ in length or type")
    merged = dict(first, name="+".join(part["name"] for part in parts))
    for key in ("w", "ng", "ad", "as", "pd", "ps"):
        values = [part[key] for part in parts]
        merged[key] = None if None in values else sum(values)
    return merged


def read_drawn(netlist, trimdac):
    """Devices, Cc units and trim-DAC drains on the first-stage output of the drawn op-amp."""
    _, lines = _subckt(netlist, "opamp")
    groups = {}
    units, dac = [], None
    for words in lines:
        name = words[0].lower()
        device = _mos(words, netlist)
        if device is not None:
            match = re.fullmatch(r"xm([1-7]|b)[a-z]?", name)
            if match:
                groups.setdefault("m" + match.group(1), []).append(device)
        elif len(words) >= 4 and words[3].lower() == "cap_cmim" and name.startswith("xcc"):
            values = _sizes(words[4:])
            units.append((values.get("w"), values.get("l"), words[1].lower(), words[2].lower()))
        elif words[-1].lower() == "trimdac":
            dac = [word.lower() for word in words[1:-1]]
    roles = ("m1", "m2", "m3", "m4", "m5", "m6", "m7", "mb")
    missing = [f"XM{key[1:]}" for key in roles if key not in groups]
    if missing:
        raise SizingError(f"{netlist} has no {', '.join(missing)}")
    devices = {key: _merge(parts) for key, parts in groups.items()}

    for key in devices:
        finger = devices[key]["w"] / devices[key]["ng"]
        if not math.isclose(finger, characterize.FINGER_UM, rel_tol=1e-6):
            raise SizingError(f"{devices[key]['name']} has {finger:g} um fingers; the kit sweep is of "
                              f"{characterize.FINGER_UM:g} um fingers, whose current density differs")
    for a, b in (("m1", "m2"), ("m3", "m4")):
        if (devices[a]["w"], devices[a]["l"]) != (devices[b]["w"], devices[b]["l"]):
            raise SizingError(f"{devices[a]['name']} and {devices[b]['name']} are not equal")
    if devices["m6"]["l"] != devices["m7"]["l"] or devices["mb"]["l"] != devices["m7"]["l"]:
        raise SizingError("XMb, XM6 and XM7 mirror one gate and need one length")

    node, out = devices["m5"]["g"], devices["m5"]["d"]
    if devices["m2"]["d"] != node or devices["m4"]["d"] != node:
        raise SizingError(f"the drains of XM2 and XM4 are not on the gate of XM5 ({node})")
    if not units:
        raise SizingError(f"{netlist} has no XCc cap_cmim units")
    sides = {(w, l) for w, l, _, _ in units}
    if len(sides) != 1 or any(w is None or w != l for w, l in sides):
        raise SizingError(f"the Cc units of {netlist} are not equal squares: {sorted(sides)}")
    side = units[0][0]
    if side > CMIM_MAX_SIDE_UM:
        raise SizingError(f"the Cc units of {netlist} are {side:g} um a side, above the "
                          f"{CMIM_MAX_SIDE_UM:g} um that the kit's generator draws (review finding 13)")
    if any(out not in (a, b) for _, _, a, b in units):
        raise SizingError(f"a Cc unit of {netlist} is not on the output {out}")

    drains = []
    if dac is not None:
        ports, dac_lines = _subckt(trimdac, "trimdac")
        if len(ports) != len(dac):
            raise SizingError(f"the trimdac instance in {netlist} has {len(dac)} nodes "
                              f"for {len(ports)} ports")
        on_node = [port for port, net in zip(ports, dac) if net == node]
        drains = dac_drains(dac_lines, trimdac, on_node)
    return {"devices": devices, "cc_units": len(units), "cc_side_um": side, "node": node, "out": out,
            "dac": drains}


def dac_drains(lines, where, ports):
    """Trim-DAC devices whose drain is on one of the ports (the first-stage output)."""
    drains = []
    for words in lines:
        device = _mos(words, where)
        if device is not None and device["d"] in ports:
            drains.append(device)
    return drains


def _device(name, drawn, vgs, vds=characterize.VDS_V):
    return characterize.Device(name, drawn["kind"], drawn["w"], drawn["l"], drawn["ng"], round(vgs, 4),
                               vds, drawn["ad"], drawn["pd"], drawn["as"], drawn["ps"])


# device models

class SquareLaw:
    """Typed-in uCox, used for the worked example only. It knows no conductances or capacitances."""

    corner = None

    def __init__(self, ucox_n, ucox_p):
        self.ucox = {"n": ucox_n, "p": ucox_p}

    def density(self, device, veb, length):
        return 0.5 * self.ucox[CHANNEL[device]] * veb ** 2

    def veb_at(self, device, density, length):
        return math.sqrt(2 * density / self.ucox[CHANNEL[device]])

    def gds(self, device, current, veb, length):
        return None

    def vgs(self, device, veb, length):
        return None

    def capacitances(self, devices):
        return None, (CMIM_FF_PER_UM2 * 1e-15, CMIM_AF_PER_UM * 1e-18)


class Kit:
    """Current density, gds and capacitances from ngspice runs of the kit's devices at one corner."""

    def __init__(self, corner, lengths):
        self.corner = corner
        self._caps = {}
        try:
            self.tables = characterize.characterize(corner, lengths)
        except characterize.CharacterizationError as error:
            raise SizingError(str(error)) from error

    def _table(self, device, length):
        return self.tables[(CHANNEL[device], float(length))]

    def _at(self, device, veb, length):
        try:
            return self._table(device, length).at_veb(veb)
        except characterize.CharacterizationError as error:
            raise SizingError(f"{device}: {error}") from error

    def density(self, device, veb, length):
        return self._at(device, veb, length)[0]

    def veb_at(self, device, density, length):
        try:
            return self._table(device, length).veb_at_density(density)
        except characterize.CharacterizationError as error:
            raise SizingError(f"{device}: {error}") from error

    def gds(self, device, current, veb, length):
        density, _, gds, _ = self._at(device, veb, length)
        return gds / density * current

    def vgs(self, device, veb, length):
        return self._at(device, veb, length)[3]

    def capacitances(self, devices):
        key = tuple(devices)
        if key not in self._caps:
            try:
                self._caps[key] = characterize.capacitances(self.corner, list(devices))
            except characterize.CharacterizationError as error:
                raise SizingError(str(error)) from error
        return self._caps[key]


# the method

@dataclass
class Node:
    """Capacitances around the second stage, in farads."""

    c1: float = 0.0      # first-stage output to AC ground: Cgs5 + Cgb5 and the drains of M2, M4 and the DAC
    cgd5: float = 0.0    # M5's gate to its drain, beside Cc
    c2: float = 0.0      # output to AC ground from the devices (the drains of M5 and M6), without the load
    ctail: float = 0.0   # tail node as it follows the output down: M7's drain, M1 following, M2 cut off
    parts: dict = None


def node_capacitances(caps, dac_names=()):
    """Node from the admittances of M5, M2, M4, M6, the DAC devices on the first-stage output and,
    for the tail, M7, M1 carrying ISS (m1on) and M2 cut off (m2off)."""
    if caps is None:
        return Node(parts={})
    m5, m2, m4, m6 = caps["m5"], caps["m2"], caps["m4"], caps["m6"]
    dac = sum(caps[name].cdd for name in dac_names)
    parts = {
        "cgs5_cgb5": m5.cgg - m5.cgd,   # M5's gate less the part that goes to its drain
        "drain_m2": m2.cdd,
        "drain_m4": m4.cdd,
        "drains_dac": dac,
    }
    # the rppd of Rz adds about 0.5 fF to the substrate and the cap_cmim model has no bottom-plate
    # parasitic, so neither is counted
    c1 = sum(parts.values())                                                   # C1
    c2 = (m5.cdd - m5.cgd) + m6.cdd                                            # C2 of the devices
    # on a falling edge M1 carries ISS and its source follows its gate (the output) down, while M2 is
    # cut off with its gate held: the tail loads ISS with M7's drain, M1 as a follower and M2's source
    ctail = caps["m7"].cdd + caps["m1on"].cfollow + caps["m2off"].css         # Ctail
    parts.update({"cgd5": m5.cgd, "drain_m5": m5.cdd - m5.cgd, "drain_m6": m6.cdd, "drain_m7": caps["m7"].cdd,
                  "follow_m1": caps["m1on"].cfollow, "source_m2": caps["m2off"].css})
    return Node(c1, m5.cgd, c2, ctail, parts)


def compensation(configurations, gm1, gm5, q, node=None):
    """Equation (9a) for every configuration; returns {name: Cc}.

    (8a) is (8) with C1: Q = sqrt(beta gm1 gm5 (C1 C2 + Cm (C1 + C2))) / (Cm (gm5 - beta gm1)),
    with Cm = Cc + Cgd5 and C2 = CL + the drains on the output. Solved for Cm it is the root of
    Cm^2 - K (C1 + C2) Cm - K C1 C2 = 0 with K = beta gm1 gm5 / (Q^2 (gm5 - beta gm1)^2), which is
    (9), Cm = K CL, when C1, Cgd5 and the drains are zero.
    """
    node = node or Node()
    result = {}
    for configuration in configurations:
        margin = gm5 - configuration.beta * gm1
        if margin <= 0:
            raise SizingError(
                f"{configuration.name}: gm5 of {gm5 * 1e3:.3f} mS is not above beta gm1 "
                f"({configuration.beta * gm1 * 1e3:.3f} mS), so equation (9) has no Cc; raise theta"
            )
        c1, c2 = node.c1, configuration.cl + node.c2
        k = configuration.beta * gm1 * gm5 / (q ** 2 * margin ** 2)
        cm = k * (c1 + c2) / 2 + math.sqrt((k * (c1 + c2) / 2) ** 2 + k * c1 * c2)  # (9a)
        cc = cm - node.cgd5                                                    # Cc = Cm - Cgd5
        if cc <= 0:
            raise SizingError(f"{configuration.name}: Cgd5 alone gives the pole Q, "
                              f"so Cc comes out {cc:.3g} F")
        result[configuration.name] = cc
    return result


def pole_q(beta, gm1, gm5, cm, c1, c2):
    """(8a): the closed-loop pole Q of (7) with the first-stage node capacitance C1."""
    return math.sqrt(beta * gm1 * gm5 * (c1 * c2 + cm * (c1 + c2))) / (cm * (gm5 - beta * gm1))


@dataclass
class Stage:
    """Small-signal figures of the two stages at one operating point."""

    iss: float
    i6: float
    gm1: float
    gm5: float
    g1: float            # gds2 + gds4, (3)
    g2: float            # gds5 + gds6, (4)
    node: Node
    cc: float
    cl: float


def two_stage(stage, m5_at):
    """GB, second pole and slew rate of the two-stage amplifier.

    m5_at(current) gives (gm5, gds5 + gds6) with M5 at that current, for the slewing edges;
    it is None where the model knows no conductances, and then SR is (10) with Cm.
    """
    node = stage.node
    c1, c2 = node.c1, stage.cl + node.c2
    cm = stage.cc + node.cgd5                                # Miller capacitance: Cc with Cgd5 beside it

    # GB as |A| f between the poles is gm1 gm5 over the s term b1 of (1)'s denominator; with C1, C2
    # and the output conductances that (1) drops, b1 = gm5 Cm + g1 (C2 + Cm) + g2 (C1 + Cm), which
    # gives (6) when they are zero
    b1 = stage.gm5 * cm + stage.g1 * (c2 + cm) + stage.g2 * (c1 + cm)
    gb = stage.gm1 * stage.gm5 / b1 / (2 * math.pi)                                            # (6a)

    # non-dominant pole of (1) with C1: the ratio of its s and s^2 terms, gm5 Cm / (C1 C2 + Cm (C1 + C2))
    p2 = stage.gm5 * cm / (c1 * c2 + cm * (c1 + c2)) / (2 * math.pi)                          # (p2)

    # (10b) falling edge with M5 cut off: M6 sinks the charge of C2 and of Cc, which C1 shares with Cc;
    # (I6 - ISS) / CL of the textbooks when C1 is zero
    share = cm / (cm + c1)
    sr_second = (stage.i6 - stage.iss * share) / (c2 + cm * c1 / (cm + c1))                   # (10b)
    edges = {}
    for edge, sign in (("rise", 1), ("fall", -1)):
        sr = stage.iss / cm                                                                    # (10) with Cm
        if m5_at is None:
            edges[edge] = (sr, "first stage (10)")     # no gds known: (10) as the paper writes it
            continue
        limit = "first stage (10a)"
        for _ in range(50):
            # M5 carries M6's current plus (rising) or less (falling) ISS through Cc and C2 SR
            i5 = stage.i6 + sign * (stage.iss + c2 * sr)
            try:
                at = m5_at(i5) if i5 > 0.02 * stage.i6 else "off"
            except SizingError:
                at = "off"
            if at == "off":
                sr, limit = sr_second, "second stage (10b)"
                break
            gm5, g2 = at
            # (10a) ISS charges Cm while M5's gate follows the output by g2/gm5 and takes C1 along;
            # on the falling edge the tail follows the output down too, and its charge comes out of ISS
            tail = node.ctail if edge == "fall" else 0.0
            new = stage.iss / (cm + g2 * (c1 + cm) / gm5 + tail)                               # (10a)
            if abs(new - sr) <= 1e-6 * sr:
                sr = new
                break
            sr = new
        edges[edge] = (sr, limit)
    edge = min(edges, key=lambda key: edges[key][0])
    return {
        "cm": cm,
        "gb_hz": gb,
        "p2_hz": p2,
        "sr_v_per_s": edges[edge][0],
        "sr_rise_v_per_s": edges["rise"][0],
        "sr_fall_v_per_s": edges["fall"][0],
        "sr_second_stage_v_per_s": sr_second if m5_at is not None else None,
        "sr_limit": f"{'rising' if edge == 'rise' else 'falling'} edge, {edges[edge][1]}",
    }


def cmim_units(cc, per_um2, per_um, max_side=CMIM_MAX_SIDE_UM):
    """Cc as the fewest equal square cap_cmim units of at most max_side, on the layout grid."""
    count = 1
    while True:
        # unit of side s: per_um2 s^2 + 4 per_um s = Cc / count
        target = cc / count
        side = (-4 * per_um + math.sqrt((4 * per_um) ** 2 + 4 * per_um2 * target)) / (2 * per_um2)
        side = math.ceil(side / CMIM_GRID_UM - 1e-6) * CMIM_GRID_UM
        if side <= max_side:
            unit = per_um2 * side ** 2 + 4 * per_um * side
            return {"count": count, "side_um": round(side, 3), "unit": unit, "total": count * unit}
        count += 1


def size(design, lengths, model, configurations, drawn=None, dac=()):
    power, vdd, theta, q = design["power"], design["vdd"], design["theta"], design["q"]
    veb = {device: design[f"veb{device[1]}"] for device in DEVICES}

    iss = power / (vdd * (1 + theta))                                          # (15)
    currents = {"m1": iss / 2, "m3": iss / 2, "m5": theta * iss, "m6": theta * iss, "m7": iss}

    ratio = {}
    for device in ("m1", "m3", "m5", "m7"):
        ratio[device] = currents[device] / model.density(device, veb[device], lengths[device])  # (16)-(19)
    ratio["m6"] = theta * ratio["m7"]                                          # (20)

    # gm = 2 ID / VEB; a drawn W/L sets its own VEB at the same current
    drawn = drawn or {}
    veb_gm = dict(veb)
    for device in ("m1", "m5"):
        if device in drawn:
            veb_gm[device] = model.veb_at(device, currents[device] / drawn[device], lengths[device])
    gm1 = 2 * currents["m1"] / veb_gm["m1"]
    gm5 = 2 * currents["m5"] / veb_gm["m5"]

    gds = {device: model.gds(device, currents[device], veb[device], lengths[device]) for device in DEVICES}
    known = all(value is not None for value in gds.values())
    g1 = gds["m1"] + gds["m3"] if known else 0.0                               # (3)
    g2 = gds["m5"] + gds["m6"] if known else 0.0                               # (4)

    # node capacitances from one finger of each device at its own VGS, times its fingers
    fingers = {device: ratio[device] * lengths[device] / characterize.FINGER_UM for device in DEVICES}
    node = Node(parts={})
    per_um2, per_um = CMIM_FF_PER_UM2 * 1e-15, CMIM_AF_PER_UM * 1e-18
    if isinstance(model, Kit):
        unit = {}
        # M1 on a falling edge carries all of ISS, at twice its quiescent density
        veb_on = model.veb_at("m1", iss / ratio["m1"], lengths["m1"])
        bias = {"m5": ("m5", veb["m5"]), "m2": ("m1", veb["m1"]), "m4": ("m3", veb["m3"]),
                "m6": ("m6", veb["m6"]), "m7": ("m7", veb["m7"]), "m1on": ("m1", veb_on),
                "m2off": ("m1", None)}
        for name, (device, value) in bias.items():
            vgs = 0.0 if value is None else model.vgs(device, value, lengths[device])
            unit[name] = characterize.Device(name, CHANNEL[device], characterize.FINGER_UM,
                                             lengths[device], 1, round(vgs, 4), characterize.VDS_V)
        dac_devices = tuple(_device(d["name"], d, 0.0) for d in dac)
        caps, (per_um2, per_um) = model.capacitances(tuple(unit.values()) + dac_devices)
        scale = {"m5": fingers["m5"], "m2": fingers["m1"], "m4": fingers["m3"], "m6": fingers["m6"],
                 "m7": fingers["m7"], "m1on": fingers["m1"], "m2off": fingers["m1"]}
        fields = ("cgg", "cgd", "cdd", "css", "cfollow")
        scaled = {name: characterize.Capacitances(*(getattr(caps[name], key) * scale[name] for key in fields))
                  for name in scale}
        scaled.update({d.name: caps[d.name] for d in dac_devices})
        node = node_capacitances(scaled, [d.name for d in dac_devices])

    per_configuration = compensation(configurations, gm1, gm5, q, node)       # (9a)
    worst = max(per_configuration, key=per_configuration.get)
    cc = per_configuration[worst]

    # closed forms for the worst configuration
    beta, cl = next((c.beta, c.cl) for c in configurations if c.name == worst)
    v1, v5 = veb["m1"], veb["m5"]
    if 2 * theta * v1 - beta * v5 == 0:
        raise SizingError("2 theta VEB1 equals beta VEB5, so equation (24) has no Cc")
    cc24 = 4 * cl * theta * beta * v1 * v5 / (2 * theta * v1 - beta * v5) ** 2  # (24)
    gb25 = power / (vdd * (1 + theta) * v1 * cc24) / (2 * math.pi)            # (25)

    def m5_at(current):
        veb5 = model.veb_at("m5", current / ratio["m5"], lengths["m5"])
        return 2 * current / veb5, model.gds("m5", current, veb5, lengths["m5"]) + gds["m6"]

    stage = Stage(iss, theta * iss, gm1, gm5, g1, g2, node, cc, cl)
    figures = two_stage(stage, m5_at if known else None)
    result = {
        "iss": iss,
        "i5": theta * iss,
        "gm1": gm1,
        "gm5": gm5,
        "g1": g1,
        "g2": g2,
        "cc": cc,
        "cc_worst": worst,
        "cc_by_configuration": per_configuration,
        "cc_units": cmim_units(cc, per_um2, per_um),
        "cc_eq24": cc24,
        "gb_eq25_hz": gb25,
        "node": {"c1": node.c1, "cgd5": node.cgd5, "c2_devices": node.c2, "ctail": node.ctail,
                 "parts": node.parts},
        "q": pole_q(beta, gm1, gm5, figures["cm"], node.c1, cl + node.c2),
        "rz": design["rz_ratio"] / gm5,
        "wl": ratio,
        "currents": currents,
        "configurations": [vars(c) for c in configurations],
    }
    result.update(figures)

    # swing, (27) to (30), with VT taken as VGS - VEB where the kit gives VGS; M6 and M7 share VEB6 = VEB7
    vgs1 = model.vgs("m1", v1, lengths["m1"])
    vgs3 = model.vgs("m3", veb["m3"], lengths["m3"])
    vt1 = design.get("vt1") if vgs1 is None else vgs1 - v1
    vt3 = design.get("vt3") if vgs3 is None else vgs3 - veb["m3"]
    swing = {"vo_max": vdd - v5, "vo_min": veb["m6"]}                        # (29), (30)
    if vt1 is not None:
        swing["vi_min"] = v1 + veb["m7"] + vt1                                # (28)
        if vt3 is not None:
            swing["vi_max"] = vdd - veb["m3"] - abs(vt3) + vt1                # (27)
    result["swing"] = swing

    if known:
        a0 = gm1 / g1 * gm5 / g2                                               # (5)
        result["a0_db"] = 20 * math.log10(a0)
    return result


def evaluate(section, corner, vdd, base):
    """The drawn op-amp at one corner: currents from the bias, VEB from the drawn W/L, the drawn Cc."""
    where = "evaluate"
    netlist = _path(section, "netlist", where, base)
    trimdac = _path(section, "trimdac", where, base)
    ibias = _number(section, "ibias_ua", where) * 1e-6
    vcm = _number(section, "vcm", where)
    load_side = _number(section, "load_cmim_um", where)
    if vcm >= vdd:
        raise SizingError(f"evaluate.vcm of {vcm} V is not below the supply of {vdd} V")

    drawn = read_drawn(netlist, trimdac)
    devices = drawn["devices"]
    wl = {key: device["w"] / device["l"] for key, device in devices.items()}
    length = {key: device["l"] for key, device in devices.items()}
    model = Kit(corner, set(length.values()))

    # M7 and M6 mirror the bias diode Mb; their drains sit at the tail and the output, away from
    # the diode's VGS, and the mirror follows by channel-length modulation (gds/ID from the sweep):
    # I = Ibias (W/L) / (W/L)b (1 + gds/ID (VDS - VGSb))                                        (mirror)
    veb_b = model.veb_at("m7", ibias / wl["mb"], length["mb"])
    vgs_b = model.vgs("m7", veb_b, length["mb"])
    lam = model.gds("m7", 1.0, veb_b, length["m7"])              # gds/ID at the mirror's density
    i6 = ibias * wl["m6"] / wl["mb"] * (1 + lam * (vcm - vgs_b))
    iss = ibias * wl["m7"] / wl["mb"]
    for _ in range(5):
        veb1 = model.veb_at("m1", iss / 2 / wl["m1"], length["m1"])
        tail = vcm - model.vgs("m1", veb1, length["m1"])
        iss = ibias * wl["m7"] / wl["mb"] * (1 + lam * (tail - vgs_b))
    veb1 = model.veb_at("m1", iss / 2 / wl["m1"], length["m1"])
    veb3 = model.veb_at("m3", iss / 2 / wl["m3"], length["m3"])
    veb5 = model.veb_at("m5", i6 / wl["m5"], length["m5"])
    veb6 = model.veb_at("m6", i6 / wl["m6"], length["m6"])

    gm1 = iss / veb1                                                           # 2 (ISS/2) / VEB1
    gm5 = 2 * i6 / veb5
    gds6 = model.gds("m6", i6, veb6, length["m6"])
    g1 = model.gds("m1", iss / 2, veb1, length["m1"]) + model.gds("m3", iss / 2, veb3, length["m3"])  # (3)
    g2 = model.gds("m5", i6, veb5, length["m5"]) + gds6                                            # (4)

    veb_on = model.veb_at("m1", iss / wl["m1"], length["m1"])     # M1 with all of ISS on a falling edge
    vgs = {"m5": model.vgs("m5", veb5, length["m5"]), "m2": model.vgs("m1", veb1, length["m1"]),
           "m4": model.vgs("m3", veb3, length["m3"]), "m6": model.vgs("m6", veb6, length["m6"])}
    measured = tuple(_device(name, devices[name], vgs[name]) for name in ("m5", "m2", "m4", "m6"))
    measured += (_device("m7", devices["m7"], vgs_b),
                 _device("m1on", devices["m1"], model.vgs("m1", veb_on, length["m1"])),
                 _device("m2off", devices["m2"], 0.0))
    dac = tuple(_device(d["name"], d, 0.0) for d in drawn["dac"])
    caps, (per_um2, per_um) = model.capacitances(measured + dac)
    node = node_capacitances(caps, [d.name for d in dac])

    side = drawn["cc_side_um"]
    unit = per_um2 * side ** 2 + 4 * per_um * side
    cc = drawn["cc_units"] * unit
    cl = per_um2 * load_side ** 2 + 4 * per_um * load_side

    def m5_at(current):
        veb = model.veb_at("m5", current / wl["m5"], length["m5"])
        return 2 * current / veb, model.gds("m5", current, veb, length["m5"]) + gds6

    figures = two_stage(Stage(iss, i6, gm1, gm5, g1, g2, node, cc, cl), m5_at)
    result = {
        "corner": corner,
        "netlist": str(netlist),
        "vdd": vdd,
        "ibias": ibias,
        "iss": iss,
        "i5": i6,
        "veb": {"veb1": veb1, "veb3": veb3, "veb5": veb5, "veb6": veb6, "veb_bias": veb_b},
        "gm1": gm1,
        "gm5": gm5,
        "g1": g1,
        "g2": g2,
        "cc": cc,
        "cc_units": {"count": drawn["cc_units"], "side_um": side, "unit": unit, "total": cc},
        "cl": cl,
        "node": {"c1": node.c1, "cgd5": node.cgd5, "c2_devices": node.c2, "ctail": node.ctail,
                 "parts": node.parts},
        "q": pole_q(1.0, gm1, gm5, figures["cm"], node.c1, cl + node.c2),
        "a0_db": 20 * math.log10(gm1 / g1 * gm5 / g2),                         # (5)
    }
    result.update(figures)
    return result


def _path(table, key, where, base):
    value = table.get(key)
    if not isinstance(value, str) or not value:
        raise SizingError(f"missing {where}.{key}")
    path = Path(value)
    return path if path.is_absolute() else base / path


def _mirror_veb(design_in):
    """M6 and M7 share one gate, so the output mirror has one excess bias (review finding 11)."""
    given = {key: _number(design_in, key, "design") for key in ("veb6", "veb7") if key in design_in}
    if not given:
        raise SizingError("missing design.veb6 (or design.veb7), the excess bias of the M6 and M7 mirror")
    if len(given) == 2:
        if not math.isclose(given["veb6"], given["veb7"], rel_tol=1e-9):
            raise SizingError(
                f"design.veb6 of {given['veb6']} V and design.veb7 of {given['veb7']} V differ, "
                "but M6 and M7 share one gate and so have one VEB; give one of them"
            )
        return given["veb6"], "veb6 = veb7"
    if "veb6" in given:
        return given["veb6"], "veb7 taken from veb6"
    return given["veb7"], "veb6 taken from veb7"


def run(case, base, filter_override=None):
    process = _section(case, "process")
    if "design" not in case and "evaluate" not in case:
        raise SizingError("the case has neither [design] to size nor [evaluate] to check a drawn op-amp")

    result = {}
    if "design" in case:
        result = run_sizing(case, base, filter_override)
    if "evaluate" in case:
        corner = process.get("corner")
        if corner not in characterize.CORNERS:
            raise SizingError(f"[evaluate] needs process.corner, one of {', '.join(characterize.CORNERS)}")
        section = _section(case, "evaluate")
        vdd = _number(section, "vdd", "evaluate")
        result["drawn"] = evaluate(section, corner, vdd, base)
        result.setdefault("corner", corner)
    return result


def run_sizing(case, base, filter_override=None):
    design_in = _section(case, "design")
    design = {
        "power": _number(design_in, "power_mw", "design") * 1e-3,
        "vdd": _number(design_in, "vdd", "design"),
        "theta": _number(design_in, "theta", "design"),
        "q": _number(design_in, "q", "design", default=1 / math.sqrt(2)),
        "rz_ratio": _number(design_in, "rz_ratio", "design", default=1.2),
    }
    for key in ("veb1", "veb3", "veb5"):
        design[key] = _number(design_in, key, "design")
    design["veb6"], mirror_from = _mirror_veb(design_in)
    design["veb7"] = design["veb6"]
    for key in ("veb1", "veb3", "veb5", "veb6"):
        if design[key] >= design["vdd"]:
            raise SizingError(f"design.{key} of {design[key]} V is not below the supply of {design['vdd']} V")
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
        if lengths["m6"] != lengths["m7"]:
            raise SizingError("length.l6_um and length.l7_um differ, but M6 and M7 mirror one gate and (20) "
                              "needs their current densities equal")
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

    dac = []
    if "node" in case:
        node_in = _section(case, "node")
        port = node_in.get("trimdac_port")
        if not isinstance(port, str):
            raise SizingError("missing node.trimdac_port, the DAC port on the first-stage output")
        path = _path(node_in, "trimdac", "node", base)
        _, lines = _subckt(path, "trimdac")
        dac = dac_drains(lines, path, [port.lower()])

    configurations = read_configurations(case, base, filter_override)

    # step 7: raise theta at constant power until GB is met
    theta = design["theta"]
    while True:
        design["theta"] = theta
        result = size(design, lengths, model, configurations, drawn, dac)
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
    result["mirror_veb"] = {"veb": design["veb6"], "from": mirror_from}
    result["lengths_um"] = lengths
    result["widths_um"] = {device: round(result["wl"][device] * lengths[device], 2) for device in DEVICES}
    if "corner" in process:
        result["corner"] = process["corner"]
        # the kit's current density depends on finger width, so widths are whole fingers of the swept one
        result["fingers"] = {device: max(1, round(result["widths_um"][device] / characterize.FINGER_UM))
                             for device in DEVICES}
    return result


def _units_row(units):
    return (f"{units['count']} x {units['side_um']:.3f} um square, "
            f"{units['unit'] * 1e12:.4f} pF each, {units['total'] * 1e12:.3f} pF in all")


def _figure_rows(result):
    node = result["node"]
    return [
        ("C1", f"{node['c1'] * 1e15:.1f}", "fF, first-stage output to AC ground"),
        ("Cgd5", f"{node['cgd5'] * 1e15:.1f}", "fF, beside Cc"),
        ("C2 devices", f"{node['c2_devices'] * 1e15:.1f}", "fF, drains of M5 and M6"),
        ("Ctail", f"{node['ctail'] * 1e15:.1f}", "fF, tail following a falling output"),
        ("GB (6a)", f"{result['gb_hz'] / 1e6:.2f}", "MHz"),
        ("p2", f"{result['p2_hz'] / 1e6:.1f}", "MHz"),
        ("Q (8a)", f"{result['q']:.3f}", ""),
        ("SR (10a)", f"{result['sr_v_per_s'] / 1e6:.1f}", f"V/us, {result['sr_limit']}"),
        ("SR rise", f"{result['sr_rise_v_per_s'] / 1e6:.1f}", "V/us"),
        ("SR fall", f"{result['sr_fall_v_per_s'] / 1e6:.1f}", "V/us"),
    ] + ([] if result["sr_second_stage_v_per_s"] is None else [
        ("SR (10b)", f"{result['sr_second_stage_v_per_s'] / 1e6:.1f}", "V/us, M5 cut off")])


def _format(rows):
    width = max(len(row[0]) for row in rows)
    return "\n".join(f"{name:<{width}}  {value:>10}  {unit}" for name, value, unit in rows)


def table(result):
    parts = []
    if "wl" in result:
        parts.append(_format(sizing_rows(result)))
    if "drawn" in result:
        parts.append(_format(drawn_rows(result["drawn"])))
    return "\n\n".join(parts)


def sizing_rows(result):
    rows = [
        ("source", result["source"], ""),
        ("theta", f"{result['theta']:.3g}", ""),
        ("ISS", f"{result['iss'] * 1e6:.2f}", "uA"),
        ("I5", f"{result['i5'] * 1e6:.2f}", "uA"),
        ("VEB6 = VEB7", f"{result['mirror_veb']['veb']:.3f}", f"V, {result['mirror_veb']['from']}"),
        ("gm1", f"{result['gm1'] * 1e3:.4g}", "mS"),
        ("gm5", f"{result['gm5'] * 1e3:.4g}", "mS"),
        ("Cc (9a)", f"{result['cc'] * 1e12:.3f}", f"pF, set by {result['cc_worst']} ({_worst_case(result)})"),
        ("Cc units", f"{result['cc_units']['count']}", _units_row(result["cc_units"])),
        ("Cc (24)", f"{result['cc_eq24'] * 1e12:.3f}", "pF"),
        ("GB (25)", f"{result['gb_eq25_hz'] / 1e6:.2f}", "MHz"),
    ]
    rows += _figure_rows(result)
    rows.append(("Rz", f"{result['rz'] / 1e3:.3f}", "kOhm"))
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
    return rows


def _worst_case(result):
    worst = next(c for c in result["configurations"] if c["name"] == result["cc_worst"])
    text = f"beta {worst['beta']:.3f}, CL {worst['cl'] * 1e12:.3f} pF"
    return text if worst["mode"] is None else f"{worst['mode']} mode, {text}"


def drawn_rows(drawn):
    rows = [
        ("drawn", drawn["netlist"], f"at {drawn['corner']}, {drawn['vdd']} V"),
        ("Ibias", f"{drawn['ibias'] * 1e6:.2f}", "uA"),
        ("ISS", f"{drawn['iss'] * 1e6:.2f}", "uA"),
        ("I5", f"{drawn['i5'] * 1e6:.2f}", "uA"),
    ]
    rows += [(key.upper(), f"{value:.4f}", "V") for key, value in drawn["veb"].items()]
    rows += [
        ("gm1", f"{drawn['gm1'] * 1e3:.4g}", "mS"),
        ("gm5", f"{drawn['gm5'] * 1e3:.4g}", "mS"),
        ("g1, g2", f"{drawn['g1'] * 1e6:.1f}", f"uS, {drawn['g2'] * 1e6:.1f} uS"),
        ("Cc drawn", f"{drawn['cc'] * 1e12:.3f}", "pF, " + _units_row(drawn["cc_units"])),
        ("CL", f"{drawn['cl'] * 1e12:.3f}", "pF, bench load"),
        ("A0 (5)", f"{drawn['a0_db']:.1f}", "dB"),
    ]
    return rows + _figure_rows(drawn)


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
