#!/usr/bin/env python3
"""Model of the switched-capacitor biquad, one charge-conservation step each half period."""

import argparse
import json
import math
import sys
from dataclasses import dataclass, field
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))
from filter import cascade as filter4  # noqa: E402
from filter import coefficients  # noqa: E402
from measure import sfdr as sfdr_measure  # noqa: E402
from measure import tones  # noqa: E402

BOLTZMANN = 1.380649e-23
CLOCK_HZ = coefficients.CLOCK_HZ
UNIT_F = coefficients.UNIT_FF * 1e-15
BAND_HZ = 500e3
FULL_SCALE_PEAK = 0.25
SFDR_TONE_HZ = 100e3
PASSBAND_HZ = coefficients.PASSBAND_HZ
# clockgen_check measures 1.2 to 2.2 ns between the phases, so each phase settles for about 48 ns
NONOVERLAP_S = 2e-9
PHASE_S = 0.5 / CLOCK_HZ - NONOVERLAP_S
MID_CODE = 32
TRIM_BITS = 6
NETLIST = ROOT / "cells" / "filter.spice"

# Tones of the mode figures. The tone near 2.5 times the corner is the mode bench's own (650 kHz
# rather than 625 kHz in the 250 kHz mode, on the 50 kHz grid of its 20 us record), so that the
# model's gain there is read against the transistors' at the same frequency.
STOP_TONE_HZ = {"250k": 650e3, "500k": 1.25e6, "1m": 2.5e6}
TONE_GRID = 40
CORNER_STEP = 2

SOURCES = ("cin", "cfb", "ccp", "cdamp", "oa1_int", "oa1_hold", "oa2_int", "oa2_hold")

# cfb and cdamp are the input branch's circuit on vout, and ccp samples v1 before it transfers
BRANCH_KINDS = {"cin": "transfer", "cfb": "transfer", "ccp": "sampling", "cdamp": "transfer"}
CHARGE_TERMS = 4
NO_CHARGE = (0.0, 0.0, 0.0, 0.0)


class ModelError(Exception):
    pass


def mode_units(mode="500k", netlist=NETLIST):
    """Unit counts of each branch in a corner mode, from the filter netlist."""
    if mode not in coefficients.MODES:
        raise ModelError(f"unknown mode {mode!r}, one of {', '.join(coefficients.MODES)}")
    try:
        return coefficients.units_in_netlist(netlist, mode)
    except (OSError, ValueError) as error:
        raise ModelError(str(error)) from None


def loop_capacitance(units, name):
    """Feedback and total capacitance on the virtual ground of one op-amp loop, in units."""
    return {
        "oa1_int": (units["ca"], units["ca"] + units["cin"] + units["cfb"]),
        "oa1_hold": (units["ca"], units["ca"]),
        "oa2_int": (units["cb"] + units["cdamp"], units["cb"] + units["cdamp"] + units["ccp"]),
        "oa2_hold": (units["cb"], units["cb"]),
    }[name]


@dataclass
class Phase:
    """An op-amp in one phase: loop gain-bandwidth, feedback factor and slew rate."""

    ugf_hz: float
    beta: float
    slew_v_s: float

    @property
    def tau(self):
        return 1 / (2 * math.pi * self.ugf_hz)


@dataclass
class Amplifier:
    """Incremental DC gain against output level, the phases it works in and its input noise."""

    level: np.ndarray
    gain: np.ndarray
    integrating: Phase
    holding: Phase
    noise_v_rthz: float = 0.0
    offset: float = 0.0
    error: np.ndarray = field(init=False, repr=False)

    def __post_init__(self):
        # input error g(v) = integral of dv / A(v) from vref, so that a falling gain bends the transfer
        self.level = np.asarray(self.level, dtype=float)
        self.gain = np.asarray(self.gain, dtype=float)
        steps = np.diff(self.level) * 0.5 * (1 / self.gain[1:] + 1 / self.gain[:-1])
        error = np.concatenate([[0.0], np.cumsum(steps)])
        self.error = error - np.interp(0.0, self.level, error)

    def input_error(self, v):
        if not self.level[0] <= v <= self.level[-1]:
            raise ModelError(f"output {v * 1e3:.1f} mV from vref leaves the swept range "
                             f"{self.level[0] * 1e3:.0f} to {self.level[-1] * 1e3:.0f} mV")
        return np.interp(v, self.level, self.error)

    def gain_at(self, v):
        return np.interp(v, self.level, self.gain)


def settle(start, final, seconds, phase):
    """Output after a phase: a slew at SR while the error exceeds SR tau, then a single-pole tail."""
    step = final - start
    linear = phase.slew_v_s * phase.tau
    if abs(step) <= linear:
        return final - step * math.exp(-seconds / phase.tau)
    slewing = (abs(step) - linear) / phase.slew_v_s
    if seconds <= slewing:
        return start + math.copysign(phase.slew_v_s * seconds, step)
    return final - math.copysign(linear * math.exp(-(seconds - slewing) / phase.tau), step)


def cubic(terms, v):
    q0, q1, q2, q3 = terms
    return q0 + v * (q1 + v * (q2 + v * q3))


def cubic_slope(terms, v):
    _, q1, q2, q3 = terms
    return q1 + v * (2 * q2 + v * 3 * q3)


def held_output(amplifier, feedback, total, charge, driven, noise=0.0, across=NO_CHARGE):
    """Output that meets charge conservation on a virtual ground held at offset + noise - g(v).

    total * vn - feedback * v - driven - cubic(across, v) = charge, with total = feedback / beta,
    where across holds the switch charge of a branch that follows the output.
    """
    v = (total * (amplifier.offset + noise) - driven - charge) / feedback
    for _ in range(20):
        vn = amplifier.offset + noise - amplifier.input_error(v)
        mismatch = total * vn - feedback * v - driven - cubic(across, v) - charge
        slope = -total / amplifier.gain_at(v) - feedback - cubic_slope(across, v)
        correction = mismatch / slope
        v -= correction
        if abs(correction) < 1e-12:
            return v
    raise ModelError("the charge balance of a phase does not converge")


class Biquad:
    """The filter about vref: OA1 integrates on CA in phase 2, OA2 on CB with cdamp in phase 1.

    charge maps a branch to q0 to q3 of its switch charge over its capacitance (V) against the
    level it samples, so that the branch moves C (v + q(v)) where an ideal one moves C v.
    """

    def __init__(self, oa1, oa2, units=None, unit_f=UNIT_F, temperature_c=27.0, clock_hz=CLOCK_HZ,
                 phase_s=None, charge=None, mode="500k"):
        units = units or mode_units(mode)
        self.c = {name: count * unit_f for name, count in units.items()}
        charge = charge or {}
        self.error = {name: tuple(float(q) for q in charge.get(name, NO_CHARGE)) for name in BRANCH_KINDS}
        if any(len(terms) != CHARGE_TERMS for terms in self.error.values()):
            raise ModelError(f"the switch charge of a branch needs q0 to q{CHARGE_TERMS - 1}")
        self.oa1, self.oa2 = oa1, oa2
        self.kelvin = temperature_c + 273.15
        self.clock_hz = clock_hz
        self.phase_s = PHASE_S if phase_s is None else phase_s

    def run(self, vin, noise=None, levels=None):
        """vout in phase 2 of each period for vin sampled at the end of phase 2 (both about vref).

        levels, if given, receives the outputs of OA1 and OA2 at the end of each phase, one row a
        period with phase 2 first.
        """
        c, error = self.c, self.error
        oa1, oa2 = self.oa1, self.oa2
        count = len(vin)
        noise = noise or {}
        kicks = {name: np.zeros(count) if name not in noise else np.asarray(noise[name], dtype=float)
                 for name in SOURCES}

        # feedback capacitors and every capacitor on each virtual ground, from the measured betas
        fb2 = c["cb"] + c["cdamp"]
        damping = tuple(c["cdamp"] * q for q in error["cdamp"])
        total1_int, total1_hold = c["ca"] / oa1.integrating.beta, c["ca"] / oa1.holding.beta
        total2_int, total2_hold = fb2 / oa2.integrating.beta, c["cb"] / oa2.holding.beta

        v1 = v2 = 0.0
        q_ca = q_cb = 0.0
        vn1 = vn2 = 0.0
        vout = np.empty(count)
        held1, held2 = np.empty((count, 2)), np.empty((count, 2))
        for k in range(count):
            # phase 2: OA2 holds on CB and drives cfb, OA1 takes the cin and cfb charge
            node = q_cb + (total2_hold - c["cb"]) * vn2
            final = held_output(oa2, c["cb"], total2_hold, node, 0.0, kicks["oa2_hold"][k])
            v2 = settle(v2, final, self.phase_s, oa2.holding)
            vn2 = (node + c["cb"] * v2) / total2_hold
            q_cb = c["cb"] * (vn2 - v2)
            vout[k] = held2[k, 0] = v2

            node = q_ca + (total1_hold - c["ca"]) * vn1 + kicks["cin"][k] + kicks["cfb"][k]
            driven = (c["cin"] * (vin[k] + cubic(error["cin"], vin[k]))
                      + c["cfb"] * (v2 + cubic(error["cfb"], v2)))
            final = held_output(oa1, c["ca"], total1_int, node, driven, kicks["oa1_int"][k])
            v1 = settle(v1, final, self.phase_s, oa1.integrating)
            vn1 = (node + c["ca"] * v1 + driven) / total1_int
            q_ca = c["ca"] * (vn1 - v1)
            sampled_v1 = held1[k, 0] = v1

            # phase 1: OA1 holds on CA, OA2 takes the ccp charge with cdamp across CB
            node = q_ca + (total1_hold - c["ca"]) * vn1
            final = held_output(oa1, c["ca"], total1_hold, node, 0.0, kicks["oa1_hold"][k])
            v1 = settle(v1, final, self.phase_s, oa1.holding)
            vn1 = (node + c["ca"] * v1) / total1_hold
            q_ca = c["ca"] * (vn1 - v1)
            held1[k, 1] = v1

            sampled = c["ccp"] * (sampled_v1 + cubic(error["ccp"], sampled_v1))
            node = q_cb + (total2_hold - c["cb"]) * vn2 - sampled + kicks["ccp"][k] + kicks["cdamp"][k]
            # cdamp samples the output it drives, so its charge enters the balance that sets that output
            final = held_output(oa2, fb2, total2_int, node, 0.0, kicks["oa2_int"][k], damping)
            v2 = settle(v2, final, self.phase_s, oa2.integrating)
            vn2 = (node + fb2 * v2 + cubic(damping, v2)) / total2_int
            q_cb = c["cb"] * (vn2 - v2)
            held2[k, 1] = v2
        if levels is not None:
            levels["oa1"], levels["oa2"] = held1, held2
        return vout

    def source_sigma(self):
        """Standard deviation of each noise source once a period (C for branches, V for op-amps)."""
        kt = BOLTZMANN * self.kelvin
        sigma = {}
        # every branch is reset in one phase and opened off the virtual ground in the other: 2 kT C a period
        for name in ("cin", "cfb", "ccp", "cdamp"):
            sigma[name] = math.sqrt(2 * kt * self.c[name])
        # op-amp noise sampled through a single-pole loop: en^2 times a noise bandwidth of pi/2 ugf
        for name, amplifier in (("oa1", self.oa1), ("oa2", self.oa2)):
            for phase_name, phase in (("int", amplifier.integrating), ("hold", amplifier.holding)):
                sigma[f"{name}_{phase_name}"] = amplifier.noise_v_rthz * math.sqrt(math.pi / 2 * phase.ugf_hz)
        return sigma

    def transfer(self, source, count=4096, kick=1e-4, quiet=None):
        """Output spectrum per unit of one noise source, from an impulse about the quiet state."""
        # a branch kicks as the charge of kick volts on its capacitor, an op-amp as kick volts
        size = kick * self.c.get(source, 1.0)
        impulse = np.zeros(count)
        impulse[0] = size
        if quiet is None:
            quiet = self.run(np.zeros(count))
        moved = self.run(np.zeros(count), {source: impulse})
        return np.fft.rfft((moved - quiet) / size)

    def noise(self, band_hz=BAND_HZ, count=4096):
        """In-band output noise of each source and in all (Vrms)."""
        sigma = self.source_sigma()
        quiet = self.run(np.zeros(count))
        result = {}
        for source in SOURCES:
            spectrum = self.transfer(source, count, quiet=quiet)
            result[source] = folded_noise(sigma[source], spectrum, self.clock_hz, band_hz)
        result["total"] = math.sqrt(sum(value**2 for value in result.values()))
        return result

    def noise_record(self, count, rng):
        """Random samples of every source for a time-domain run."""
        return {name: rng.normal(0.0, sigma, count) for name, sigma in self.source_sigma().items()}


def folded_noise(sigma, spectrum, clock_hz, band_hz):
    """Rms in 0 to band_hz of a white sequence of deviation sigma through a transfer sampled on rfft bins.

    The variance spreads evenly over 0 to clock/2, so the band takes sigma^2 times the mean of |H|^2 over
    the band's bins times band / (clock / 2).
    """
    spectrum = np.asarray(spectrum)
    count = 2 * (len(spectrum) - 1)
    bins = np.arange(len(spectrum)) * clock_hz / count
    weight = np.full(len(spectrum), 2.0 / count)
    weight[0] = weight[-1] = 1.0 / count
    inside = bins <= band_hz * (1 + 1e-12)
    if not inside.any():
        raise ModelError(f"a band of {band_hz:g} Hz holds no bin of a {count}-sample spectrum")
    power = sigma**2 * np.sum(np.abs(spectrum[inside]) ** 2 * weight[inside])
    return math.sqrt(power)


# calibration

def calibrate(offset, step, decision_error=0.0, bits=TRIM_BITS):
    """Trim code and residual of the sign search: a higher code pulls the offset down by step a code."""
    code = 1 << (bits - 1)
    trial = code
    for _ in range(bits):
        rose = offset - (code - MID_CODE) * step + decision_error > 0
        if not rose:
            code &= ~trial
        trial >>= 1
        code |= trial
    residual = offset - (code - MID_CODE) * step
    if not -abs(decision_error) < residual <= step + abs(decision_error):
        raise ModelError(f"offset {offset * 1e3:.3f} mV is beyond the trim range "
                         f"({-(MID_CODE - 1) * step * 1e3:.2f} to {MID_CODE * step * 1e3:.2f} mV)")
    return code, residual


# figures

def tone_record(biquad, tones_hz, amplitude, settle_periods=180, count=100):
    """count output samples of the tones after the filter has settled, about vref."""
    instants = np.arange(settle_periods + count) / biquad.clock_hz
    vin = sum(amplitude * np.sin(2 * np.pi * tone * instants) for tone in tones_hz)
    return biquad.run(vin)[settle_periods:]


def tone_gains(biquad, tones_hz, amplitude, reference_hz=None):
    """Gain of each tone (dB) and the -3 dB corner (Hz), measured as on the transistors' record."""
    try:
        return tones.gains_and_corner(tone_record(biquad, tones_hz, amplitude), biquad.clock_hz, amplitude,
                                      tones_hz, reference_hz or min(tones_hz))
    except tones.MeasureError as error:
        raise ModelError(str(error)) from None


def mode_figures(biquad, mode, amplitude=0.03):
    """Corner (against the gain at a tenth of it) and tone gains of one corner mode.

    Each tone gets a record of its own, because the tones about the corner are evenly spaced and
    their intermodulation would fall on one another's bins. The three tones about the corner start
    at 0.95, 1 and 1.05 times the nominal corner and move along the grid until they bracket it, so
    a set far from its mode still gives a corner.
    """
    nominal = coefficients.MODES[mode]["corner_hz"]
    count = round(TONE_GRID * biquad.clock_hz / nominal)
    resolution = biquad.clock_hz / count
    tenth, stop = nominal / 10, STOP_TONE_HZ[mode]
    gains = {}

    def gain(tone):
        if tone not in gains:
            try:
                record = tone_record(biquad, [tone], amplitude, count=count)
                level = tones.tone_amplitudes(record, biquad.clock_hz, [tone])[tone]
            except tones.MeasureError as error:
                raise ModelError(str(error)) from None
            if not level > 1e-2 * amplitude:
                raise ModelError(f"the {tone:g} Hz tone is missing from the output")
            gains[tone] = 20 * math.log10(level / amplitude)
        return gains[tone]

    reference = gain(tenth) - 10 * math.log10(2)
    middle = TONE_GRID
    for _ in range(count // CORNER_STEP):
        near = [(middle + step * CORNER_STEP) * resolution for step in (-1, 0, 1)]
        if near[0] <= tenth or near[-1] >= biquad.clock_hz / 2:
            break
        if gain(near[-1]) > reference:
            middle += CORNER_STEP
        elif gain(near[0]) <= reference:
            middle -= CORNER_STEP
        else:
            break
    if not gain(near[0]) > reference >= gain(near[-1]):
        raise ModelError(f"mode {mode}: no -3 dB point between {tenth / 1e3:g} kHz and half the clock")
    try:
        corner_hz = tones.corner({tone: gain(tone) for tone in near}, gains[tenth])
    except tones.MeasureError as error:
        raise ModelError(f"mode {mode}: {error}") from None
    return {"corner_khz": float(corner_hz) / 1e3, "gain_tenth_db": gains[tenth], "gain_50k_db": gain(PASSBAND_HZ),
            "gain_2x5_db": gain(stop)}


def sfdr(biquad, count=65536, cycles=None, level_dbfs=-6.0, seed=1, settle_periods=1000, noise=True):
    """SFDR of a coherent tone near 100 kHz, and the noise floor of the same record (dBc a bin).

    The spurs are read from a record without noise, which is what averaging many noisy records
    would give. A second record with every noise source on gives the mean in-band bin of noise,
    which must lie below the spurs for them to be seen in a measurement of that length. By default
    the tone takes the odd number of cycles nearest 100 kHz, so that every sample phase differs.
    """
    if cycles is None:
        cycles = 2 * round((SFDR_TONE_HZ * count / biquad.clock_hz - 1) / 2) + 1
    if math.gcd(count, cycles) != 1:
        raise ModelError(f"{cycles} cycles in {count} samples repeat the same sample phases")
    amplitude = FULL_SCALE_PEAK * 10 ** (level_dbfs / 20)
    tone_hz = cycles * biquad.clock_hz / count
    total = count + settle_periods
    vin = amplitude * np.sin(2 * np.pi * tone_hz * np.arange(total) / biquad.clock_hz)

    def power(kicks):
        record = biquad.run(vin, kicks)[settle_periods:]
        return np.abs(np.fft.rfft(record - record.mean())) ** 2

    clean = power(None)
    signal = clean[cycles]
    spurs = np.delete(clean[1:], cycles - 1)
    result = {"tone_hz": tone_hz, "sfdr_db": 10 * math.log10(signal / spurs.max()),
              "spectrum_db": 10 * np.log10(clean / signal + 1e-30)}
    for order in (2, 3):
        result[f"h{order}_dbc"] = result["spectrum_db"][sfdr_measure.harmonic_bin(order, cycles, count)]
    if noise:
        noisy = power(biquad.noise_record(total, np.random.default_rng(seed)))
        band = np.arange(len(noisy)) * biquad.clock_hz / count <= BAND_HZ
        band[[0, cycles]] = False
        result["floor_db"] = 10 * math.log10((noisy[band] - clean[band]).mean() / signal)
        result["noisy_spectrum_db"] = 10 * np.log10(noisy / noisy[cycles] + 1e-30)
    return result


def record_length(biquad, noise_vrms, level_dbfs=-6.0, floor_db=-90.0, shortest=65536):
    """Shortest power of two, from shortest up, whose mean in-band bin of noise lies floor_db under the tone."""
    signal = (FULL_SCALE_PEAK * 10 ** (level_dbfs / 20)) ** 2 / 2
    count = shortest
    while 10 * math.log10(noise_vrms**2 / (signal * count * BAND_HZ / biquad.clock_hz)) > floor_db:
        count *= 2
    return count


# parameters

def load_parameters(path):
    """Parameters that the model bench measured, as a dict; a missing, empty or garbled file fails."""
    path = Path(path)
    if not path.is_file():
        raise ModelError(f"{path}: no such parameter file")
    text = path.read_text()
    if not text.strip():
        raise ModelError(f"{path}: the parameter file is empty")
    try:
        data = json.loads(text)
    except json.JSONDecodeError as error:
        raise ModelError(f"{path}: not a JSON parameter file ({error})") from None
    if not isinstance(data, dict):
        raise ModelError(f"{path}: the parameters must be a JSON object")

    def number(value, name, positive=True):
        if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
            raise ModelError(f"{path}: {name} is not a finite number")
        if positive and value <= 0:
            raise ModelError(f"{path}: {name} must be above zero")
        return float(value)

    def entry(table, key, where):
        if not isinstance(table, dict) or key not in table:
            raise ModelError(f"{path}: {where}{key} is missing")
        return table[key]

    result = {"vref": number(entry(data, "vref", ""), "vref"),
              "temp": number(entry(data, "temp", ""), "temp", positive=False),
              "vn_100k_nv": number(entry(data, "vn_100k_nv", ""), "vn_100k_nv"),
              "trim_step_mv": number(entry(data, "trim_step_mv", ""), "trim_step_mv")}
    sweep = entry(data, "a0", "")
    levels, gains = entry(sweep, "vout", "a0."), entry(sweep, "a0", "a0.")
    if not isinstance(levels, list) or not isinstance(gains, list) or len(levels) != len(gains) or len(levels) < 5:
        raise ModelError(f"{path}: a0.vout and a0.a0 must be lists of equal length, at least 5")
    levels = [number(v, "a0.vout") for v in levels]
    gains = [number(v, "a0.a0") for v in gains]
    if any(b <= a for a, b in zip(levels, levels[1:])):
        raise ModelError(f"{path}: a0.vout must rise")
    if not levels[0] < result["vref"] < levels[-1]:
        raise ModelError(f"{path}: the A0 sweep does not cross vref")
    result["a0"] = {"vout": levels, "a0": gains}
    charge = entry(data, "branch_charge", "")
    result["branch_charge"] = {}
    for kind in sorted(set(BRANCH_KINDS.values())):
        terms = entry(charge, kind, "branch_charge.")
        if not isinstance(terms, list) or len(terms) != CHARGE_TERMS:
            raise ModelError(f"{path}: branch_charge.{kind} must list q0 to q{CHARGE_TERMS - 1}")
        result["branch_charge"][kind] = [number(v, f"branch_charge.{kind}", positive=False) for v in terms]
    configs = entry(data, "configs", "")
    result["configs"] = {}
    for name in ("oa1_int", "oa1_hold", "oa2_int", "oa2_hold"):
        config = entry(configs, name, "configs.")
        result["configs"][name] = {key: number(entry(config, key, f"configs.{name}."), f"configs.{name}.{key}")
                                   for key in ("ugf_mhz", "gb_mhz", "beta", "sr_v_us")}
    return result


def biquad_from(parameters, offsets=(0.0, 0.0), mode="500k", units=None):
    vref = parameters["vref"]
    level = np.array(parameters["a0"]["vout"]) - vref
    gain = np.array(parameters["a0"]["a0"])
    units = units or mode_units(mode)
    measured = coefficients.MODES["500k"]["units"]

    # opamp_pm measures each loop with the 500 kHz set. Another set scales the measured beta, and
    # the loop's unity-gain frequency with it, by the change of the capacitive feedback factor.
    # The op-amp's GB and slew rate are kept, although the larger loads of the 1 MHz mode lower both.
    def phase(name):
        config = parameters["configs"][name]
        feedback, total = loop_capacitance(units, name)
        feedback_measured, total_measured = loop_capacitance(measured, name)
        scale = feedback / total * total_measured / feedback_measured
        return Phase(config["ugf_mhz"] * 1e6 * scale, config["beta"] * scale, config["sr_v_us"] * 1e6)

    amplifiers = [Amplifier(level, gain, phase(f"{name}_int"), phase(f"{name}_hold"),
                            parameters["vn_100k_nv"] * 1e-9, offset)
                  for name, offset in zip(("oa1", "oa2"), offsets)]
    charge = {name: parameters["branch_charge"][kind] for name, kind in BRANCH_KINDS.items()}
    return Biquad(*amplifiers, units=units, temperature_c=parameters["temp"], charge=charge)


def figures(parameters, tones_hz=(100e3, 400e3, 500e3, 600e3), amplitude=0.03, reference_hz=100e3, record=None):
    """Every figure of the model from one parameter set."""
    biquad = biquad_from(parameters)
    gains, corner_hz = tone_gains(biquad, tones_hz, amplitude, reference_hz)
    noise = biquad.noise()
    count = record or record_length(biquad, noise["total"])
    spurs = sfdr(biquad, count=count)
    swing = np.abs(biquad.oa1.level) <= FULL_SCALE_PEAK + 1e-9
    return {
        "gains_db": gains,
        "corner_khz": corner_hz / 1e3,
        "noise_uvrms": noise["total"] * 1e6,
        "noise_ktc_uvrms": math.sqrt(sum(noise[n] ** 2 for n in ("cin", "cfb", "ccp", "cdamp"))) * 1e6,
        "noise_opamp_uvrms": math.sqrt(sum(noise[n] ** 2 for n in SOURCES[4:])) * 1e6,
        "dr_db": 20 * math.log10(FULL_SCALE_PEAK / math.sqrt(2) / noise["total"]),
        "sfdr_db": spurs["sfdr_db"],
        "h2_dbc": spurs["h2_dbc"],
        "h3_dbc": spurs["h3_dbc"],
        "sfdr_floor_db": spurs["floor_db"],
        "sfdr_tone_khz": spurs["tone_hz"] / 1e3,
        "sfdr_record": count,
        "a0_db": float(20 * np.log10(biquad.oa1.gain_at(0.0))),
        "a0_min_db": float(20 * np.log10(biquad.oa1.gain[swing].min())),
    }


# fourth-order cascade

# opamp_pm measures every loop with 25 fF of wire on the output and OA2 with the 1 pF next stage
OUTPUT_WIRE_F = 25e-15
NEXT_STAGE_F = 1e-12
STOPBAND_HZ = filter4.STOP_HZ
CASCADE_AMPLITUDE = 0.03
# single tones on a 5 kHz grid, 2000 samples a record, with the corner tones 10 kHz apart
CASCADE_RESOLUTION_HZ = 5e3
CASCADE_CORNER_STEP = 2
# a missing tone is one 100 dB under its input, so that 2.5 MHz (52 dB down) still counts
CASCADE_FLOOR = 1e-5
# largest |model / product - 1| of an ideal cascade's tones, about 0.01 dB or 0.06 deg
PRODUCT_TOLERANCE = 1e-3
COMPARE_TONES_HZ = (PASSBAND_HZ, 400e3, 500e3, STOPBAND_HZ)
IDEAL_GAIN = 1e12
IDEAL_UGF_HZ = 1e15
IDEAL_SLEW_V_S = 1e15
LOOPS = ("oa1_int", "oa1_hold", "oa2_int", "oa2_hold")


class Cascade:
    """Sections in signal order, each one a Biquad.

    A section samples its input at the end of phase 2, and the output before it moves in phase 1
    and holds in phase 2, so the input sequence of a section is exactly the vout sequence of the
    one before it.
    """

    def __init__(self, sections, names=None):
        self.sections = list(sections)
        if not self.sections:
            raise ModelError("a cascade needs at least one section")
        self.names = list(names or (f"section{k}" for k in range(1, len(self.sections) + 1)))
        if len(self.names) != len(self.sections):
            raise ModelError(f"{len(self.names)} names for {len(self.sections)} sections")
        clocks = {section.clock_hz for section in self.sections}
        if len(clocks) != 1:
            raise ModelError("the sections of a cascade must share one clock")
        self.clock_hz = clocks.pop()

    def run(self, vin, noise=None, levels=None):
        """Output of the last section; levels receives oa1, oa2, ... in signal order, as Biquad.run does."""
        noise = noise or [None] * len(self.sections)
        if len(noise) != len(self.sections):
            raise ModelError(f"noise records for {len(noise)} of {len(self.sections)} sections")
        signal = np.asarray(vin, dtype=float)
        for index, (section, kicks) in enumerate(zip(self.sections, noise)):
            found = {} if levels is not None else None
            signal = section.run(signal, kicks, found)
            if levels is not None:
                levels[f"oa{2 * index + 1}"], levels[f"oa{2 * index + 2}"] = found["oa1"], found["oa2"]
        return signal

    def noise_record(self, count, rng):
        return [section.noise_record(count, rng) for section in self.sections]

    def noise(self, band_hz=BAND_HZ, count=4096, kick=1e-4):
        """In-band output noise of every source of every section and in all (Vrms)."""
        quiet = self.run(np.zeros(count))
        result = {}
        for index, (name, section) in enumerate(zip(self.names, self.sections)):
            sigma = section.source_sigma()
            for source in SOURCES:
                size = kick * section.c.get(source, 1.0)
                impulse = np.zeros(count)
                impulse[0] = size
                kicks = [None] * len(self.sections)
                kicks[index] = {source: impulse}
                spectrum = np.fft.rfft((self.run(np.zeros(count), kicks) - quiet) / size)
                result[f"{name}_{source}"] = folded_noise(sigma[source], spectrum, self.clock_hz, band_hz)
        result["total"] = math.sqrt(sum(value**2 for value in result.values()))
        return result


def cascade_units(netlists=None):
    """Unit sets of the sections in signal order, from their netlists."""
    try:
        return filter4.sections_in_netlists(netlists)
    except (OSError, ValueError) as error:
        raise ModelError(str(error)) from None


def output_load(units, name, next_stage_f=0.0, unit_f=UNIT_F):
    """Capacitance on an op-amp's output in one loop (F).

    It holds the feedback capacitor in series with the rest of the virtual ground, the branch the
    output charges in that phase (ccp from OA1 in phase 2, cfb from OA2 in phase 2), the wire and
    whatever the next stage hangs on the output.
    """
    feedback, total = loop_capacitance(units, name)
    charged = {"oa1_int": units["ccp"], "oa1_hold": 0, "oa2_int": 0, "oa2_hold": units["cfb"]}[name]
    return (feedback * (total - feedback) / total + charged) * unit_f + OUTPUT_WIRE_F + next_stage_f


def loaded_ugf(config, factor, measured_factor, load_f, measured_load_f):
    """Loop unity-gain frequency at another capacitive feedback factor and output load (Hz).

    The loop is taken as beta GB / (s (1 + s / p2)) with the output pole p2 inversely proportional
    to the load. We ascribe the whole shortfall of the measured ugf under beta GB to p2, and leave
    out the op-amp's own output capacitance, so a change of load moves the ugf a little more than
    it would on the transistors.
    """
    gb = config["gb_mhz"] * 1e6
    ugf = config["ugf_mhz"] * 1e6
    excess = (measured_factor * gb / ugf) ** 2 - 1
    if excess <= 0:
        return ugf * factor / measured_factor
    pole = ugf / math.sqrt(excess) * measured_load_f / load_f
    ratio = factor * gb / pole
    return pole * math.sqrt((math.sqrt(1 + 4 * ratio**2) - 1) / 2)


def section_phases(parameters, units, next_stage_f):
    """Phase of each loop of one section, with next_stage_f the load on OA2 in phase 1 and phase 2."""
    measured = coefficients.MODES["500k"]["units"]
    found = {}
    for name in LOOPS:
        config = parameters["configs"][name]
        feedback, total = loop_capacitance(units, name)
        feedback_measured, total_measured = loop_capacitance(measured, name)
        factor, measured_factor = feedback / total, feedback_measured / total_measured
        load = output_load(units, name, next_stage_f.get(name, 0.0))
        measured_load = output_load(measured, name, NEXT_STAGE_F if name.startswith("oa2") else 0.0)
        ugf = loaded_ugf(config, factor, measured_factor, load, measured_load)
        # beta scales as in biquad_from, so the finite gain acts on each section as on the second order
        found[name] = Phase(ugf, config["beta"] * factor / measured_factor, config["sr_v_us"] * 1e6)
    return found


def section_from(parameters, units, next_stage_f, offsets=(0.0, 0.0), settling=True, charge=True):
    """One section of the cascade with the measured op-amps.

    Without settling its op-amps settle at once, and without charge its branches move no switch
    charge, so that only the measured A0 and the feedback factors remain.
    """
    level = np.array(parameters["a0"]["vout"]) - parameters["vref"]
    gain = np.array(parameters["a0"]["a0"])
    phases = section_phases(parameters, units, next_stage_f)
    if not settling:
        phases = {name: Phase(IDEAL_UGF_HZ, phase.beta, IDEAL_SLEW_V_S) for name, phase in phases.items()}
    amplifiers = [Amplifier(level, gain, phases[f"{name}_int"], phases[f"{name}_hold"],
                            parameters["vn_100k_nv"] * 1e-9, offset)
                  for name, offset in zip(("oa1", "oa2"), offsets)]
    branches = ({name: parameters["branch_charge"][kind] for name, kind in BRANCH_KINDS.items()}
                if charge else None)
    return Biquad(*amplifiers, units=units, temperature_c=parameters["temp"], charge=branches)


def next_stage_loads(sections):
    """Load on each section's OA2 in phase 1 and phase 2 (F).

    The high-Q section's input branch hangs on the low-Q output only in phase 2, when it samples
    it, and the last section drives the 1 pF next stage in both phases.
    """
    loads = []
    for index in range(len(sections)):
        if index + 1 < len(sections):
            loads.append({"oa2_int": 0.0, "oa2_hold": sections[index + 1]["cin"] * UNIT_F})
        else:
            loads.append({"oa2_int": NEXT_STAGE_F, "oa2_hold": NEXT_STAGE_F})
    return loads


def cascade_from(parameters, sections=None, offsets=None, settling=True, charge=True, names=filter4.ORDER):
    """The cascade of the unit sets (the section netlists by default) with the measured op-amps."""
    sections = tuple(sections or cascade_units())
    offsets = offsets or [(0.0, 0.0)] * len(sections)
    built = [section_from(parameters, units, load, pair, settling, charge)
             for units, load, pair in zip(sections, next_stage_loads(sections), offsets)]
    return Cascade(built, names)


def ideal_section(units, gain=IDEAL_GAIN):
    """A section with op-amps of constant gain that settle at once, no parasitic capacitance and no switch charge."""
    level = np.array([-1.0, 1.0])

    def phase(name):
        feedback, total = loop_capacitance(units, name)
        return Phase(IDEAL_UGF_HZ, feedback / total, IDEAL_SLEW_V_S)

    amplifiers = [Amplifier(level, np.array([gain, gain]), phase(f"{name}_int"), phase(f"{name}_hold"))
                  for name in ("oa1", "oa2")]
    return Biquad(*amplifiers, units=units)


def ideal_cascade(sections, gain=IDEAL_GAIN, names=filter4.ORDER):
    return Cascade([ideal_section(units, gain) for units in sections], names)


def tone_response(model, tone_hz, amplitude=CASCADE_AMPLITUDE, resolution_hz=CASCADE_RESOLUTION_HZ,
                  settle_periods=180, levels=None):
    """Complex gain of one tone: the output's phasor over the input's on the same samples.

    levels, if given, receives the op-amp outputs of the record after the settling periods."""
    count = round(model.clock_hz / resolution_hz)
    cycles = tone_hz / resolution_hz
    if abs(cycles - round(cycles)) > 1e-9 or not 0 < round(cycles) < count / 2:
        raise ModelError(f"{tone_hz:g} Hz is not a bin of a {count}-sample record at {model.clock_hz:g} Hz")
    index = np.arange(settle_periods + count)
    vin = amplitude * np.sin(2 * np.pi * tone_hz / model.clock_hz * index)
    out = model.run(vin, None, levels)[settle_periods:]
    if levels is not None:
        levels.update({name: values[settle_periods:] for name, values in levels.items()})
    phasor = np.exp(-2j * np.pi * round(cycles) * np.arange(count) / count)
    ratio = np.dot(out, phasor) / np.dot(vin[settle_periods:], phasor)
    if not abs(ratio) > CASCADE_FLOOR:
        raise ModelError(f"the {tone_hz:g} Hz tone is missing from the output")
    return complex(ratio)


def product_mismatch(model, sections, tones_hz=(PASSBAND_HZ, 500e3, STOPBAND_HZ)):
    """|model / product - 1| of each tone, with the product of the sections' H(z) from their unit sets."""
    expected = filter4.cascade_of_units(tuple(sections), np.array(tones_hz), model.clock_hz)
    return {tone: abs(tone_response(model, tone) / want - 1) for tone, want in zip(tones_hz, expected)}


def check_product(model, sections, tolerance=PRODUCT_TOLERANCE):
    """Fails unless an ideal cascade's tones follow the product of the sections' H(z).

    A section that samples in the wrong phase keeps every magnitude but turns each tone by w T,
    so the phase is compared as well."""
    mismatch = product_mismatch(model, sections)
    wrong = {tone: error for tone, error in mismatch.items() if not error <= tolerance}
    if wrong:
        listed = ", ".join(f"{tone / 1e3:g} kHz by {error:.3g}" for tone, error in wrong.items())
        raise ModelError(f"the cascade departs from the product of its sections' H(z): {listed}")
    return mismatch


def tone_corner(gain, reference_db, start_hz, clock_hz, resolution_hz=CASCADE_RESOLUTION_HZ):
    """-3 dB point from three tones on the grid that bracket it, starting about start_hz."""
    step = CASCADE_CORNER_STEP * resolution_hz
    threshold = reference_db - 10 * math.log10(2)
    middle = round(start_hz / step) * step
    for _ in range(round(clock_hz / step)):
        near = (middle - step, middle, middle + step)
        if near[0] <= PASSBAND_HZ or near[-1] >= clock_hz / 2:
            break
        if gain(near[-1]) > threshold:
            middle += step
        elif gain(near[0]) <= threshold:
            middle -= step
        else:
            break
    if not gain(near[0]) > threshold >= gain(near[-1]):
        raise ModelError(f"no -3 dB point between {PASSBAND_HZ / 1e3:g} kHz and half the clock")
    try:
        return float(tones.corner({tone: gain(tone) for tone in near}, reference_db))
    except tones.MeasureError as error:
        raise ModelError(str(error)) from None


def cascade_response(model, sections, tones_hz=COMPARE_TONES_HZ):
    """Corner against the 50 kHz gain, tone gains (dB) and rejection of 2.5 MHz against 50 kHz."""
    gains = {}

    def gain(tone):
        if tone not in gains:
            gains[tone] = 20 * math.log10(abs(tone_response(model, tone)))
        return gains[tone]

    for tone in tones_hz:
        gain(tone)
    reference = gain(PASSBAND_HZ)
    try:
        start = filter4.corner_hz(tuple(sections), model.clock_hz)
    except ValueError as error:
        raise ModelError(str(error)) from None
    corner = tone_corner(gain, reference, start, model.clock_hz)
    return {"corner_khz": corner / 1e3, "gains_db": {tone: gains[tone] for tone in tones_hz},
            "rejection_db": reference - gain(STOPBAND_HZ)}


def peak_levels(model, sections, amplitude=FULL_SCALE_PEAK):
    """Largest excursion of every op-amp output from vref (V) over full-scale tones at each one's ideal peak."""
    grid = np.arange(1, round(model.clock_hz / 2 / CASCADE_RESOLUTION_HZ)) * CASCADE_RESOLUTION_HZ
    frequencies = {PASSBAND_HZ}
    for transfer in filter4.outputs(tuple(sections), grid, model.clock_hz):
        frequencies.add(max(PASSBAND_HZ, float(grid[np.argmax(np.abs(transfer))])))
    peaks = {}
    for tone in sorted(frequencies):
        levels = {}
        tone_response(model, tone, amplitude, levels=levels)
        for name, values in levels.items():
            peaks[name] = max(peaks.get(name, 0.0), float(np.abs(values).max()))
    return peaks


def section_q(section, count=400, kick=1e-4):
    """Pole Q of one section, from a second-order fit to its impulse response.

    Only a section whose op-amps settle at once has exactly two states, so the fit holds for
    ideal_section and for section_from without settling.
    """
    impulse = np.zeros(count)
    impulse[0] = kick
    response = section.run(impulse) - section.run(np.zeros(count))
    # h[n] = -a1 h[n-1] - a2 h[n-2] once the input has gone
    rows = np.column_stack([response[2:-1], response[1:-2]])
    (a1, a2), *_ = np.linalg.lstsq(rows, -response[3:], rcond=None)
    poles = np.roots([1.0, a1, a2])
    if abs(poles[0].imag) < 1e-12:
        raise ModelError("the section's poles are real, so it has no Q of its own")
    s = np.log(poles[0]) * section.clock_hz
    return float(abs(s) / (2 * abs(s.real)))


def a0_comparison(parameters, sections=None):
    """The cascade with the measured A0 alone against the ideal one.

    Both settle at once and move no switch charge. The A0 build keeps the model's feedback factors,
    so its finite gain acts as it does in the full model.
    """
    sections = tuple(sections or cascade_units())
    ideal = ideal_cascade(sections)
    finite = cascade_from(parameters, sections, settling=False, charge=False)
    result = {}
    for label, model in (("ideal", ideal), ("a0", finite)):
        response = cascade_response(model, sections)
        result[f"{label}_corner_khz"] = response["corner_khz"]
        for tone in (400e3, 500e3):
            result[f"{label}_gain_{int(tone / 1e3)}k_db"] = response["gains_db"][tone]
        result[f"{label}_rejection_db"] = response["rejection_db"]
        for name, section in zip(model.names, model.sections):
            result[f"{label}_q_{name}"] = section_q(section)
    result["a0_corner_shift_pct"] = (result["a0_corner_khz"] / result["ideal_corner_khz"] - 1) * 100
    for name in ideal.names:
        result[f"a0_q_{name}_shift_pct"] = (result[f"a0_q_{name}"] / result[f"ideal_q_{name}"] - 1) * 100
    return result


def cascade_figures(parameters, sections=None, record=None, noise=True):
    """Every figure of the cascade model from one parameter set, after checking its ideal build."""
    sections = tuple(sections or cascade_units())
    check_product(ideal_cascade(sections), sections)
    model = cascade_from(parameters, sections)
    response = cascade_response(model, sections)
    result = {"corner_khz": response["corner_khz"]}
    result.update({f"gain_{int(tone / 1e3)}k_db": gain for tone, gain in response["gains_db"].items()
                   if tone != STOPBAND_HZ})
    result["rejection_db"] = response["rejection_db"]
    if noise:
        total = model.noise()["total"]
        result["noise_uvrms"] = total * 1e6
        result["dr_db"] = 20 * math.log10(FULL_SCALE_PEAK / math.sqrt(2) / total)
        count = record or record_length(model, total)
    else:
        count = record or 65536
    spurs = sfdr(model, count=count, noise=noise)
    result.update({"sfdr_db": spurs["sfdr_db"], "h2_dbc": float(spurs["h2_dbc"]), "h3_dbc": float(spurs["h3_dbc"]),
                   "sfdr_tone_khz": spurs["tone_hz"] / 1e3, "sfdr_record": count})
    if noise:
        result["sfdr_floor_db"] = spurs["floor_db"]
    peaks = peak_levels(model, sections)
    result.update({f"peak_{name}_v": value for name, value in peaks.items()})
    result["peak_v"] = max(peaks.values())
    result["a0_db"] = float(20 * np.log10(model.sections[0].oa1.gain_at(0.0)))
    return result


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("parameters", help="JSON parameter file written by the model bench")
    parser.add_argument("--record", type=int, help="samples of the SFDR record (default: enough for a 90 dB floor)")
    parser.add_argument("--mode", choices=list(coefficients.MODES),
                        help="only the corner and tone gains of this corner mode, with its unit set")
    parser.add_argument("--cascade", action="store_true",
                        help="the fourth-order cascade of the section netlists, and its measured A0 against ideal")
    args = parser.parse_args(argv)
    if args.cascade and args.mode:
        parser.error("--cascade and --mode exclude each other")
    try:
        parameters = load_parameters(args.parameters)
        if args.cascade:
            sections = cascade_units()
            result = {**cascade_figures(parameters, sections, record=args.record),
                      **a0_comparison(parameters, sections)}
            for name, value in result.items():
                print(f"{name} = {value:.4f}")
            return 0
        if args.mode:
            units = mode_units(args.mode)
            ideal_hz = coefficients.corner_hz(*coefficients.coefficients_of(units))
            result = mode_figures(biquad_from(parameters, mode=args.mode), args.mode)
            for name, value in {**result, "ideal_corner_khz": ideal_hz / 1e3}.items():
                print(f"{name} = {value:.4f}")
            return 0
        result = figures(parameters, record=args.record)
    except ModelError as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    for tone, gain in result.pop("gains_db").items():
        print(f"gain_{int(tone / 1e3)}k_db = {gain:.4f}")
    for name, value in result.items():
        print(f"{name} = {value:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
