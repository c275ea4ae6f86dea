import json
from pathlib import Path

import pytest

from model import bench, params, transistors

ROOT = Path(__file__).resolve().parents[1]
CASE = json.loads((ROOT / "tests" / "cases" / "model_params.json").read_text())


@pytest.mark.parametrize("model_khz", [490.0, 510.0])
def test_corner_error_is_a_magnitude_on_either_side(model_khz):
    assert bench.corner_error_pct(model_khz, 500.0) == pytest.approx(2.0, abs=1e-12)


def test_corner_error_is_over_the_transistors():
    assert bench.corner_error_pct(400.0, 500.0) == pytest.approx(20.0, abs=1e-12)
    assert bench.corner_error_pct(500.0, 400.0) == pytest.approx(25.0, abs=1e-12)


@pytest.mark.parametrize("pair", [(500.0, 0.0), (0.0, 500.0), (float("nan"), 500.0)])
def test_a_missing_corner_fails(pair):
    with pytest.raises(bench.BenchError):
        bench.corner_error_pct(*pair)


def test_the_bench_needs_signoff(monkeypatch, capsys):
    monkeypatch.delenv("SIGNOFF_HEADER", raising=False)
    assert bench.main() == 1
    assert "SIGNOFF_HEADER" in capsys.readouterr().err


def fake_environment(monkeypatch, tmp_path):
    for name, value in {"HEADER": "header.spice", "NETLIST": "cells.spice", "DIR": str(tmp_path),
                        "CORNER": "tt", "VDD": "1.2", "TEMP": "27", "VREF": "0.65"}.items():
        monkeypatch.setenv(f"SIGNOFF_{name}", value)


def measured():
    configs = {name: dict(CASE["configs"]["oa1_int"]) for name in bench.CONFIGS}
    configs.update(CASE["configs"])
    return {"a0": CASE["a0"], "configs": configs, "vn_100k_nv": CASE["vn_100k_nv"],
            "trim_step_mv": CASE["trim_step_mv"], "trim_halfspan_mv": CASE["trim_halfspan_mv"],
            "opamp_supply_ua": 140.0, "bias_supply_ua": 60.0, "branch_charge": CASE["branch_charge"]}


def test_the_bench_prints_both_corners_and_every_parameter(monkeypatch, tmp_path, capsys):
    fake_environment(monkeypatch, tmp_path)
    monkeypatch.setattr(params, "measure", lambda *args: measured())
    monkeypatch.setattr(transistors, "tone_run", lambda *args: {
        "corner_khz": 503.0, "gain_100k_db": -0.01, "gain_400k_db": -1.5, "gain_500k_db": -3.0,
        "gain_600k_db": -4.9, "power_mw": 0.79, "ok_falls": 0})
    monkeypatch.setattr(bench.model, "sfdr", lambda *args, **kwargs: {
        "tone_hz": 99.9e3, "sfdr_db": 80.0, "floor_db": -100.0, "spectrum_db": None, "h2_dbc": -80.0,
        "h3_dbc": -90.0})
    assert bench.main() == 0
    lines = capsys.readouterr().out.splitlines()
    printed = dict(line.split(" = ") for line in lines)
    model_khz = float(printed["model_corner_khz"])
    assert 495 < model_khz < 505
    assert float(printed["transistor_corner_khz"]) == 503.0
    assert float(printed["corner_error_pct"]) == pytest.approx(abs(model_khz - 503.0) / 503.0 * 100, abs=1e-3)
    for name in bench.CONFIGS:
        for key in ("ugf_mhz", "gb_mhz", "beta", "sr_v_us"):
            assert f"{key}_{name}" in printed
    for name in ("sfdr_db", "noise_uvrms", "dr_db", "a0_db", "vn_100k_nv", "trim_step_mv"):
        assert name in printed
    written = json.loads((tmp_path / "params.json").read_text())
    assert written["vref"] == 0.65
    assert written["branch_charge"] == CASE["branch_charge"]
    assert float(printed["sfdr_db"]) == 80.0
    assert float(printed["ok_falls"]) == 0
    assert "transistor_ok_falls" not in printed
    assert not any("transistors_db" in name for name in printed)


def test_a_failed_simulation_fails_the_bench(monkeypatch, tmp_path, capsys):
    fake_environment(monkeypatch, tmp_path)

    def broken(*args):
        raise params.ParameterError("a0_sweep.sp: ngspice ended with exit code 1")

    monkeypatch.setattr(params, "measure", broken)
    assert bench.main() == 1
    assert "exit code 1" in capsys.readouterr().err
