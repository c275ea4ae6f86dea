"""Drain-current tables of sg13_lv_nmos and sg13_lv_pmos from a short ngspice sweep."""

import os
import shutil
import subprocess
import tempfile
from dataclasses import dataclass
from pathlib import Path

import numpy as np

CORNERS = {
    "tt": ("mos_tt", 27.0),
    "slow": ("mos_ss", -40.0),
    "fast": ("mos_ff", 85.0),
}

FINGER_UM = 5.0
VDS_V = 0.4
VDS_STEP_V = 0.05
VGS_STEP_V = 0.002


class CharacterizationError(RuntimeError):
    pass


@dataclass
class DeviceTable:
    """Per-square drain current and conductances against |VGS| for one device, L and corner."""

    kind: str
    length_um: float
    vgs: np.ndarray
    id_per_square: np.ndarray
    gm_per_square: np.ndarray
    gds_per_square: np.ndarray

    @property
    def veb(self):
        return 2.0 * self.id_per_square / self.gm_per_square

    def _monotonic(self):
        # keep the strong side of the gm/ID curve, from its weak-inversion minimum up
        veb = self.veb
        ok = np.isfinite(veb) & (self.gm_per_square > 0) & (self.id_per_square > 1e-12)
        index = np.flatnonzero(ok)
        if len(index) < 3:
            raise CharacterizationError(f"{self.kind} at L = {self.length_um} um never conducts")
        falling = np.flatnonzero(np.diff(veb[index]) <= 0)
        start = falling[-1] + 1 if len(falling) else 0
        return index[start:]

    def at_veb(self, veb):
        """Interpolate (ID/(W/L), gm/(W/L), gds/(W/L), |VGS|) at an excess bias of 2 ID/gm."""
        index = self._monotonic()
        vebs = self.veb[index]
        if not vebs[0] <= veb <= vebs[-1]:
            raise CharacterizationError(
                f"VEB of {veb:.3f} V is outside the {vebs[0]:.3f} to {vebs[-1]:.3f} V "
                f"that {self.kind} at L = {self.length_um} um reaches in the sweep"
            )

        def pick(values):
            return float(np.interp(veb, vebs, values[index]))

        return (
            pick(self.id_per_square),
            pick(self.gm_per_square),
            pick(self.gds_per_square),
            pick(self.vgs),
        )


def _spiceinit(pdk_root):
    source = Path(pdk_root) / "ihp-sg13g2/libs.tech/ngspice/.spiceinit"
    if not source.is_file():
        raise CharacterizationError(f"no ngspice start-up file at {source}")
    lines = []
    for line in source.read_text().splitlines():
        if line.strip().startswith("osdi"):
            lines.append(line.replace("$PDK_ROOT/$PDK", f"{pdk_root}/ihp-sg13g2"))
    if not lines:
        raise CharacterizationError(f"no osdi lines in {source}")
    lines.append("set num_threads=1")
    return "\n".join(lines) + "\n"


def _deck(library, section, temp, lengths):
    geometry = f"w={FINGER_UM}u l={{length}}u as={FINGER_UM * 0.34:.3f}p ad={FINGER_UM * 0.34:.3f}p " \
               f"ps={2 * (FINGER_UM + 0.34):.2f}u pd={2 * (FINGER_UM + 0.34):.2f}u"
    lines = [
        "device sweep for the op-amp sizing",
        f".lib {library} {section}",
        f".temp {temp}",
        "vg g 0 0",
        "egp gp 0 g 0 -1",
        f"vdn dn 0 {VDS_V}",
        f"vdnx dnx 0 {VDS_V + VDS_STEP_V}",
        f"vdp dp 0 {-VDS_V}",
        f"vdpx dpx 0 {-(VDS_V + VDS_STEP_V)}",
    ]
    vectors = ["v(g)"]
    for k, length in enumerate(lengths):
        size = geometry.format(length=length)
        lines += [
            f"vsn{k} dn sn{k} 0",
            f"vsnx{k} dnx snx{k} 0",
            f"vsp{k} sp{k} dp 0",
            f"vspx{k} spx{k} dpx 0",
            f"xn{k} sn{k} g 0 0 sg13_lv_nmos {size}",
            f"xnx{k} snx{k} g 0 0 sg13_lv_nmos {size}",
            f"xp{k} sp{k} gp 0 0 sg13_lv_pmos {size}",
            f"xpx{k} spx{k} gp 0 0 sg13_lv_pmos {size}",
        ]
        vectors += [f"i(vsn{k})", f"i(vsnx{k})", f"i(vsp{k})", f"i(vspx{k})"]
    lines += [
        ".control",
        f"dc vg 0 1.2 {VGS_STEP_V}",
        "wrdata sweep.txt " + " ".join(vectors),
        ".endc",
        ".end",
    ]
    return "\n".join(lines) + "\n"


def characterize(corner, lengths_um, pdk_root=None):
    """Sweep both device types at every length; returns {("n"|"p", L): DeviceTable}."""
    if corner not in CORNERS:
        raise CharacterizationError(f"unknown corner {corner!r}; use one of {', '.join(CORNERS)}")
    pdk_root = pdk_root or os.environ.get("PDK_ROOT")
    if not pdk_root:
        raise CharacterizationError("PDK_ROOT is not set, so the kit's models cannot be found")
    ngspice = shutil.which("ngspice")
    if ngspice is None:
        raise CharacterizationError("ngspice is not on the PATH")
    library = Path(pdk_root) / "ihp-sg13g2/libs.tech/ngspice/models/cornerMOSlv.lib"
    if not library.is_file():
        raise CharacterizationError(f"no corner library at {library}")

    lengths = sorted(set(float(length) for length in lengths_um))
    section, temp = CORNERS[corner]

    with tempfile.TemporaryDirectory(prefix="opamp_char_") as folder:
        folder = Path(folder)
        (folder / ".spiceinit").write_text(_spiceinit(pdk_root))
        (folder / "sweep.sp").write_text(_deck(library, section, temp, lengths))
        run = subprocess.run(
            [ngspice, "-b", "sweep.sp"], cwd=folder, capture_output=True, text=True, timeout=300
        )
        output = folder / "sweep.txt"
        if run.returncode != 0 or not output.is_file():
            tail = "\n".join((run.stdout + run.stderr).splitlines()[-15:])
            raise CharacterizationError(f"ngspice device sweep failed:\n{tail}")
        data = np.loadtxt(output)

    # wrdata repeats the sweep variable before every vector
    if data.ndim != 2 or data.shape[1] != 2 * (1 + 4 * len(lengths)):
        raise CharacterizationError(f"device sweep wrote {data.shape} values, not the expected table")
    vgs = data[:, 0]
    columns = data[:, 1::2]
    squares = [FINGER_UM / length for length in lengths]

    tables = {}
    for k, length in enumerate(lengths):
        base = 1 + 4 * k
        for kind, near, far in (("n", base, base + 1), ("p", base + 2, base + 3)):
            current = columns[:, near] / squares[k]
            current_far = columns[:, far] / squares[k]
            gm = np.gradient(current, vgs)
            gds = (current_far - current) / VDS_STEP_V
            tables[(kind, length)] = DeviceTable(
                "sg13_lv_nmos" if kind == "n" else "sg13_lv_pmos", length, vgs, current, gm, gds
            )
    return tables
