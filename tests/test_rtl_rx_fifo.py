import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "bench"))

from logic import LogicError, compile_bench, simulate, summary


@pytest.fixture(scope="module")
def bench(tmp_path_factory):
    return compile_bench(tmp_path_factory.mktemp("rx_fifo"), "rx_fifo_tb", ["rx_fifo.sv"])


# the receive divider's 500 ps in a long stream, a slower writer, and a faster one for a read burst
@pytest.mark.parametrize("period,burst", [(500, 40), (530, 40), (470, 4)])
def test_words_cross_in_order(bench, period, burst):
    text = simulate(bench, [f"+write_period={period}", f"+burst={burst}"])
    passed, failed = summary(text)
    assert failed == 0, text
    assert passed >= burst + 6


def test_missing_argument_gives_no_summary(bench):
    with pytest.raises(LogicError):
        summary(simulate(bench, ["+burst=4"]))


def test_faster_writer_over_a_long_stream_overflows(bench):
    passed, failed = summary(simulate(bench, ["+write_period=470", "+burst=40"]))
    assert failed > 0
