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

    x = np.array([0.1, 0.45])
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


def evaluate(units, clock=CLOCK_HZ):
    """Corner, 50 kHz gain, passband peaking and swing ratio of a unit set."""
    k1 = units["cin"] / units["ca"]
    k4 = units["cfb"] / units["ca"]
    k5 = units["ccp"] / units["cb"]
    k6 = units["cdamp"] / units["cb"]
    grid = np.linspace(1e3, 2e6, 2000)
    out = abs(response(k1, k4, k5, k6, grid, clock))
    v1 = abs(first_stage(k1, k4, k5, k6, grid, clock))
    return {
        "corner_hz": corner_hz(k1, k4, k5, k6, clock),
        "gain_50k_db": 20 * np.log10(abs(response(k1, k4, k5, k6, PASSBAND_HZ, clock))),
        "peak_db": 20 * np.log10(out.max()),
        "swing_ratio": v1.max() / out.max(),
        "rejection_2m5_db": -20 * np.log10(abs(response(k1, k4, k5, k6, 2.5e6, clock))),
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


def units_in_netlist(path):
    """Unit counts of each branch from the XC<branch>_<k> instances of a netlist."""
    pattern = re.compile(r"^\s*XC(\w+?)_(\d+)\s+\S+\s+\S+\s+cap_cmim\b", re.IGNORECASE)
    counts = {}
    text = Path(path).read_text()
    for line in text.splitlines():
        match = pattern.match(line)
        if match:
            counts[match.group(1).lower()] = counts.get(match.group(1).lower(), 0) + 1
    if not counts:
        raise ValueError(f"{path}: no XC<branch>_<k> cap_cmim instances")
    return counts


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--netlist", help="check the unit set of this filter netlist")
    parser.add_argument("--show", type=int, default=8, help="how many candidate sets to list")
    args = parser.parse_args(argv)

    k45, k6 = ideal_poles()
    print(f"maximally flat at {CORNER_HZ / 1e3:.1f} kHz: K4K5 = {k45:.5f}, K6 = {k6:.5f}")

    if args.netlist:
        units = units_in_netlist(args.netlist)
        missing = {"ca", "cb", "cin", "cfb", "ccp", "cdamp"} - set(units)
        if missing:
            print(f"error: {args.netlist} lacks branches {sorted(missing)}", file=sys.stderr)
            return 1
        figures = evaluate(units)
        print(f"{args.netlist}: {units}")
        for name, value in figures.items():
            print(f"  {name} = {value:.4f}")
        return 0

    print("total  cin=cfb  ca  ccp  cb  cdamp  corner_khz  gain_50k_db  swing")
    for _, total, units, figures in search()[: args.show]:
        print(f"{total:5d}  {units['cin']:7d}  {units['ca']:2d}  {units['ccp']:3d}  {units['cb']:2d}"
              f"  {units['cdamp']:5d}  {figures['corner_hz'] / 1e3:10.2f}  {figures['gain_50k_db']:11.4f}"
              f"  {figures['swing_ratio']:5.2f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
