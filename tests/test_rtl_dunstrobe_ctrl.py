import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "bench"))

from logic import compile_sources, reset_result, rtl_sources, simulate, summary


@pytest.fixture(scope="module")
def reset_bench(tmp_path_factory):
    return compile_sources(tmp_path_factory.mktemp("reset"), "dunstrobe_ctrl_reset_tb", rtl_sources())


# vref_precharge high in reset and released on the second clk_word edge after it, with no unknown output
def test_precharge_released_on_the_second_edge_after_reset(reset_bench):
    text = simulate(reset_bench)
    assert reset_result(text) == (0, 3, 0, 2), text
    assert summary(text) == (44, 0)


# drive_en forced unknown at one of the 41 checks of the outputs must be counted exactly once
def test_reset_counts_a_planted_unknown_once(reset_bench):
    text = simulate(reset_bench, ["+plant_unknown"])
    assert "unknown output after reset with drive_en planted" in text, text
    assert reset_result(text) == (1, 3, 0, 2)
    assert summary(text) == (43, 1)


# a precharge held high after reset fails both release checks
def test_precharge_held_after_reset_fails(reset_bench):
    text = simulate(reset_bench, ["+plant_precharge"])
    assert reset_result(text) == (0, 3, 2, -1), text
    assert summary(text) == (42, 2)
