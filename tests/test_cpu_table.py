import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "tools"))
import cpu_table  # noqa: E402


def log(folder, text, name="run.log"):
    folder.mkdir(parents=True, exist_ok=True)
    (folder / name).write_text(text)


def finished(tmp_path):
    run = tmp_path / "pyro"
    log(run / "spec" / "thd" / "tt", "thd_pct = 1.9\n\ncpu_s = 9.00\n")
    log(run / "spec" / "thd" / "tt_sample_1", "cpu_s = 10.00\n")
    log(run / "spec" / "thd" / "tt_sample_2", "cpu_s = 12.00\n")
    log(run / "spec" / "thd" / "ff_hot_sample_1", "cpu_s = 30.00\n")
    log(run / "spec" / "model" / "tt", "z10_mohm = 3.9\ncpu_s = 40.5\n", name="command.log")
    log(run / "faults" / "cf_plate_length" / "run" / "spec" / "model" / "tt", "cpu_s = 41.5\n", name="command.log")
    return run


def test_runs_are_counted_by_bench_corner_and_sample(tmp_path):
    table = {(row["bench"], row["fault"]): row for row in cpu_table.rows("pyro", cpu_table.runs(finished(tmp_path)))}
    thd = table[("thd", "")]
    assert (thd["runs"], thd["corners"], thd["samples"]) == (4, 2, 2)
    assert thd["total"] == pytest.approx(61.0) and thd["mean"] == pytest.approx(15.25)
    assert table[("model", "")]["total"] == pytest.approx(40.5)
    assert table[("model", "cf_plate_length")]["total"] == pytest.approx(41.5)


def test_fault_runs_come_after_the_run_itself(tmp_path):
    faults = [row["fault"] for row in cpu_table.rows("pyro", cpu_table.runs(finished(tmp_path)))]
    assert faults == ["", "", "cf_plate_length"]


def test_table_gives_the_total_and_the_whole_run(tmp_path, capsys):
    ci = tmp_path / "ci_time.txt"
    ci.write_text("wall_s = 1200\ncpu_s = 7000\ncores = 8\n")
    code = cpu_table.main([str(finished(tmp_path)), "--ci", str(ci), "--command", "make ci-cost"])
    printed = capsys.readouterr().out
    assert code == 0
    assert "| pyro | thd | 4 | 2 | 2 | 15.2 | 61 |" in printed
    assert "| pyro | model (fault cf_plate_length) | 1 | 1 |  | 41.5 | 42 |" in printed
    assert "take 143 CPU-s in all" in printed
    assert "took 7000 CPU-s and 1200 s of wall time on 8 cores" in printed
    assert f"Made by `make ci-cost` from `{tmp_path / 'pyro'}`." in printed


@pytest.mark.parametrize("text", ["thd_pct = 1.9\n", "cpu_s = 1.0\ncpu_s = 2.0\n", "cpu_s = fast\n", "cpu_s = 0\n"])
def test_a_run_without_one_processor_time_fails(tmp_path, capsys, text):
    run = finished(tmp_path)
    log(run / "spec" / "ac" / "tt", text)
    assert cpu_table.main([str(run), "--command", "x"]) == 1
    assert "Error:" in capsys.readouterr().err


def test_a_folder_that_is_no_run_fails(tmp_path, capsys):
    assert cpu_table.main([str(tmp_path), "--command", "x"]) == 1
    assert "not a finished signoff run" in capsys.readouterr().err


def test_a_garbled_ci_record_fails(tmp_path, capsys):
    ci = tmp_path / "ci_time.txt"
    ci.write_text("wall_s = 1200\ncpu_s = lots\ncores = 8\n")
    assert cpu_table.main([str(finished(tmp_path)), "--ci", str(ci), "--command", "x"]) == 1
    ci.write_text("wall_s = 1200\n")
    assert cpu_table.main([str(finished(tmp_path)), "--ci", str(ci), "--command", "x"]) == 1
