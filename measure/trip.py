#!/usr/bin/env python3
"""Trip point of each op-amp's calibration decision from the calib_trip steps."""

import argparse
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))
from measure.tones import MeasureError, run_file  # noqa: E402


def read_steps(text):
    """(residual, offset1, sign1, offset2, sign2) of each 'step' line, in uV and 0/1."""
    steps = []
    for number, line in enumerate(text.splitlines(), start=1):
        if not line.startswith("step "):
            continue
        fields = line.split()[1:]
        if len(fields) != 5:
            raise MeasureError(f"line {number}: a step line needs five fields: {line!r}")
        try:
            residual, offset1, sign1, offset2, sign2 = map(float, fields)
        except ValueError:
            raise MeasureError(f"line {number}: not numbers: {line!r}") from None
        if sign1 not in (0, 1) or sign2 not in (0, 1):
            raise MeasureError(f"line {number}: a sign is neither 0 nor 1: {line!r}")
        steps.append((residual * 1e6, offset1, int(sign1), offset2, int(sign2)))
    if len(steps) < 3:
        raise MeasureError("fewer than three steps")
    return steps


def trip(offsets, signs):
    """Effective offset midway across the single place where the sign flips."""
    flips = [k for k in range(1, len(signs)) if signs[k] != signs[k - 1]]
    if len(flips) != 1:
        raise MeasureError(f"the sign flips {len(flips)} times over the steps, not once")
    k = flips[0]
    # a larger offset must make the output rise, so the sign goes from 0 to 1
    if signs[k] != 1:
        raise MeasureError("the sign falls as the offset grows")
    return 0.5 * (offsets[k - 1] + offsets[k])


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("log", nargs="?", help="ngspice log (default: $SIGNOFF_DIR/run.log)")
    args = parser.parse_args(argv)
    try:
        path = run_file(args.log, "run.log")
        if not path.is_file():
            raise MeasureError(f"{path}: no such log")
        steps = read_steps(path.read_text())
        trip1 = trip([s[1] for s in steps], [s[2] for s in steps])
        trip2 = trip([s[3] for s in steps], [s[4] for s in steps])
    except MeasureError as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    print(f"trip1_uv = {trip1:.1f}")
    print(f"trip2_uv = {trip2:.1f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
