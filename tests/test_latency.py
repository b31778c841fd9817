import numpy as np
import pytest

from dunstrobe import latency, prbs
from dunstrobe.latency import LatencyError

UNIT = 125e-12
BITS = prbs.prbs7(60)


def waveform(delay, sign=1.0, step=1e-12):
    time = np.arange(0.0, (len(BITS) + 6) * UNIT, step)
    index = np.floor((time - delay) / UNIT).astype(int)
    levels = np.where((index >= 0) & (index < len(BITS)), 2.0 * BITS[np.clip(index, 0, len(BITS) - 1)] - 1, -1.0)
    return time, sign * 0.3 * levels


def test_known_delay_found():
    time, signal = waveform(delay=210e-12)
    found = latency.bit_delay(time, signal, BITS, UNIT, (100e-12, 400e-12), steps=301)
    assert found == pytest.approx(210e-12, abs=UNIT / 2)


def test_delay_a_bit_later_is_told_apart():
    early = latency.bit_delay(*waveform(delay=150e-12), BITS, UNIT, (0.0, 500e-12), steps=501)
    late = latency.bit_delay(*waveform(delay=275e-12), BITS, UNIT, (0.0, 500e-12), steps=501)
    assert late - early == pytest.approx(UNIT, abs=UNIT / 4)


def test_inverted_signal_does_not_match_its_delay():
    time, signal = waveform(delay=210e-12, sign=-1.0)
    found = latency.bit_delay(time, signal, BITS, UNIT, (100e-12, 400e-12), steps=301)
    assert abs(found - 210e-12) > UNIT / 2


def test_short_record_or_bad_bits_raise():
    time, signal = waveform(delay=210e-12)
    with pytest.raises(LatencyError):
        latency.bit_delay(time[:1000], signal[:1000], BITS, UNIT, (100e-12, 400e-12))
    with pytest.raises(LatencyError):
        latency.bit_delay(time, signal, np.ones(60, dtype=int), UNIT, (100e-12, 400e-12))
    with pytest.raises(LatencyError):
        latency.bit_delay(time, signal, [0, 1, 2] * 20, UNIT, (100e-12, 400e-12))
    with pytest.raises(LatencyError):
        latency.bit_delay([], [], BITS, UNIT, (100e-12, 400e-12))
