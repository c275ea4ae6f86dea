#!/usr/bin/env python3
"""Datasheet plots and the calibration residual from the run folders of one signoff run of signoff/filter.toml."""

import argparse
import csv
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
from measure import sfdr  # noqa: E402
from measure.tones import load_columns, load_waveform, sample  # noqa: E402
from model import filter as model  # noqa: E402

LINE = re.compile(r"^gain_(\d+)k_db = (-?[\d.]+)$")
# largest distance of the sign flip from zero offset in `make trip` (schematic), for both op-amps
DECISION_ERROR_V = {"tt": 7.3e-6, "slow": 6.2e-6, "fast": 6.8e-6}
CORNERS = (("tt", "o", "C0"), ("slow", "v", "C1"), ("fast", "^", "C2"))


def fail(message):
    raise SystemExit(f"error: {message}")


def tone_gains(post_log):
    gains = {}
    for line in Path(post_log).read_text().splitlines():
        match = LINE.match(line.strip())
        if match:
            gains[float(match.group(1)) * 1e3] = float(match.group(2))
    if len(gains) < 7:
        fail(f"{post_log} holds {len(gains)} tone gains, not 7")
    return dict(sorted(gains.items()))


def one_file(folder, pattern):
    found = sorted(Path(folder).glob(pattern))
    if not found:
        fail(f"no {pattern} under {folder}")
    return found[0]


def response(spec, out):
    """Tone gains of the transistors at each corner on the model's response at the same corner."""
    units = coefficients.units_in_netlist(ROOT / "cells" / "filter.spice")
    k = (units["cin"] / units["ca"], units["cfb"] / units["ca"], units["ccp"] / units["cb"], units["cdamp"] / units["cb"])
    frequency = np.logspace(4, np.log10(5e6), 400)

    figure, (axes, zoom) = plt.subplots(1, 2, figsize=(7.5, 3.6), dpi=100, gridspec_kw={"width_ratios": [3, 2]})
    ideal = 20 * np.log10(abs(coefficients.response(*k, frequency)))
    axes.semilogx(frequency, ideal, color="0.75", label="ideal op-amps")
    zoom.plot(frequency / 1e3, ideal, color="0.75")
    for corner, marker, color in CORNERS:
        biquad = model.biquad_from(model.load_parameters(one_file(spec / "model" / corner, "**/params.json")))
        count = 4096
        impulse = np.zeros(count)
        impulse[0] = 1e-3
        # the step that the offsets and the switch charge's constant term start from is taken out
        spectrum = np.fft.rfft(biquad.run(impulse) - biquad.run(np.zeros(count))) / 1e-3
        bins = np.arange(1, len(spectrum)) * model.CLOCK_HZ / count
        gains = tone_gains(one_file(spec / "filter_tones" / corner, "**/post.log"))
        for plot, scale in ((axes.semilogx, 1.0), (zoom.plot, 1e3)):
            plot(bins / scale, 20 * np.log10(abs(spectrum[1:])), color=color, linewidth=0.8, label=f"{corner}, model")
            plot(np.array(list(gains)) / scale, list(gains.values()), marker, color=color,
                 label=f"{corner}, transistors")
    for panel in (axes, zoom):
        panel.axhline(-3.01, color="0.8", linestyle=":")
        panel.grid(True, which="both", alpha=0.3)
    axes.set_xlim(1e4, 5e6)
    axes.set_ylim(-35, 3)
    axes.set_xlabel("frequency (Hz)")
    axes.set_ylabel("gain (dB)")
    axes.legend(fontsize=7, ncol=2)
    zoom.set_xlim(380, 620)
    zoom.set_ylim(-5.5, -1)
    zoom.set_xlabel("frequency (kHz)")
    figure.tight_layout()
    figure.savefig(out / "response.png")


def calibration(spec, out):
    """Output and virtual grounds from enable to the running filter, tt, first mismatch sample."""
    waveform = one_file(spec / "filter_enable", "tt*/enable.txt")
    data = load_columns(waveform, 5)
    time, vout, vref, n1, n2 = data.T

    figure, (upper, lower) = plt.subplots(2, 1, figsize=(6, 4.2), dpi=100, sharex=True)
    upper.plot(time * 1e6, (vout - vref) * 1e3, linewidth=0.6)
    upper.set_ylabel("vout - vref (mV)")
    upper.grid(True, alpha=0.3)
    lower.plot(time * 1e6, (n1 - vref) * 1e3, linewidth=0.6, label="n1 - vref (OA1)")
    lower.plot(time * 1e6, (n2 - vref) * 1e3, linewidth=0.6, label="n2 - vref (OA2)")
    lower.set_ylim(-20, 20)
    lower.set_ylabel("mV")
    lower.set_xlabel("time (us)")
    lower.grid(True, alpha=0.3)
    lower.legend(fontsize=7)
    figure.tight_layout()
    figure.savefig(out / "calibration.png")


def spectrum(spec, out):
    """Output spectrum for the SFDR tone at tt: the model with and without its noise, and the transistors."""
    biquad = model.biquad_from(model.load_parameters(one_file(spec / "model" / "tt", "**/params.json")))
    result = model.sfdr(biquad, count=model.record_length(biquad, biquad.noise()["total"]))
    count = 2 * (len(result["spectrum_db"]) - 1)
    bins = np.arange(1, len(result["spectrum_db"])) * model.CLOCK_HZ / count / 1e6

    time, vout = load_waveform(one_file(spec / "filter_sfdr" / "tt", "vout.txt"))
    samples = sample(time, vout, sfdr.FIRST, sfdr.PERIOD, sfdr.COUNT)
    measured = sfdr.spectrum(samples, 1.0 / sfdr.PERIOD)
    levels = sfdr.amplitudes(samples)
    transistor_db = 20 * np.log10(np.maximum(levels[1:], 1e-12) / levels.max())
    transistor_bins = np.arange(1, len(levels)) / (sfdr.COUNT * sfdr.PERIOD) / 1e6

    figure, (upper, lower) = plt.subplots(2, 1, figsize=(6, 5.2), dpi=100, sharex=True)
    upper.plot(bins, result["noisy_spectrum_db"][1:], linewidth=0.4, color="0.7", label="every noise source on")
    upper.plot(bins, result["spectrum_db"][1:], linewidth=0.6, color="C0", label="without noise")
    upper.set_title(f"model, tt: {result['tone_hz'] / 1e3:.2f} kHz at -6 dBFS, {count} samples, "
                    f"SFDR {result['sfdr_db']:.1f} dB", fontsize=9)
    lower.plot(transistor_bins, transistor_db, marker=".", markersize=3, linewidth=0.5, color="C3")
    lower.set_title(f"transistors, tt: 100 kHz at -6 dBFS, {sfdr.COUNT} samples on the core, "
                    f"SFDR {measured['sfdr_db']:.1f} dB", fontsize=9)
    for axes in (upper, lower):
        axes.set_xlim(0, model.CLOCK_HZ / 2e6)
        axes.set_ylim(-160, 5)
        axes.set_ylabel("dBc")
        axes.grid(True, alpha=0.3)
    upper.legend(fontsize=7, loc="upper right")
    lower.set_xlabel("frequency (MHz)")
    figure.tight_layout()
    figure.savefig(out / "spectrum.png")


def residuals(spec, out, count=10000):
    """Offsets after the model's sign search, for offsets drawn with each corner's sigma."""
    sigmas = {}
    for row in csv.DictReader(open(spec / "values.csv")):
        if row["row"].startswith("offset_sigma_"):
            sigmas[row["row"][len("offset_sigma_"):]] = float(row["value"]) * 1e-3
    for corner, _, _ in CORNERS:
        if corner not in sigmas:
            fail(f"{spec / 'values.csv'} has no offset_sigma_{corner} row")
        parameters = model.load_parameters(one_file(spec / "model" / corner, "**/params.json"))
        step = parameters["trim_step_mv"] * 1e-3
        offsets = np.random.default_rng(1).normal(0.0, sigmas[corner], count)
        error = DECISION_ERROR_V[corner]
        left = np.array([model.calibrate(offset, step, sign * error)[1] for offset in offsets
                         for sign in (-1, 1)])
        print(f"{corner}: sigma {sigmas[corner] * 1e3:.3f} mV, step {step * 1e3:.3f} mV, largest offset "
              f"{np.abs(offsets).max() * 1e3:.2f} mV, residual {left.min() * 1e3:.3f} to {left.max() * 1e3:.3f} mV, "
              f"rms {np.sqrt(np.mean(left**2)) * 1e3:.3f} mV")


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("spec", help="spec folder of a signoff run, such as build/signoff/filter/spec")
    parser.add_argument("--out", default=str(ROOT / "doc"))
    args = parser.parse_args(argv)
    spec, out = Path(args.spec), Path(args.out)
    for plot in (response, calibration, spectrum):
        plot(spec, out)
        print(f"wrote {out / (plot.__name__ + '.png')}")
    residuals(spec, out)


if __name__ == "__main__":
    main()
