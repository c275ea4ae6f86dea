#!/usr/bin/env python3
"""Run table of the whole-filter transients of one CI run, from its run folders and /usr/bin/time -v."""

import argparse
import re
import sys
from pathlib import Path

import numpy as np

WAVEFORMS = ("vout.txt", "enable.txt")
PERIOD = 100e-9
SPAN = 5e-6
BEGIN = "<!-- run table: written by doc/runtable.py -->"
END = "<!-- end of run table -->"


class TableError(Exception):
    pass


def accepted_points(text):
    """Accepted timepoints from ngspice's rusage, or None where the log has none."""
    found = re.findall(r"(?m)^Accepted timepoints\s*=\s*(\d+)\s*$", text)
    if len(found) > 1:
        raise TableError(f"{len(found)} rusage reports in one log")
    return int(found[0]) if found else None


def times(path):
    """Time column of a wrdata file."""
    column = []
    for number, line in enumerate(Path(path).read_text().splitlines(), start=1):
        if not line.strip():
            continue
        try:
            column.append(float(line.split()[0]))
        except ValueError:
            raise TableError(f"{path}:{number}: not a row of numbers") from None
    if len(column) < 2:
        raise TableError(f"{path}: fewer than two rows")
    return np.array(column)


def points_per_cycle(time, span=SPAN, period=PERIOD):
    """Timepoints a clock cycle over the last span of the run, where the filter is running."""
    if time[-1] - time[0] < span:
        raise TableError(f"a run of {(time[-1] - time[0]) * 1e6:.2f} us is shorter than the {span * 1e6:g} us counted")
    return np.count_nonzero(time > time[-1] - span) / (span / period)


def runs(build):
    """One entry a whole-filter run below build/signoff/CONFIG/spec/BENCH/."""
    found = []
    for waveform in sorted(Path(build).glob("signoff/*/spec/**/*.txt")):
        if waveform.name not in WAVEFORMS:
            continue
        parts = waveform.relative_to(build).parts
        config, bench = parts[1], parts[3]
        time = times(waveform)
        logs = [accepted_points(log.read_text(errors="replace")) for log in waveform.parent.glob("*.log")]
        counted = [value for value in logs if value is not None]
        if len(counted) > 1:
            raise TableError(f"{waveform.parent}: more than one log with a rusage report")
        found.append({"config": config, "bench": bench, "run": "/".join(parts[4:-1]),
                      "accepted": counted[0] if counted else len(time), "rusage": bool(counted),
                      "per_cycle": points_per_cycle(time)})
    if not found:
        raise TableError(f"no whole-filter run below {build}/signoff")
    return found


def cpu_time(text):
    """User plus system time and wall time, in minutes, from /usr/bin/time -v."""
    def field(name):
        match = re.search(rf"(?m)^\s*{re.escape(name)}:\s*(\S+)\s*$", text)
        if not match:
            raise TableError(f"no '{name}' in the time report")
        return match.group(1)

    try:
        cpu = float(field("User time (seconds)")) + float(field("System time (seconds)"))
    except ValueError:
        raise TableError("the time report's CPU times are not numbers") from None
    wall = field("Elapsed (wall clock) time (h:mm:ss or m:ss)")
    try:
        seconds = 0.0
        for part in wall.split(":"):
            seconds = seconds * 60 + float(part)
    except ValueError:
        raise TableError(f"wall time {wall!r}") from None
    return cpu / 60, seconds / 60


def table(entries, cpu_minutes, wall_minutes, label):
    groups = {}
    for entry in entries:
        # a command bench's runs are told apart by their folders (model: tones, and sfdr before)
        part = entry["run"].split("/")[1:]
        groups.setdefault((entry["config"], " ".join([entry["bench"], *part])), []).append(entry)
    lines = [
        BEGIN,
        f"Written by `doc/runtable.py` from the run folders of {label}. Timepoints a cycle are counted",
        f"over the last {SPAN * 1e6:g} us of each run, where the filter is running; accepted timepoints are",
        "ngspice's own count (`rusage`), or the rows of the waveform where a deck printed none (marked *).",
        "",
        "| Configuration, bench | Runs | Accepted timepoints | Timepoints a cycle once running |",
        "|---|---|---|---|",
    ]
    total = 0
    for (config, bench), members in sorted(groups.items()):
        accepted = sum(entry["accepted"] for entry in members)
        total += accepted
        mark = "" if all(entry["rusage"] for entry in members) else " *"
        cycles = [entry["per_cycle"] for entry in members]
        spread = f"{min(cycles):.0f}" if round(min(cycles)) == round(max(cycles)) else f"{min(cycles):.0f} to {max(cycles):.0f}"
        lines.append(f"| {config}, {bench} | {len(members)} | {accepted:,}{mark} | {spread} |")
    lines.append(f"| Whole-filter runs in all | {len(entries)} | {total:,} | |")
    lines += ["", f"CPU time of the whole `.ci/run` (user plus system): {cpu_minutes:.1f} core-minutes. "
              f"Wall time: {wall_minutes:.1f} minutes.", END]
    return "\n".join(lines)


def replace_block(text, block):
    if text.count(BEGIN) != 1 or text.count(END) != 1 or text.index(BEGIN) > text.index(END):
        raise TableError("the README holds no single run-table block to replace")
    start, stop = text.index(BEGIN), text.index(END) + len(END)
    return text[:start] + block + text[stop:]


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("build", help="build folder of the CI run (the clone's build/)")
    parser.add_argument("--time", required=True, help="output of /usr/bin/time -v around .ci/run")
    parser.add_argument("--label", required=True, help="what run this is, for the table's heading")
    parser.add_argument("--readme", help="write the table into this README in place of the old one")
    args = parser.parse_args(argv)
    try:
        cpu, wall = cpu_time(Path(args.time).read_text())
        block = table(runs(args.build), cpu, wall, args.label)
        if args.readme:
            readme = Path(args.readme)
            readme.write_text(replace_block(readme.read_text(), block))
        else:
            print(block)
    except (TableError, OSError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
