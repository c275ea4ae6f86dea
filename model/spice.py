"""ngspice runs of the model bench, each in its own folder."""

import os
import re
import shutil
import subprocess
from pathlib import Path

KIT = "ihp-sg13g2"

# a failed measure counts too, because ngspice then echoes a stale or undefined figure
ERROR_LINE = re.compile(r"^\s*(error|fatal)\b(?!\s*=)|error:|simulation\(s\) aborted|interrupted due to error|"
                        r"timestep too small|no such command|unable to open|cannot open|undefined parameter|"
                        r"too (few|many) parameters for subcircuit|meas(ure)?\s.*failed!", re.I)


class SpiceError(Exception):
    pass


def kit_root():
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise SpiceError("PDK_ROOT is not set, so the kit's models cannot be found")
    return Path(root) / KIT


def start_up(folder):
    """ngspice start-up file of the folder: the settings of signoff's own runs and the kit's device models.

    A command bench gets no start-up file from signoff, and without the kit's osdi lines the
    MOS models do not load.
    """
    source = kit_root() / "libs.tech/ngspice/.spiceinit"
    if not source.is_file():
        raise SpiceError(f"no ngspice start-up file at {source}")
    osdi = [line.strip().replace("$PDK_ROOT/$PDK", str(kit_root()))
            for line in source.read_text().splitlines() if line.strip().startswith("osdi")]
    if not osdi:
        raise SpiceError(f"no osdi lines in {source}")
    settings = ["set num_threads=1", "set ng_nomodcheck", "set norefvalue", "set numdgt=10"]
    (Path(folder) / ".spiceinit").write_text("\n".join(settings + osdi) + "\n")


def execute(deck, folder, seconds):
    """Run ngspice in batch on a deck in folder; exit code, stdout and stderr, logged stdout first.

    stderr is kept apart, because interleaved with stdout it can split a printed figure.
    """
    if shutil.which("ngspice") is None:
        raise SpiceError("ngspice is not on the PATH")
    folder = Path(folder)
    log = folder / (Path(deck).stem + ".log")
    environment = dict(os.environ, SPICE_USERINIT_DIR=str(folder))
    try:
        result = subprocess.run(["ngspice", "-b", Path(deck).name], cwd=folder, env=environment,
                                capture_output=True, text=True, timeout=seconds)
    except subprocess.TimeoutExpired as expired:
        partial = "".join(part.decode(errors="replace") if isinstance(part, bytes) else part or ""
                          for part in (expired.stdout, expired.stderr))
        log.write_text(partial)
        raise SpiceError(f"{Path(deck).name}: ngspice had not finished after {seconds} s\n{tail(partial)}") from None
    log.write_text(result.stdout + "\n* stderr\n" + result.stderr)
    return result.returncode, result.stdout, result.stderr


def error_lines(text):
    return [line.strip() for line in text.splitlines() if ERROR_LINE.search(line)]


def tail(text, count=20):
    return "\n".join(text.splitlines()[-count:])
