"""Drain-current tables of sg13_lv_nmos and sg13_lv_pmos from a short ngspice sweep, and the
capacitances of devices and cap_cmim squares from a small-signal run at the same corner."""

import os
import re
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

# cap_cmim section of each corner, as the sign-off corners pair them (cap wcs at slow, bcs at fast)
CAP_CORNERS = {"tt": "cap_typ", "slow": "cap_wcs", "fast": "cap_bcs"}

# frequency of the admittance run; every capacitance here is flat far beyond it
AC_HZ = 1e6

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

    def veb_at_density(self, density):
        """Excess bias 2 ID/gm at which the device carries density amperes per square."""
        index = self._monotonic()
        densities = self.id_per_square[index]
        if not densities[0] <= density <= densities[-1]:
            raise CharacterizationError(
                f"{density * 1e6:.3g} uA per square is outside the {densities[0] * 1e6:.3g} to "
                f"{densities[-1] * 1e6:.3g} uA that {self.kind} at L = {self.length_um} um reaches "
                "in the sweep"
            )
        return float(np.interp(density, densities, self.veb[index]))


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


def _tools(corner, pdk_root, libraries):
    """ngspice, the kit's root and its corner libraries, each checked."""
    if corner not in CORNERS:
        raise CharacterizationError(f"unknown corner {corner!r}; use one of {', '.join(CORNERS)}")
    pdk_root = pdk_root or os.environ.get("PDK_ROOT")
    if not pdk_root:
        raise CharacterizationError("PDK_ROOT is not set, so the kit's models cannot be found")
    ngspice = shutil.which("ngspice")
    if ngspice is None:
        raise CharacterizationError("ngspice is not on the PATH")
    models = Path(pdk_root) / "ihp-sg13g2/libs.tech/ngspice/models"
    paths = [models / name for name in libraries]
    for path in paths:
        if not path.is_file():
            raise CharacterizationError(f"no corner library at {path}")
    return ngspice, pdk_root, paths


def characterize(corner, lengths_um, pdk_root=None):
    """Sweep both device types at every length; returns {("n"|"p", L): DeviceTable}."""
    ngspice, pdk_root, (library,) = _tools(corner, pdk_root, ["cornerMOSlv.lib"])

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


# capacitances

@dataclass(frozen=True)
class Device:
    """One device to measure: kind "n" or "p", sizes in um and um2, |VGS| and |VDS| in volts."""

    name: str
    kind: str
    w: float
    l: float
    ng: int
    vgs: float
    vds: float
    ad: float = None
    pd: float = None
    as_: float = None
    ps: float = None

    def geometry(self):
        # junction areas as a finger of the sweep when the netlist gives none
        finger = self.w / self.ng
        ad = self.ad if self.ad is not None else self.ng * finger * 0.34
        as_ = self.as_ if self.as_ is not None else self.ng * finger * 0.34
        pd = self.pd if self.pd is not None else self.ng * 2 * (finger + 0.34)
        ps = self.ps if self.ps is not None else self.ng * 2 * (finger + 0.34)
        return (f"w={self.w:.4g}u l={self.l:.4g}u ng={self.ng} as={as_:.4g}p ad={ad:.4g}p "
                f"ps={ps:.4g}u pd={pd:.4g}u")


@dataclass
class Capacitances:
    """Small-signal capacitances of one device at its bias, with source and bulk grounded."""

    cgg: float   # gate to everything else
    cgd: float   # gate to drain, the part that a moving drain pulls through the gate
    cdd: float   # drain to everything else
    css: float = 0.0       # source to everything else
    cfollow: float = 0.0   # source when gate and source move together (a source follower's load)


def _caps_deck(library, cap_library, mos_section, cap_section, temp, devices, sides):
    lines = [
        "capacitances for the op-amp sizing",
        f".lib {library} {mos_section}",
        f".lib {cap_library} {cap_section}",
        f".temp {temp}",
    ]
    for k, device in enumerate(devices):
        model = "sg13_lv_nmos" if device.kind == "n" else "sg13_lv_pmos"
        sign = 1 if device.kind == "n" else -1
        size = device.geometry()
        # copy a: AC on the drain, read gate and drain currents; copy b: AC on the gate;
        # copy c: AC on the source; copy d: AC on gate and source together
        lines += [
            f"vga{k} ga{k} 0 {sign * device.vgs:.4f}",
            f"vda{k} da{k} 0 dc {sign * device.vds:.4f} ac 1",
            f"xa{k} da{k} ga{k} 0 0 {model} {size}",
            f"vgb{k} gb{k} 0 dc {sign * device.vgs:.4f} ac 1",
            f"vdb{k} db{k} 0 {sign * device.vds:.4f}",
            f"xb{k} db{k} gb{k} 0 0 {model} {size}",
            f"vgc{k} gc{k} 0 {sign * device.vgs:.4f}",
            f"vdc{k} dc{k} 0 {sign * device.vds:.4f}",
            f"vsc{k} sc{k} 0 dc 0 ac 1",
            f"xc{k} dc{k} gc{k} sc{k} 0 {model} {size}",
            f"vgd{k} gd{k} 0 dc {sign * device.vgs:.4f} ac 1",
            f"vdd{k} dd{k} 0 {sign * device.vds:.4f}",
            f"vsd{k} sd{k} 0 dc 0 ac 1",
            f"xd{k} dd{k} gd{k} sd{k} 0 {model} {size}",
        ]
    for k, side in enumerate(sides):
        lines += [f"vc{k} c{k} 0 dc 0 ac 1", f"xc{k} c{k} 0 cap_cmim w={side}u l={side}u"]
    omega = f"(2*pi*{AC_HZ:g})"
    lines += [".control", f"ac lin 1 {AC_HZ:g} {AC_HZ:g}"]
    for k in range(len(devices)):
        lines += [
            f"let cgd{k} = imag(i(vga{k}))/{omega}",
            f"let cdd{k} = -imag(i(vda{k}))/{omega}",
            f"let cgg{k} = -imag(i(vgb{k}))/{omega}",
            f"let css{k} = -imag(i(vsc{k}))/{omega}",
            f"let cfo{k} = -imag(i(vsd{k}))/{omega}",
            f'echo "cgd{k} = $&cgd{k}"',
            f'echo "cdd{k} = $&cdd{k}"',
            f'echo "cgg{k} = $&cgg{k}"',
            f'echo "css{k} = $&css{k}"',
            f'echo "cfo{k} = $&cfo{k}"',
        ]
    for k in range(len(sides)):
        lines += [f"let cmim{k} = -imag(i(vc{k}))/{omega}", f'echo "cmim{k} = $&cmim{k}"']
    lines += [".endc", ".end"]
    return "\n".join(lines) + "\n"


CMIM_SIDES_UM = (10.0, 20.0)


def capacitances(corner, devices, pdk_root=None):
    """Capacitances of each device at its bias and the cap_cmim densities at the corner.

    Returns ({name: Capacitances}, (farads per um2, farads per um of perimeter)), both read as the
    imaginary part of the terminal admittances in a 1 MHz run, so nothing depends on how the model
    names its operating-point values.
    """
    ngspice, pdk_root, (library, cap_library) = _tools(corner, pdk_root, ["cornerMOSlv.lib", "cornerCAP.lib"])
    section, temp = CORNERS[corner]

    with tempfile.TemporaryDirectory(prefix="opamp_caps_") as folder:
        folder = Path(folder)
        (folder / ".spiceinit").write_text(_spiceinit(pdk_root))
        (folder / "caps.sp").write_text(
            _caps_deck(library, cap_library, section, CAP_CORNERS[corner], temp, devices, CMIM_SIDES_UM))
        run = subprocess.run(
            [ngspice, "-b", "caps.sp"], cwd=folder, capture_output=True, text=True, timeout=300
        )
    values = dict(re.findall(r"^(c\w+) = ([-+0-9.eE]+)\s*$", run.stdout, re.MULTILINE))
    expected = [f"{kind}{k}" for k in range(len(devices)) for kind in ("cgd", "cdd", "cgg", "css", "cfo")]
    expected += [f"cmim{k}" for k in range(len(CMIM_SIDES_UM))]
    missing = [name for name in expected if name not in values]
    if run.returncode != 0 or missing:
        tail = "\n".join((run.stdout + run.stderr).splitlines()[-15:])
        raise CharacterizationError(f"ngspice capacitance run failed:\n{tail}")
    values = {name: float(value) for name, value in values.items()}

    result = {}
    for k, device in enumerate(devices):
        result[device.name] = Capacitances(values[f"cgg{k}"], values[f"cgd{k}"], values[f"cdd{k}"],
                                           values[f"css{k}"], values[f"cfo{k}"])
    # C(s) = area s^2 + perimeter 4 s for the two squares
    (s1, s2), (c1, c2) = CMIM_SIDES_UM, (values["cmim0"], values["cmim1"])
    per_um = (c1 * s2 ** 2 - c2 * s1 ** 2) / (4 * s1 * s2 * (s2 - s1))
    per_um2 = (c1 - 4 * per_um * s1) / s1 ** 2
    return result, (per_um2, per_um)
