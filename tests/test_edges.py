import numpy as np
import pytest

from dunstrobe import edges

UNIT = 125e-12


def ramp_wave(levels, edge, unit=UNIT, step=0.5e-12):
    """Piecewise-linear bit stream of 0/1 levels with linear edges of the given 0-100 % time."""
    time = np.arange(0, unit * len(levels), step)
    index = np.minimum((time / unit + 1e-9).astype(int), len(levels) - 1)
    level = np.asarray(levels, dtype=float)[index]
    previous = np.asarray([levels[0]] + list(levels[:-1]), dtype=float)[index]
    ramp = np.clip((time - index * unit) / edge, 0, 1) if edge else np.ones_like(time)
    value = previous + (level - previous) * ramp
    return time, value


def test_crossing_times():
    time = np.array([0.0, 1.0, 2.0, 3.0])
    value = np.array([0.0, 1.0, 1.0, 0.0])
    rising, falling = edges.crossings(time, value, 0.25)
    assert rising == pytest.approx([0.25])
    assert falling == pytest.approx([2.75])


def test_transition_time_of_linear_edge():
    time, value = ramp_wave([0, 1, 1, 0, 0, 1, 0], edge=30e-12)
    rising, falling = edges.transition_times(time, value, 0.0, 1.0)
    assert rising == pytest.approx([18e-12, 18e-12], abs=0.6e-12)
    assert falling == pytest.approx([18e-12, 18e-12], abs=0.6e-12)


def test_slow_rise_and_fast_fall_not_swapped():
    time = np.linspace(0, 400e-12, 4001)
    value = np.interp(time, [0, 50e-12, 100e-12, 200e-12, 210e-12, 400e-12], [0, 0, 1, 1, 0, 0])
    rising, falling = edges.transition_times(time, value, 0.0, 1.0)
    assert rising == pytest.approx([30e-12], abs=0.2e-12)
    assert falling == pytest.approx([6e-12], abs=0.2e-12)


def test_runt_pulse_ignored():
    time = np.linspace(0, 100e-12, 1001)
    value = np.interp(time, [0, 20e-12, 40e-12, 60e-12], [0, 0.5, 0, 0])
    rising, falling = edges.transition_times(time, value, 0.0, 1.0)
    assert rising.size == 0 and falling.size == 0


def test_duty_error_sign_and_size():
    time = np.linspace(0, 2000e-12, 20001)
    period = 2 * UNIT
    value = ((time % period) < UNIT + 4e-12).astype(float)
    assert edges.duty_error(time, value, 0.5, UNIT) == pytest.approx(8e-12, abs=0.3e-12)
    value = ((time % period) < UNIT - 4e-12).astype(float)
    assert edges.duty_error(time, value, 0.5, UNIT) == pytest.approx(-8e-12, abs=0.3e-12)


def test_duty_error_of_data_uses_single_unit_pulses():
    time, value = ramp_wave([0, 1, 1, 1, 0, 1, 0, 0, 1, 0], edge=0)
    assert edges.duty_error(time, value, 0.5, UNIT) == pytest.approx(0, abs=1e-12)


def test_no_pulses_raises():
    time = np.linspace(0, 1e-9, 100)
    with pytest.raises(ValueError):
        edges.duty_error(time, np.zeros_like(time), 0.5, UNIT)


def test_truncated_or_garbled_waveform_raises():
    with pytest.raises(ValueError):
        edges.crossings(np.array([0.0, 1.0, 2.0]), np.array([0.0, 1.0]), 0.5)
    with pytest.raises(ValueError):
        edges.crossings(np.array([0.0, 1.0, 2.0]), np.array([0.0, np.nan, 1.0]), 0.5)
    with pytest.raises(ValueError):
        edges.crossings(np.array([0.0, 2.0, 1.0]), np.array([0.0, 1.0, 0.0]), 0.5)


def test_repeated_time_point_kept_once():
    rising, _ = edges.crossings(np.array([0.0, 1.0, 1.0, 2.0]), np.array([0.0, 0.2, 0.4, 1.0]), 0.7)
    assert rising == pytest.approx([1.5])


def two_bursts(first_high, second_high, step=0.25e-12):
    """A strobe at rest low, a burst of 16 one-unit pulses, a two-unit gap, another burst, then rest."""
    edges_at, t = [], 1e-9
    for high in (first_high, second_high):
        for k in range(8):
            edges_at += [t, t + high]
            t += 2 * UNIT
        t += UNIT
    time = np.arange(0, t + 1e-9, step)
    value = np.zeros_like(time)
    for rise, fall in zip(edges_at[::2], edges_at[1::2]):
        value[(time >= rise) & (time < fall)] = 1.0
    return time, value


@pytest.mark.parametrize("first, second", [(UNIT + 5e-12, UNIT - 2e-12), (UNIT - 2e-12, UNIT + 5e-12)])
def test_burst_duty_errors_in_order(first, second):
    time, value = two_bursts(first, second)
    errors = edges.burst_duty_errors(time, value, 0.5, UNIT, bursts=2)
    assert errors == pytest.approx([2 * (first - UNIT), 2 * (second - UNIT)], abs=0.3e-12)


def test_burst_count_checked():
    time, value = two_bursts(UNIT + 5e-12, UNIT - 2e-12)
    with pytest.raises(ValueError):
        edges.burst_duty_errors(time, value, 0.5, UNIT, bursts=3)
    with pytest.raises(ValueError):
        edges.burst_duty_errors(time[: time.size // 3], value[: time.size // 3], 0.5, UNIT, bursts=2)
