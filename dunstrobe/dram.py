from dataclasses import dataclass

import numpy as np

from .pwl import Waveform
from .spice import ROOT

SUBCIRCUIT = ROOT / "bench" / "dram.sp"
UI = 125e-12
DRIVER_EDGE = 30e-12
SWITCHING_TIME = 250e-12
PREAMBLE_STATIC_PERIODS = 2
PREAMBLE_TOGGLE_PERIODS = 1
POSTAMBLE_PERIODS = 1.5
HYSTERESIS = 0.02


class SamplerError(ValueError):
    pass


@dataclass(frozen=True)
class Read:
    start: float
    bits: tuple

    def __post_init__(self):
        object.__setattr__(self, "bits", tuple(int(b) for b in self.bits))
        if len(self.bits) == 0 or len(self.bits) % 2:
            raise ValueError("a read burst is a whole number of strobe periods, so an even bit count")

    def driven(self, ui=UI, edge=DRIVER_EDGE):
        """Interval over which the driver leaves high impedance, ramps included."""
        first = self.start - 2 * ui * (PREAMBLE_STATIC_PERIODS + PREAMBLE_TOGGLE_PERIODS)
        last = self.start + len(self.bits) * ui + 2 * ui * POSTAMBLE_PERIODS
        return first - edge, last + edge


def _read_waveforms(reads, vdd, ui, edge):
    drive = Waveform(0.0)
    dq = Waveform(0.0)
    true = Waveform(0.0)
    complement = Waveform(vdd)
    for read in sorted(reads, key=lambda r: r.start):
        begin, end = read.driven(ui, edge)
        drive.ramp(begin, edge, 1.0)

        # preamble
        toggle = read.start - 2 * ui
        true.edge(toggle, edge, vdd).edge(toggle + ui, edge, 0.0)
        complement.edge(toggle, edge, 0.0).edge(toggle + ui, edge, vdd)

        # data and strobe
        dq.bits(read.bits, read.start, ui, edge, vdd)
        strobe = [1 - k % 2 for k in range(len(read.bits))]
        true.bits(strobe, read.start, ui, edge, vdd)
        complement.bits([1 - s for s in strobe], read.start, ui, edge, vdd)

        # postamble
        after = read.start + len(read.bits) * ui
        dq.edge(after, edge, 0.0)
        drive.ramp(end - edge, edge, 0.0)
    return drive, dq, true, complement


def netlist(vdd, dq, dqs_t, dqs_c, reads=(), termination=(), name="dram",
            ui=UI, edge=DRIVER_EDGE, switching=SWITCHING_TIME, smooth=False):
    """Instance and control sources of the DRAM model for one run.

    reads is a list of Read bursts, each starting at its first data edge.
    termination is a list of (on, off) times, and off may be None. The termination
    starts to switch at each time and takes `switching` to do so."""
    reads = list(reads)
    windows = sorted(termination, key=lambda w: w[0])
    term = Waveform(1.0 if windows and windows[0][0] <= 0 else 0.0)
    termination, windows = windows, []
    for on, off in termination:
        if on > 0:
            term.ramp(on, switching, 1.0)
        if off is not None:
            term.ramp(off, switching, 0.0)
        windows.append((on, np.inf if off is None else off + switching))
    for read in reads:
        begin, end = read.driven(ui, edge)
        for on, off in windows:
            if on < end and begin < off:
                raise ValueError(f"termination is on while the read at {read.start:.4g} s is driven")

    drive, level, true, complement = _read_waveforms(reads, vdd, ui, edge)
    nets = {key: f"{name}_{key}" for key in ("term", "drive", "dq_level", "dqs_t_level", "dqs_c_level")}
    waves = [(term, "term"), (drive, "drive"), (level, "dq_level"), (true, "dqs_t_level"),
             (complement, "dqs_c_level")]
    lines = [(wave.smooth_source if smooth else wave.source)(f"V{name}_{key}", nets[key]) for wave, key in waves]
    lines += [
        f"X{name} {dq} {dqs_t} {dqs_c} " + " ".join(nets.values()) + " dram",
    ]
    return "\n".join(lines) + "\n"


@dataclass(frozen=True)
class Samples:
    times: np.ndarray
    values: np.ndarray
    bits: np.ndarray
    vref: float


def _arrays(*arrays):
    arrays = [np.asarray(a, dtype=float) for a in arrays]
    if arrays[0].ndim != 1 or arrays[0].size < 2 or any(a.shape != arrays[0].shape for a in arrays):
        raise SamplerError("waveforms must be flat arrays of one length")
    if not all(np.all(np.isfinite(a)) for a in arrays):
        raise SamplerError("waveform holds values that are not finite")
    if np.any(np.diff(arrays[0]) < 0):
        raise SamplerError("time is not monotonic")
    return arrays


def strobe_crossings(time, dqs_t, dqs_c, hysteresis=HYSTERESIS):
    """Times where dqs_t - dqs_c passes zero, both directions.

    A crossing counts only once the difference has gone from beyond one
    hysteresis level to beyond the other, so an idle strobe near 0 V
    differential gives none."""
    time, true, complement = _arrays(time, dqs_t, dqs_c)
    difference = true - complement
    state = np.where(difference >= hysteresis, 1, np.where(difference <= -hysteresis, -1, 0))
    settled = np.flatnonzero(state)
    changes = np.flatnonzero(state[settled][1:] != state[settled][:-1])
    crossings = np.empty(changes.size)
    for n, change in enumerate(changes):
        a, b = settled[change], settled[change + 1]
        segment = difference[a:b + 1]
        sign = segment > 0
        i = a + int(np.flatnonzero(sign[1:] != sign[:-1])[-1])
        d0, d1 = difference[i], difference[i + 1]
        crossings[n] = time[i] - d0 / (d1 - d0) * (time[i + 1] - time[i])
    return crossings


def midpoint_vref(values):
    """Middle of the inner eye of values sampled at the strobe crossings."""
    values = np.asarray(values, dtype=float)
    threshold = 0.5 * (values.max() + values.min())
    for _ in range(20):
        high, low = values[values > threshold], values[values <= threshold]
        if high.size == 0 or low.size == 0:
            raise SamplerError("samples hold a single level, so there is no eye midpoint")
        threshold = 0.5 * (high.mean() + low.mean())
    high, low = values[values > threshold], values[values <= threshold]
    return float(0.5 * (high.min() + low.max()))


def mode_register_vref(code, vdd):
    """The VREF level of a mode-register code, 10 % of VDDQ at code 0 and 1 % a code."""
    if not 0 <= int(code) < 64 or int(code) != code:
        raise SamplerError(f"VREF code {code} is not one of 0 to 63")
    return vdd * (0.10 + 0.01 * code)


def sample(time, dq, dqs_t, dqs_c, vref=None, start=None, stop=None, count=None,
           hysteresis=HYSTERESIS):
    """The DRAM's write sampler: DQ at every strobe crossing in the window, decided against vref.

    With count given, exactly the first count crossings at or after start are
    taken and fewer raise. vref is the mode-register value in volts; None takes
    the midpoint of the eye at the crossings."""
    time, dq, true, complement = _arrays(time, dq, dqs_t, dqs_c)
    crossings = strobe_crossings(time, true, complement, hysteresis)
    if start is not None:
        crossings = crossings[crossings >= start]
    if stop is not None:
        crossings = crossings[crossings < stop]
    if count is not None:
        if crossings.size < count:
            raise SamplerError(f"{crossings.size} strobe crossings found, {count} expected")
        crossings = crossings[:count]
    if crossings.size == 0:
        raise SamplerError("no strobe crossing in the window")
    values = np.interp(crossings, time, dq)
    if vref is None:
        vref = midpoint_vref(values)
    return Samples(crossings, values, (values > vref).astype(np.uint8), float(vref))
