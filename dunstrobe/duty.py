import numpy as np


class DutyError(ValueError):
    pass


def crossings(time, signal, level):
    """Interpolated times where a waveform crosses a level, rising and falling apart."""
    time = np.asarray(time, dtype=float)
    signal = np.asarray(signal, dtype=float)
    if time.ndim != 1 or time.size < 2 or signal.shape != time.shape:
        raise DutyError("waveform needs matching time and value arrays")
    above = signal >= level
    change = np.nonzero(above[1:] != above[:-1])[0]
    fraction = (level - signal[change]) / (signal[change + 1] - signal[change])
    at = time[change] + fraction * (time[change + 1] - time[change])
    rising = above[change + 1]
    return at[rising], at[~rising]


def duty(time, signal, level, start=0.0):
    """High time, period and duty error of a clock after `start`.

    High time is averaged over every complete high pulse (a rising crossing followed
    by a falling one) and the period over rising crossings. The duty error is the
    high time less half the period, so a positive error means the output is high for
    too long."""
    rising, falling = crossings(time, signal, level)
    rising = rising[rising >= start]
    falling = falling[falling >= start]
    if rising.size < 3 or falling.size < 2:
        raise DutyError("fewer than two complete cycles after the start time")
    highs = []
    for edge in rising:
        later = falling[falling > edge]
        if later.size:
            highs.append(later[0] - edge)
    period = float(np.mean(np.diff(rising)))
    high = float(np.mean(highs))
    if not 0 < high < period:
        raise DutyError("high time outside one period")
    return {"high": high, "period": period, "error": high - period / 2}
