#!/usr/bin/env python3
"""Datasheet plot of the tone gains from a filter_tones run against the ideal response."""

import argparse
import re
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))
from filter import coefficients  # noqa: E402

LINE = re.compile(r"^gain_(\d+)k_db = (-?[\d.]+)$")


def tone_gains(post_log):
    gains = {}
    for line in Path(post_log).read_text().splitlines():
        match = LINE.match(line.strip())
        if match:
            gains[float(match.group(1)) * 1e3] = float(match.group(2))
    if len(gains) < 7:
        raise SystemExit(f"error: {post_log} holds {len(gains)} tone gains, not 7")
    return dict(sorted(gains.items()))


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("run", help="folder of a filter_tones run holding one folder a corner (tt, slow, fast)")
    parser.add_argument("--out", default=str(ROOT / "doc" / "response.png"))
    args = parser.parse_args(argv)

    units = coefficients.units_in_netlist(ROOT / "cells" / "filter.spice")
    k = (units["cin"] / units["ca"], units["cfb"] / units["ca"], units["ccp"] / units["cb"], units["cdamp"] / units["cb"])
    frequency = np.logspace(4, np.log10(5e6), 400)
    ideal = 20 * np.log10(abs(coefficients.response(*k, frequency)))

    figure, axes = plt.subplots(figsize=(6, 3.6), dpi=100)
    axes.semilogx(frequency, ideal, color="0.6", label="ideal op-amps")
    for corner, marker in (("tt", "o"), ("slow", "v"), ("fast", "^")):
        post = Path(args.run) / corner / "post.log"
        if not post.is_file():
            raise SystemExit(f"error: {post} is missing")
        gains = tone_gains(post)
        axes.semilogx(list(gains), list(gains.values()), marker, label=f"{corner}, transistors")
    axes.axhline(-3.01, color="0.8", linestyle=":")
    axes.set_xlabel("frequency (Hz)")
    axes.set_ylabel("gain (dB)")
    axes.set_ylim(-35, 3)
    axes.grid(True, which="both", alpha=0.3)
    axes.legend(fontsize=8)
    figure.tight_layout()
    figure.savefig(args.out)
    print(f"wrote {args.out}")


if __name__ == "__main__":
    main()
