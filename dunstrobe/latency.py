import numpy as np


class LatencyError(ValueError):
    pass


def bit_delay(time, signal, bits, unit, window, steps=250):
    """Time from zero to the start of bit 0 at a node, searched within `window`.

    The delay maximises the mean of the signal sampled mid-bit times the bits taken
    as +1 and -1. The signal must be centred on zero (a differential output, or a
    single-ended one less its threshold). An inverted signal is not turned over, so
    it is matched at a wrong delay and its eye shows closed."""
    time = np.asarray(time, dtype=float)
    signal = np.asarray(signal, dtype=float)
    bits = np.asarray(bits)
    if time.ndim != 1 or time.size < 2 or signal.shape != time.shape:
        raise LatencyError("waveform needs matching time and value arrays")
    if bits.ndim != 1 or bits.size < 8 or not np.all((bits == 0) | (bits == 1)):
        raise LatencyError("need at least eight bits of 0 and 1")
    if bits.min() == bits.max():
        raise LatencyError("pattern holds only one bit value")
    low, high = window
    if not (time[0] <= low <= high and high + bits.size * unit <= time[-1]):
        raise LatencyError("waveform does not cover every bit at every delay in the window")
    signs = 2.0 * bits - 1.0
    middles = (np.arange(bits.size) + 0.5) * unit
    delays = np.linspace(low, high, steps)
    scores = [float(np.mean(np.interp(delay + middles, time, signal) * signs)) for delay in delays]
    return float(delays[int(np.argmax(scores))])
