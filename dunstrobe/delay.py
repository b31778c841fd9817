import math

import numpy as np

from . import edges

FINE_CODES = 16
COARSE_CODES = 32


class DelayError(ValueError):
    pass


def crossings(time, voltage, level, direction):
    """Times where the waveform crosses level in one direction."""
    if direction not in ("rise", "fall"):
        raise DelayError(f"unknown edge direction {direction!r}")
    try:
        rising, falling = edges.crossings(time, voltage, level)
    except ValueError as error:
        raise DelayError(str(error)) from error
    return rising if direction == "rise" else falling


def edge_delays(time, vin, vout, level, direction, after=0.0, count=1, expected=None, window=60e-12):
    """Delays from the first `count` input edges after `after` to the output edges they cause.

    Without `expected`, each input edge is paired with the output's next crossing in
    either direction, which must be in the input's direction. With `expected`, the
    output must cross exactly once, in the input's direction, within `window` of the
    expected delay, which ignores a disturbance that ran ahead of the edge. Either
    way an inverted or missing output raises."""
    opposite = "fall" if direction == "rise" else "rise"
    start = crossings(time, vin, level, direction)
    start = start[start > after]
    if start.size < count:
        raise DelayError(f"input has {start.size} {direction} edges after {after:g} s, {count} needed")
    same = crossings(time, vout, level, direction)
    other = crossings(time, vout, level, opposite)
    delays = []
    for edge in start[:count]:
        if expected is None:
            next_same = same[same > edge]
            next_other = other[other > edge]
            if next_same.size == 0:
                raise DelayError(f"no output {direction} edge after the input edge at {edge:g} s")
            if next_other.size and next_other[0] < next_same[0]:
                raise DelayError(f"output {opposite} edge at {next_other[0]:g} s came before its {direction} edge")
            delays.append(next_same[0] - edge)
            continue
        low, high = edge + expected - window, edge + expected + window
        near_same = same[(same > low) & (same < high)]
        near_other = other[(other > low) & (other < high)]
        if near_other.size:
            raise DelayError(f"output {opposite} edge at {near_other[0]:g} s where a {direction} edge was expected")
        if near_same.size != 1:
            raise DelayError(f"{near_same.size} output {direction} edges within {window:g} s "
                             f"of {edge + expected:g} s, one expected")
        delays.append(near_same[0] - edge)
    return np.array(delays)


def line_order(table):
    """Measured codes in the order of the line, as (coarse, fine, delay) rows."""
    rows = []
    for key, value in table.items():
        coarse, fine = key
        if not (0 <= coarse < COARSE_CODES and 0 <= fine < FINE_CODES):
            raise DelayError(f"code {key} outside the line")
        if value is None or not math.isfinite(value):
            raise DelayError(f"code {key} has no delay")
        rows.append((coarse, fine, float(value)))
    rows.sort(key=lambda row: row[0] * FINE_CODES + row[1])
    return rows


def steps(table):
    """Successive measured codes of the line with the change in delay between them.

    Each entry is (first code, second code, delay change, adjacent), adjacent being
    true where the two codes are neighbours on the line."""
    rows = line_order(table)
    result = []
    for (c0, f0, d0), (c1, f1, d1) in zip(rows, rows[1:]):
        adjacent = (c1 * FINE_CODES + f1) - (c0 * FINE_CODES + f0) == 1
        result.append(((c0, f0), (c1, f1), d1 - d0, adjacent))
    return result


def figures(table):
    """Line figures from a table {(coarse, fine): delay in seconds}, in picoseconds.

    The table must hold every coarse code at fine 0 and 15 and every fine code at
    coarse 0 and 31."""
    needed = {(c, f) for c in range(COARSE_CODES) for f in (0, FINE_CODES - 1)}
    needed |= {(c, f) for c in (0, COARSE_CODES - 1) for f in range(FINE_CODES)}
    missing = sorted(needed - set(table))
    if missing:
        raise DelayError(f"codes missing from the table: {missing[:4]}")
    delay = {key: value * 1e12 for key, value in table.items()}
    line = steps(table)
    reversals = sum(1 for _, _, change, _ in line if change < 0)
    max_step = max(change * 1e12 for _, _, change, adjacent in line if adjacent)
    fine = [delay[(c, f + 1)] - delay[(c, f)]
            for c in (0, COARSE_CODES - 1) for f in range(FINE_CODES - 1)]
    coarse, ratio = [], []
    for c in range(COARSE_CODES - 1):
        step = delay[(c + 1, 0)] - delay[(c, 0)]
        mean_fine = (delay[(c, FINE_CODES - 1)] - delay[(c, 0)]) / (FINE_CODES - 1)
        if mean_fine <= 0:
            raise DelayError(f"fine range at coarse {c} is not positive")
        coarse.append(step)
        ratio.append(step / mean_fine)
    return {
        "insertion_ps": delay[(0, 0)],
        "range_ps": delay[(COARSE_CODES - 1, FINE_CODES - 1)] - delay[(0, 0)],
        "fine_step_ps": max(fine),
        "fine_step_min_ps": min(fine),
        "reversals": reversals,
        "max_step_ps": max_step,
        "coarse_step_min_ps": min(coarse),
        "coarse_step_max_ps": max(coarse),
        "fine_per_coarse_min": min(ratio),
        "fine_per_coarse_max": max(ratio),
    }
