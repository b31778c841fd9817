import re
import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "bench"))

from logic import compile_bench, simulate


def bits_of(words):
    return [(word >> i) & 1 for word in words for i in range(8)]


def lists(text, name):
    found = re.findall(rf"^{name} (\d+) = ([0-9a-f]+)$", text, re.MULTILINE)
    return [int(value, 16) for _, value in sorted(found, key=lambda item: int(item[0]))]


def word_offset(stream, words):
    # first bit position of stream at which the words appear back to back
    bits = bits_of(words)
    for start in range(len(stream) - len(bits) + 1):
        if stream[start:start + len(bits)] == bits:
            return start
    raise AssertionError("words not found in the stream")


@pytest.fixture(scope="module")
def bench(tmp_path_factory):
    return compile_bench(tmp_path_factory.mktemp("ser_des"), "ser_des_tb", ["ser8to4.sv", "des4to8.sv"])


def run(bench, slip):
    text = simulate(bench, [f"+slip={slip}"])
    sent = lists(text, "sent")
    stream = lists(text, "mux_bit")
    received = lists(text, "received")
    violations = int(re.search(r"^window_violations = (\d+)$", text, re.MULTILINE).group(1))
    return sent, stream, received, violations


def test_serialiser_sends_bit_zero_first_and_holds_every_window(bench):
    sent, stream, _, violations = run(bench, 0)
    assert violations == 0
    start = word_offset(stream, sent[:32])
    assert start % 8 == 0


def test_swapped_pairs_would_not_match(bench):
    sent, stream, _, _ = run(bench, 0)
    swapped = [((w & 0x33) << 2) | ((w & 0xCC) >> 2) for w in sent[:32]]
    with pytest.raises(AssertionError):
        word_offset(stream, swapped)


@pytest.mark.parametrize("slip", [0, 3, 7])
def test_deserialiser_words_start_slip_bits_early(bench, slip):
    _, stream, received, _ = run(bench, 0)
    _, _, received_slipped, _ = run(bench, slip)
    base = word_offset(stream, received[2:12])
    slipped = word_offset(stream, received_slipped[2:12])
    assert base - slipped == slip
    assert base % 4 == 0


def test_missing_argument_stops_the_bench(bench):
    text = simulate(bench, [])
    assert "case arguments missing" in text and "window_violations" not in text
