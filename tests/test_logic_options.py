import importlib.util
import os
import shutil
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]

spec = importlib.util.spec_from_file_location("logic_bench", ROOT / "benches" / "logic.py")
logic_bench = importlib.util.module_from_spec(spec)
spec.loader.exec_module(logic_bench)


def test_two_op_amps_by_default():
    assert logic_bench.parse_args([]).ops == 2


def test_four_op_amps_reach_the_benches():
    ops = logic_bench.parse_args(["--ops", "4"]).ops
    assert ops == 4
    command = logic_bench.build_command("tb_calib", Path("tb_calib.sv"), Path("tb_calib.vvp"), ops)
    assert "-Ptb_calib.N=4" in command


@pytest.mark.parametrize("argv", [["--ops", "3"], ["--ops", "four"], ["--ops"]])
def test_other_counts_fail(argv):
    with pytest.raises(SystemExit):
        logic_bench.parse_args(argv)


def test_figure_read():
    assert logic_bench.read_figure("FAIL at 5 ns: x\nfailures = 12\n", "failures") == 12


@pytest.mark.parametrize("text", ["failures = x\n", "failures = 1\nfailures = 2\n", "reset_unknowns = 0\n", ""])
def test_garbled_figure_fails(text):
    with pytest.raises(ValueError):
        logic_bench.read_figure(text, "failures")


def bench(root, folder, *options):
    result = subprocess.run([sys.executable, str(root / "benches" / "logic.py"), *options], capture_output=True,
                            text=True, env={**os.environ, "SIGNOFF_DIR": str(folder)})
    assert result.returncode == 0, result.stderr
    return {name: int(value) for name, value in (line.split(" = ") for line in result.stdout.splitlines())}


# The third op-amp's planted fault leaves the two-op-amp build alone and must show in the four-op-amp bench.
def test_four_op_amp_bench_passes_and_catches_the_third_code(tmp_path):
    assert bench(ROOT, tmp_path / "clean", "--ops", "4") == {"failures": 0, "reset_unknowns": 0}

    copy = tmp_path / "copy"
    shutil.copytree(ROOT / "rtl", copy / "rtl")
    shutil.copytree(ROOT / "benches", copy / "benches", ignore=shutil.ignore_patterns("*.sp", "*.spice"))
    patch = (ROOT / "tests" / "faults" / "third_trim.patch").read_text()
    subprocess.run(["patch", "-p1", "-s"], input=patch, text=True, cwd=copy, check=True)

    assert bench(copy, tmp_path / "two") == {"failures": 0, "reset_unknowns": 0}
    figures = bench(copy, tmp_path / "four", "--ops", "4")
    assert figures["failures"] > 0
    assert figures["reset_unknowns"] == 0
