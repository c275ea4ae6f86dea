import os
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "model"))

import transistors  # noqa: E402

from filter import coefficients  # noqa: E402

PERIOD = 100e-9
UNITS = (2 / 11, 2 / 11, 6 / 9, 5 / 9)


@pytest.fixture
def kit(tmp_path, monkeypatch):
    kit = tmp_path / "kit"
    cells = kit / transistors.STDCELLS
    cells.parent.mkdir(parents=True)
    cells.write_text("* kit cells\n")
    models = kit / "ihp-sg13g2/libs.tech/ngspice/osdi"
    models.mkdir(parents=True)
    (models / "psp103.osdi").write_text("")
    (models.parent / ".spiceinit").write_text("osdi '$PDK_ROOT/$PDK/libs.tech/ngspice/osdi/psp103.osdi'\n")
    monkeypatch.setenv("PDK_ROOT", str(kit))
    return kit


def project(place):
    """A project tree holding the real stimulus and logic fixture, and stand-ins for the rest."""
    for name in ("model/tones.sp", str(transistors.FIXTURE)):
        (place / name).parent.mkdir(parents=True, exist_ok=True)
        (place / name).write_text((ROOT / name).read_text())
    (place / "cells").mkdir()
    (place / "cells" / "filter.spice").write_text("* filter\n")
    return place


@pytest.fixture
def run(tmp_path, kit):
    root = project(tmp_path / "project")
    header = tmp_path / "header.spice"
    header.write_text("* tt\n.temp 27\n")
    netlist = tmp_path / "cells.spice"
    netlist.write_text("* cells\n")
    return {"header": header, "netlist": netlist, "folder": tmp_path / "run", "root": root, "vdd": 1.2}


def includes(deck):
    return [line.split(None, 1)[1] for line in deck.splitlines() if line.lower().startswith(".include")]


def test_deck_order(run, kit):
    run["folder"].mkdir()
    deck = transistors.compose(run["header"], run["netlist"], run["folder"], run["root"]).read_text()
    lines = deck.splitlines()
    assert lines[0].startswith("* tones")
    expected = [run["header"].resolve(), run["netlist"].resolve(), kit / transistors.STDCELLS,
                run["root"].resolve() / "cells" / "filter.spice", run["root"].resolve() / transistors.FIXTURE]
    assert includes(deck) == [str(path) for path in expected]

    # stimulus last, with the core and no logic, and the stimulus's own title left out
    assert deck.index("core.spice") < deck.index("xdut vin vout")
    assert "filter_midtrim" in deck and "calib" not in deck
    assert "tones: filter core from power-up" not in deck
    assert lines[-1] == ".end"


def test_missing_fixture_fails_before_ngspice(run, monkeypatch):
    (run["root"] / transistors.FIXTURE).unlink()
    monkeypatch.setattr(transistors, "simulate", lambda *args: pytest.fail("ngspice was started"))
    with pytest.raises(transistors.ToneError, match="core.spice"):
        transistors.tone_run(**run)


def test_missing_ngspice_fails(tmp_path, kit, monkeypatch):
    monkeypatch.setenv("PATH", str(tmp_path / "empty"))
    deck = tmp_path / "tones.sp"
    deck.write_text("* empty\n.end\n")
    with pytest.raises(transistors.ToneError, match="ngspice is not on the PATH"):
        transistors.simulate(deck, tmp_path)


def ok_waveform(folder, edges=((0.4e-6, 1.2),)):
    time = np.arange(0, 17e-6, 1e-9)
    ok = np.zeros_like(time)
    for at, level in edges:
        ok[time >= at] = level
    np.savetxt(folder / transistors.OK_WAVEFORM, np.column_stack([time, ok]))


def ideal_waveform(folder):
    time = np.arange(0, 14.1e-6, 1e-9)
    held = np.floor(time / PERIOD) * PERIOD
    vout = np.full_like(time, 0.65)
    for tone in transistors.TONES_HZ:
        gain = abs(coefficients.response(*UNITS, tone))
        vout += transistors.AMPLITUDE * gain * np.sin(2 * np.pi * tone * held)
    np.savetxt(folder / transistors.WAVEFORM, np.column_stack([time, vout]))


GOOD_LOG = "Doing analysis at TEMP = 27.000000\npower_mw = 0.79\n"


def fake_ngspice(monkeypatch, log=GOOD_LOG, code=0, waveform=True, ok=((0.4e-6, 1.2),)):
    def simulate(deck, folder, seconds=transistors.SECONDS):
        (folder / transistors.LOG).write_text(log)
        if waveform:
            ideal_waveform(folder)
        if ok is not None:
            ok_waveform(folder, ok)
        return code, log

    monkeypatch.setattr(transistors, "simulate", simulate)


def test_fake_run_gives_the_figures(run, monkeypatch):
    fake_ngspice(monkeypatch)
    result = transistors.tone_run(**run)
    assert list(result) == ["corner_khz", "gain_100k_db", "gain_400k_db", "gain_500k_db", "gain_600k_db",
                            "power_mw", "ok_falls"]
    assert result["corner_khz"] == pytest.approx(499.45, abs=0.1)
    assert result["gain_500k_db"] == pytest.approx(20 * np.log10(abs(coefficients.response(*UNITS, 500e3))), abs=0.01)
    assert result["power_mw"] == 0.79
    assert result["ok_falls"] == 0


def test_falls_of_ok_are_counted(run, monkeypatch):
    fake_ngspice(monkeypatch, ok=((0.4e-6, 1.2), (8e-6, 0.0), (9e-6, 1.2)))
    assert transistors.tone_run(**run)["ok_falls"] == 1


def test_missing_ok_record_fails(run, monkeypatch):
    fake_ngspice(monkeypatch, ok=None)
    with pytest.raises(transistors.ToneError, match="ok.txt"):
        transistors.tone_run(**run)


def test_ok_that_never_rises_fails(run, monkeypatch):
    fake_ngspice(monkeypatch, ok=())
    with pytest.raises(transistors.ToneError, match="never rose"):
        transistors.tone_run(**run)


@pytest.mark.parametrize("line", [
    "Error: unknown subckt: xdut.xcore.xoa1 opamp",
    "doAnalyses: TRAN:  Timestep too small; time = 1.2e-05, timestep = 1e-21: cause unrecorded.",
    "    Simulation interrupted due to error!",
    "Error on line 12 or its substitute:",
    "meas tran supply avg i(vdd) from=4u to=14u failed!",
])
def test_error_line_fails(run, monkeypatch, line):
    fake_ngspice(monkeypatch, log=GOOD_LOG + line + "\n")
    with pytest.raises(transistors.ToneError, match="ngspice: "):
        transistors.tone_run(**run)


def test_exit_code_fails(run, monkeypatch):
    fake_ngspice(monkeypatch, code=1)
    with pytest.raises(transistors.ToneError, match="exit code 1"):
        transistors.tone_run(**run)


@pytest.mark.parametrize("name", ["power_mw"])
def test_missing_figure_fails(run, monkeypatch, name):
    log = "".join(line + "\n" for line in GOOD_LOG.splitlines() if not line.startswith(name))
    fake_ngspice(monkeypatch, log=log)
    with pytest.raises(transistors.ToneError, match=name):
        transistors.tone_run(**run)


def test_repeated_figure_fails(run, monkeypatch):
    fake_ngspice(monkeypatch, log=GOOD_LOG + "power_mw = 0.5\n")
    with pytest.raises(transistors.ToneError, match="2 'power_mw = ' lines"):
        transistors.tone_run(**run)


def test_figure_that_is_no_number_fails(run, monkeypatch):
    fake_ngspice(monkeypatch, log=GOOD_LOG.replace("0.79", "nan-ish"))
    with pytest.raises(transistors.ToneError, match="power_mw"):
        transistors.tone_run(**run)


def test_missing_waveform_fails(run, monkeypatch):
    fake_ngspice(monkeypatch, waveform=False)
    with pytest.raises(transistors.ToneError, match="vout.txt"):
        transistors.tone_run(**run)


def test_waveform_left_from_an_earlier_run_is_not_used(run, monkeypatch):
    run["folder"].mkdir()
    ideal_waveform(run["folder"])
    fake_ngspice(monkeypatch, waveform=False)
    with pytest.raises(transistors.ToneError, match="vout.txt"):
        transistors.tone_run(**run)


def test_short_waveform_fails(run, monkeypatch):
    def simulate(deck, folder, seconds=transistors.SECONDS):
        ideal_waveform(folder)
        rows = (folder / transistors.WAVEFORM).read_text().splitlines()
        (folder / transistors.WAVEFORM).write_text("\n".join(rows[:10000]) + "\n")
        ok_waveform(folder)
        return 0, GOOD_LOG

    monkeypatch.setattr(transistors, "simulate", simulate)
    with pytest.raises(transistors.ToneError, match="outside the waveform"):
        transistors.tone_run(**run)


def test_command_line_reads_a_four_tone_record(tmp_path, capsys):
    ideal_waveform(tmp_path)
    assert transistors.main([str(tmp_path / transistors.WAVEFORM)]) == 0
    printed = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines())
    assert float(printed["corner_khz"]) == pytest.approx(499.45, abs=0.1)
    assert len(printed) == 5


def test_command_line_takes_the_record_start(tmp_path, capsys):
    ideal_waveform(tmp_path)
    assert transistors.main([str(tmp_path / transistors.WAVEFORM), "--first", "12.048e-6"]) == 1
    assert "outside the waveform" in capsys.readouterr().err


def test_command_line_fails_on_a_missing_record(tmp_path, capsys):
    assert transistors.main([str(tmp_path / "absent.txt")]) == 1
    assert "no such waveform" in capsys.readouterr().err
