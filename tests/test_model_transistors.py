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
    for name in ("model/tones.sp", "benches/calib_logic.spice", str(transistors.SFDR_BENCH)):
        (place / name).parent.mkdir(parents=True, exist_ok=True)
        (place / name).write_text((ROOT / name).read_text())
    (place / "cells").mkdir()
    (place / "cells" / "filter.spice").write_text("* filter\n")
    (place / transistors.VVP).parent.mkdir(parents=True)
    (place / transistors.VVP).write_text("")
    return place


@pytest.fixture
def run(tmp_path, kit):
    root = project(tmp_path / "project")
    header = tmp_path / "header.spice"
    header.write_text("* tt\n.temp 27\n")
    netlist = tmp_path / "cells.spice"
    netlist.write_text("* cells\n")
    return {"header": header, "netlist": netlist, "folder": tmp_path / "run", "root": root}


def includes(deck):
    return [line.split(None, 1)[1] for line in deck.splitlines() if line.lower().startswith(".include")]


def test_deck_order(run, kit):
    run["folder"].mkdir()
    deck = transistors.compose(run["header"], run["netlist"], run["folder"], run["root"]).read_text()
    lines = deck.splitlines()
    assert lines[0].startswith("* tones")
    expected = [run["header"].resolve(), run["netlist"].resolve(), kit / transistors.STDCELLS,
                run["root"].resolve() / "cells" / "filter.spice"]
    assert includes(deck) == [str(path) for path in expected]

    # logic after the filter, stimulus last, and the stimulus's own title left out
    assert deck.index("filter.spice") < deck.index(".subckt calib_logic") < deck.index("xdut vin vout")
    assert "tones: whole filter from power-up" not in deck
    assert lines[-1] == ".end"


def test_root_is_written_out(run):
    run["folder"].mkdir()
    deck = transistors.compose(run["header"], run["netlist"], run["folder"], run["root"]).read_text()
    assert "$ROOT" not in deck
    named = deck.split('sim_args=["', 1)[1].split('"', 1)[0]
    assert (run["folder"] / named).samefile(run["root"] / transistors.VVP)


def test_root_with_capitals_goes_through_a_link(tmp_path, kit):
    root = project(tmp_path / "Project")
    folder = tmp_path / "run"
    folder.mkdir()
    text = transistors.logic_text(root, folder)
    assert 'sim_args=["./calib_cosim.vvp"]' in text
    assert (folder / "calib_cosim.vvp").samefile(root / transistors.VVP)


def test_missing_program_fails_before_ngspice(run, monkeypatch):
    (run["root"] / transistors.VVP).unlink()
    monkeypatch.setattr(transistors, "simulate", lambda *args: pytest.fail("ngspice was started"))
    with pytest.raises(transistors.ToneError, match="calib_cosim.vvp"):
        transistors.tone_run(**run)


def test_missing_ngspice_fails(tmp_path, kit, monkeypatch):
    monkeypatch.setenv("PATH", str(tmp_path / "empty"))
    deck = tmp_path / "tones.sp"
    deck.write_text("* empty\n.end\n")
    with pytest.raises(transistors.ToneError, match="ngspice is not on the PATH"):
        transistors.simulate(deck, tmp_path)


def ideal_waveform(folder):
    time = np.arange(0, 28.0e-6, 1e-9)
    held = np.floor(time / PERIOD) * PERIOD
    vout = np.full_like(time, 0.65)
    for tone in transistors.TONES_HZ:
        gain = abs(coefficients.response(*UNITS, tone))
        vout += transistors.AMPLITUDE * gain * np.sin(2 * np.pi * tone * held)
    np.savetxt(folder / transistors.WAVEFORM, np.column_stack([time, vout]))


GOOD_LOG = "Doing analysis at TEMP = 27.000000\npower_mw = 0.79\ndone_us = 14.75\n"


def fake_ngspice(monkeypatch, log=GOOD_LOG, code=0, waveform=True):
    def simulate(deck, folder, seconds=transistors.SECONDS):
        (folder / transistors.LOG).write_text(log)
        if waveform:
            ideal_waveform(folder)
        return code, log

    monkeypatch.setattr(transistors, "simulate", simulate)


def test_fake_run_gives_the_figures(run, monkeypatch):
    fake_ngspice(monkeypatch)
    result = transistors.tone_run(**run)
    assert list(result) == ["corner_khz", "gain_100k_db", "gain_400k_db", "gain_500k_db", "gain_600k_db",
                            "power_mw", "done_us"]
    assert result["corner_khz"] == pytest.approx(499.45, abs=0.1)
    assert result["gain_500k_db"] == pytest.approx(20 * np.log10(abs(coefficients.response(*UNITS, 500e3))), abs=0.01)
    assert result["power_mw"] == 0.79
    assert result["done_us"] == 14.75


@pytest.mark.parametrize("line", [
    "Error: unknown subckt: xdut.xcore.xoa1 opamp",
    "doAnalyses: TRAN:  Timestep too small; time = 1.2e-05, timestep = 1e-21: cause unrecorded.",
    "    Simulation interrupted due to error!",
    "Error on line 12 or its substitute:",
    "meas tran done_t when v(done)=0.6 rise=1 failed!",
])
def test_error_line_fails(run, monkeypatch, line):
    fake_ngspice(monkeypatch, log=GOOD_LOG + line + "\n")
    with pytest.raises(transistors.ToneError, match="ngspice: "):
        transistors.tone_run(**run)


def test_exit_code_fails(run, monkeypatch):
    fake_ngspice(monkeypatch, code=1)
    with pytest.raises(transistors.ToneError, match="exit code 1"):
        transistors.tone_run(**run)


@pytest.mark.parametrize("name", ["power_mw", "done_us"])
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
    fake_ngspice(monkeypatch, log=GOOD_LOG.replace("14.75", "nan-ish"))
    with pytest.raises(transistors.ToneError, match="done_us"):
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
        (folder / transistors.WAVEFORM).write_text("\n".join(rows[:20000]) + "\n")
        return 0, GOOD_LOG

    monkeypatch.setattr(transistors, "simulate", simulate)
    with pytest.raises(transistors.ToneError, match="outside the waveform"):
        transistors.tone_run(**run)


def test_command_line_prints_figures(monkeypatch, capsys):
    monkeypatch.setattr(transistors, "tone_run", lambda *args: {"corner_khz": 503.0, "power_mw": 0.79})
    assert transistors.main(["header.spice", "cells.spice", "run"]) == 0
    assert capsys.readouterr().out.splitlines() == ["corner_khz = 503.0000", "power_mw = 0.7900"]


def test_command_line_needs_three_paths(capsys):
    assert transistors.main(["header.spice"]) != 0
    assert "usage" in capsys.readouterr().err


def test_command_line_fails_loudly(run, monkeypatch, capsys):
    os.remove(run["root"] / transistors.VVP)
    monkeypatch.setattr(transistors, "ROOT", run["root"])
    assert transistors.main([str(run["header"]), str(run["netlist"]), str(run["folder"])]) == 1
    assert "error:" in capsys.readouterr().err


# one tone for SFDR, from the filter_sfdr bench

def test_sfdr_deck_is_the_bench_with_the_run_includes(run, kit):
    run["folder"].mkdir()
    deck = transistors.compose_sfdr(run["header"], run["netlist"], run["folder"], run["root"]).read_text()
    lines = deck.splitlines()
    assert lines[0].startswith("* sfdr")
    expected = [run["header"].resolve(), run["netlist"].resolve(), kit / transistors.STDCELLS,
                run["root"].resolve() / "cells" / "filter.spice"]
    assert includes(deck) == [str(path) for path in expected]
    assert deck.index("filter.spice") < deck.index(".subckt calib_logic") < deck.index("xdut vin vout")
    assert "filter_sfdr: whole filter" not in deck
    assert ".options reltol=1e-4" in lines
    assert "$ROOT" not in deck
    assert lines[-1] == ".end"


def bench_text(root):
    return (root / transistors.SFDR_BENCH).read_text()


def test_sfdr_bench_with_another_include_fails(run):
    path = run["root"] / transistors.SFDR_BENCH
    path.write_text(bench_text(run["root"]).replace(".include calib_logic.spice", ".include calib_logic.spice\n.include extra.spice"))
    with pytest.raises(transistors.ToneError, match="includes"):
        transistors.sfdr_stimulus(run["root"])


@pytest.mark.parametrize("line", ["", ".options reltol=1e-3", ".options reltol=1e-4\n.options reltol=1e-5",
                                  ".options reltol=tight"])
def test_sfdr_bench_needs_one_tight_reltol(run, line):
    path = run["root"] / transistors.SFDR_BENCH
    path.write_text(bench_text(run["root"]).replace(".options reltol=1e-4", line))
    with pytest.raises(transistors.ToneError, match="reltol"):
        transistors.sfdr_stimulus(run["root"])


def test_missing_sfdr_bench_fails(run):
    (run["root"] / transistors.SFDR_BENCH).unlink()
    with pytest.raises(transistors.ToneError, match="filter_sfdr.sp"):
        transistors.sfdr_stimulus(run["root"])


def tone_waveform(folder, second_dbc=-55.0, third_dbc=-75.0, tone=100e3):
    time = np.arange(0, 39e-6, 1e-9)
    held = np.floor(time / PERIOD) * PERIOD
    vout = 0.65 + 0.125 * np.sin(2 * np.pi * tone * held)
    vout += 0.125 * 10 ** (second_dbc / 20) * np.sin(4 * np.pi * tone * held)
    vout += 0.125 * 10 ** (third_dbc / 20) * np.sin(6 * np.pi * tone * held)
    np.savetxt(folder / transistors.WAVEFORM, np.column_stack([time, vout]))


SFDR_LOG = "Doing analysis at TEMP = 27.000000\ndone_us = 15.31\n"


def fake_sfdr_ngspice(monkeypatch, log=SFDR_LOG, code=0, **waveform):
    def simulate(deck, folder, seconds=transistors.SFDR_SECONDS):
        assert deck.name == transistors.SFDR_DECK
        (folder / transistors.SFDR_LOG).write_text(log)
        if waveform.get("tone", 100e3):
            tone_waveform(folder, **waveform)
        return code, log

    monkeypatch.setattr(transistors, "simulate", simulate)


def test_fake_sfdr_run_gives_the_figures(run, monkeypatch):
    fake_sfdr_ngspice(monkeypatch)
    result = transistors.sfdr_run(**run)
    assert result["h2_dbc"] == pytest.approx(-55.0, abs=0.1)
    assert result["h3_dbc"] == pytest.approx(-75.0, abs=0.1)
    assert result["sfdr_db"] == pytest.approx(55.0, abs=0.1)
    assert result["done_us"] == 15.31


def test_sfdr_run_fails_on_error_line(run, monkeypatch):
    fake_sfdr_ngspice(monkeypatch, log=SFDR_LOG + "Error: unknown subckt: xdut.xcore.xoa1 opamp\n")
    with pytest.raises(transistors.ToneError, match="ngspice: "):
        transistors.sfdr_run(**run)


def test_sfdr_run_fails_on_exit_code(run, monkeypatch):
    fake_sfdr_ngspice(monkeypatch, code=1)
    with pytest.raises(transistors.ToneError, match="exit code 1"):
        transistors.sfdr_run(**run)


def test_sfdr_run_needs_done(run, monkeypatch):
    fake_sfdr_ngspice(monkeypatch, log="Doing analysis at TEMP = 27.000000\n")
    with pytest.raises(transistors.ToneError, match="done_us"):
        transistors.sfdr_run(**run)


def test_calibration_ending_inside_the_record_fails(run, monkeypatch):
    fake_sfdr_ngspice(monkeypatch, log=SFDR_LOG.replace("15.31", "19.5"))
    with pytest.raises(transistors.ToneError, match="calibration ended"):
        transistors.sfdr_run(**run)


def test_sfdr_run_without_waveform_fails(run, monkeypatch):
    fake_sfdr_ngspice(monkeypatch, tone=0)
    with pytest.raises(transistors.ToneError, match="vout.txt"):
        transistors.sfdr_run(**run)


def test_sfdr_run_with_tone_off_its_bin_fails(run, monkeypatch):
    fake_sfdr_ngspice(monkeypatch, tone=101e3)
    with pytest.raises(transistors.ToneError, match="off its bin"):
        transistors.sfdr_run(**run)
