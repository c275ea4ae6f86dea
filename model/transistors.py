#!/usr/bin/env python3
"""Runs of the whole filter at transistor level (four tones, and one tone for SFDR) for the model to be judged against."""

import re
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from measure import sfdr, tones  # noqa: E402
from model import spice  # noqa: E402

STDCELLS = Path("ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice")
VVP = Path("build/rtl/calib_cosim.vvp")
TONES_HZ = (100e3, 400e3, 500e3, 600e3)
REFERENCE_HZ = 100e3
AMPLITUDE = 0.03
FIRST = 18.048e-6
PERIOD = 100e-9
COUNT = 100
SECONDS = 3600
DECK = "tones.sp"
LOG = "tones.log"
WAVEFORM = "vout.txt"
SFDR_BENCH = Path("benches/filter_sfdr.sp")
SFDR_INCLUDES = ["../cells/filter.spice", "calib_logic.spice"]
SFDR_RELTOL = 1e-4
SFDR_SECONDS = 3600
SFDR_DECK = "sfdr.sp"
SFDR_LOG = "sfdr.log"


class ToneError(Exception):
    pass


def kit_root():
    try:
        return spice.kit_root().parent
    except spice.SpiceError as error:
        raise ToneError(str(error)) from None


def logic_text(root, folder):
    """The co-simulated logic with $ROOT written out, checked to name the built Icarus program."""
    vvp = root / VVP
    if not vvp.is_file():
        raise ToneError(f"{vvp} is missing (make rtl)")
    text = (root / "benches" / "calib_logic.spice").read_text().replace("$ROOT", str(root))
    named = re.findall(r'(?im)^\.model\s.*sim_args\s*=\s*\[\s*"([^"]+)"', text)
    if named != [str(vvp)]:
        raise ToneError(f"benches/calib_logic.spice names {named} as its Icarus program, not {vvp}")

    # ngspice lowers the case of a sim_args path, and then hangs where Icarus finds no file,
    # so a root with capitals is reached through a link in the run folder.
    if str(vvp) != str(vvp).lower():
        link = folder / "calib_cosim.vvp"
        link.unlink(missing_ok=True)
        link.symlink_to(vvp)
        text = text.replace(f'"{vvp}"', '"./calib_cosim.vvp"')
    return text


def compose(header, netlist, folder, root):
    root = Path(root).resolve()
    stimulus = (root / "model" / "tones.sp").read_text().split("\n", 1)[1]
    return write_deck("* tones: whole filter at transistor level, four tones", stimulus,
                      header, netlist, folder / DECK, root)


def sfdr_stimulus(root):
    """The filter_sfdr bench without its title and its own includes, which the composed deck supplies."""
    path = Path(root) / SFDR_BENCH
    if not path.is_file():
        raise ToneError(f"{path} is missing")
    body = path.read_text().split("\n", 1)[1].splitlines()
    includes = [line.split(None, 1)[1].strip() for line in body if line.lower().startswith(".include")]
    if includes != SFDR_INCLUDES:
        raise ToneError(f"{path} includes {includes}, where the composed deck replaces exactly {SFDR_INCLUDES}")
    tolerances = re.findall(r"(?im)^\.options?\b.*\breltol\s*=\s*(\S+)", "\n".join(body))
    try:
        tight = len(tolerances) == 1 and float(tolerances[0]) <= SFDR_RELTOL
    except ValueError:
        tight = False
    if not tight:
        raise ToneError(f"{path} sets reltol {tolerances}, where one setting of at most {SFDR_RELTOL:g} is needed")
    return "\n".join(line for line in body if not line.lower().startswith(".include"))


def compose_sfdr(header, netlist, folder, root):
    root = Path(root).resolve()
    return write_deck("* sfdr: whole filter at transistor level, one tone", sfdr_stimulus(root),
                      header, netlist, folder / SFDR_DECK, root)


def write_deck(title, stimulus, header, netlist, deck, root):
    stdcells = kit_root() / STDCELLS
    if not stdcells.is_file():
        raise ToneError(f"{stdcells} is missing")
    lines = [
        title,
        f".include {Path(header).resolve()}",
        f".include {Path(netlist).resolve()}",
        f".include {stdcells}",
        f".include {root / 'cells' / 'filter.spice'}",
        logic_text(root, deck.parent),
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
    (folder / WAVEFORM).unlink(missing_ok=True)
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
    if not (folder / WAVEFORM).is_file():
        raise ToneError(f"ngspice wrote no {WAVEFORM}\n{tail(log)}")
    return text, log


def tone_run(header, netlist, folder, root) -> dict:
    folder = prepare(header, netlist, folder)
    deck = compose(header, netlist, folder, root)
    text, log = checked_run(deck, folder, SECONDS)
    power_mw = printed(text, "power_mw", log)
    done_us = printed(text, "done_us", log)

    try:
        time, vout = tones.load_waveform(folder / WAVEFORM)
        samples = tones.sample(time, vout, FIRST, PERIOD, COUNT)
        gains_db, corner_hz = tones.gains_and_corner(samples, 1 / PERIOD, AMPLITUDE, TONES_HZ, REFERENCE_HZ)
    except tones.MeasureError as error:
        raise ToneError(str(error)) from None

    return {
        "corner_khz": corner_hz / 1e3,
        **{f"gain_{tone / 1e3:.0f}k_db": gains_db[tone] for tone in TONES_HZ},
        "power_mw": power_mw,
        "done_us": done_us,
    }


def sfdr_run(header, netlist, folder, root) -> dict:
    folder = prepare(header, netlist, folder)
    deck = compose_sfdr(header, netlist, folder, root)
    text, log = checked_run(deck, folder, SFDR_SECONDS)
    done_us = printed(text, "done_us", log)
    if not done_us < sfdr.FIRST * 1e6:
        raise ToneError(f"calibration ended at {done_us} us, after the record's first sample at {sfdr.FIRST * 1e6} us")

    try:
        result = sfdr.measure_file(folder / WAVEFORM)
    except tones.MeasureError as error:
        raise ToneError(str(error)) from None
    return {**result, "done_us": done_us}


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    if len(argv) != 3:
        print("usage: transistors.py HEADER NETLIST FOLDER", file=sys.stderr)
        return 2
    try:
        results = tone_run(*argv, ROOT)
    except ToneError as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    for name, value in results.items():
        print(f"{name} = {value:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
