import numpy as np


class GainError(ValueError):
    pass


def response(frequency, real, imaginary):
    """Complex transfer function from the columns of an AC run, checked for shape."""
    frequency = np.asarray(frequency, dtype=float)
    value = np.asarray(real, dtype=float) + 1j * np.asarray(imaginary, dtype=float)
    if frequency.ndim != 1 or frequency.size < 2 or value.shape != frequency.shape:
        raise GainError("AC data needs at least two points of frequency and response")
    if np.any(np.diff(frequency) <= 0):
        raise GainError("AC frequencies must rise")
    if not np.all(np.isfinite(value)):
        raise GainError("AC response holds a non-finite value")
    return frequency, value


def gain_at(frequency, real, imaginary, at):
    """Magnitude of a non-inverting differential gain at one frequency.

    The magnitude is interpolated on log frequency. A response whose real part is
    negative at the lowest frequency has its outputs swapped and raises."""
    frequency, value = response(frequency, real, imaginary)
    if not frequency[0] <= at <= frequency[-1]:
        raise GainError(f"{at:g} Hz lies outside the AC sweep")
    if value[0].real <= 0:
        raise GainError("differential gain is inverted at the lowest frequency")
    return float(np.interp(np.log(at), np.log(frequency), np.abs(value)))


def bandwidth(frequency, real, imaginary):
    """Frequency where the gain falls 3 dB under its lowest-frequency value."""
    frequency, value = response(frequency, real, imaginary)
    magnitude = np.abs(value)
    if value[0].real <= 0:
        raise GainError("differential gain is inverted at the lowest frequency")
    target = magnitude[0] / np.sqrt(2)
    below = np.nonzero(magnitude < target)[0]
    if below.size == 0:
        raise GainError("gain stays within 3 dB over the whole sweep")
    k = below[0]
    x = np.log([frequency[k - 1], frequency[k]])
    y = [magnitude[k - 1], magnitude[k]]
    return float(np.exp(x[0] + (target - y[0]) * (x[1] - x[0]) / (y[1] - y[0])))


def tone(time, values, frequency, start, stop, points_per_period=64):
    """Complex amplitude of one tone in a transient, over a whole number of its periods.

    The waveform is resampled on an even grid from start, so an uneven simulator step
    does not weight the projection. The window must lie inside the waveform and hold at
    least two whole periods."""
    time = np.asarray(time, dtype=float)
    values = np.asarray(values, dtype=float)
    if time.ndim != 1 or time.size < 2 or values.shape != time.shape:
        raise GainError("tone needs matching time and value arrays")
    if not np.all(np.isfinite(values)) or np.any(np.diff(time) <= 0):
        raise GainError("tone waveform has a non-finite value or a time axis that does not rise")
    periods = int(np.floor((stop - start) * frequency + 1e-6))
    if periods < 2 or start < time[0] or start + periods / frequency > time[-1] + 1e-15:
        raise GainError("tone window holds fewer than two whole periods of the waveform")
    grid = start + np.arange(periods * points_per_period) / (points_per_period * frequency)
    sampled = np.interp(grid, time, values)
    return complex(2 * np.mean(sampled * np.exp(-2j * np.pi * frequency * (grid - start))))


def tone_gain(time, source, output, frequency, start, stop):
    """Magnitude of output over source at one tone frequency."""
    into = tone(time, source, frequency, start, stop)
    if abs(into) == 0:
        raise GainError("no tone at the source")
    return abs(tone(time, output, frequency, start, stop)) / abs(into)


def window_mean(time, values, start, stop):
    """Mean of a waveform over a window, weighted by time."""
    time = np.asarray(time, dtype=float)
    values = np.asarray(values, dtype=float)
    if time.ndim != 1 or values.shape != time.shape or not np.all(np.isfinite(values)):
        raise GainError("window needs matching finite time and value arrays")
    inside = (time >= start) & (time <= stop)
    if stop <= start or time[0] > start or time[-1] < stop or np.count_nonzero(inside) < 2:
        raise GainError("window lies outside the waveform")
    return float(np.trapezoid(values[inside], time[inside]) / (time[inside][-1] - time[inside][0]))


def edge_delay(time, signal, start, unit):
    """Mean time of the zero crossings of a bit stream, as a bit boundary nearest start.

    Each crossing is folded onto the unit interval around start, so the result is the
    boundary at which the stream changes on average. A stream with no crossing after
    start raises."""
    time = np.asarray(time, dtype=float)
    signal = np.asarray(signal, dtype=float)
    if time.ndim != 1 or signal.shape != time.shape or not np.all(np.isfinite(signal)):
        raise GainError("edge delay needs matching finite time and value arrays")
    above = signal >= 0
    index = np.flatnonzero(above[:-1] != above[1:])
    v0, v1 = signal[index], signal[index + 1]
    crossings = time[index] - v0 * (time[index + 1] - time[index]) / (v1 - v0)
    crossings = crossings[crossings >= start - unit / 2]
    if crossings.size == 0:
        raise GainError("no zero crossing after the start")
    folded = np.mod(crossings - start + unit / 2, unit) - unit / 2
    return float(start + np.mean(folded))
