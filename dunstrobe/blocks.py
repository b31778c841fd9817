from pathlib import Path

import numpy as np

from . import dram
from .eye import threshold_crossings
from .model import CODES, DELAY_CODES, LEGS, UI, ModelError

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


def _phase_edge(time, phase, nominal, vdd):
    rising = _crossings(time, np.asarray(phase, dtype=float), vdd / 2, 1)
    if rising.size == 0:
        raise ModelError("a phase never rises")
    nearest = rising[np.argmin(np.abs(rising - nominal))]
    if abs(nearest - nominal) > UI:
        raise ModelError(f"no phase edge near {nominal * 1e12:.1f} ps")
    return float(nearest)


def _consistent(delays, what):
    delays = np.asarray(delays, dtype=float)
    if delays.size == 0:
        raise ModelError(f"no {what} to time")
    if np.any(delays <= 0) or np.ptp(delays) > UI / 2:
        raise ModelError(f"{what} spread from {delays.min() * 1e12:.1f} to {delays.max() * 1e12:.1f} ps, "
                         "so an edge is missing or extra")
    return delays


def strobe_launch(time, phases, true, complement, first_edge, count, vdd):
    """Mean delay from the phase edge that opens each UI of the strobe's framing to the
    differential pad crossing that UI launches.

    first_edge is the nominal rising instant of the phase that opens the framing's
    first UI, and the framing makes count crossings, one a UI. Crossing i is taken
    as UI i's, which ph(i mod 4) opens, so the launch may be longer than a UI."""
    time = np.asarray(time, dtype=float)
    difference = np.asarray(true, dtype=float) - np.asarray(complement, dtype=float)
    pad = threshold_crossings(time, difference, 0.0)
    pad = pad[pad > first_edge]
    if pad.size != count:
        raise ModelError(f"strobe framing made {pad.size} pad crossings, {count} expected")
    delays = [at - _phase_edge(time, phases[i % 4], first_edge + i * UI, vdd) for i, at in enumerate(pad)]
    return float(_consistent(delays, "strobe launch").mean())


def _pair(starts, ends, what):
    """Each start with the end that follows it in order, from the first end after the first start."""
    ends = ends[ends > starts[0]]
    if ends.size < starts.size:
        raise ModelError(f"{what}: {starts.size} edges in, {ends.size} out")
    return _consistent(ends[:starts.size] - starts, what)


def single_pole(time, value, pole_hz, step=0.5e-12):
    """value through a first-order low-pass, on a uniform grid."""
    grid = np.arange(time[0], time[-1], step)
    sampled = np.interp(grid, time, value)
    alpha = step / (step + 1 / (2 * np.pi * pole_hz))
    out = np.empty_like(sampled)
    out[0] = sampled[0]
    for n in range(1, sampled.size):
        out[n] = out[n - 1] + alpha * (sampled[n] - out[n - 1])
    return grid, out


def read_timing(time, waves, start, bits, gate, pole_hz, vdd):
    """Receive timing of a DRAM read burst in bench/model_read.sp's saved columns.

    Data edges are paired in order from the burst's first one: the DRAM pad's,
    the controller pad's crossing of VREF and the slicer inputs' zero crossing.
    Strobe crossings at the controller pad after the gate opens are paired in
    order with the receive delay line's output edges, and each rising phase edge
    with the delay line edge before it. Returns the data delay from the DRAM's
    source edge to the slicer inputs, the pad to slicer-input delay and its part
    beyond the chain's pole, and the delay from each strobe crossing at the pad to
    the phase edge it makes, for each phase, and the phase that the strobe
    crossing of the burst's first bit makes."""
    (gainp, gainn, vref, pad, dram_pad, dqs_t, dqs_c, rxclk, *phases) = [np.asarray(w, dtype=float)
                                                                        for w in waves]
    time = np.asarray(time, dtype=float)
    count = len(bits)
    stop = start + (count - 0.5) * UI
    level = (dram_pad.max() + dram_pad.min()) / 2
    source = threshold_crossings(time, dram_pad, level)
    source = source[(source > start - UI / 2) & (source < stop)]
    if source.size < 4:
        raise ModelError(f"read burst made {source.size} data edges at the DRAM pad")
    index = np.round((source - start) / UI)
    if np.any(np.abs(source - start - index * UI) > UI / 3):
        raise ModelError("DRAM pad edges are off the bit grid")
    if any(bits[int(k)] == bits[int(k) - 1] for k in index if k > 0):
        raise ModelError("a DRAM pad edge falls where the bits do not change")
    at_pad = _pair(source, threshold_crossings(time, pad - vref, 0.0), "pad edges")
    arrivals = source + at_pad
    slicer = _pair(arrivals, threshold_crossings(time, gainp - gainn, 0.0), "slicer input edges")
    grid, filtered = single_pole(time, pad - vref, pole_hz)
    pole = _pair(arrivals, threshold_crossings(grid, filtered, 0.0), "pole edges")
    figures = {"read_data_delay": float(np.mean(source + at_pad + slicer - start - index * UI)),
               "pad_to_slicer": float(slicer.mean()), "beyond_pole": float((slicer - pole).mean())}

    opened, closed = gate
    crossings = dram.strobe_crossings(time, dqs_t, dqs_c)
    crossings = crossings[(crossings > opened) & (crossings < closed - 2 * UI)]
    if crossings.size < 8:
        raise ModelError(f"only {crossings.size} strobe crossings inside the gate")
    clock = threshold_crossings(time, rxclk, vdd / 2)
    line = _pair(crossings, clock, "receive delay line edges")
    line_out = crossings + line
    delays = {k: [] for k in range(4)}
    first_bit = float(np.mean(source + at_pad - index * UI))
    nearest = int(np.argmin(np.abs(crossings - first_bit)))
    figures["first_bit_phase"] = None
    used = []
    for k, phase in enumerate(phases):
        for edge in _crossings(time, phase, vdd / 2, 1):
            before = np.flatnonzero(line_out < edge)
            if before.size and before[-1] >= nearest and edge - line_out[before[-1]] < UI:
                delays[k].append(edge - crossings[before[-1]])
                used.append(int(before[-1]))
                if before[-1] == nearest:
                    figures["first_bit_phase"] = k
    # the preamble's first pulse leaves a line that was static, so its width may be
    # off by a fifth of a UI; only the burst's own crossings are timed, and each
    # must make exactly one edge
    used = sorted(used)
    if not used or used != list(range(nearest, used[-1] + 1)):
        raise ModelError("the phases skip or repeat a strobe crossing of the burst")
    if figures["first_bit_phase"] is None:
        raise ModelError("no phase edge follows the strobe crossing of the burst's first bit")
    for k in range(4):
        if len(delays[k]) < 2:
            raise ModelError(f"rph{k} made {len(delays[k])} edges from strobe crossings")
        _consistent(delays[k], f"rph{k} edges")
    figures["strobe_to_phase"] = [float(np.mean(delays[k])) for k in range(4)]
    return figures


def trim_step(time, difference, phases, decisions, codes, vdd, settle=2e-9):
    """Threshold step of the slicers' trim, from a slow rising ramp of the slicer
    inputs: each slicer's threshold is the input midway between its last low and
    first high decision, and the step is the slope of threshold over code."""
    time = np.asarray(time, dtype=float)
    difference = np.asarray(difference, dtype=float)
    thresholds = []
    for phase, decision, code in zip(phases, decisions, codes):
        edges = _crossings(time, np.asarray(phase, dtype=float), vdd / 2, 1)
        edges = edges[(edges > settle) & (edges < time[-1] - 2 * UI)]
        inputs = np.interp(edges, time, difference)
        high = np.interp(edges + 2 * UI, time, np.asarray(decision, dtype=float)) > vdd / 2
        flips = np.flatnonzero(high[1:] != high[:-1])
        if flips.size != 1 or high[0] or not high[-1]:
            raise ModelError(f"slicer at trim {code} did not flip once from low to high on the ramp")
        thresholds.append((inputs[flips[0]] + inputs[flips[0] + 1]) / 2)
    slope = float(np.polyfit(codes, thresholds, 1)[0])
    if slope <= 0:
        raise ModelError(f"trim lowers the threshold ({slope * 1e3:.3f} mV a code)")
    return slope, thresholds
