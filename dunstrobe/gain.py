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
