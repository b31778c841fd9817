import numpy as np
import pytest

from dunstrobe import eye
from dunstrobe.eye import EyeError

UI = 125e-12
BITS = np.array([0, 1, 1, 0, 1, 0, 0, 0, 1, 1, 1, 0, 0, 1, 0, 1, 1, 0, 1, 0, 0, 1, 1, 0])


def nrz(levels, edge, shifts=None, step=0.5e-12, start=2 * UI):
    """Levels held for one UI each, joined by linear ramps of `edge` centred on the bit boundaries."""
    shifts = np.zeros(len(levels)) if shifts is None else shifts
    knots_t, knots_v = [0.0], [levels[0]]
    for k in range(1, len(levels)):
        boundary = start + k * UI + shifts[k]
        knots_t += [boundary - edge / 2, boundary + edge / 2]
        knots_v += [levels[k - 1], levels[k]]
    stop = start + (len(levels) + 2) * UI
    knots_t.append(stop)
    knots_v.append(levels[-1])
    time = np.arange(0.0, stop, step)
    return time, np.interp(time, knots_t, knots_v)


def centres(count, offset=0.0, start=2 * UI):
    return start + (np.arange(1, count - 1) + 0.5) * UI + offset


def test_width_at_low_vref_loses_half_an_edge():
    time, voltage = nrz(0.3 * BITS, edge=50e-12)
    result = eye.measure(time, voltage, 0.075, centres(len(BITS)), BITS[1:-1])
    assert result.width_ui == pytest.approx(0.8, abs=0.01)
    assert result.height_mv == pytest.approx(300, abs=1)
    assert result.centre_ui == pytest.approx(0.0, abs=0.01)


def test_centre_reported_against_clock_sign():
    time, voltage = nrz(0.3 * BITS, edge=50e-12)
    late = eye.measure(time, voltage, 0.075, centres(len(BITS), 0.2 * UI), BITS[1:-1])
    assert late.centre_ui == pytest.approx(-0.2, abs=0.01)
    assert late.width_ui == pytest.approx(0.8, abs=0.01)


def test_height_takes_inner_levels_of_intersymbol_interference():
    post = 0.3 * BITS + 0.05 * np.roll(BITS, 1)
    pre = 0.3 * BITS + 0.05 * np.roll(BITS, -1)
    for levels in (post, pre):
        time, voltage = nrz(levels, edge=20e-12)
        result = eye.measure(time, voltage, 0.175, centres(len(BITS)), BITS[1:-1])
        assert result.height_mv == pytest.approx(250, abs=1)


def test_one_late_or_early_edge_closes_width_alike():
    for shift in (12.5e-12, -12.5e-12):
        shifts = np.zeros(len(BITS))
        shifts[8] = shift
        time, voltage = nrz(0.3 * BITS, edge=20e-12, shifts=shifts)
        result = eye.measure(time, voltage, 0.15, centres(len(BITS)), BITS[1:-1])
        assert result.width_ui == pytest.approx(0.9, abs=0.01)


def test_bits_decide_a_closed_eye():
    time, voltage = nrz(0.3 * BITS, edge=20e-12)
    wrong = BITS[1:-1].copy()
    wrong[4] ^= 1
    result = eye.measure(time, voltage, 0.15, centres(len(BITS)), wrong)
    assert result.width_ui == 0.0 and result.height_mv < 0


def test_period_fold_finds_centre():
    time, voltage = nrz(0.3 * BITS, edge=50e-12)
    result = eye.measure_period(time, voltage, 0.075, UI, start=2 * UI, stop=time[-1])
    assert result.width_ui == pytest.approx(0.8, abs=0.01)
    assert result.height_mv == pytest.approx(300, abs=1)
    assert abs(result.centre_ui) < 0.05


def test_truncated_waveform_raises():
    time, voltage = nrz(0.3 * BITS, edge=20e-12)
    keep = time < 10 * UI
    with pytest.raises(EyeError):
        eye.measure(time[keep], voltage[keep], 0.15, centres(len(BITS)), BITS[1:-1])


def test_garbled_inputs_raise():
    time, voltage = nrz(0.3 * BITS, edge=20e-12)
    clock = centres(len(BITS))
    broken = voltage.copy()
    broken[100] = np.nan
    with pytest.raises(EyeError):
        eye.measure(time, broken, 0.15, clock, BITS[1:-1])
    with pytest.raises(EyeError):
        eye.measure(time, voltage, 0.15, clock, BITS[2:-1])
    with pytest.raises(EyeError):
        eye.measure(time, voltage[:-1], 0.15, clock)
    with pytest.raises(EyeError):
        eye.measure(time, np.zeros_like(voltage), 0.15, clock)
    with pytest.raises(EyeError):
        eye.measure_period(time, np.zeros_like(voltage), 0.15, UI)
