#!/usr/bin/env python3
"""Model bench: op-amp parameters at this corner, the model's figures, and the transistors' corner."""

import argparse
import json
import os
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from measure import tones  # noqa: E402
from model import filter as model  # noqa: E402
from model import params, transistors  # noqa: E402

CONFIGS = ("oa1_int", "oa1_hold", "oa1_cal", "oa2_int", "oa2_hold", "oa2_cal")


class BenchError(Exception):
    pass


def corner_error_pct(model_khz, transistor_khz):
    """Distance of the model's corner from the transistors', as a share of the transistors' corner."""
    if not transistor_khz > 0 or not model_khz > 0:
        raise BenchError(f"corners of {model_khz} and {transistor_khz} kHz cannot be compared")
    return abs(model_khz - transistor_khz) / transistor_khz * 100


def environment():
    names = ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR", "SIGNOFF_CORNER", "SIGNOFF_VDD",
             "SIGNOFF_TEMP", "SIGNOFF_VREF")
    missing = [name for name in names if not os.environ.get(name)]
    if missing:
        raise BenchError(f"{', '.join(missing)} not set; the bench runs under signoff")
    return {name[len("SIGNOFF_"):].lower(): os.environ[name] for name in names}


def parameter_file(settings, measured, folder):
    """The parameters as the model reads them, written to this run's folder."""
    data = {"corner": settings["corner"], "vdd": float(settings["vdd"]), "temp": float(settings["temp"]),
            "vref": float(settings["vref"]), **measured}
    path = folder / "params.json"
    path.write_text(json.dumps(data, indent=1) + "\n")
    return path


def measure(settings):
    """The op-amp's parameters at this corner, measured and read back as the model reads them."""
    folder = Path(settings["dir"])
    (folder / "params").mkdir(parents=True, exist_ok=True)
    measured = params.measure(Path(settings["header"]), Path(settings["netlist"]), folder / "params", ROOT)
    return measured, model.load_parameters(parameter_file(settings, measured, folder))


def opamp_figures(measured):
    figures = {name: measured[name] for name in ("vn_100k_nv", "trim_step_mv", "opamp_supply_ua", "bias_supply_ua")}
    for name in CONFIGS:
        for key in ("ugf_mhz", "gb_mhz", "beta", "sr_v_us"):
            figures[f"{key}_{name}"] = measured["configs"][name][key]
    return figures


def run_cascade(settings):
    """The fourth-order cascade's model on the parameters of this corner, with no transistor run."""
    measured, parameters = measure(settings)
    sections = model.cascade_units()
    return {**model.cascade_figures(parameters, sections), **model.a0_comparison(parameters, sections),
            **opamp_figures(measured)}


def run(settings):
    folder = Path(settings["dir"])
    header, netlist = Path(settings["header"]), Path(settings["netlist"])

    # block simulations of the op-amp
    measured, parameters = measure(settings)

    # the model
    result = model.figures(parameters, tones_hz=transistors.TONES_HZ, amplitude=transistors.AMPLITUDE,
                           reference_hz=transistors.REFERENCE_HZ)
    gains = result.pop("gains_db")
    model_khz = result.pop("corner_khz")

    # the filter core on transistors at the same corner
    transistor = transistors.tone_run(header, netlist, folder / "tones", ROOT, float(settings["vdd"]))

    figures = {
        "model_corner_khz": model_khz,
        "transistor_corner_khz": transistor["corner_khz"],
        "corner_error_pct": corner_error_pct(model_khz, transistor["corner_khz"]),
        **{f"model_gain_{int(tone / 1e3)}k_db": gain for tone, gain in gains.items()},
        **{f"transistor_{name}": value for name, value in transistor.items() if name not in ("corner_khz", "ok_falls")},
        "ok_falls": transistor["ok_falls"],
        **result,
        **opamp_figures(measured),
    }
    return figures


def main(argv=()):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--cascade", action="store_true",
                        help="the fourth-order cascade's model instead of the second order and its transistor run")
    args = parser.parse_args(argv)
    try:
        settings = environment()
        figures = run_cascade(settings) if args.cascade else run(settings)
    except (BenchError, model.ModelError, params.ParameterError, transistors.ToneError,
            tones.MeasureError, OSError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
