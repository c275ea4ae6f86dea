#!/usr/bin/env python3
"""Icarus benches of the calibration logic: the self-checking bench and the reset test."""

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


def stop(message):
    print(f"logic bench: {message}", file=sys.stderr)
    sys.exit(1)


def run_bench(top, bench, figure, folder):
    program = folder / f"{top}.vvp"
    build = subprocess.run(["iverilog", "-g2012", "-Wall", "-s", top, "-o", str(program), *map(str, SOURCES), str(bench)],
                           capture_output=True, text=True)
    if build.returncode != 0:
        stop(f"{top} does not build:\n{build.stdout}{build.stderr}")

    # -n makes $stop end the run instead of waiting at a prompt
    result = subprocess.run(["vvp", "-n", str(program)], capture_output=True, text=True)
    (folder / f"{top}.log").write_text(result.stdout + result.stderr)
    if result.returncode != 0:
        stop(f"{top} ended with exit code {result.returncode}:\n{result.stdout[-2000:]}{result.stderr[-2000:]}")

    found = re.findall(rf"(?m)^{figure} = (\d+)\s*$", result.stdout)
    if len(found) != 1:
        stop(f"{top} printed no single '{figure} = N' line:\n{result.stdout[-2000:]}")
    for line in result.stdout.splitlines():
        if line.startswith(("FAIL", "calibration never")):
            print(f"  {top}: {line}", file=sys.stderr)
    return int(found[0])


def main():
    for tool in ("iverilog", "vvp"):
        if shutil.which(tool) is None:
            stop(f"{tool} is not on the PATH")

    folder = Path(os.environ.get("SIGNOFF_DIR") or ROOT / "build" / "logic")
    folder.mkdir(parents=True, exist_ok=True)

    for top, bench, figure in BENCHES:
        print(f"{figure} = {run_bench(top, bench, figure, folder)}")


if __name__ == "__main__":
    main()
