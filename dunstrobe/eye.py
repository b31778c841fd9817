from dataclasses import dataclass

import numpy as np

POINTS_PER_UI = 250


class EyeError(ValueError):
    pass


@dataclass(frozen=True)
class Eye:
    height_mv: float
    width_ui: float
    centre_ui: float
    vref: float
    ui: float
    phase: np.ndarray
    traces: np.ndarray
    ones: np.ndarray


def _waveform(time, voltage):
    time = np.asarray(time, dtype=float)
    voltage = np.asarray(voltage, dtype=float)
    if time.ndim != 1 or time.shape != voltage.shape or time.size < 2:
        raise EyeError("time and voltage must be flat arrays of one length")
    if not (np.all(np.isfinite(time)) and np.all(np.isfinite(voltage))):
        raise EyeError("waveform holds values that are not finite")
    if np.any(np.diff(time) < 0):
        raise EyeError("time is not monotonic")
    return time, voltage


def threshold_crossings(time, voltage, level):
    """Times at which the waveform crosses the level, linearly interpolated."""
    above = voltage > level
    index = np.flatnonzero(above[1:] != above[:-1])
    v0, v1 = voltage[index], voltage[index + 1]
    return time[index] + (level - v0) / (v1 - v0) * (time[index + 1] - time[index])


def _opening(phase, margin):
    """Width and centre of the open region around the largest margin."""
    best = int(np.argmax(margin))
    if margin[best] <= 0:
        return 0.0, float(phase[best])
    left = best
    while left > 0 and margin[left - 1] > 0:
        left -= 1
    right = best
    while right < margin.size - 1 and margin[right + 1] > 0:
        right += 1
    start, stop = phase[left], phase[right]
    if left > 0:
        start -= margin[left] / (margin[left] - margin[left - 1]) * (phase[left] - phase[left - 1])
    if right < margin.size - 1:
        stop += margin[right] / (margin[right] - margin[right + 1]) * (phase[right + 1] - phase[right])
    return float(stop - start), float(0.5 * (start + stop))


def measure(time, voltage, vref, clock, bits=None, points=POINTS_PER_UI):
    """Eye of a waveform around each sampling instant in `clock`.

    Each trace spans one UI either side of its instant. A trace is a one when its
    bit is 1, or, with no bits given, when it is above vref at its instant.
    Height is the inner opening at the centre of the widest opening at vref, and
    centre_ui is that centre relative to the clock instants."""
    time, voltage = _waveform(time, voltage)
    clock = np.asarray(clock, dtype=float)
    if clock.ndim != 1 or clock.size < 4:
        raise EyeError("at least four sampling instants are needed")
    ui = float(np.median(np.diff(clock)))
    if ui <= 0:
        raise EyeError("sampling instants are not increasing")
    if clock[0] - ui < time[0] or clock[-1] + ui > time[-1]:
        raise EyeError("waveform does not cover one UI either side of every sampling instant")

    phase = np.linspace(-1.0, 1.0, 2 * points + 1)
    traces = np.interp(clock[:, None] + phase[None, :] * ui, time, voltage)
    if bits is None:
        ones = traces[:, points] > vref
    else:
        bits = np.asarray(bits)
        if bits.shape != clock.shape or not np.all((bits == 0) | (bits == 1)):
            raise EyeError("bits must be one 0 or 1 for each sampling instant")
        ones = bits.astype(bool)
    if ones.all() or not ones.any():
        raise EyeError("eye needs both ones and zeros")

    one_low = traces[ones].min(axis=0)
    zero_high = traces[~ones].max(axis=0)
    width, centre = _opening(phase, np.minimum(one_low - vref, vref - zero_high))
    column = int(round((centre + 1.0) * points))
    height = one_low[column] - zero_high[column]
    return Eye(1e3 * float(height), width, centre, float(vref), ui, phase, traces, ones)


def measure_period(time, voltage, vref, period, start=None, stop=None, points=POINTS_PER_UI):
    """Eye of a waveform folded on its bit period, sampled midway between its vref crossings."""
    time, voltage = _waveform(time, voltage)
    start = time[0] if start is None else start
    stop = time[-1] if stop is None else stop
    inside = (time >= start) & (time <= stop)
    crossings = threshold_crossings(time[inside], voltage[inside], vref)
    if crossings.size < 2:
        raise EyeError("waveform does not cross vref in the window")
    angle = 2 * np.pi * ((crossings - start) / period)
    edge = np.angle(np.mean(np.exp(1j * angle))) / (2 * np.pi) * period
    first = start + period + (edge + 0.5 * period) % period
    clock = np.arange(first, stop - period, period)
    return measure(time, voltage, vref, clock, points=points)
