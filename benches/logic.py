#!/usr/bin/env python3
"""Icarus benches of the calibration logic: the self-checking bench and the reset test."""

import argparse
import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
SOURCES = [ROOT / "rtl" / "calib.sv"]
BENCHES = [
    ("tb_calib", ROOT / "rtl" / "tb_calib.sv", "failures"),
    ("tb_reset", ROOT / "rtl" / "tb_reset.sv", "reset_unknowns"),
]
OP_AMPS = (2, 4)


def stop(message):
    print(f"logic bench: {message}", file=sys.stderr)
    sys.exit(1)


def parse_args(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--ops", type=int, choices=OP_AMPS, default=2,
                        help="op-amps the logic trims: 2 for the filter, 4 for the cascade (default 2)")
    return parser.parse_args(argv)


def build_command(top, bench, program, ops):
    # every bench top takes the op-amp count as its parameter N
    return ["iverilog", "-g2012", "-Wall", f"-P{top}.N={ops}", "-s", top, "-o", str(program),
            *map(str, SOURCES), str(bench)]


def read_figure(text, figure):
    """The value of the single 'figure = N' line of a bench's output."""
    found = re.findall(rf"(?m)^{figure} = (\d+)\s*$", text)
    if len(found) != 1:
        raise ValueError(f"no single '{figure} = N' line")
    return int(found[0])


def run_bench(top, bench, figure, folder, ops):
    program = folder / f"{top}.vvp"
    build = subprocess.run(build_command(top, bench, program, ops), capture_output=True, text=True)
    if build.returncode != 0:
        stop(f"{top} does not build:\n{build.stdout}{build.stderr}")

    # -n makes $stop end the run instead of waiting at a prompt
    result = subprocess.run(["vvp", "-n", str(program)], capture_output=True, text=True)
    (folder / f"{top}.log").write_text(result.stdout + result.stderr)
    if result.returncode != 0:
        stop(f"{top} ended with exit code {result.returncode}:\n{result.stdout[-2000:]}{result.stderr[-2000:]}")

    try:
        value = read_figure(result.stdout, figure)
    except ValueError as error:
        stop(f"{top} printed {error}:\n{result.stdout[-2000:]}")
    for line in result.stdout.splitlines():
        if line.startswith(("FAIL", "calibration never")):
            print(f"  {top}: {line}", file=sys.stderr)
    return value


def main(argv=None):
    args = parse_args(argv)
    for tool in ("iverilog", "vvp"):
        if shutil.which(tool) is None:
            stop(f"{tool} is not on the PATH")

    default = ROOT / "build" / ("logic" if args.ops == 2 else f"logic{args.ops}")
    folder = Path(os.environ.get("SIGNOFF_DIR") or default)
    folder.mkdir(parents=True, exist_ok=True)

    for top, bench, figure in BENCHES:
        print(f"{figure} = {run_bench(top, bench, figure, folder, args.ops)}")


if __name__ == "__main__":
    main()
