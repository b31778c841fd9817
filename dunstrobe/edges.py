import numpy as np


def _checked(time, value):
    time = np.asarray(time, dtype=float)
    value = np.asarray(value, dtype=float)
    if time.ndim != 1 or time.shape != value.shape or time.size < 2:
        raise ValueError("time and value must be equal one-dimensional arrays")
    if not np.all(np.isfinite(time)) or not np.all(np.isfinite(value)):
        raise ValueError("waveform holds a value that is not finite")
    step = np.diff(time)
    if np.any(step < 0):
        raise ValueError("time must not decrease")
    keep = np.append(step > 0, True)
    return time[keep], value[keep]


def crossings(time, value, level):
    """Times where value crosses level, linearly interpolated, as (rising, falling)."""
    time, value = _checked(time, value)
    above = value > level
    index = np.nonzero(above[1:] != above[:-1])[0]
    t0, t1 = time[index], time[index + 1]
    v0, v1 = value[index], value[index + 1]
    at = t0 + (level - v0) * (t1 - t0) / (v1 - v0)
    rising = above[index + 1]
    return at[rising], at[~rising]


def transition_times(time, value, low, high, fraction=0.2):
    """Durations of complete rising and falling transitions between the levels
    low + fraction * swing and high - fraction * swing, as (rising, falling)."""
    if high <= low:
        raise ValueError("high level must lie above low level")
    swing = high - low
    lower, upper = low + fraction * swing, high - fraction * swing
    events = []
    for level, name in ((lower, "lower"), (upper, "upper")):
        up, down = crossings(time, value, level)
        events += [(t, name, True) for t in up] + [(t, name, False) for t in down]
    events.sort()
    rising, falling = [], []
    for (t0, name0, up0), (t1, name1, up1) in zip(events, events[1:]):
        if up0 and up1 and name0 == "lower" and name1 == "upper":
            rising.append(t1 - t0)
        elif not up0 and not up1 and name0 == "upper" and name1 == "lower":
            falling.append(t1 - t0)
    return np.array(rising), np.array(falling)


def pulse_widths(time, value, level):
    """Widths of the complete high and low pulses about level, as (high, low)."""
    up, down = crossings(time, value, level)
    events = sorted([(t, True) for t in up] + [(t, False) for t in down])
    high, low = [], []
    for (t0, up0), (t1, up1) in zip(events, events[1:]):
        if up0 and not up1:
            high.append(t1 - t0)
        elif not up0 and up1:
            low.append(t1 - t0)
    return np.array(high), np.array(low)


def duty_error(time, value, level, unit):
    """Mean width of one-unit high pulses less that of one-unit low pulses.

    Pulses from half a unit to one and a half units count, so a data stream
    gives the same figure as a clock of one-unit half periods."""
    high, low = pulse_widths(time, value, level)
    high = high[(high > 0.5 * unit) & (high < 1.5 * unit)]
    low = low[(low > 0.5 * unit) & (low < 1.5 * unit)]
    if high.size == 0 or low.size == 0:
        raise ValueError("no one-unit pulse of each level")
    return float(high.mean() - low.mean())


def pulse_runs(time, value, level, unit):
    """Complete pulses about level as (width, high), split into runs at every pulse longer than 1.5 units."""
    up, down = crossings(time, value, level)
    events = sorted([(t, True) for t in up] + [(t, False) for t in down])
    runs, run = [], []
    for (t0, up0), (t1, up1) in zip(events, events[1:]):
        if up0 == up1:
            raise ValueError("crossings do not alternate")
        width = t1 - t0
        if width > 1.5 * unit:
            if run:
                runs.append(run)
            run = []
        else:
            run.append((width, up0))
    if run:
        runs.append(run)
    return runs


def burst_duty_errors(time, value, level, unit, bursts, settle=4):
    """Duty error of each toggling burst, as duty_error gives it, skipping the first settle pulses.

    Bursts are told apart by the long pulses between them, and exactly
    `bursts` runs of more than settle + 4 pulses must be found."""
    runs = [run for run in pulse_runs(time, value, level, unit) if len(run) > settle + 4]
    if len(runs) != bursts:
        raise ValueError(f"{len(runs)} toggling bursts found, {bursts} expected")
    errors = []
    for run in runs:
        kept = run[settle:]
        high = [width for width, up in kept if up]
        low = [width for width, up in kept if not up]
        if not high or not low:
            raise ValueError("burst without pulses of both levels")
        errors.append(float(np.mean(high) - np.mean(low)))
    return errors
