import math
import re
import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "bench"))

from logic import compile_bench, figures, simulate

SLICERS = 8
STEP_MV = 3.0


def expected_trim(offset_mv):
    # largest code whose threshold still lies below the offset; with noiseless decisions the
    # vote counts of k and k + 1 tie and k is kept
    return 16 + math.ceil(offset_mv / STEP_MV) - 1


@pytest.fixture(scope="module")
def bench(tmp_path_factory):
    return compile_bench(tmp_path_factory.mktemp("cal_slicers"), "cal_slicers_tb", ["cal_engine.sv"])


def run(bench, mode):
    text = simulate(bench, [f"+mode={mode}"] if mode else [])
    trims = {int(k): int(v) for k, v in re.findall(r"^trim (\d+) = (\d+)$", text, re.MULTILINE)}
    return figures(text), trims, text


def test_each_slicer_nulled_to_its_own_offset(bench):
    values, trims, text = run(bench, "normal")
    assert values["fail"] == 0, text
    assert values["loaded"] == 1
    assert values["selected_after"] == 0
    assert [trims[k] for k in range(SLICERS)] == [expected_trim(-20.0 + 5.3 * k) for k in range(SLICERS)]


def test_known_trims():
    assert expected_trim(-20.0) == 9
    assert expected_trim(17.1) == 21


def test_stuck_slicer_fails_and_loads_nothing(bench):
    values, _, text = run(bench, "stuck")
    assert values["fail"] == 8, text
    assert values["loaded"] == 0
    assert values["selected_after"] == 0


def test_no_words_times_out(bench):
    values, _, text = run(bench, "no_words")
    assert values["fail"] == 8, text
    assert values["loaded"] == 0
    assert values["cycles"] < 1000


def test_missing_argument_gives_no_figures(bench):
    values, _, text = run(bench, None)
    assert "fail" not in values
