import os

import pytest

from dunstrobe import runtime


def bench_run(root, parts, text, start, end):
    folder = root.joinpath(*parts)
    folder.mkdir(parents=True)
    command = folder / "command.log.cmd"
    command.write_text("python3 bench/x.py\n")
    log = folder / "command.log"
    log.write_text(text)
    os.utime(command, (start, start))
    os.utime(log, (end, end))


def test_runs_and_faults_are_summed_by_bench(tmp_path):
    bench_run(tmp_path, ("spec", "dcdl", "tt"), "range_ps = 468\ncpu_s = 30\n", 1000, 1040)
    bench_run(tmp_path, ("spec", "dcdl", "ss_wires_2"), "cpu_s = 90\n", 1000, 1100)
    bench_run(tmp_path, ("faults", "swapped", "spec", "dcdl", "tt"), "cpu_s = 60\n", 1000, 1500)
    found, unread = runtime.runs(tmp_path)
    assert unread == []
    assert [(run.bench, run.where, run.fault, run.cpu_s, run.wall_s) for run in found] == [
        ("dcdl", "tt", "swapped", 60.0, 500.0), ("dcdl", "ss_wires_2", "", 90.0, 100.0), ("dcdl", "tt", "", 30.0, 40.0)]
    text = runtime.table(found, tests_cpu_s=120, limits={"dcdl": 20})
    # 30 + 90 s is 2.0 minutes against two runs of 2; the fault's 60 s is 1.0 against 2; tests 2.0 against 3
    assert "| dcdl | 2 | 2.0 | 4.0 |" in text
    assert "| dcdl (fault) | 1 | 1.0 | 2.0 |" in text
    assert "| today's benches | | 5.0 | 124 |" in text
    # 500 s of wall time is within a third of 1200 s, 100 s too
    assert "| dcdl | tt | swapped | 60 | 500 | 120 | 1200 | no |" in text
    assert "| dcdl | ss_wires_2 | - | 90 | 100 | 120 | 1200 | yes |" in text


def test_a_run_without_its_cpu_fails(tmp_path):
    bench_run(tmp_path, ("spec", "cal", "tt"), "pullup_ohm = 61\n", 0, 10)
    with pytest.raises(runtime.RuntimeTableError, match="printed no cpu_s"):
        runtime.runs(tmp_path)


def test_a_bench_outside_the_table_fails(tmp_path):
    bench_run(tmp_path, ("spec", "nokit", "tt"), "cpu_s = 1\n", 0, 10)
    with pytest.raises(runtime.RuntimeTableError, match="no line in the CPU table"):
        runtime.runs(tmp_path)


def test_a_log_outside_a_bench_run_is_listed(tmp_path):
    bench_run(tmp_path, ("spec", "cal", "tt"), "cpu_s = 5\n", 0, 10)
    (tmp_path / "faults" / "odd").mkdir(parents=True)
    (tmp_path / "faults" / "odd" / "command.log").write_text("")
    found, unread = runtime.runs(tmp_path)
    assert len(found) == 1
    assert unread == [tmp_path / "faults" / "odd" / "command.log"]
    assert runtime.table(found, unread=unread).startswith(f"not a bench run: {unread[0]}")


def test_timeouts_default_to_thirty_minutes(tmp_path):
    config = tmp_path / "x.toml"
    config.write_text('[[bench]]\nname = "lane"\nminutes = 40\n[[bench]]\nname = "cal"\n')
    assert runtime.timeouts(config) == {"lane": 40, "cal": 30}


def test_the_fine_run_takes_the_delay_line_budget(tmp_path):
    bench_run(tmp_path, ("spec", "dcdl_fine", "tt"), "reversals = 0\ncpu_s = 45\n", 0, 50)
    found, _ = runtime.runs(tmp_path)
    assert "| dcdl_fine | 1 | 0.8 | 2.0 |" in runtime.table(found)
