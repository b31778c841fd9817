import numpy as np
import pytest

from dunstrobe import duty
from dunstrobe.duty import DutyError

PERIOD = 250e-12


def clock(high, cycles=10, edge=20e-12, step=0.5e-12, low=0.0, top=0.7):
    """Trapezoid clock with `high` measured between the half-swing crossings."""
    knots_t, knots_v = [0.0], [low]
    for k in range(cycles):
        start = 50e-12 + k * PERIOD
        knots_t += [start - edge / 2, start + edge / 2, start + high - edge / 2, start + high + edge / 2]
        knots_v += [low, top, top, low]
    stop = 50e-12 + cycles * PERIOD
    knots_t.append(stop)
    knots_v.append(low)
    time = np.arange(0.0, stop, step)
    return time, np.interp(time, knots_t, knots_v)


def test_known_high_time():
    time, signal = clock(high=130e-12)
    result = duty.duty(time, signal, 0.35)
    assert result["period"] == pytest.approx(PERIOD, abs=0.05e-12)
    assert result["error"] == pytest.approx(5e-12, abs=0.1e-12)


def test_short_high_time_is_negative():
    time, signal = clock(high=120e-12)
    assert duty.duty(time, signal, 0.35)["error"] == pytest.approx(-5e-12, abs=0.1e-12)


def test_inverted_clock_swaps_the_sign():
    time, signal = clock(high=130e-12)
    assert duty.duty(time, -signal, -0.35)["error"] == pytest.approx(-5e-12, abs=0.1e-12)


def test_rising_and_falling_are_told_apart():
    time, signal = clock(high=100e-12, cycles=4)
    rising, falling = duty.crossings(time, signal, 0.35)
    assert rising[0] == pytest.approx(50e-12, abs=0.1e-12)
    assert falling[0] == pytest.approx(150e-12, abs=0.1e-12)


def test_threshold_off_centre_moves_the_error():
    time, signal = clock(high=125e-12, edge=40e-12)
    assert duty.duty(time, signal, 0.35)["error"] == pytest.approx(0.0, abs=0.1e-12)
    assert duty.duty(time, signal, 0.175)["error"] == pytest.approx(20e-12, abs=0.2e-12)


def test_start_time_leaves_out_early_cycles():
    time, signal = clock(high=130e-12, cycles=4)
    with pytest.raises(DutyError):
        duty.duty(time, signal, 0.35, start=3 * PERIOD)


def test_flat_or_missing_waveform_raises():
    time = np.linspace(0, 1e-9, 100)
    with pytest.raises(DutyError):
        duty.duty(time, np.full(100, 0.2), 0.35)
    with pytest.raises(DutyError):
        duty.duty([], [], 0.35)
    with pytest.raises(DutyError):
        duty.duty(time, np.zeros(50), 0.35)
