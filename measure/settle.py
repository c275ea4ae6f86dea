#!/usr/bin/env python3
"""Settling time after enable and the calibrated op-amp offsets."""

import argparse
import os
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))
from measure.tones import MeasureError, load_columns, run_file  # noqa: E402

# wrdata columns with wr_singlescale: time, vout, vref, then the inverting input of each op-amp
def columns_of(ops):
    return 3 + ops


def settle_time(instants, vout, vref, enable, expected_step, band=0.01, step_tolerance=0.1, tail=10):
    """Time from enable until vout stays within band of its final step."""
    final = vout[-tail:].mean()
    step = final - vref[-tail:].mean()
    if abs(step - expected_step) > step_tolerance * abs(expected_step):
        raise MeasureError(f"final output step {step * 1e3:.1f} mV, expected {expected_step * 1e3:.1f} mV")
    outside = np.nonzero(np.abs(vout - final) > band * abs(step))[0]
    if len(outside) == 0:
        return instants[0] - enable
    if outside[-1] >= len(vout) - tail:
        raise MeasureError("the output is still moving at the end of the run")
    return instants[outside[-1] + 1] - enable


def rise_time(instants, vout, vref, start, tail=10):
    """10 to 90% rise of the output step that begins at start, between samples by linear interpolation."""
    after = instants >= start
    if np.count_nonzero(after) < tail + 3:
        raise MeasureError("too few samples after the step begins")
    times, step = instants[after], vout[after] - vref[after]
    final = step[-tail:].mean()
    if abs(final) < 1e-3:
        raise MeasureError(f"no output step after {start * 1e6:.2f} us ({final * 1e3:.2f} mV)")
    fraction = (step - step[0]) / (final - step[0])

    def crossing(level):
        above = np.nonzero(fraction >= level)[0]
        if len(above) == 0 or above[0] == 0:
            raise MeasureError(f"the step does not cross {level:.0%} after its start")
        i = above[0]
        return times[i - 1] + (times[i] - times[i - 1]) * (level - fraction[i - 1]) / (fraction[i] - fraction[i - 1])

    return crossing(0.9) - crossing(0.1)


def done_time(path, threshold):
    """First rise of done above threshold, from a two-column wrdata file."""
    data = load_columns(path, 2)
    high = np.nonzero(data[:, 1] > threshold)[0]
    if len(high) == 0 or high[0] == 0:
        raise MeasureError(f"{path}: done never rises above {threshold:.2f} V")
    i = high[0]
    t0, t1, v0, v1 = data[i - 1, 0], data[i, 0], data[i - 1, 1], data[i, 1]
    return t0 + (t1 - t0) * (threshold - v0) / (v1 - v0)


def offsets(data_by_phase, ops=2):
    """Mean of inn - vref over the settled phase ends, for each op-amp (V)."""
    result = []
    for column in range(3, 3 + ops):
        values = np.concatenate([data[:, column] - data[:, 2] for data in data_by_phase])
        result.append(float(values.mean()))
    return result


def phase2_ends(time, first_edge, period, before=2e-9):
    """Ends of phase 2, just before each rising clock edge, within the run."""
    return first_edge - before + period * np.arange(int((time[-1] - first_edge) / period))


def figures(data, enable, expected_step, first_edge, period, offset_window, ops=2):
    time = data[:, 0]
    ends_phase2 = phase2_ends(time, first_edge, period)
    ends_phase1 = ends_phase2 + period / 2
    ends_phase1 = ends_phase1[ends_phase1 <= time[-1]]

    def columns(instants):
        return np.column_stack([instants] + [np.interp(instants, time, data[:, c]) for c in range(1, data.shape[1])])

    at_phase2 = columns(ends_phase2)
    settle = settle_time(ends_phase2, at_phase2[:, 1], at_phase2[:, 2], enable, expected_step)
    window_start = time[-1] - offset_window
    settled = [columns(instants[instants >= window_start]) for instants in (ends_phase1, ends_phase2)]
    if min(len(rows) for rows in settled) < 5:
        raise MeasureError("fewer than five phase ends in the offset window")
    return settle, offsets(settled, ops)


def phase2_samples(data, first_edge, period):
    """time, vout and vref at each end of phase 2, 2 ns before the rising clock edge."""
    time = data[:, 0]
    instants = phase2_ends(time, first_edge, period)
    return instants, np.interp(instants, time, data[:, 1]), np.interp(instants, time, data[:, 2])


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("waveform", nargs="?", help="wrdata file (default: $SIGNOFF_DIR/enable.txt)")
    parser.add_argument("--enable", type=float, default=1e-6, help="time en rises (s)")
    parser.add_argument("--step", type=float, default=-0.1, help="expected output step from vref (V)")
    parser.add_argument("--first-edge", type=float, default=50e-9, help="first rising clock edge (s)")
    parser.add_argument("--period", type=float, default=100e-9, help="clock period (s)")
    parser.add_argument("--window", type=float, default=3e-6, help="offset averaging window at the end (s)")
    parser.add_argument("--rise", action="store_true",
                        help="also the 10 to 90%% rise of the output after done")
    parser.add_argument("--done", help="wrdata file of done (default: $SIGNOFF_DIR/done.txt)")
    parser.add_argument("--ops", type=int, choices=(2, 4), default=2, help="op-amps whose inverting inputs follow vref")
    args = parser.parse_args(argv)

    try:
        data = load_columns(run_file(args.waveform, "enable.txt"), columns_of(args.ops))
        settle, found = figures(data, args.enable, args.step, args.first_edge, args.period, args.window, args.ops)
        if args.rise:
            vdd = float(os.environ.get("SIGNOFF_VDD", "nan"))
            if not vdd > 0:
                raise MeasureError("SIGNOFF_VDD is not set, so done has no threshold")
            done = done_time(run_file(args.done, "done.txt"), 0.5 * vdd)
            rise = rise_time(*phase2_samples(data, args.first_edge, args.period), done)
    except MeasureError as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    if args.rise:
        print(f"rise_us = {rise * 1e6:.4f}")
    print(f"settle_us = {settle * 1e6:.3f}")
    for index, offset in enumerate(found, start=1):
        print(f"vos{index}_mv = {offset * 1e3:.4f}")
    # each op-amp is judged on its own magnitude, so opposite errors cannot cancel
    for offset in found:
        print(f"vos_mv = {abs(offset) * 1e3:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
