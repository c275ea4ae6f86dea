#!/usr/bin/env python3
"""Advance, rise skew and non-overlap of the clock generator's late and advanced phases."""

import argparse
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))
from measure.tones import MeasureError, load_columns, run_file  # noqa: E402

# column order of the deck's wrdata, after time
SIGNALS = ("p1", "p1b", "p1a", "p1ab", "p2", "p2b", "p2a", "p2ab", "vdd")

# late signal and its advanced twin; the complements turn off rising
PAIRS = (("p1", "p1a"), ("p1b", "p1ab"), ("p2", "p2a"), ("p2b", "p2ab"))


def crossing(time, value, level, rising, after):
    """Time of the first crossing of level in one direction after a given time, interpolated."""
    above = value > level
    if rising:
        edges = np.flatnonzero(~above[:-1] & above[1:])
    else:
        edges = np.flatnonzero(above[:-1] & ~above[1:])
    edges = edges[time[edges + 1] > after]
    if edges.size == 0:
        raise MeasureError(f"no {'rising' if rising else 'falling'} crossing of {level:.3g} V after {after:.4g} s")
    k = edges[0]
    t0, t1, v0, v1 = time[k], time[k + 1], value[k], value[k + 1]
    return t0 + (level - v0) * (t1 - t0) / (v1 - v0)


def edges(data, after):
    """Turn-off and turn-on time of every phase signal in the first cycle after a given time."""
    time = data[:, 0]
    column = {name: data[:, index + 1] for index, name in enumerate(SIGNALS)}
    half = column["vdd"][0] / 2
    if not half > 0:
        raise MeasureError("vdd is not positive")
    off, on = {}, {}
    for name in SIGNALS[:-1]:
        complement = name.endswith("b")
        off[name] = crossing(time, column[name], half, complement, after)
        on[name] = crossing(time, column[name], half, not complement, after)

    # phase 1 is on at the start of the cycle and phase 2 off
    for name in SIGNALS[:-1]:
        if (off[name] < on[name]) != (name[1] == "1"):
            raise MeasureError(f"{name} does not switch in the expected order within the cycle")
    return off, on


def figures(off, on):
    """Advance and rise skew of each pair and the gap each way, in ns."""
    advance = [(off[late] - off[early]) * 1e9 for late, early in PAIRS]
    skew = [(on[late] - on[early]) * 1e9 for late, early in PAIRS]
    phase = {k: [name for name in SIGNALS[:-1] if name[1] == k] for k in "12"}
    gap12 = (min(on[name] for name in phase["2"]) - max(off[name] for name in phase["1"])) * 1e9
    gap21 = (min(on[name] for name in phase["1"]) - max(off[name] for name in phase["2"])) * 1e9
    return advance, skew, gap12, gap21


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("waveform", nargs="?", help="wrdata file (default: $SIGNOFF_DIR/phases.txt)")
    parser.add_argument("--after", type=float, default=1.2e-6, help="start of the measured cycle (s)")
    args = parser.parse_args(argv)
    try:
        data = load_columns(run_file(args.waveform, "phases.txt"), len(SIGNALS) + 1)
        off, on = edges(data, args.after)
        advance, skew, gap12, gap21 = figures(off, on)
    except MeasureError as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    for value in advance:
        print(f"advance_ns = {value:.4f}")
    print(f"advance_min_ns = {min(advance):.4f}")
    print(f"advance_max_ns = {max(advance):.4f}")
    for value in skew:
        print(f"rise_skew_ns = {value:.4f}")
    print(f"rise_skew_max_ns = {max(abs(value) for value in skew):.4f}")
    print(f"nonoverlap_12_ns = {gap12:.4f}")
    print(f"nonoverlap_21_ns = {gap21:.4f}")
    print(f"nonoverlap_ns = {gap12:.4f}")
    print(f"nonoverlap_ns = {gap21:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
