#!/usr/bin/env python3
"""Supply ripple at the sampled filter output."""

import argparse
import math
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))
from measure.tones import MeasureError, load_waveform, report, run_file, sample, tone_amplitudes  # noqa: E402


def figures(time, vout, ripple, frequency, first, period, count):
    samples = sample(time, vout, first, period, count)
    output = tone_amplitudes(samples, 1.0 / period, [frequency])[frequency]
    # below a nanovolt the record holds no ripple at all, which no real supply path gives
    if not output > 1e-9:
        raise MeasureError(f"no {frequency:g} Hz component at the output")
    return {"ripple_uv": output * 1e6, "psrr_db": 20 * math.log10(ripple / output)}


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("waveform", nargs="?", help="wrdata file of vout (default: $SIGNOFF_DIR/vout.txt)")
    parser.add_argument("--ripple", type=float, default=0.01, help="peak ripple on the supply (V)")
    parser.add_argument("--frequency", type=float, default=100e3, help="ripple frequency (Hz)")
    parser.add_argument("--first", type=float, default=4.048e-6, help="first sampling instant (s)")
    parser.add_argument("--period", type=float, default=100e-9, help="sampling period (s)")
    parser.add_argument("--count", type=int, default=100, help="number of samples")
    args = parser.parse_args(argv)

    def compute():
        time, vout = load_waveform(run_file(args.waveform, "vout.txt"))
        return figures(time, vout, args.ripple, args.frequency, args.first, args.period, args.count)

    return report(compute)


if __name__ == "__main__":
    sys.exit(main())
