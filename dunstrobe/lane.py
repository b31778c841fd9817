import numpy as np

from .pwl import Waveform

UI = 125e-12
EDGE = 20e-12


def code_bits(value, width):
    if not 0 <= value < 1 << width:
        raise ValueError(f"code {value} does not fit {width} bits")
    return [(value >> k) & 1 for k in range(width)]


def level_wave(times_levels, vdd, invert=True):
    wave = Waveform(vdd if invert else 0.0)
    for time, level in times_levels:
        wave.ramp(time, EDGE, (0.0 if level else vdd) if invert else (vdd if level else 0.0))
    return wave


def crossings(time, signal, level=0.0, direction=0):
    """Linear-interpolated times where signal crosses level (direction +1 rising, -1 falling, 0 both)."""
    time = np.asarray(time, dtype=float)
    signal = np.asarray(signal, dtype=float) - level
    if time.ndim != 1 or time.shape != signal.shape or time.size < 2:
        raise ValueError("time and signal must be equal flat arrays")
    above = signal > 0
    index = np.flatnonzero(above[1:] != above[:-1])
    if direction > 0:
        index = index[above[index + 1]]
    elif direction < 0:
        index = index[~above[index + 1]]
    s0, s1 = signal[index], signal[index + 1]
    return time[index] - s0 / (s1 - s0) * (time[index + 1] - time[index])


def read_decisions(time, phases, outputs, vdd, start, stop):
    """Every slicer decision in [start, stop): (sampling time, bit), in time order.

    Slicer i evaluates on the rising edge of phase i and its SR latch holds the
    result for a whole 2 GHz cycle, so q is read two UI after the edge."""
    samples = []
    for phase, q in zip(phases, outputs):
        for edge in crossings(time, phase, vdd / 2, +1):
            if start <= edge < stop and edge + 2 * UI <= time[-1]:
                samples.append((edge, int(np.interp(edge + 2 * UI, time, q) > vdd / 2)))
    samples.sort()
    return samples


def bit_index(instant, first_centre):
    """The bit whose eye centre, bit k at first_centre + k * UI, lies within half a UI of instant."""
    return int(np.floor((instant - first_centre) / UI + 0.5))


def assign_bits(samples, first_centre, count):
    """Map sampling times to bit indices by the computed eye centres.

    Bit k's eye centre at the slicers is first_centre + k * UI. A sample is bit k
    when it lies within half a UI of that centre. A bit with no sample, or with two,
    is returned as None, which counts as an error."""
    found = [[] for _ in range(count)]
    for time, bit in samples:
        k = bit_index(time, first_centre)
        if 0 <= k < count:
            found[k].append(bit)
    return [values[0] if len(values) == 1 else None for values in found]


def errors(received, sent):
    if len(received) != len(sent):
        raise ValueError("received and sent differ in length")
    return sum(1 for r, s in zip(received, sent) if r is None or r != int(s))


def sampling_margin(samples, first_centre, sent, time, signal):
    """Smallest signed distance from a sampling instant to a zero crossing of the slicer input.

    A sample taken where the slicer input has the sign of the bit sent counts
    the distance to the nearest crossing as margin; one taken past its crossing
    counts it as negative. Samples are mapped to bits by the eye centres, bit k
    at first_centre + k * UI."""
    edges = crossings(time, signal, 0.0)
    if edges.size == 0:
        raise ValueError("slicer input never crosses zero")
    worst, judged = np.inf, 0
    for instant, _ in samples:
        k = bit_index(instant, first_centre)
        if not 0 <= k < len(sent):
            continue
        judged += 1
        right_sign = (np.interp(instant, time, signal) > 0) == bool(sent[k])
        near = np.abs(edges - instant)
        near = near[near <= UI]
        if right_sign:
            if near.size:
                worst = min(worst, float(near.min()))
        else:
            worst = min(worst, -float(near.min()) if near.size else -UI)
    if judged == 0:
        raise ValueError("no sample falls on a bit of the burst")
    if not np.isfinite(worst):
        raise ValueError("no slicer input crossing within a UI of any sample")
    return worst
