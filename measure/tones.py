#!/usr/bin/env python3
"""Tone gains of the sampled filter output."""

import argparse
import os
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))
from filter import coefficients  # noqa: E402

TONES_HZ = (50e3, 400e3, 450e3, 500e3, 550e3, 600e3, 2.5e6)
PASSBAND_HZ = 50e3
STOPBAND_HZ = 2.5e6

# tones of the corner modes' benches: passband, three about the corner, and one near 2.5 times it
MODE_TONES = {
    "250k": {"passband": 50e3, "corner": (200e3, 250e3, 300e3), "stopband": 650e3},
    "1m": {"passband": 100e3, "corner": (900e3, 1e6, 1.1e6), "stopband": 2.5e6},
}


# tones of the fourth-order cascade's bench and their peak amplitudes at the input
CASCADE_TONES = {50e3: 0.025, 400e3: 0.025, 450e3: 0.025, 500e3: 0.025, 550e3: 0.025, 600e3: 0.025, 2.5e6: 0.09}


class MeasureError(Exception):
    pass


def run_file(given, name):
    """The file named on the command line, else NAME in the bench's run folder."""
    if given is not None:
        return Path(given)
    folder = os.environ.get("SIGNOFF_DIR")
    if not folder:
        raise MeasureError(f"no file given and SIGNOFF_DIR is not set, so {name} cannot be found")
    return Path(folder) / name


def load_columns(path, width=None):
    """Rows of an ngspice wrdata file as an array, one column a vector."""
    path = Path(path)
    if not path.is_file():
        raise MeasureError(f"{path}: no such waveform file")
    rows = []
    for number, line in enumerate(path.read_text().splitlines(), start=1):
        if not line.strip():
            continue
        try:
            rows.append([float(field) for field in line.split()])
        except ValueError:
            raise MeasureError(f"{path}:{number}: not a row of numbers: {line[:60]!r}") from None
    if len(rows) < 2:
        raise MeasureError(f"{path}: fewer than two rows")
    widths = {len(row) for row in rows}
    if len(widths) != 1 or widths.pop() < 2:
        raise MeasureError(f"{path}: rows of unequal or too small width")
    data = np.array(rows)
    if width is not None and data.shape[1] != width:
        raise MeasureError(f"{path}: {data.shape[1]} columns where {width} were expected")
    if np.any(np.diff(data[:, 0]) < 0):
        raise MeasureError(f"{path}: time runs backwards")
    return data


def load_waveform(path):
    """Time and value of a two-column wrdata file."""
    data = load_columns(path, 2)
    return data[:, 0], data[:, 1]


def sample(time, value, first, period, count):
    """Values at first + k period, k = 0 .. count-1, by linear interpolation."""
    instants = first + period * np.arange(count)
    if instants[0] < time[0] or instants[-1] > time[-1]:
        raise MeasureError(
            f"sampling window {instants[0]:.3e} to {instants[-1]:.3e} s lies outside the waveform "
            f"({time[0]:.3e} to {time[-1]:.3e} s)")
    return np.interp(instants, time, value)


def tone_amplitudes(samples, rate, tones):
    """Peak amplitude of each tone, which must fall on a bin of the record."""
    count = len(samples)
    resolution = rate / count
    index = np.arange(count)
    amplitudes = {}
    for tone in tones:
        bin_number = tone / resolution
        if abs(bin_number - round(bin_number)) > 1e-6 or not 0 < round(bin_number) < count / 2:
            raise MeasureError(f"{tone:g} Hz is not a bin of a {count}-sample record at {rate:g} Hz")
        phasor = np.exp(-2j * np.pi * round(bin_number) * index / count)
        amplitudes[tone] = 2 * abs(np.dot(samples - samples.mean(), phasor)) / count
    return amplitudes


def corner(gains_db, reference_db):
    """Frequency where the gain falls 3.01 dB below reference_db, from a quadratic through three tones."""
    frequencies = np.array(sorted(gains_db))
    relative = np.array([gains_db[f] for f in frequencies]) - reference_db + 10 * np.log10(2)
    crossing = np.nonzero((relative[:-1] > 0) & (relative[1:] <= 0))[0]
    if len(crossing) == 0:
        raise MeasureError("the gain does not cross -3 dB between the tones")
    i = int(crossing[0])
    lo = max(0, min(i - 1, len(frequencies) - 3))
    pick = slice(lo, lo + 3)
    coefficients = np.polyfit(frequencies[pick], relative[pick], 2)
    roots = [r.real for r in np.roots(coefficients) if abs(r.imag) < 1e-9]
    inside = [r for r in roots if frequencies[i] <= r <= frequencies[i + 1]]
    if not inside:
        # straight line between the bracketing tones
        f0, f1 = frequencies[i], frequencies[i + 1]
        return f0 + (f1 - f0) * relative[i] / (relative[i] - relative[i + 1])
    return inside[0]


def figures(time, vout, amplitude, first, period, count, tones=TONES_HZ, floor=1e-2):
    samples = sample(time, vout, first, period, count)
    gains_db, corner_hz = gains_and_corner(samples, 1.0 / period, amplitude, tones, PASSBAND_HZ, floor=floor)
    reference = gains_db[PASSBAND_HZ]
    return {
        "gain_50k_db": reference,
        "rejection_db": reference - gains_db[STOPBAND_HZ],
        "corner_khz": corner_hz / 1e3,
        **{f"gain_{int(tone / 1e3)}k_db": gain for tone, gain in gains_db.items() if tone != PASSBAND_HZ},
    }


def gains_and_corner(samples, rate, amplitude, tones, reference, window=(400e3, 600e3), floor=1e-2):
    """Gain of each tone (dB) and the -3 dB corner (Hz) of the tones inside window against the reference tone.

    amplitude is one input amplitude for every tone, or a dict of them; a tone under floor times
    its input amplitude is taken as absent."""
    if reference not in tones:
        raise MeasureError(f"the reference {reference:g} Hz is not among the tones")
    inputs = amplitude if isinstance(amplitude, dict) else {tone: amplitude for tone in tones}
    amplitudes = tone_amplitudes(np.asarray(samples, dtype=float), rate, tones)
    gains_db = {}
    for tone in tones:
        # Distortion leaves up to 30 uV on the empty bins of the transistor run, so a tone 40 dB down is taken as absent.
        if not amplitudes[tone] > floor * inputs[tone]:
            raise MeasureError(f"the {tone:g} Hz tone is missing from the output")
        gains_db[tone] = 20 * np.log10(amplitudes[tone] / inputs[tone])
    near_corner = {tone: gain for tone, gain in gains_db.items() if window[0] <= tone <= window[1]}
    if len(near_corner) < 3:
        raise MeasureError(f"{len(near_corner)} tones from {window[0] / 1e3:g} to {window[1] / 1e3:g} kHz, "
                           "where the corner needs three")
    return gains_db, corner(near_corner, gains_db[reference])


def mode_figures(time, vout, amplitude, first, period, count, mode, units):
    """Corner, passband gain and the gain near 2.5 times the corner of a corner mode, against its unit set."""
    plan = MODE_TONES[mode]
    tones = (plan["passband"], *plan["corner"], plan["stopband"])
    samples = sample(time, vout, first, period, count)
    gains_db, corner_hz = gains_and_corner(samples, 1.0 / period, amplitude, tones, plan["passband"],
                                           (plan["corner"][0], plan["corner"][-1]))
    ideal = abs(coefficients.response(*coefficients.coefficients_of(units), plan["stopband"]))
    stop_db = gains_db[plan["stopband"]] - gains_db[plan["passband"]]
    return {
        "corner_khz": corner_hz / 1e3,
        "gain_pass_db": gains_db[plan["passband"]],
        "gain_stop_db": stop_db,
        "stop_error_db": stop_db - 20 * np.log10(ideal),
        **{f"gain_{int(tone / 1e3)}k_db": gain for tone, gain in gains_db.items() if tone != plan["passband"]},
    }


def cascade_figures(time, vout, first, period, count, swing=None):
    """Gain at 50 kHz, rejection of 2.5 MHz against it and corner of the fourth-order cascade.

    swing holds vref and the op-amp outputs as columns after time; the largest excursion from vref
    over the record is reported with them."""
    # the 2.5 MHz output lies near 52 dB under its input, so a tone counts down to 80 dB under its input
    results = figures(time, vout, CASCADE_TONES, first, period, count, tuple(CASCADE_TONES), floor=1e-4)
    if swing is not None:
        inside = (swing[:, 0] >= first) & (swing[:, 0] <= first + period * (count - 1))
        if not np.any(inside) or swing.shape[1] < 3:
            raise MeasureError("the swing record holds no output inside the tone record")
        excursion = np.abs(swing[inside, 2:] - swing[inside, 1:2])
        results["swing_v"] = float(excursion.max())
        for index, peak in enumerate(excursion.max(axis=0), start=1):
            results[f"swing_oa{index}_v"] = float(peak)
    return results


def report(compute):
    """Prints the figures that compute() returns as "name = value", or its error; the exit code."""
    try:
        results = compute()
    except MeasureError as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    for name, value in results.items():
        print(f"{name} = {value:.4f}")
    return 0


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("waveform", nargs="?", help="wrdata file of vout (default: $SIGNOFF_DIR/vout.txt)")
    parser.add_argument("--amplitude", type=float, default=0.03, help="peak amplitude of each input tone (V)")
    parser.add_argument("--first", type=float, default=18.048e-6, help="first sampling instant (s)")
    parser.add_argument("--period", type=float, default=100e-9, help="sampling period (s)")
    parser.add_argument("--count", type=int, default=200, help="number of samples")
    parser.add_argument("--mode", choices=sorted(MODE_TONES), help="corner mode of a bank bench")
    parser.add_argument("--cascade", action="store_true",
                        help="the fourth-order cascade's tones, with the op-amp swings of swing.txt")
    parser.add_argument("--swing", help="wrdata file of vref and the op-amp outputs (default: $SIGNOFF_DIR/swing.txt)")
    parser.add_argument("--netlist", default=str(Path(__file__).resolve().parents[1] / "cells" / "filter.spice"),
                        help="filter netlist whose unit set gives the mode's ideal response")
    args = parser.parse_args(argv)

    def compute():
        time, vout = load_waveform(run_file(args.waveform, "vout.txt"))
        if args.cascade:
            swing = load_columns(run_file(args.swing, "swing.txt"))
            return cascade_figures(time, vout, args.first, args.period, args.count, swing)
        if args.mode:
            try:
                units = coefficients.units_in_netlist(args.netlist, args.mode)
            except (OSError, ValueError) as error:
                raise MeasureError(str(error)) from None
            return mode_figures(time, vout, args.amplitude, args.first, args.period, args.count, args.mode, units)
        return figures(time, vout, args.amplitude, args.first, args.period, args.count)

    return report(compute)


if __name__ == "__main__":
    sys.exit(main())
