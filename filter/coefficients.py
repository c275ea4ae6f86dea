#!/usr/bin/env python3
"""Fleischer-Laker low-pass coefficients and whole-unit capacitor sets."""

import argparse
import itertools
import re
import sys
from pathlib import Path

import numpy as np

CLOCK_HZ = 10e6
CORNER_HZ = 500e3
PASSBAND_HZ = 50e3
UNIT_FF = 150.0

# Corner modes: bw code at the filter's input, nominal -3 dB point at the 10 MHz clock and the
# whole-unit set that search_modes() chose. bw 11 is read as 00. CA and CB hold the 500 kHz units
# while the filter calibrates; their bank units join only once it runs.
MODES = {
    "500k": {"bw": 0b00, "corner_hz": 500e3,
             "units": {"cin": 2, "cfb": 2, "ca": 11, "ccp": 6, "cb": 9, "cdamp": 5}},
    "250k": {"bw": 0b01, "corner_hz": 250e3,
             "units": {"cin": 2, "cfb": 2, "ca": 18, "ccp": 6, "cb": 24, "cdamp": 6}},
    "1m": {"bw": 0b10, "corner_hz": 1e6,
           "units": {"cin": 5, "cfb": 5, "ca": 12, "ccp": 13, "cb": 9, "cdamp": 13}},
}
BRANCHES = ("cin", "cfb", "ca", "ccp", "cb", "cdamp")

# K2 = K3 = 0, so the numerator is a single delay and the DC gain is -cin/cfb
# H(z) = -K1 K5 z / ((1 + K6) z^2 + (K4 K5 - K6 - 2) z + 1)


def response(k1, k4, k5, k6, freq, clock=CLOCK_HZ):
    z = np.exp(2j * np.pi * np.asarray(freq, dtype=float) / clock)
    denominator = (1 + k6) * z**2 + (k4 * k5 - k6 - 2) * z + 1
    return -k1 * k5 * z / denominator


def first_stage(k1, k4, k5, k6, freq, clock=CLOCK_HZ):
    """OA1 output per unit input: V1 (1 - 1/z) = -K1 Vin - K4 Vout."""
    z = np.exp(2j * np.pi * np.asarray(freq, dtype=float) / clock)
    vout = response(k1, k4, k5, k6, freq, clock)
    return -(k1 + k4 * vout) / (1 - 1 / z)


def corner_hz(k1, k4, k5, k6, clock=CLOCK_HZ):
    """-3 dB point against the gain at DC, by bisection on the falling edge."""
    dc = abs(response(k1, k4, k5, k6, 0.0, clock))
    target = dc / np.sqrt(2)
    grid = np.linspace(1e3, clock / 2, 20000)
    magnitude = abs(response(k1, k4, k5, k6, grid, clock))
    below = np.nonzero(magnitude < target)[0]
    if len(below) == 0:
        raise ValueError("response never falls 3 dB below its DC gain")
    low, high = grid[below[0] - 1], grid[below[0]]
    for _ in range(60):
        middle = 0.5 * (low + high)
        if abs(response(k1, k4, k5, k6, middle, clock)) > target:
            low = middle
        else:
            high = middle
    return 0.5 * (low + high)


def ideal_poles(corner=CORNER_HZ, clock=CLOCK_HZ):
    """K4K5 and K6 for a maximally flat magnitude with its -3 dB point at corner."""

    def residual(x):
        k45, k6 = x
        step = 2e3
        dc = abs(response(1.0, 1.0, k45, k6, 0.0, clock)) ** 2
        curvature = (abs(response(1.0, 1.0, k45, k6, step, clock)) ** 2 - dc) / dc / step**2
        at_corner = abs(response(1.0, 1.0, k45, k6, corner, clock)) ** 2 / dc
        return np.array([curvature * 1e12, at_corner - 0.5])

    # start from the bilinear estimate, K4K5 near (w T)^2 and K6 near sqrt(2) w T, raised a fifth
    wt = 2 * np.pi * corner / clock
    x = np.array([1.2 * wt**2, 1.26 * np.sqrt(2) * wt])
    for _ in range(100):
        f = residual(x)
        jacobian = np.empty((2, 2))
        for j in range(2):
            dx = np.zeros(2)
            dx[j] = 1e-7
            jacobian[:, j] = (residual(x + dx) - f) / 1e-7
        x = x - np.linalg.solve(jacobian, f)
        if np.max(np.abs(f)) < 1e-12:
            break
    return float(x[0]), float(x[1])


def coefficients_of(units):
    """K1 K4 K5 K6 of a unit set."""
    return (units["cin"] / units["ca"], units["cfb"] / units["ca"], units["ccp"] / units["cb"],
            units["cdamp"] / units["cb"])


def evaluate(units, clock=CLOCK_HZ, nominal=CORNER_HZ):
    """Corner, passband gains, peaking, swing ratio and gain at 2.5 times the nominal corner of a unit set."""
    k = coefficients_of(units)
    grid = np.linspace(1e3, min(4 * nominal, clock / 2), 4000)
    out = abs(response(*k, grid, clock))
    v1 = abs(first_stage(*k, grid, clock))
    return {
        "corner_hz": corner_hz(*k, clock),
        "gain_50k_db": 20 * np.log10(abs(response(*k, PASSBAND_HZ, clock))),
        "gain_tenth_db": 20 * np.log10(abs(response(*k, nominal / 10, clock))),
        "peak_db": 20 * np.log10(out.max()),
        "swing_ratio": v1.max() / out.max(),
        "rejection_2m5_db": -20 * np.log10(abs(response(*k, 2.5e6, clock))),
        "gain_2x5_db": 20 * np.log10(abs(response(*k, 2.5 * nominal, clock))),
    }


def search(max_units=15, corner_tolerance=0.005, gain_tolerance_db=0.05, pole_tolerance=0.04, smallest_branch=2):
    """Whole-unit sets meeting the corner and gain near the ideal poles, best first."""
    ideal_k45, ideal_k6 = ideal_poles()
    found = []
    branches = range(smallest_branch, 10)
    integrators = range(2, max_units + 1)
    for cin, ca, ccp, cb, cdamp in itertools.product(branches, integrators, branches, integrators, branches):
        # rounding far from the ideal poles keeps the corner but loses stopband rejection
        if abs(cin * ccp / (ca * cb) / ideal_k45 - 1) > pole_tolerance or abs(cdamp / cb / ideal_k6 - 1) > pole_tolerance:
            continue
        units = {"cin": cin, "cfb": cin, "ca": ca, "ccp": ccp, "cb": cb, "cdamp": cdamp}
        try:
            figures = evaluate(units)
        except ValueError:
            continue
        if abs(figures["corner_hz"] / CORNER_HZ - 1) > corner_tolerance:
            continue
        if abs(figures["gain_50k_db"]) > gain_tolerance_db or figures["peak_db"] > gain_tolerance_db:
            continue
        # rank by area, equal swing at both outputs and distance from 500 kHz
        total = sum(units.values())
        score = total / 5 + 2 * abs(np.log(figures["swing_ratio"])) + 1000 * abs(figures["corner_hz"] / CORNER_HZ - 1)
        found.append((score, total, units, figures))
    found.sort(key=lambda row: row[0])
    return found


def mode_candidates(corner, base, corner_tolerance=0.005, gain_tolerance_db=0.05, pole_tolerance=0.04,
                    swing=(0.7, 1.3), most=24):
    """Whole-unit sets of one mode near its maximally flat poles.

    No count falls below the base set's. The 500 kHz path then holds no bank switch, calibration
    sees the base CA and CB, and the branches keep at least the base set's kT/C floor."""
    ideal_k45, ideal_k6 = ideal_poles(corner)
    found = []
    for ca, cb in itertools.product(range(base["ca"], most + 1), range(base["cb"], most + 1)):
        for branch in range(base["cin"], 9):
            for ccp in range(base["ccp"], 30):
                if abs(branch * ccp / (ca * cb) / ideal_k45 - 1) > pole_tolerance:
                    continue
                for cdamp in range(base["cdamp"], 30):
                    if abs(cdamp / cb / ideal_k6 - 1) > pole_tolerance:
                        continue
                    units = {"cin": branch, "cfb": branch, "ca": ca, "ccp": ccp, "cb": cb, "cdamp": cdamp}
                    try:
                        figures = evaluate(units, nominal=corner)
                    except ValueError:
                        continue
                    if abs(figures["corner_hz"] / corner - 1) > corner_tolerance:
                        continue
                    if abs(figures["gain_tenth_db"]) > gain_tolerance_db or figures["peak_db"] > gain_tolerance_db:
                        continue
                    if not swing[0] <= figures["swing_ratio"] <= swing[1]:
                        continue
                    found.append(units)
    return found


def sharing_cost(sets):
    """Units drawn and bank groups switched when each branch holds the largest of its counts.

    A branch with n different counts over the modes needs n - 1 switched groups of four switches;
    a group costs as much as three units."""
    units = sum(max(one[b] for one in sets) for b in BRANCHES)
    groups = sum(len({one[b] for one in sets}) - 1 for b in BRANCHES)
    return units + 3 * groups, units, groups


def search_modes(base=None):
    """The 250 kHz and 1 MHz sets that share the most units with the base set, best first."""
    base = base or MODES["500k"]["units"]
    low = mode_candidates(MODES["250k"]["corner_hz"], base)
    high = mode_candidates(MODES["1m"]["corner_hz"], base)
    pairs = [(sharing_cost([base, one, two]), one, two) for one in low for two in high]
    # ties go to the 1 MHz set with the smaller loads (ccp on OA1, cfb on OA2) and equal swing
    pairs.sort(key=lambda row: (row[0][0], row[2]["ccp"] + row[2]["cfb"] + row[2]["cdamp"]))
    return pairs


# Bank lines of filter_core, high only while the filter runs, and the modes in which each is high.
# A bank unit is named XC<branch>_<line>_<k>; a unit without a line is always in.
BANK_LINES = {
    "sel250": ("250k",),
    "sel1m": ("1m",),
    "selnot500": ("250k", "1m"),
}


def units_in_netlist(path, mode="500k"):
    """Unit counts of each branch in a mode, from the XC<branch>_<k> and XC<branch>_<line>_<k> instances."""
    if mode not in MODES:
        raise ValueError(f"unknown mode {mode!r}, one of {', '.join(MODES)}")
    pattern = re.compile(r"^\s*XC([a-z]+)(?:_([a-z0-9]+))?_(\d+)\s+\S+\s+\S+\s+cap_cmim\b", re.IGNORECASE)
    counts = {}
    text = Path(path).read_text()
    for line in text.splitlines():
        match = pattern.match(line)
        if not match:
            continue
        branch, bank = match.group(1).lower(), match.group(2)
        counts.setdefault(branch, 0)
        if bank is None:
            counts[branch] += 1
            continue
        bank = bank.lower()
        if bank not in BANK_LINES:
            raise ValueError(f"{path}: {match.group(0).split()[0]} names no bank line ({', '.join(BANK_LINES)})")
        if mode in BANK_LINES[bank]:
            counts[branch] += 1
    if not counts:
        raise ValueError(f"{path}: no XC<branch>_<k> cap_cmim instances")
    return counts


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--netlist", help="check the unit set of this filter netlist")
    parser.add_argument("--show", type=int, default=8, help="how many candidate sets to list")
    parser.add_argument("--modes", action="store_true", help="the corner modes' ideal poles, sets and shared-unit search")
    args = parser.parse_args(argv)

    k45, k6 = ideal_poles()
    print(f"maximally flat at {CORNER_HZ / 1e3:.1f} kHz: K4K5 = {k45:.5f}, K6 = {k6:.5f}")

    if args.netlist:
        for mode in MODES:
            units = units_in_netlist(args.netlist, mode)
            missing = set(BRANCHES) - set(units)
            if missing:
                print(f"error: {args.netlist} lacks branches {sorted(missing)}", file=sys.stderr)
                return 1
            figures = evaluate(units, nominal=MODES[mode]["corner_hz"])
            print(f"{args.netlist}, mode {mode}: {units}")
            for name, value in figures.items():
                print(f"  {name} = {value:.4f}")
        return 0

    if args.modes:
        for mode, entry in MODES.items():
            k45, k6 = ideal_poles(entry["corner_hz"])
            figures = evaluate(entry["units"], nominal=entry["corner_hz"])
            print(f"mode {mode} (bw {entry['bw']:02b}): K4K5 = {k45:.4f}, K6 = {k6:.4f}; {entry['units']}, "
                  f"corner {figures['corner_hz'] / 1e3:.2f} kHz, gain at a tenth {figures['gain_tenth_db']:.4f} dB, "
                  f"swing {figures['swing_ratio']:.2f}")
        print("cost  units  groups  250 kHz set  1 MHz set")
        for (cost, units, groups), low, high in search_modes()[: args.show]:
            print(f"{cost:4d}  {units:5d}  {groups:6d}  {low}  {high}")
        return 0

    print("total  cin=cfb  ca  ccp  cb  cdamp  corner_khz  gain_50k_db  swing")
    for _, total, units, figures in search()[: args.show]:
        print(f"{total:5d}  {units['cin']:7d}  {units['ca']:2d}  {units['ccp']:3d}  {units['cb']:2d}"
              f"  {units['cdamp']:5d}  {figures['corner_hz'] / 1e3:10.2f}  {figures['gain_50k_db']:11.4f}"
              f"  {figures['swing_ratio']:5.2f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
