import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "bench"))

from logic import LogicError, bench_result, reset_result

CASE = Path(__file__).resolve().parent / "cases" / "logic_bench.txt"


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


def test_reset_unknowns_read():
    assert reset_result("reset_unknowns = 3\n38 passed, 3 failed\n") == 3


def test_reset_without_its_figure_fails():
    with pytest.raises(LogicError):
        reset_result("41 passed, 0 failed\n")
    with pytest.raises(LogicError):
        reset_result("reset_unknowns = 0\n")
