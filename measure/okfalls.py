#!/usr/bin/env python3
"""Falls of the supply monitor's ok after its first rise."""

import argparse
import os
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))
from measure.tones import MeasureError, load_waveform, run_file  # noqa: E402

# logic thresholds with hysteresis, so a slow edge through mid-rail counts once
HIGH = 0.7
LOW = 0.3


def falls(time, ok, vdd):
    """Number of times ok drops below LOW vdd after first rising above HIGH vdd."""
    ok = np.asarray(ok, dtype=float)
    if not vdd > 0:
        raise MeasureError(f"supply of {vdd} V")
    if len(ok) < 2 or not np.all(np.isfinite(ok)):
        raise MeasureError("the ok record is empty or not finite")
    above = np.nonzero(ok > HIGH * vdd)[0]
    if len(above) == 0:
        raise MeasureError(f"ok never rose above {HIGH * vdd:.3f} V, so the bias did not start")

    count = 0
    high = True
    for value in ok[above[0]:]:
        if high and value < LOW * vdd:
            count += 1
            high = False
        elif not high and value > HIGH * vdd:
            high = True
    return count


def count_file(path, vdd):
    time, ok = load_waveform(path)
    return falls(time, ok, vdd)


def supply_voltage(given):
    if given is not None:
        return given
    text = os.environ.get("SIGNOFF_VDD")
    if not text:
        raise MeasureError("no --vdd given and SIGNOFF_VDD is not set")
    try:
        return float(text)
    except ValueError:
        raise MeasureError(f"SIGNOFF_VDD is {text!r}") from None


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("waveform", nargs="?", help="wrdata file of ok (default: $SIGNOFF_DIR/ok.txt)")
    parser.add_argument("--vdd", type=float, help="supply (V, default: $SIGNOFF_VDD)")
    args = parser.parse_args(argv)
    try:
        count = count_file(run_file(args.waveform, "ok.txt"), supply_voltage(args.vdd))
    except MeasureError as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    print(f"ok_falls = {count}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
