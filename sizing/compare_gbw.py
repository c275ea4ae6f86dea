#!/usr/bin/env python3
"""Compare gm1, GB and SR of the opamp_gbw bench with the sizing script's result at one corner."""

import argparse
import json
import re
import sys
from pathlib import Path

# figure printed by the bench, key in the sizing JSON, scale to the bench's unit
FIGURES = (
    ("gm1_ms", "gm1", 1e3),
    ("gb_mhz", "gb_hz", 1e-6),
    ("sr_v_us", "sr_v_per_s", 1e-6),
)

# the model section named in the first line of a signoff deck, for each corner
LOG_CORNERS = {"tt": "tt", "ss": "slow", "ff": "fast"}


class CompareError(ValueError):
    pass


def bench_figures(text):
    found = {}
    for line in text.splitlines():
        match = re.match(r"^\s*(\w+)\s*=\s*([-+0-9.eE]+)\s*$", line)
        if match and match.group(1) in {name for name, _, _ in FIGURES}:
            try:
                found[match.group(1)] = float(match.group(2))
            except ValueError as error:
                raise CompareError(f"bench figure {match.group(1)} is not a number") from error
    missing = [name for name, _, _ in FIGURES if name not in found]
    if missing:
        raise CompareError(f"bench log has no {', '.join(missing)}")
    return found


def bench_corner(text):
    """Corner of a bench log, from ngspice's echo of the deck's title ("* run at ss, 1.14 V, ...")."""
    match = re.search(r"^Circuit:\s*\*\s*run at (\w+)", text, re.MULTILINE | re.IGNORECASE)
    if not match:
        return None
    return LOG_CORNERS.get(match.group(1).lower(), match.group(1).lower())


def prediction(sizing, corner=None):
    """The figures to compare: the drawn op-amp's evaluation where the JSON has one, else the sizing."""
    block = sizing.get("drawn", sizing)
    made_at = block.get("corner", sizing.get("corner"))
    if corner is not None and made_at is not None and made_at != corner:
        raise CompareError(f"the sizing result is for {made_at}, not {corner}")
    return block


def compare(sizing, bench, tolerance):
    rows = []
    for name, key, scale in FIGURES:
        if key not in sizing:
            raise CompareError(f"sizing result has no {key}")
        predicted = sizing[key] * scale
        if predicted <= 0:
            raise CompareError(f"sizing {key} is not positive")
        error = bench[name] / predicted - 1
        rows.append((name, predicted, bench[name], error, abs(error) <= tolerance))
    return rows


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("sizing", help="JSON written by opamp_sizing.py")
    parser.add_argument("log", help="run.log of the opamp_gbw bench at the sizing's corner")
    parser.add_argument("--corner", help="tt, slow or fast; both files must be of this corner")
    parser.add_argument("--tolerance", type=float, default=0.10)
    args = parser.parse_args(argv)

    try:
        try:
            sizing = json.loads(Path(args.sizing).read_text())
        except (OSError, json.JSONDecodeError) as error:
            raise CompareError(f"cannot read sizing result {args.sizing}: {error}") from error
        try:
            text = Path(args.log).read_text()
        except OSError as error:
            raise CompareError(f"cannot read bench log {args.log}: {error}") from error
        if args.corner is not None:
            found = bench_corner(text)
            if found != args.corner:
                raise CompareError(f"the bench log {args.log} is of {found or 'no known corner'}, "
                                   f"not {args.corner}")
        block = prediction(sizing, args.corner)
        rows = compare(block, bench_figures(text), args.tolerance)
    except CompareError as error:
        print(f"compare_gbw: error: {error}", file=sys.stderr)
        return 2

    corner = f" at {args.corner}" if args.corner else ""
    print(f"{'figure':<8} {'sizing':>9} {'bench':>9} {'error':>8}{corner}")
    for name, predicted, measured, error, ok in rows:
        print(f"{name:<8} {predicted:9.3f} {measured:9.3f} {error * 100:7.1f}%  {'ok' if ok else 'OFF'}")
    return 0 if all(row[4] for row in rows) else 1


if __name__ == "__main__":
    sys.exit(main())
