import numpy as np


class PhaseOrderError(ValueError):
    pass


def _checked(time, signal):
    time = np.asarray(time, dtype=float)
    signal = np.asarray(signal, dtype=float)
    if time.ndim != 1 or time.shape != signal.shape or time.size < 2:
        raise ValueError("time and signal must be equal-length vectors of two points or more")
    if not (np.all(np.isfinite(time)) and np.all(np.isfinite(signal))):
        raise ValueError("waveform holds a value that is not finite")
    if np.any(np.diff(time) < 0):
        raise ValueError("time runs backwards")
    return time, signal


def crossings(time, signal, level, rising=True):
    """Times at which signal crosses level, by linear interpolation."""
    time, signal = _checked(time, signal)
    above = signal >= level
    index = np.nonzero(~above[:-1] & above[1:] if rising else above[:-1] & ~above[1:])[0]
    t0, t1 = time[index], time[index + 1]
    v0, v1 = signal[index], signal[index + 1]
    return t0 + (level - v0) * (t1 - t0) / (v1 - v0)


def _in_turn(edges, start, stop):
    count = len(edges)
    if count < 2:
        raise ValueError("need two phases or more")
    merged = sorted((t, k) for k, times in enumerate(edges) for t in np.asarray(times, dtype=float) if start <= t < stop)
    if len(merged) < count + 1:
        raise ValueError(f"fewer than {count + 1} phase edges after {start:g} s")
    first = merged[0][1]
    for position, (t, k) in enumerate(merged):
        if k != (first + position) % count:
            raise PhaseOrderError(f"phase {k} at {t:.4g} s out of turn")
    return merged


def spacings(edges, start=0.0, stop=np.inf):
    """Successive spacings of the rising edges of N phases between start and stop.

    edges[k] holds the rising crossings of phase k. The merged sequence must
    run 0, 1, .., N-1, 0, ..; a phase out of turn raises PhaseOrderError."""
    merged = _in_turn(edges, start, stop)
    return np.diff([t for t, _ in merged])


def pair_spacings(time, phases, threshold, start=0.0, stop=np.inf):
    """Mean spacing from the rising edge of each phase to that of the next, over the edges between start and stop.

    Element k runs from phase k to phase k + 1, and the last from phase N - 1
    to the following phase 0. A phase out of turn raises PhaseOrderError."""
    if len(phases) < 2:
        raise ValueError("need two phases or more")
    edges = [crossings(time, wave, threshold) for wave in phases]
    merged = _in_turn(edges, start, stop)
    totals = np.zeros(len(phases))
    counts = np.zeros(len(phases))
    for (t, k), (later, _) in zip(merged, merged[1:]):
        totals[k] += later - t
        counts[k] += 1
    if np.any(counts == 0):
        raise ValueError("a pair of phases has no spacing inside the window")
    return totals / counts


def edge_delay(reference, edges, limit):
    """Mean signed delay from each reference edge to the nearest of edges.

    An edge later than its reference counts positive. A reference edge with
    no edge within limit raises ValueError."""
    reference = np.asarray(reference, dtype=float)
    edges = np.asarray(edges, dtype=float)
    if reference.size == 0 or edges.size == 0:
        raise ValueError("no edges to compare")
    delays = []
    for t in reference:
        nearest = edges[np.argmin(np.abs(edges - t))]
        if abs(nearest - t) >= limit:
            raise ValueError(f"no edge within {limit:g} s of {t:.4g} s")
        delays.append(nearest - t)
    return float(np.mean(delays))


def worst_error(values, nominal):
    """The value farthest from nominal, as a signed difference."""
    values = np.asarray(values, dtype=float)
    if values.size == 0 or not np.all(np.isfinite(values)):
        raise ValueError("no finite spacings")
    error = values - nominal
    return float(error[np.argmax(np.abs(error))])


def first_edge(time, clk, rstb, phases, level):
    """Delay from the first rising clk edge after rstb's last rise to the first rise of phases[0].

    Returns the delay and the time of that clk edge. Another phase rising
    first means a wrong reset state and raises PhaseOrderError."""
    release = crossings(time, rstb, level)
    if release.size == 0:
        raise ValueError("rstb never rises")
    release = release[-1]
    clock = crossings(time, clk, level)
    clock = clock[clock > release]
    if clock.size == 0:
        raise ValueError("no rising clk edge after reset release")
    firsts = []
    for k, phase in enumerate(phases):
        rises = crossings(time, phase, level)
        rises = rises[rises > release]
        if rises.size:
            firsts.append((rises[0], k))
    if not firsts:
        raise ValueError("no phase rises after reset release")
    t, k = min(firsts)
    if k != 0:
        raise PhaseOrderError(f"phase {k} rose first after reset release")
    return float(t - clock[0]), float(clock[0])


def transition(time, signal, low, high):
    """Slowest 20 to 80 % rise or fall between levels low and high."""
    lower = low + 0.2 * (high - low)
    upper = low + 0.8 * (high - low)
    worst = 0.0
    for rising in (True, False):
        first = crossings(time, signal, lower if rising else upper, rising)
        second = crossings(time, signal, upper if rising else lower, rising)
        if first.size == 0 or second.size == 0:
            raise ValueError("signal makes no full transition")
        for t in first:
            later = second[second > t]
            if later.size:
                worst = max(worst, later[0] - t)
    return worst


def duty_error(time, signal, level, period):
    """Mean high time less half the period, over whole cycles."""
    rises = crossings(time, signal, level, True)
    falls = crossings(time, signal, level, False)
    highs = [falls[falls > t][0] - t for t in rises if np.any(falls > t)]
    if not highs:
        raise ValueError("no complete high pulse")
    return float(np.mean(highs) - period / 2)


def toggles(time, clk, phases, vdd, start, stop=np.inf):
    """True when the phases divide clk by two, in order and with full swing, between start and stop."""
    time, clk = _checked(time, clk)
    level = vdd / 2
    window = (time >= start) & (time < stop)
    if np.count_nonzero(window) < 2:
        raise ValueError("no samples in the window")
    edges = [crossings(time[window], phase[window], level) for phase in phases]
    try:
        spacings(edges)
    except ValueError:
        return False
    clock_edges = crossings(time[window], clk[window], level).size
    for phase, edge in zip(phases, edges):
        if abs(2 * edge.size - clock_edges) > 2:
            return False
        if phase[window].min() > 0.1 * vdd or phase[window].max() < 0.9 * vdd:
            return False
    return True
