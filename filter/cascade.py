#!/usr/bin/env python3
"""Fourth-order Butterworth cascade of two Fleischer-Laker sections, solved together in z.

Each section is the low-pass of filter/coefficients.py, H(z) = -K1 K5 z / D(z) with
D(z) = (1 + K6) z^2 + (K4 K5 - K6 - 2) z + 1. On the unit circle |D|^2 is a quadratic in
u = 1 - cos(w T), so |D_a D_b|^2 is a quartic P(u). The cascade is maximally flat when the
terms in u, u^2 and u^3 of P vanish, and its -3 dB point is the fourth condition. The section
with the heavy damping (low Q, 0.541 in the analog prototype) comes first, so the high-Q
section's peaking meets a signal that is already rolled off.
"""

import argparse
import itertools
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from filter.coefficients import (CLOCK_HZ, CORNER_HZ, PASSBAND_HZ, coefficients_of,  # noqa: E402
                                 first_stage, response, units_in_netlist)

STOP_HZ = 2.5e6
# full scale is 0.5 V peak-to-peak; every op-amp output stays within vref +- 0.3 V
FULL_SCALE_PEAK_V = 0.25
SWING_LIMIT_V = 0.3

# Sections in signal order: low Q first, then high Q. cin = cfb gives each a DC gain of -1, so the
# cascade passes DC at +1. The search below chose these sets (python3 filter/cascade.py --search).
SECTIONS = {
    "lowq": {"cin": 2, "cfb": 2, "ca": 13, "ccp": 11, "cb": 13, "cdamp": 10},
    "highq": {"cin": 2, "cfb": 2, "ca": 10, "ccp": 6, "cb": 11, "cdamp": 3},
}
ORDER = ("lowq", "highq")
# section netlists, one file a section
NETLISTS = {"lowq": "cells/section_lowq.spice", "highq": "cells/section_highq.spice"}


def denominator_in_u(k45, k6):
    """|D(e^jwT)|^2 as coefficients of u^0, u^1, u^2, u = 1 - cos(w T)."""
    a = 1 + k6
    b = k45 - k6 - 2
    # |D|^2 = a^2 + b^2 + 1 - 2a + 2b(a + 1) c + 4a c^2, c = 1 - u
    c0, c1, c2 = a * a + b * b + 1 - 2 * a, 2 * b * (a + 1), 4 * a
    return np.array([c0 + c1 + c2, -c1 - 2 * c2, c2])


def cascade(poles, freq, clock=CLOCK_HZ):
    """Product of the sections' responses, each with K1 = K4 (DC gain -1); poles is [(K4K5, K6), ...]."""
    total = np.ones_like(np.asarray(freq, dtype=float), dtype=complex)
    for k45, k6 in poles:
        total = total * -response(1.0, 1.0, k45, k6, freq, clock)
    return total


def ideal_poles(corner=CORNER_HZ, clock=CLOCK_HZ):
    """(K4K5, K6) of the low-Q and high-Q sections for a maximally flat cascade with its -3 dB point at corner."""

    def residual(x):
        poles = [(x[0], x[1]), (x[2], x[3])]
        quartic = np.convolve(denominator_in_u(*poles[0]), denominator_in_u(*poles[1]))
        quartic = quartic / quartic[0]
        at_corner = abs(cascade(poles, corner, clock)) ** 2 / abs(cascade(poles, 0.0, clock)) ** 2
        return np.array([quartic[1], quartic[2], quartic[3], at_corner - 0.5])

    # start from the analog prototype's Q of 0.541 and 1.307, with K4K5 near (w T)^2 and K6 near w T / Q
    wt = 2 * np.pi * corner / clock
    x = np.array([1.2 * wt**2, 1.26 * wt / 0.5412, 1.2 * wt**2, 1.26 * wt / 1.3066])
    for _ in range(200):
        f = residual(x)
        if np.max(np.abs(f)) < 1e-9:
            break
        jacobian = np.empty((4, 4))
        for j in range(4):
            step = 1e-8 * max(1.0, abs(x[j]))
            dx = np.zeros(4)
            dx[j] = step
            jacobian[:, j] = (residual(x + dx) - f) / step
        x = x - np.linalg.solve(jacobian, f)
    else:
        raise ValueError("the cascade's pole conditions did not converge")
    if x[1] < x[3]:
        raise ValueError("the solution put the high-Q section first")
    return (float(x[0]), float(x[1])), (float(x[2]), float(x[3]))


def section_response(units, freq, clock=CLOCK_HZ):
    return response(*coefficients_of(units), freq, clock)


def cascade_of_units(sections, freq, clock=CLOCK_HZ):
    """Transfer of the cascade from the unit sets, in signal order."""
    total = np.ones_like(np.asarray(freq, dtype=float), dtype=complex)
    for units in sections:
        total = total * section_response(units, freq, clock)
    return total


def outputs(sections, freq, clock=CLOCK_HZ):
    """Transfer from the input to every op-amp output, in order OA1, OA2, OA3, OA4."""
    found = []
    into = np.ones_like(np.asarray(freq, dtype=float), dtype=complex)
    for units in sections:
        k = coefficients_of(units)
        found.append(first_stage(*k, freq, clock) * into)
        into = into * response(*k, freq, clock)
        found.append(into)
    return found


def corner_hz(sections, clock=CLOCK_HZ):
    """-3 dB point of the cascade against its DC gain, by bisection on the falling edge."""
    dc = abs(cascade_of_units(sections, 0.0, clock))
    grid = np.linspace(1e3, clock / 2, 20000)
    below = np.nonzero(abs(cascade_of_units(sections, grid, clock)) < dc / np.sqrt(2))[0]
    if len(below) == 0:
        raise ValueError("the cascade never falls 3 dB below its DC gain")
    low, high = grid[below[0] - 1], grid[below[0]]
    for _ in range(60):
        middle = 0.5 * (low + high)
        if abs(cascade_of_units(sections, middle, clock)) > dc / np.sqrt(2):
            low = middle
        else:
            high = middle
    return 0.5 * (low + high)


def evaluate(sections, clock=CLOCK_HZ):
    """Corner, gain at 50 kHz, rejection at 2.5 MHz against 50 kHz and the peak of every op-amp output at full scale."""
    grid = np.linspace(1e3, clock / 2, 5000)
    gain_pass = abs(cascade_of_units(sections, PASSBAND_HZ, clock))
    peaks = [float(abs(one).max()) * FULL_SCALE_PEAK_V for one in outputs(sections, grid, clock)]
    return {
        "corner_hz": corner_hz(sections, clock),
        "gain_50k_db": 20 * np.log10(gain_pass),
        "rejection_2m5_db": 20 * np.log10(gain_pass / abs(cascade_of_units(sections, STOP_HZ, clock))),
        "peak_v": peaks,
        "units": sum(sum(units.values()) for units in sections),
    }


def section_candidates(k45, k6, tolerance=0.02):
    """Whole-unit sets of one section with K4K5 and K6 within tolerance of the ideal, cin = cfb."""
    found = []
    for branch, ca, cb in itertools.product(range(2, 7), range(4, 25), range(4, 25)):
        for cdamp in range(2, 25):
            if abs(cdamp / cb / k6 - 1) > tolerance:
                continue
            for ccp in range(2, 25):
                if abs(branch * ccp / (ca * cb) / k45 - 1) > tolerance:
                    continue
                found.append({"cin": branch, "cfb": branch, "ca": ca, "ccp": ccp, "cb": cb, "cdamp": cdamp})
    return found


def search(corner_tolerance=0.005, gain_tolerance_db=0.05, min_rejection_db=52.0):
    """Pairs of unit sets meeting corner, passband, rejection and swing, fewest units first."""
    low, high = ideal_poles()
    found = []
    for first in section_candidates(*low):
        for second in section_candidates(*high):
            sections = (first, second)
            try:
                corner = corner_hz(sections)
            except ValueError:
                continue
            if abs(corner / CORNER_HZ - 1) > corner_tolerance:
                continue
            figures = evaluate(sections)
            if abs(figures["gain_50k_db"]) > gain_tolerance_db or figures["rejection_2m5_db"] < min_rejection_db:
                continue
            if max(figures["peak_v"]) > SWING_LIMIT_V:
                continue
            found.append((figures["units"], abs(corner / CORNER_HZ - 1), first, second, figures))
    found.sort(key=lambda row: (row[0], row[1]))
    return found


def sections_in_netlists(root=None):
    """Unit sets of the two section files, in signal order."""
    root = Path(root) if root else Path(__file__).resolve().parent.parent
    return tuple(units_in_netlist(root / NETLISTS[name]) for name in ORDER)


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("--search", action="store_true", help="list the unit sets that meet every figure")
    parser.add_argument("--netlist", action="store_true", help="evaluate the sets in the section files")
    parser.add_argument("--show", type=int, default=8)
    args = parser.parse_args(argv)

    (k45a, k6a), (k45b, k6b) = ideal_poles()
    print(f"maximally flat cascade at {CORNER_HZ / 1e3:.1f} kHz: low Q K4K5 = {k45a:.5f}, K6 = {k6a:.5f}; "
          f"high Q K4K5 = {k45b:.5f}, K6 = {k6b:.5f}")
    ideal = cascade([(k45a, k6a), (k45b, k6b)], [PASSBAND_HZ, 400e3, STOP_HZ])
    print(f"ideal poles: {20 * np.log10(abs(ideal[0])):.4f} dB at 50 kHz, {20 * np.log10(abs(ideal[1])):.3f} dB at "
          f"400 kHz, rejection {20 * np.log10(abs(ideal[0] / ideal[2])):.2f} dB at 2.5 MHz")

    if args.search:
        print("units  corner_khz  gain_50k_db  rejection_db  peaks (V, OA1..OA4)  low Q set  high Q set")
        for units, _, first, second, figures in search()[: args.show]:
            print(f"{units:5d}  {figures['corner_hz'] / 1e3:10.2f}  {figures['gain_50k_db']:11.4f}  "
                  f"{figures['rejection_2m5_db']:12.2f}  {' '.join(f'{p:.3f}' for p in figures['peak_v'])}  {first}  {second}")
        return 0

    sections = sections_in_netlists() if args.netlist else tuple(SECTIONS[name] for name in ORDER)
    figures = evaluate(sections)
    for name, units in zip(ORDER, sections):
        print(f"{name}: {units}")
    print(f"corner {figures['corner_hz'] / 1e3:.2f} kHz, gain at 50 kHz {figures['gain_50k_db']:.4f} dB, "
          f"rejection at 2.5 MHz {figures['rejection_2m5_db']:.2f} dB")
    print("peak at full scale, OA1 to OA4: " + ", ".join(f"{p:.3f} V" for p in figures["peak_v"]))
    return 0


if __name__ == "__main__":
    sys.exit(main())
