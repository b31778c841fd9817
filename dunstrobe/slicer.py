import numpy as np


class MeasurementError(ValueError):
    pass


def read_waves(path, columns):
    """Vectors of a wrdata file written with wr_singlescale: a header line, then time and
    `columns` values a row. A short, ragged or non-numeric file raises."""
    try:
        data = np.loadtxt(path, skiprows=1, ndmin=2)
    except (OSError, ValueError) as error:
        raise MeasurementError(f"{path}: {error}") from error
    if data.shape[1] != columns + 1 or data.shape[0] < 2:
        raise MeasurementError(f"{path}: {data.shape[0]} rows of {data.shape[1]} columns, "
                               f"expected time and {columns} vectors")
    if not np.all(np.isfinite(data)):
        raise MeasurementError(f"{path}: non-finite value")
    return [data[:, k] for k in range(columns + 1)]


def crossings(time, values, level, rising=True):
    """Times at which a waveform crosses a level, linearly interpolated."""
    time = np.asarray(time, dtype=float)
    values = np.asarray(values, dtype=float)
    if time.ndim != 1 or time.shape != values.shape or time.size < 2:
        raise MeasurementError("waveform needs matching time and value arrays of two points or more")
    if not np.all(np.isfinite(values)) or not np.all(np.diff(time) > 0):
        raise MeasurementError("waveform has a non-finite value or a time axis that does not rise")
    above = values >= level
    if rising:
        index = np.flatnonzero(~above[:-1] & above[1:])
    else:
        index = np.flatnonzero(above[:-1] & ~above[1:])
    v0, v1 = values[index], values[index + 1]
    return time[index] + (level - v0) * (time[index + 1] - time[index]) / (v1 - v0)


def decisions(time, clock, q, qb, vdd, before=10e-12):
    """The decision of every evaluation, read on q and qb just before the next clock rise.

    Returns the clock rise times of the evaluations that have a following rise and one
    boolean each (True for q high). A pair that is not one full level high and one low raises."""
    rises = crossings(time, clock, vdd / 2)
    if rises.size < 2:
        raise MeasurementError("fewer than two clock rises")
    samples = rises[1:] - before
    high = np.interp(samples, time, q)
    low = np.interp(samples, time, qb)
    decided_high = (high > 0.8 * vdd) & (low < 0.2 * vdd)
    decided_low = (low > 0.8 * vdd) & (high < 0.2 * vdd)
    if not np.all(decided_high | decided_low):
        bad = int(np.flatnonzero(~(decided_high | decided_low))[0])
        raise MeasurementError(f"evaluation {bad} left q={high[bad]:.3f} V, qb={low[bad]:.3f} V")
    return rises[:-1], decided_high


def offset_from_ramp(levels, outcomes, disorder=1e-3):
    """Input-referred offset from decisions over a rising ramp of evenly spaced differentials.

    The offset is found by counting low decisions, which averages the few levels near the
    threshold where a noiseless transient can still flip either way. The ramp must start
    low and end high, and the first high and the last low decision may lie at most
    `disorder` volts apart."""
    levels = np.asarray(levels, dtype=float)
    outcomes = np.asarray(outcomes)
    if levels.ndim != 1 or levels.size < 3 or outcomes.shape != levels.shape:
        raise MeasurementError("ramp needs one decision for each of three levels or more")
    if not np.all(np.isfinite(levels)):
        raise MeasurementError("ramp level not finite")
    steps = np.diff(levels)
    if not np.all(steps > 0) or np.ptp(steps) > 1e-6 * steps.mean():
        raise MeasurementError("ramp levels must rise in equal steps")
    outcomes = outcomes.astype(bool)
    if outcomes[0] and not outcomes[-1]:
        raise MeasurementError("decisions fell from high to low over a rising ramp, sense swapped")
    if outcomes[0] == outcomes[-1]:
        side = "high" if outcomes[0] else "low"
        raise MeasurementError(f"every end decision was {side}, threshold outside the ramp")
    first_high = int(np.flatnonzero(outcomes)[0])
    last_low = int(np.flatnonzero(~outcomes)[-1])
    if levels[last_low] - levels[first_high] > disorder:
        width = (levels[last_low] - levels[first_high]) * 1e3
        raise MeasurementError(f"decisions mixed over {width:.2f} mV of a monotonic ramp")
    lows = int(np.count_nonzero(~outcomes))
    return float(levels[0] + (lows - 0.5) * steps.mean())


def trim_figures(offsets, mid=16):
    """Least-squares step, largest step and range each way of an offset table.

    offsets maps trim code to input-referred offset. The threshold must rise with the
    code at every step; a falling step raises."""
    if not offsets or mid not in offsets:
        raise MeasurementError(f"offset table lacks the mid code {mid}")
    codes = np.array(sorted(offsets), dtype=float)
    values = np.array([offsets[int(c)] for c in codes], dtype=float)
    if codes.size < 3 or codes[0] >= mid or codes[-1] <= mid:
        raise MeasurementError("offset table needs codes on both sides of mid")
    if not np.all(np.isfinite(values)):
        raise MeasurementError("offset table holds a non-finite value")
    steps = np.diff(values) / np.diff(codes)
    if np.any(steps <= 0):
        bad = int(codes[np.flatnonzero(steps <= 0)[0]])
        raise MeasurementError(f"offset does not rise with the code after code {bad}")
    slope = np.polyfit(codes, values, 1)[0]
    return {
        "lsb": float(slope),
        "largest_step": float(np.max(steps)),
        "range_up": float(values[-1] - offsets[mid]),
        "range_down": float(offsets[mid] - values[0]),
    }


def decision_times(time, clock, q, qb, vdd):
    """Delay from each clock rise to the output that rises in that evaluation.

    An evaluation whose output does not change has no delay. Returns the worst delay
    of q and of qb as a pair; an output that never rises raises."""
    rises = crossings(time, clock, vdd / 2)
    if rises.size == 0:
        raise MeasurementError("no clock rise")
    worst = []
    for output in (q, qb):
        edges = crossings(time, output, vdd / 2)
        delays = []
        for start in rises:
            later = edges[edges > start]
            following = rises[rises > start]
            stop = following[0] if following.size else np.inf
            if later.size and later[0] < stop:
                delays.append(later[0] - start)
        if not delays:
            raise MeasurementError("an output never rose after a clock rise")
        worst.append(max(delays))
    return tuple(worst)


def worst(values):
    """Largest magnitude of a set of figures, keeping its sign."""
    values = [float(v) for v in values]
    if not values or not all(np.isfinite(values)):
        raise MeasurementError("no finite figure to pick a worst from")
    return max(values, key=abs)


def compare_bits(rises, high, bits, start, unit):
    """Slicer decisions against the bits that were at its input when it was clocked.

    Bit k occupies start + k*unit to start + (k+1)*unit at the slicer input. A decision
    clocked outside every bit is not compared. Returns the count compared, the count
    wrong, and each compared clock's distance from its bit's centre."""
    rises = np.asarray(rises, dtype=float)
    high = np.asarray(high)
    bits = np.asarray(bits)
    if rises.ndim != 1 or high.shape != rises.shape:
        raise MeasurementError("one decision is needed for each clock rise")
    if bits.ndim != 1 or bits.size == 0 or not np.all((bits == 0) | (bits == 1)):
        raise MeasurementError("bits must be a sequence of 0 and 1")
    if not np.all(np.isfinite(rises)):
        raise MeasurementError("clock rise not finite")
    index = np.floor((rises - start) / unit).astype(int)
    inside = (index >= 0) & (index < bits.size)
    wrong = int(np.count_nonzero(high[inside].astype(bool) != bits[index[inside]].astype(bool)))
    offsets = rises[inside] - (start + (index[inside] + 0.5) * unit)
    return int(np.count_nonzero(inside)), wrong, offsets
