from pathlib import Path

import numpy as np

from .eye import threshold_crossings
from .model import CODES, DELAY_CODES, LEGS, ModelError

DAC_CODES = (0, 16, 32, 48, 63)
DELAY_POINTS = ((0, 0), (0, 15), (1, 0), (16, 0), (31, 0), (31, 15))


def read_columns(path, columns):
    path = Path(path)
    if not path.is_file():
        raise ModelError(f"{path}: simulation output missing")
    try:
        data = np.loadtxt(path, ndmin=2)
    except ValueError as error:
        raise ModelError(f"{path}: {error}") from None
    if data.shape[1] != 2 * columns or data.shape[0] < 2 or not np.all(np.isfinite(data)):
        raise ModelError(f"{path}: expected {2 * columns} finite columns")
    return data[:, 0], [data[:, 2 * k + 1] for k in range(columns)]


def driver_legs(folder):
    """Pad voltage and each leg's current into the pad, the banks' idle leakage taken out."""
    folder = Path(folder)
    volts, (idle,) = read_columns(folder / "idle.data", 1)
    legs = {}
    for side in ("pullup", "pulldown"):
        currents = []
        for k in range(LEGS):
            swept, (current,) = read_columns(folder / f"{side}{k}.data", 1)
            if swept.shape != volts.shape or not np.allclose(swept, volts):
                raise ModelError(f"{side}{k}.data: sweep differs from the idle sweep")
            currents.append(current - idle)
        legs[side] = np.array(currents)
    if np.any(legs["pullup"][:, np.searchsorted(volts, 0.0)] <= 0):
        raise ModelError("a pull-up leg pushes no current into a grounded pad")
    return volts, legs["pullup"], legs["pulldown"]


def launch(time, phases, pad, vdd, settle=1.2e-9):
    """Delay from the mux phase edges to the pad edges they launch, and the
    pad's 20 to 80 % edge, averaged over the settled edges.

    The mux passes a 1000 nibble, so the pad rises after each rising edge of
    ph0 and falls after each rising edge of ph1."""
    time = np.asarray(time, dtype=float)
    keep = time >= settle
    pad = np.asarray(pad, dtype=float)[keep]
    low, high = float(pad.min()), float(pad.max())
    if high - low < 0.2 * vdd:
        raise ModelError(f"pad swing {high - low:.3f} V is too small to time")
    delays = []
    for phase, direction in ((phases[0], 1), (phases[1], -1)):
        starts = _crossings(time[keep], np.asarray(phase, dtype=float)[keep], vdd / 2, 1)
        for at in _crossings(time[keep], pad, (low + high) / 2, direction):
            before = starts[starts < at]
            if before.size:
                delays.append(at - before[-1])
    if len(delays) < 4:
        raise ModelError("too few pad edges to time the launch")
    edges = []
    for direction in (1, -1):
        first = _crossings(time[keep], pad, low + (0.2 if direction > 0 else 0.8) * (high - low), direction)
        last = _crossings(time[keep], pad, low + (0.8 if direction > 0 else 0.2) * (high - low), direction)
        for at in first:
            after = last[last > at]
            if after.size:
                edges.append(after[0] - at)
    if not edges:
        raise ModelError("no complete pad edge")
    return float(np.mean(delays)), float(np.mean(edges))


def _crossings(time, signal, level, direction):
    above = signal > level
    index = np.flatnonzero((~above[:-1] & above[1:]) if direction > 0 else (above[:-1] & ~above[1:]))
    v0, v1 = signal[index], signal[index + 1]
    return time[index] + (level - v0) / (v1 - v0) * (time[index + 1] - time[index])


def edge_delay(time, line_input, line_output, vdd):
    """Mean of the rising and falling delays of one input edge pair through the line.

    The line's start-up can put edges out ahead of the measured pair, so the
    last two output edges are taken, the first of them rising after the input rises."""
    time = np.asarray(time, dtype=float)
    line_output = np.asarray(line_output, dtype=float)
    edges_in = threshold_crossings(time, line_input, vdd / 2)
    edges_out = threshold_crossings(time, line_output, vdd / 2)
    if edges_in.size != 2 or edges_out.size < 2:
        raise ModelError(f"expected two input edges and two or more output edges, "
                         f"found {edges_in.size} and {edges_out.size}")
    edges_out = edges_out[-2:]
    rising = np.interp(edges_out[0] + 1e-12, time, line_output) > vdd / 2
    if not rising or edges_out[0] <= edges_in[0] or edges_out[1] <= edges_in[1]:
        raise ModelError("output edges do not follow the input edges")
    return float((edges_out - edges_in).mean())


def delay_table(points):
    """Delay of all 512 codes from the measured points: coarse steps interpolated
    between the measured coarse codes, the fine step the mean of the fine spans
    measured at coarse 0 and 31."""
    need = set(DELAY_POINTS)
    if not need <= set(points):
        raise ModelError(f"delay points missing: {sorted(need - set(points))}")
    fine = ((points[(0, 15)] - points[(0, 0)]) + (points[(31, 15)] - points[(31, 0)])) / 2 / 15
    if fine <= 0:
        raise ModelError("fine code does not add delay")
    coarse_codes = [c for c, f in sorted(points) if f == 0]
    coarse_delays = [points[(c, 0)] for c in coarse_codes]
    if np.any(np.diff(coarse_delays) <= 0):
        raise ModelError("coarse delay is not increasing")
    table = np.empty(DELAY_CODES)
    for code in range(DELAY_CODES):
        table[code] = np.interp(code // 16, coarse_codes, coarse_delays) + (code % 16) * fine
    return table


def dac_table(points):
    """All 64 codes of a resistor-string DAC from a few codes, by a straight-line fit."""
    codes = sorted(points)
    if len(codes) < 3:
        raise ModelError("a DAC table needs three codes or more")
    slope, offset = np.polyfit(codes, [points[c] for c in codes], 1)
    residual = max(abs(points[c] - (offset + slope * c)) for c in codes)
    if residual > abs(slope) / 2:
        raise ModelError(f"DAC is not linear within half a step ({residual * 1e3:.2f} mV)")
    return offset + slope * np.arange(CODES)


def chain_pole(frequency, gain):
    """Low-frequency gain of the receive chain and the frequency where it falls by 3 dB."""
    frequency = np.asarray(frequency, dtype=float)
    gain = np.asarray(gain, dtype=float)
    if frequency.size < 3 or frequency.shape != gain.shape or np.any(np.diff(frequency) <= 0):
        raise ModelError("gain sweep needs three or more rising frequencies")
    low = float(gain[0])
    below = np.flatnonzero(gain < low / np.sqrt(2))
    if low <= 0 or below.size == 0 or below[0] == 0:
        raise ModelError("gain never falls by 3 dB in the sweep")
    k = below[0]
    share = (gain[k - 1] - low / np.sqrt(2)) / (gain[k - 1] - gain[k])
    pole = np.exp(np.log(frequency[k - 1]) + share * (np.log(frequency[k]) - np.log(frequency[k - 1])))
    return low, float(pole)
