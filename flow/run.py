#!/usr/bin/env python3
"""Stock ORFS flow of the calibration logic, with its worst slacks, violations and typical power."""

import argparse
import json
import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent

# design config, DESIGN_NICKNAME and default build folder for each op-amp count
DESIGNS = {
    2: (ROOT / "flow" / "config.mk", "calib", "flow"),
    4: (ROOT / "flow" / "config4.mk", "calib4", "flow4"),
}


def stop(message):
    print(f"flow: {message}", file=sys.stderr)
    sys.exit(1)


def read_metrics(path):
    if not path.exists():
        stop(f"{path} is missing")
    return json.loads(path.read_text())


def metric(report, key):
    value = report.get(key)
    if value in (None, "N/A", "ERR"):
        stop(f"no metric {key} in the flow's reports")
    return float(value)


# The flow times and repairs at its slow and fast Liberty only (CORNERS = slow fast), and its own
# final report_power is at those two corners. The power figure is the routed design's at the kit's
# typical Liberty (1.2 V, 25 C), read by OpenSTA with the flow's final SDC (the 10 MHz clock,
# propagated) and the flow's OpenRCX parasitics. Activity is OpenSTA's default for unannotated
# inputs; the clock tree and the registers' clock pins make up nearly all of it.
TYPICAL_LIBERTY = "platforms/ihp-sg13g2/lib/sg13g2_stdcell_typ_1p20V_25C.lib"
CLOCK_PERIOD_NS = 100.0

POWER_TCL = """\
read_db {results}/6_final.odb
read_liberty {liberty}
read_sdc {results}/6_final.sdc
read_spef {results}/6_final.spef
set out [open {report} w]
foreach lib [get_libs *] {{ puts $out "liberty [get_property $lib filename]" }}
close $out
report_clock_properties >> {report}
report_power -digits 4 >> {report}
"""


def openroad_exe(flow_home):
    """The OpenROAD binary that ORFS itself runs."""
    for candidate in (os.environ.get("OPENROAD_EXE"), shutil.which("openroad"),
                      str(Path(flow_home).parent / "tools" / "install" / "OpenROAD" / "bin" / "openroad")):
        if candidate and Path(candidate).is_file() and os.access(candidate, os.X_OK):
            return candidate
    stop("no openroad binary for the power report")


def typical_power_uw(flow_home, work, results):
    """Total power of the routed logic at the typical Liberty, read from OpenSTA's report_power."""
    liberty = Path(flow_home) / TYPICAL_LIBERTY
    for needed in (liberty, results / "6_final.odb", results / "6_final.sdc", results / "6_final.spef"):
        if not needed.exists():
            stop(f"{needed} is missing, so the typical power can't be reported")
    report = work / "power_typ.rpt"
    report.unlink(missing_ok=True)
    script = work / "power_typ.tcl"
    script.write_text(POWER_TCL.format(results=results, liberty=liberty, report=report))
    log = work / "power_typ.log"
    with log.open("w") as output:
        result = subprocess.run([openroad_exe(flow_home), "-exit", "-no_init", str(script)],
                                stdout=output, stderr=subprocess.STDOUT, cwd=work)
    text = report.read_text() if report.exists() else ""
    if result.returncode != 0 or re.search(r"(?m)^\s*(\[?ERROR|Error)", log.read_text()):
        stop(f"the typical power report failed; see {log}")
    try:
        return read_power(text, liberty)
    except ValueError as error:
        stop(f"{report}: {error}")


def read_power(text, liberty):
    """Total power in uW of a report made with the typical Liberty alone and the SDC's 10 MHz clock."""
    if re.findall(r"(?m)^liberty (.*)$", text) != [str(liberty)]:
        raise ValueError(f"not made with the typical Liberty {liberty} alone")
    clock = re.search(r"(?m)^\s*ck\s+([\d.]+)\s", text)
    if not clock:
        raise ValueError("no clock ck")
    if abs(float(clock[1]) - CLOCK_PERIOD_NS) > 1e-6:
        raise ValueError(f"the SDC's clock has a period of {clock[1]} ns, not {CLOCK_PERIOD_NS:g} ns (10 MHz)")
    if "(Watts)" not in text:
        raise ValueError("report_power is not in Watts")
    total = re.search(r"(?m)^Total\s+(\S+)\s+(\S+)\s+(\S+)\s+(\S+)", text)
    if not total:
        raise ValueError("no Total line")
    try:
        watts = float(total[4])
    except ValueError:
        raise ValueError(f"the total {total[4]!r} is not a number") from None
    if not watts > 0:
        raise ValueError(f"the total is {watts} W")
    return watts * 1e6


def parse_args(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--ops", type=int, choices=sorted(DESIGNS), default=2,
                        help="op-amps the logic trims: 2 for the filter, 4 for the cascade (default 2)")
    return parser.parse_args(argv)


def main(argv=None):
    config, nickname, folder = DESIGNS[parse_args(argv).ops]

    flow_home = os.environ.get("FLOW_HOME")
    if not flow_home or not Path(flow_home, "Makefile").exists():
        stop("FLOW_HOME does not hold the ORFS flow")
    if shutil.which("make") is None:
        stop("make is not on the PATH")

    # a fresh work folder each run, since make would otherwise keep stale results
    work = Path(os.environ.get("SIGNOFF_DIR") or ROOT / "build" / folder).resolve() / "orfs"
    shutil.rmtree(work, ignore_errors=True)
    work.mkdir(parents=True)
    log = work / "flow.log"

    with log.open("w") as output:
        result = subprocess.run(["make", "-C", flow_home, f"DESIGN_CONFIG={config}", f"WORK_HOME={work}", "finish"],
                                stdout=output, stderr=subprocess.STDOUT)
    if result.returncode != 0:
        stop(f"the flow failed with exit code {result.returncode}; see {log}")

    # worst over both Liberty corners, with the SDC's derate
    logs = work / "logs" / "ihp-sg13g2" / nickname / "base"
    finish = read_metrics(logs / "6_report.json")
    routed = read_metrics(logs / "5_2_route.json")

    setup = metric(finish, "finish__timing__setup__ws")
    hold = metric(finish, "finish__timing__hold__ws")
    violations = (metric(routed, "detailedroute__route__drc_errors")
                  + metric(routed, "detailedroute__antenna__violating__nets")
                  + metric(finish, "finish__timing__drv__setup_violation_count")
                  + metric(finish, "finish__timing__drv__hold_violation_count"))

    print(f"setup_slack_ns = {setup:g}")
    print(f"hold_slack_ns = {hold:g}")
    print(f"violations = {int(violations)}")

    # routed logic at the typical Liberty, 1.2 V, 25 C, and the SDC's 10 MHz clock
    power = typical_power_uw(flow_home, work, work / "results" / "ihp-sg13g2" / nickname / "base")
    print(f"power_uw = {power:g}")


if __name__ == "__main__":
    main()
