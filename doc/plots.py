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
from filter import cascade as fourth  # noqa: E402
from filter import coefficients  # noqa: E402
from measure import sfdr  # noqa: E402
from measure.tones import load_columns, load_waveform, sample  # noqa: E402
from model import filter as model  # noqa: E402

LINE = re.compile(r"^gain_(\d+)k_db = (-?[\d.]+)$")
# largest distance of the sign flip from zero offset in `make trip` (schematic), for both op-amps
DECISION_ERROR_V = {"tt": 7.3e-6, "slow": 6.2e-6, "fast": 6.8e-6}
CORNERS = (("tt", "o", "C0"), ("slow", "v", "C1"), ("fast", "^", "C2"))
FIGURE = re.compile(r"^(\w+) = (\S+)$")
TONE_FIGURE = re.compile(r"^gain_(\d+)k_db$")
MODE_STYLE = (("250k", "250 kHz", "C0", "filter_bw01"), ("500k", "500 kHz", "C1", "filter_tones"),
              ("1m", "1 MHz", "C2", "filter_bw10"))
MARKERS = {corner: marker for corner, marker, _ in CORNERS}


def response_axes(axes):
    """Gain against frequency from 10 kHz to 5 MHz, with the -3 dB line."""
    axes.axhline(-3.01, color="0.8", linestyle=":")
    axes.grid(True, which="both", alpha=0.3)
    axes.set_xlim(1e4, 5e6)
    axes.set_ylim(-35, 3)
    axes.set_xlabel("frequency (Hz)")
    axes.set_ylabel("gain (dB)")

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
    response_axes(axes)
    zoom.axhline(-3.01, color="0.8", linestyle=":")
    zoom.grid(True, which="both", alpha=0.3)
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


def bench_points(post_log, mode):
    """Gains that a tone bench of a mode printed, as (frequency, gain in dB) pairs.

    The corner goes in 3.01 dB below the passband gain. Figures the bench did not print are left out.
    """
    printed = {}
    for line in Path(post_log).read_text().splitlines():
        match = FIGURE.match(line.strip())
        if match:
            try:
                printed[match.group(1)] = float(match.group(2))
            except ValueError:
                continue
    nominal = coefficients.MODES[mode]["corner_hz"]
    points = {}
    for name, value in printed.items():
        match = TONE_FIGURE.match(name)
        if match:
            points[float(match.group(1)) * 1e3] = value
    if "gain_tenth_db" in printed:
        points[nominal / 10] = printed["gain_tenth_db"]
    if "gain_2x5_db" in printed:
        points[model.STOP_TONE_HZ[mode]] = printed["gain_2x5_db"]
    if "corner_khz" in printed:
        passband = printed.get("gain_tenth_db", printed.get("gain_50k_db", 0.0))
        points[printed["corner_khz"] * 1e3] = passband - 10 * np.log10(2)
    return sorted(points.items())


def modes(spec, out):
    """Each corner mode's ideal response, with the gains of its tone bench where the spec folder holds them."""
    frequency = np.logspace(4, np.log10(5e6), 400)
    figure, axes = plt.subplots(figsize=(6, 3.8), dpi=100)
    for mode, label, color, _ in MODE_STYLE:
        k = coefficients.coefficients_of(model.mode_units(mode))
        bw = coefficients.MODES[mode]["bw"]
        axes.semilogx(frequency, 20 * np.log10(abs(coefficients.response(*k, frequency))), color=color,
                      linewidth=1.0, label=f"{label} (bw {bw:02b}), ideal")

    missing = []
    for mode, label, color, bench in MODE_STYLE:
        logs = sorted((spec / bench).glob("*/post.log")) if spec else []
        runs = [(log.parent.name, bench_points(log, mode)) for log in logs]
        runs = [(corner, points) for corner, points in runs if points]
        if not runs:
            missing.append(bench)
        for corner, points in runs:
            tones, gains = zip(*points)
            axes.semilogx(tones, gains, MARKERS.get(corner, "s"), color=color, markersize=5, markerfacecolor="none",
                          linestyle="none", label=f"{label}, transistors, {corner}")
    if missing:
        note = f"no transistor runs of {', '.join(missing)}"
        print(f"note: {note} in {spec or 'the arguments'}")
        axes.plot([], [], linestyle="none", label=note)
    response_axes(axes)
    axes.set_title("corner modes at fclk = 10 MHz", fontsize=9)
    axes.legend(fontsize=7, loc="lower left")
    figure.tight_layout()
    figure.savefig(out / "modes.png")


def corner_fclk(spec, out):
    """Ideal -3 dB corner of each mode's unit set against the clock."""
    clocks = np.linspace(5e6, 20e6, 31)
    figure, axes = plt.subplots(figsize=(5, 3.4), dpi=100)
    for mode, label, color, _ in MODE_STYLE:
        k = coefficients.coefficients_of(model.mode_units(mode))
        corners = np.array([coefficients.corner_hz(*k, clock) for clock in clocks])
        axes.semilogy(clocks / 1e6, corners / 1e3, color=color, label=f"{label} mode")
        axes.semilogy([model.CLOCK_HZ / 1e6], [coefficients.corner_hz(*k) / 1e3], "o", color=color, markersize=4)
    axes.axvline(model.CLOCK_HZ / 1e6, color="0.8", linestyle=":")
    axes.set_yticks([125, 250, 500, 1000, 2000])
    axes.set_yticklabels(["125", "250", "500", "1000", "2000"])
    axes.minorticks_off()
    axes.grid(True, alpha=0.3)
    axes.set_xlim(5, 20)
    axes.set_xlabel("fclk (MHz)")
    axes.set_ylabel("-3 dB corner (kHz)")
    axes.legend(fontsize=7)
    figure.tight_layout()
    figure.savefig(out / "corner_fclk.png")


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


def cascade(spec, out, spec4=None):
    """filter4's response against the second order's, ideal op-amps, with the tone gains of both benches at tt."""
    frequency = np.logspace(4, np.log10(5e6), 400)
    second = coefficients.coefficients_of(coefficients.units_in_netlist(ROOT / "cells" / "filter.spice"))
    sections = fourth.sections_in_netlists(ROOT)
    figure, axes = plt.subplots(figsize=(6, 3.8), dpi=100)
    axes.semilogx(frequency, 20 * np.log10(abs(coefficients.response(*second, frequency))), color="C1",
                  linewidth=1.0, label="second order, ideal")
    axes.semilogx(frequency, 20 * np.log10(abs(fourth.cascade_of_units(sections, frequency))), color="C0",
                  linewidth=1.0, label="filter4, ideal")
    for folder, bench, color, label in ((spec, "filter_tones", "C1", "second order"),
                                        (spec4, "filter4_tones", "C0", "filter4")):
        if folder is None:
            continue
        gains = tone_gains(one_file(folder / bench / "tt", "**/post.log"))
        axes.semilogx(list(gains), list(gains.values()), "o", color=color, markersize=5, markerfacecolor="none",
                      linestyle="none", label=f"{label}, transistors, tt")
    response_axes(axes)
    axes.set_ylim(-70, 3)
    axes.axvline(2.5e6, color="0.8", linestyle=":")
    axes.legend(fontsize=7, loc="lower left")
    figure.tight_layout()
    figure.savefig(out / "cascade.png")


PLOTS = (response, calibration, spectrum, modes, corner_fclk, cascade)


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("spec", nargs="?", help="spec folder of a signoff run, such as build/signoff/filter/spec")
    parser.add_argument("--out", default=str(ROOT / "doc"))
    parser.add_argument("--filter4", help="spec folder of a signoff run of signoff/filter4.toml, for the cascade plot")
    parser.add_argument("--only", nargs="+", choices=[plot.__name__ for plot in PLOTS] + ["residuals"],
                        help="make only these (modes, corner_fclk and cascade need no spec folder)")
    args = parser.parse_args(argv)
    spec, out = Path(args.spec) if args.spec else None, Path(args.out)
    chosen = args.only or [plot.__name__ for plot in PLOTS] + ["residuals"]
    if spec is None and set(chosen) - {"modes", "corner_fclk", "cascade"}:
        fail("a spec folder is needed for response, calibration, spectrum and residuals")
    for plot in PLOTS:
        if plot.__name__ == "cascade" and plot.__name__ in chosen:
            plot(spec, out, Path(args.filter4) if args.filter4 else None)
            print(f"wrote {out / 'cascade.png'}")
        elif plot.__name__ in chosen:
            plot(spec, out)
            print(f"wrote {out / (plot.__name__ + '.png')}")
    if "residuals" in chosen:
        residuals(spec, out)


if __name__ == "__main__":
    main()
