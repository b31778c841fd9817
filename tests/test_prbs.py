import numpy as np
import pytest

from dunstrobe import prbs
from dunstrobe.prbs import AlignmentError


def test_recurrence_and_period():
    bits = prbs.prbs7(400, seed=0x5A)
    n = np.arange(7, 400)
    assert np.array_equal(bits[n], bits[n - 6] ^ bits[n - 7])
    assert np.array_equal(bits[:127], bits[127:254])
    assert int(bits[:127].sum()) == 64
    assert not any(np.array_equal(bits[:127], np.roll(bits[:127], k)) for k in range(1, 127))


def test_known_first_bits_from_all_ones():
    assert prbs.prbs7(14, seed=0x7F).tolist() == [0, 0, 0, 0, 0, 0, 1, 0, 0, 0, 0, 0, 1, 1]


def test_seed_out_of_range_raises():
    for seed in (0, 128):
        with pytest.raises(ValueError):
            prbs.prbs7(10, seed)


def test_alignment_found_with_errors():
    sent = prbs.prbs7(127 + 60, seed=0x7F)
    received = sent[37:37 + 120].copy()
    received[[3, 50, 119]] ^= 1
    found = prbs.align(received)
    assert (found.shift, found.errors, found.bits) == (37, 3, 120)


def test_alignment_against_other_seed():
    sent = prbs.prbs7(40, seed=0x21)
    assert prbs.align(sent, seed=0x21).shift == 0
    assert prbs.align(sent, seed=0x7F).shift != 0


def test_slipped_burst_counts_errors_at_expected_shift():
    sent = prbs.prbs7(128)
    slipped = sent[1:]
    assert prbs.align(slipped).shift == 1
    checked = prbs.compare(slipped, shift=0)
    assert checked.errors > 40 and checked.bits == 127


def test_compare_counts_every_bit():
    sent = prbs.prbs7(254)
    received = sent.copy()
    received[[0, 253]] ^= 1
    assert prbs.compare(received, shift=0) == prbs.Comparison(0, 2, 254)
    assert prbs.compare(sent[5:], shift=5).errors == 0


def test_first_and_last_bit_errors_seen_in_both_orders():
    sent = prbs.prbs7(64)
    first = sent.copy()
    first[0] ^= 1
    last = sent.copy()
    last[-1] ^= 1
    assert prbs.align(first).errors == 1 and prbs.align(first).shift == 0
    assert prbs.align(last).errors == 1 and prbs.align(last).shift == 0


def test_short_sequence_raises():
    with pytest.raises(AlignmentError):
        prbs.align(prbs.prbs7(10))
    with pytest.raises(AlignmentError):
        prbs.compare(prbs.prbs7(10))


def test_garbled_sequence_raises():
    with pytest.raises(AlignmentError):
        prbs.align(np.full(40, 0.4))
    with pytest.raises(AlignmentError):
        prbs.align(np.zeros(127, dtype=int))
    with pytest.raises(AlignmentError):
        prbs.compare(np.zeros((4, 8), dtype=int))
