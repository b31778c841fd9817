import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "bench"))

from logic import LogicError, bench_result, reset_result

CASE = Path(__file__).resolve().parent / "cases" / "logic_bench.txt"
RESET_CASE = Path(__file__).resolve().parent / "cases" / "logic_reset.txt"


def test_totals_and_first_training():
    assert bench_result(CASE.read_text()) == (1154, 2, 16.342)


def test_failure_count_must_match_the_failed_checks():
    text = CASE.read_text().replace("failures = 2", "failures = 1")
    with pytest.raises(LogicError):
        bench_result(text)


def test_a_bench_stopped_before_its_totals_fails():
    text = CASE.read_text().split("checks =")[0]
    with pytest.raises(LogicError):
        bench_result(text)


def test_reset_unknowns_and_precharge_read():
    assert reset_result(RESET_CASE.read_text()) == (3, 3, 1, 3)


def test_reset_count_must_match_its_reports_and_summary():
    text = RESET_CASE.read_text()
    with pytest.raises(LogicError):
        reset_result(text.replace("reset_unknowns = 3", "reset_unknowns = 2"))
    with pytest.raises(LogicError):
        reset_result(text.replace("40 passed, 4 failed", "41 passed, 3 failed"))
    with pytest.raises(LogicError):
        reset_result(text.replace("unknown output after reset at 3000000\n", ""))
    with pytest.raises(LogicError):
        reset_result(text.replace("precharge check failed: released", "precharge check: released"))


def test_reset_without_its_figures_fails():
    text = RESET_CASE.read_text()
    for line in ("reset_unknowns = 3\n", "40 passed, 4 failed\n", "reset_precharge_checks = 3\n",
                 "reset_precharge_failures = 1\n", "precharge_release_cycles = 3\n"):
        with pytest.raises(LogicError):
            reset_result(text.replace(line, ""))
