import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "doc"))

import runtable  # noqa: E402

TIME_REPORT = """\tCommand being timed: "bash .ci/run"
\tUser time (seconds): 5400.50
\tSystem time (seconds): 600.10
\tPercent of CPU this job got: 650%
\tElapsed (wall clock) time (h:mm:ss or m:ss): 1:02:30
\tMaximum resident set size (kbytes): 812345
"""

RUSAGE = "Transient timepoints = 1300\nAccepted timepoints = 1200\nRejected timepoints = 100\n"


def waveform(path, stop, step, columns=2):
    path.parent.mkdir(parents=True, exist_ok=True)
    time = np.arange(0, stop, step)
    np.savetxt(path, np.column_stack([time] + [np.zeros_like(time)] * (columns - 1)))
    return len(time)


def build_tree(tmp_path):
    spec = tmp_path / "signoff" / "filter" / "spec"
    waveform(spec / "filter_tones" / "tt" / "vout.txt", 20e-6, 1e-9)
    (spec / "filter_tones" / "tt" / "run.log").write_text("ngspice\n" + RUSAGE)
    rows = waveform(spec / "filter_enable" / "slow_sample_1" / "enable.txt", 20e-6, 2e-9, columns=5)
    (spec / "filter_enable" / "slow_sample_1" / "run.log").write_text("ngspice, no rusage\n")
    waveform(spec / "model" / "fast" / "sfdr" / "vout.txt", 16e-6, 0.5e-9)
    (spec / "model" / "fast" / "sfdr" / "sfdr.log").write_text(RUSAGE.replace("1200", "3400"))
    waveform(spec / "model" / "fast" / "params" / "slew.txt", 1e-6, 1e-9)
    return rows


def test_runs_count_points_and_take_rusage(tmp_path):
    rows = build_tree(tmp_path)
    found = {(entry["bench"], entry["run"]): entry for entry in runtable.runs(tmp_path)}
    assert set(found) == {("filter_tones", "tt"), ("filter_enable", "slow_sample_1"), ("model", "fast/sfdr")}
    assert found[("filter_tones", "tt")]["accepted"] == 1200 and found[("filter_tones", "tt")]["rusage"]
    assert found[("filter_enable", "slow_sample_1")]["accepted"] == rows
    assert not found[("filter_enable", "slow_sample_1")]["rusage"]
    assert found[("filter_tones", "tt")]["per_cycle"] == pytest.approx(100, abs=1)
    assert found[("filter_enable", "slow_sample_1")]["per_cycle"] == pytest.approx(50, abs=1)
    assert found[("model", "fast/sfdr")]["per_cycle"] == pytest.approx(200, abs=1)


def test_points_are_counted_at_the_end_of_the_run():
    # sparse start, dense end: only the dense part counts
    time = np.concatenate([np.arange(0, 10e-6, 10e-9), np.arange(10e-6, 20e-6, 1e-9)])
    assert runtable.points_per_cycle(time) == pytest.approx(100, abs=1)


def test_run_shorter_than_the_span_fails():
    with pytest.raises(runtable.TableError, match="shorter"):
        runtable.points_per_cycle(np.arange(0, 3e-6, 1e-9))


def test_time_report_gives_core_and_wall_minutes():
    cpu, wall = runtable.cpu_time(TIME_REPORT)
    assert cpu == pytest.approx(6000.6 / 60)
    assert wall == pytest.approx(62.5)
    assert runtable.cpu_time(TIME_REPORT.replace("1:02:30", "25:30"))[1] == pytest.approx(25.5)


@pytest.mark.parametrize("drop", ["User time", "System time", "Elapsed"])
def test_time_report_missing_a_field_fails(drop):
    text = "".join(line + "\n" for line in TIME_REPORT.splitlines() if drop not in line)
    with pytest.raises(runtable.TableError, match="no '"):
        runtable.cpu_time(text)


def test_garbled_waveform_fails(tmp_path):
    build_tree(tmp_path)
    path = tmp_path / "signoff/filter/spec/filter_tones/tt/vout.txt"
    lines = path.read_text().splitlines()
    lines[100] = "1e-7x 0"
    path.write_text("\n".join(lines) + "\n")
    with pytest.raises(runtable.TableError, match="not a row"):
        runtable.runs(tmp_path)


def test_two_rusage_reports_fail():
    with pytest.raises(runtable.TableError, match="2 rusage"):
        runtable.accepted_points(RUSAGE + RUSAGE)


def test_empty_build_fails(tmp_path):
    with pytest.raises(runtable.TableError, match="no whole-filter run"):
        runtable.runs(tmp_path)


def test_table_sums_each_bench_and_marks_row_counts(tmp_path):
    build_tree(tmp_path)
    text = runtable.table(runtable.runs(tmp_path), 100.0, 25.0, "a test run")
    assert text.startswith(runtable.BEGIN) and text.endswith(runtable.END)
    assert "| filter, filter_tones | 1 | 1,200 | 100 |" in text
    assert "| filter, filter_enable | 1 | 10,000 * | 50 |" in text
    assert "| Whole-filter runs in all | 3 | 14,600 | |" in text
    assert "100.0 core-minutes" in text and "25.0 minutes" in text


def test_readme_block_is_replaced_once(tmp_path):
    readme = f"intro\n{runtable.BEGIN}\nold\n{runtable.END}\nafter\n"
    assert runtable.replace_block(readme, "NEW") == "intro\nNEW\nafter\n"
    with pytest.raises(runtable.TableError, match="no single"):
        runtable.replace_block("intro\n", "NEW")


def test_command_line_writes_the_readme(tmp_path):
    build_tree(tmp_path)
    (tmp_path / "time.txt").write_text(TIME_REPORT)
    readme = tmp_path / "README.md"
    readme.write_text(f"# title\n{runtable.BEGIN}\n{runtable.END}\n")
    assert runtable.main([str(tmp_path), "--time", str(tmp_path / "time.txt"), "--label", "x",
                          "--readme", str(readme)]) == 0
    assert "| filter, model sfdr | 1 | 3,400 | 200 |" in readme.read_text()


def test_command_line_fails_on_a_missing_time_report(tmp_path, capsys):
    build_tree(tmp_path)
    assert runtable.main([str(tmp_path), "--time", str(tmp_path / "absent.txt"), "--label", "x"]) == 1
    assert "error" in capsys.readouterr().err
