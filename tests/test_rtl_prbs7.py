import re
import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "bench"))

from logic import compile_bench, simulate

PRBS7_SEEDS = ["7f", "35"]


def reference_bits(seed, count):
    bits = [(seed >> i) & 1 for i in range(7)]
    while len(bits) < count:
        bits.append(bits[-6] ^ bits[-7])
    return bits[:count]


def words_of(bits):
    return [sum(bit << i for i, bit in enumerate(bits[k:k + 8])) for k in range(0, len(bits), 8)]


def run(tmp_path, seed, flip):
    target = compile_bench(tmp_path, "prbs7_tb", ["prbs7.sv"])
    text = simulate(target, [f"+seed={seed}", f"+flip={flip}"])
    words = {int(k): int(v, 16) for k, v in re.findall(r"^word (\d+) = ([0-9a-f]+)$", text, re.MULTILINE)}
    figures = dict(re.findall(r"^(\w+) = ([0-9a-f]+)$", text, re.MULTILINE))
    return words, figures, text


@pytest.mark.parametrize("seed", PRBS7_SEEDS)
def test_generator_matches_the_polynomial(tmp_path, seed):
    words, figures, text = run(tmp_path, seed, -1)
    expected = words_of(reference_bits(int(seed, 16), 64 * 8))
    assert [words[i] for i in range(64)] == expected, text
    assert int(figures["after_period"], 16) == expected[0]


def test_first_words_from_all_ones():
    assert words_of(reference_bits(0x7F, 16)) == [0x7F, 0x20]


def test_clean_stream_has_no_errors(tmp_path):
    _, figures, text = run(tmp_path, "7f", -1)
    assert figures["errors"] == "0", text


def test_one_wrong_bit_counts_three_times(tmp_path):
    _, figures, text = run(tmp_path, "7f", 100)
    assert figures["errors"] == "3", text


def test_stuck_low_input_counts_every_bit(tmp_path):
    _, figures, text = run(tmp_path, "7f", -1)
    assert figures["stuck_errors"] == "24", text


def test_missing_argument_gives_no_figures(tmp_path):
    target = compile_bench(tmp_path, "prbs7_tb", ["prbs7.sv"])
    text = simulate(target, ["+seed=7f"])
    assert "case arguments missing" in text and "errors =" not in text
