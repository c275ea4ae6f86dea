#!/usr/bin/env python3
"""SFDR, THD and low harmonics of one tone at the sampled filter output."""

import argparse
import math
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

from measure.tones import MeasureError, load_waveform, report, run_file, sample  # noqa: E402

FULL_SCALE_PEAK = 0.25
TONE_HZ = 100e3
AMPLITUDE = 0.125
FIRST = 6.048e-6
PERIOD = 100e-9
COUNT = 100
SHORTEST = 100
HARMONICS = range(2, 10)

# Leakage of a tone a tenth of a bin off lands near -20 dBc in the next bin, and a
# settled record holds no real content there, so anything above -40 dBc means leakage.
NEIGHBOUR_DBC = -40.0

# With the tone at bin 1 its neighbours are DC and the second harmonic, where the test above sees
# nothing. A settled record of tones on its bins repeats after its length, so the samples just
# before it must equal its last ones: a tone a hundredth of a bin off moves them by at least 2%
# of its amplitude, and reltol 1e-4 leaves under 0.1%.
LEAD = 10
REPEAT_TOLERANCE = 0.01


def harmonic_bin(order, tone_bin, count):
    """Bin of a harmonic after aliasing about the sample rate and its half."""
    folded = (order * tone_bin) % count
    return count - folded if folded > count // 2 else folded


def amplitudes(samples):
    """Peak amplitude of every bin from DC to half the sample rate."""
    count = len(samples)
    scale = np.full(count // 2 + 1, 2.0 / count)
    scale[0] = 1.0 / count
    if count % 2 == 0:
        scale[-1] = 1.0 / count
    return np.abs(np.fft.rfft(samples - samples.mean())) * scale


def spectrum(samples, rate, tone_hz=TONE_HZ, amplitude=AMPLITUDE):
    samples = np.asarray(samples, dtype=float)
    count = len(samples)
    if count < SHORTEST:
        raise MeasureError(f"a record of {count} samples is shorter than the {SHORTEST} needed")
    if not np.all(np.isfinite(samples)):
        raise MeasureError("the record holds values that are not finite")

    # tone and its harmonics on their own bins
    exact = tone_hz * count / rate
    tone_bin = round(exact)
    if abs(exact - tone_bin) > 1e-6 or not 0 < tone_bin < count / 2:
        raise MeasureError(f"{tone_hz:g} Hz is not a bin of a {count}-sample record at {rate:g} Hz")
    bins = {order: harmonic_bin(order, tone_bin, count) for order in HARMONICS}
    taken = [0, tone_bin, *bins.values()]
    if len(set(taken)) != len(taken):
        raise MeasureError(f"harmonics of bin {tone_bin} share bins in a {count}-sample record: {bins}")

    spread = amplitudes(samples)
    tone = spread[tone_bin]
    if not tone > 0.1 * amplitude:
        raise MeasureError(f"the {tone_hz:g} Hz tone is missing from the record ({tone:.3g} V peak)")
    if spread.argmax() != tone_bin:
        raise MeasureError(f"bin {spread.argmax()} and not the tone's bin {tone_bin} is the largest")
    neighbours = [spread[b] for b in (tone_bin - 1, tone_bin + 1) if 0 < b < len(spread) and b not in taken]
    if neighbours and max(neighbours) > tone * 10 ** (NEIGHBOUR_DBC / 20):
        raise MeasureError(f"the bins next to the tone lie within {-NEIGHBOUR_DBC:g} dB of it, "
                           "so the tone is off its bin or the record has not settled")

    def dbc(value):
        return 20 * math.log10(max(value, 1e-30) / tone)

    spurs = np.delete(spread[1:], tone_bin - 1)
    harmonic_power = sum(spread[b] ** 2 for b in bins.values())
    return {
        "sfdr_db": -dbc(spurs.max()),
        "thd_db": 10 * math.log10(max(harmonic_power, 1e-60) / tone**2),
        "h2_dbc": dbc(spread[bins[2]]),
        "h3_dbc": dbc(spread[bins[3]]),
        "tone_dbfs": 20 * math.log10(tone / FULL_SCALE_PEAK),
        "tone_mv": tone * 1e3,
    }


def repeat_error(time, vout, first, period, count, lead=LEAD):
    """Largest change of the samples just before the record against its last ones, in volts."""
    before = sample(time, vout, first - lead * period, period, lead)
    last = sample(time, vout, first + (count - lead) * period, period, lead)
    return float(np.max(np.abs(before - last)))


def figures(time, vout, first=FIRST, period=PERIOD, count=COUNT, tone_hz=TONE_HZ, amplitude=AMPLITUDE):
    result = spectrum(sample(time, vout, first, period, count), 1.0 / period, tone_hz, amplitude)
    error = repeat_error(time, vout, first, period, count)
    tone = result["tone_mv"] * 1e-3
    if error > REPEAT_TOLERANCE * tone:
        raise MeasureError(f"the record does not repeat after {count} samples ({error * 1e3:.3f} mV against a "
                           f"{tone * 1e3:.1f} mV tone), so the tone is off its bin or the record has not settled")
    return result


def measure_file(path, **settings):
    time, vout = load_waveform(path)
    return figures(time, vout, **settings)


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("waveform", nargs="?", help="wrdata file of vout (default: $SIGNOFF_DIR/vout.txt)")
    parser.add_argument("--tone", type=float, default=TONE_HZ, help="tone frequency (Hz)")
    parser.add_argument("--amplitude", type=float, default=AMPLITUDE, help="peak amplitude of the input tone (V)")
    parser.add_argument("--first", type=float, default=FIRST, help="first sampling instant (s)")
    parser.add_argument("--period", type=float, default=PERIOD, help="sampling period (s)")
    parser.add_argument("--count", type=int, default=COUNT, help="number of samples")
    args = parser.parse_args(argv)

    return report(lambda: measure_file(run_file(args.waveform, "vout.txt"), first=args.first, period=args.period,
                                       count=args.count, tone_hz=args.tone, amplitude=args.amplitude))


if __name__ == "__main__":
    sys.exit(main())
