#!/usr/bin/env python3
"""Four-tone run of the filter core at transistor level, for the model's corner to be judged against."""

import argparse
import re
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from measure import okfalls, tones  # noqa: E402
from model import spice  # noqa: E402

STDCELLS = Path("ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice")
FIXTURE = Path("benches/core.spice")
TONES_HZ = (100e3, 400e3, 500e3, 600e3)
REFERENCE_HZ = 100e3
AMPLITUDE = 0.03
FIRST = 4.048e-6
PERIOD = 100e-9
COUNT = 100
SECONDS = 3600
DECK = "tones.sp"
LOG = "tones.log"
WAVEFORM = "vout.txt"
OK_WAVEFORM = "ok.txt"


class ToneError(Exception):
    pass


def kit_root():
    try:
        return spice.kit_root().parent
    except spice.SpiceError as error:
        raise ToneError(str(error)) from None


def compose(header, netlist, folder, root):
    root = Path(root).resolve()
    stimulus = (root / "model" / "tones.sp").read_text().split("\n", 1)[1]
    return write_deck("* tones: filter core at transistor level, four tones", stimulus,
                      header, netlist, folder / DECK, root)


def write_deck(title, stimulus, header, netlist, deck, root):
    stdcells = kit_root() / STDCELLS
    fixture = root / FIXTURE
    for path in (stdcells, fixture):
        if not path.is_file():
            raise ToneError(f"{path} is missing")
    lines = [
        title,
        f".include {Path(header).resolve()}",
        f".include {Path(netlist).resolve()}",
        f".include {stdcells}",
        f".include {root / 'cells' / 'filter.spice'}",
        f".include {fixture}",
        stimulus,
    ]
    deck.write_text("\n".join(lines))
    return deck


def simulate(deck, folder, seconds=SECONDS):
    """Exit code and output of ngspice in batch on the deck, stdout ahead of stderr."""
    try:
        spice.start_up(folder)
        code, out, err = spice.execute(deck, folder, seconds)
    except spice.SpiceError as error:
        raise ToneError(str(error)) from None
    return code, out + "\n" + err


def tail(log):
    try:
        return spice.tail(Path(log).read_text(errors="replace"), 30)
    except OSError:
        return f"(no log at {log})"


def printed(text, name, log):
    found = re.findall(rf"(?m)^{name} = (\S+)\s*$", text)
    if len(found) != 1:
        raise ToneError(f"ngspice printed {len(found)} '{name} = ' lines where one was expected\n{tail(log)}")
    try:
        return float(found[0])
    except ValueError:
        raise ToneError(f"{name} = {found[0]} is not a number\n{tail(log)}") from None


def prepare(header, netlist, folder):
    folder = Path(folder).resolve()
    folder.mkdir(parents=True, exist_ok=True)
    for path in (header, netlist):
        if not Path(path).is_file():
            raise ToneError(f"{path} is missing")
    for name in (WAVEFORM, OK_WAVEFORM):
        (folder / name).unlink(missing_ok=True)
    return folder


def checked_run(deck, folder, seconds):
    """ngspice's printed text, once the run is known to have ended cleanly and written its waveform."""
    code, text = simulate(deck, folder, seconds)
    log = folder / (deck.stem + ".log")
    if code != 0:
        raise ToneError(f"ngspice ended with exit code {code}\n{tail(log)}")
    errors = spice.error_lines(text)
    if errors:
        raise ToneError(f"ngspice: {errors[0]}\n{tail(log)}")
    for name in (WAVEFORM, OK_WAVEFORM):
        if not (folder / name).is_file():
            raise ToneError(f"ngspice wrote no {name}\n{tail(log)}")
    return text, log


def ok_falls(folder, vdd):
    try:
        return okfalls.count_file(folder / OK_WAVEFORM, vdd)
    except tones.MeasureError as error:
        raise ToneError(str(error)) from None


def four_tone_corner(time, vout, first=FIRST):
    """Gain of each tone and the corner from the four-tone record."""
    samples = tones.sample(time, vout, first, PERIOD, COUNT)
    gains_db, corner_hz = tones.gains_and_corner(samples, 1 / PERIOD, AMPLITUDE, TONES_HZ, REFERENCE_HZ)
    return {
        "corner_khz": corner_hz / 1e3,
        **{f"gain_{tone / 1e3:.0f}k_db": gains_db[tone] for tone in TONES_HZ},
    }


def tone_run(header, netlist, folder, root, vdd) -> dict:
    folder = prepare(header, netlist, folder)
    deck = compose(header, netlist, folder, root)
    text, log = checked_run(deck, folder, SECONDS)
    power_mw = printed(text, "power_mw", log)

    try:
        time, vout = tones.load_waveform(folder / WAVEFORM)
        result = four_tone_corner(time, vout)
    except tones.MeasureError as error:
        raise ToneError(str(error)) from None
    return {**result, "power_mw": power_mw, "ok_falls": ok_falls(folder, vdd)}


def main(argv=None):
    parser = argparse.ArgumentParser(description="Corner and tone gains of a four-tone record of vout.")
    parser.add_argument("waveform", nargs="?", help="wrdata file of vout (default: $SIGNOFF_DIR/vout.txt)")
    parser.add_argument("--first", type=float, default=FIRST, help="first sampling instant (s)")
    args = parser.parse_args(argv)

    def compute():
        time, vout = tones.load_waveform(tones.run_file(args.waveform, WAVEFORM))
        return four_tone_corner(time, vout, args.first)

    return tones.report(compute)


if __name__ == "__main__":
    sys.exit(main())
