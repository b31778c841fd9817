import numpy as np

from . import kit
from .pwl import Waveform
from .spice import ROOT

UI = 125e-12
NIBBLE = 4 * UI
EDGE = 20e-12
PAD_CAPACITANCE = "200f"
AGGRESSOR_OHM = 60
KIT_CELLS = ["INVx2_ASAP7_75t_R", "INVx4_ASAP7_75t_R", "DFFHQNx1_ASAP7_75t_R"]


def code_bits(value, width):
    if not 0 <= value < 1 << width:
        raise ValueError(f"code {value} does not fit {width} bits")
    return [(value >> k) & 1 for k in range(width)]


def delay_code(delay):
    """{coarse, fine} of a dcdl code word given as coarse * 16 + fine."""
    return code_bits(delay // 16, 5), code_bits(delay % 16, 4)


def ties(bits):
    return " ".join("tie_high" if bit else "0" for bit in bits)


def serialiser_waves(bits, vdd):
    """D waveforms of the four launch flops that make tx_mux4 send `bits`, one per UI from time 0.

    UI n = 4m + i is d_i of nibble m. As ser8to4 launches, d2 and d3 are taken
    on ph0's rising edge at m * NIBBLE, and d0 and d1 on its falling edge half a
    nibble earlier. Each D moves 200 ps ahead of its capturing edge. The flop's
    output is inverted and a kit inverter drives D, so D's source carries the bit
    itself."""
    nibbles = len(bits) // 4 + 2
    stream = list(bits) + [0] * (nibbles * 4 - len(bits))
    waves = []
    for i in range(4):
        wave = Waveform(0.0)
        for m in range(nibbles):
            capture = m * NIBBLE if i >= 2 else m * NIBBLE - NIBBLE / 2
            change = capture - 200e-12
            if change > 0:
                wave.ramp(change, EDGE, vdd if stream[4 * m + i] else 0.0)
        waves.append(wave)
    return waves


def control(name, wave):
    """A bench control through a kit inverter, so its edge is real; the source carries the inverse."""
    return (wave.source(f"V{name}_source", f"{name}_source") + "\n"
            f"X{name}_driver 0 vdd_clk {name}_source {name} INVx2_ASAP7_75t_R\n" + wire(name))


def wire(*nets):
    """The estimated wire load of each bench net that a kit cell drives."""
    return "".join(f"Cwire_{net} {net} 0 {{cwire*wires}}\n" for net in nets)


def level_wave(times_levels, vdd, invert=True):
    wave = Waveform(vdd if invert else 0.0)
    for time, level in times_levels:
        wave.ramp(time, EDGE, (0.0 if level else vdd) if invert else (vdd if level else 0.0))
    return wave


def clocks(vdd):
    """Four 2 GHz phases, ph0 rising at 0, each through two kit inverters.

    The launch flops take their own copies of ph0 and ph2 so that the mux phases
    stay equally loaded."""
    lines = []
    for i in range(4):
        delay = i * UI
        lines.append(f"Vphase{i} phase{i}_source 0 pulse(0 {vdd} {delay * 1e12:.1f}p {EDGE * 1e12:.0f}p "
                     f"{EDGE * 1e12:.0f}p {(NIBBLE / 2 - EDGE) * 1e12:.1f}p {NIBBLE * 1e12:.0f}p)")
        lines.append(f"Xphase{i}_a 0 vdd_clk phase{i}_source phase{i}_b INVx2_ASAP7_75t_R")
        lines.append(f"Xphase{i}_c 0 vdd_clk phase{i}_b ph{i} INVx4_ASAP7_75t_R")
        lines.append(wire(f"phase{i}_b", f"ph{i}"))
    for i in (0, 2):
        lines.append(f"Xlaunch{i}_c 0 vdd_clk phase{i}_b launch{i} INVx4_ASAP7_75t_R")
        lines.append(wire(f"launch{i}"))
    return "\n".join(lines) + "\n"


def launch_flops(prefix, supply, waves, outputs):
    """Four kit flops clocked as ser8to4 launches: d2 and d3 on ph0, d0 and d1 on ph2 (ph0 falling)."""
    lines = []
    for i, (wave, out) in enumerate(zip(waves, outputs)):
        clock = "launch0" if i >= 2 else "launch2"
        lines.append(wave.source(f"V{prefix}{i}_source", f"{prefix}{i}_source"))
        lines.append(f"X{prefix}{i}_in 0 {supply} {prefix}{i}_source {prefix}{i}_d INVx2_ASAP7_75t_R")
        lines.append(f"X{prefix}{i}_flop 0 {supply} {clock} {prefix}{i}_d {out} DFFHQNx1_ASAP7_75t_R")
        lines.append(wire(f"{prefix}{i}_d", out))
    return "\n".join(lines) + "\n"


def aggressors(vdd, seeds, count):
    from .prbs import prbs7
    lines = []
    for name, seed in zip(("a", "b"), seeds):
        wave = Waveform(0.0).bits(list(prbs7(count, seed)), UI, UI, EDGE, vdd)
        lines.append(wave.source(f"Vaggressor_{name}", f"aggressor_{name}_source"))
        lines.append(f"Raggressor_{name}_near aggressor_{name}_source aggressor_{name}_near {AGGRESSOR_OHM}")
        lines.append(f"Raggressor_{name}_far aggressor_{name}_far 0 {AGGRESSOR_OHM}")
    return "\n".join(lines) + "\n"


def library():
    """Slices, channels and the DRAM model, as deck text."""
    parts = [ROOT / "analog" / "dq_slice.sp", ROOT / "analog" / "strobe_slice.sp",
             ROOT / "bench" / "channel_long.sp", ROOT / "bench" / "channel_strobe.sp",
             ROOT / "bench" / "dram.sp"]
    return "\n".join(path.read_text() for path in parts) + "\n" + kit.bench_cells(KIT_CELLS)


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


def data_delay(time, signal, start, high_bits):
    """Delay of a burst that starts with high_bits ones and then zeros, from start to its data edges.

    A threshold away from the middle of the levels makes rising edges cross late
    and falling edges early by the same time, so the delay is the mean of the
    first rising edge and the falling edge that follows it."""
    rising = crossings(time, signal, 0.0, +1)
    rising = rising[rising > start]
    if rising.size == 0:
        raise ValueError(f"no rising data edge after {start:.4g} s")
    falling = crossings(time, signal, 0.0, -1)
    falling = falling[falling > rising[0]]
    if falling.size == 0:
        raise ValueError(f"no falling data edge after {rising[0]:.4g} s")
    width = falling[0] - rising[0]
    if abs(width - high_bits * UI) > UI / 2:
        raise ValueError(f"first high run lasts {width * 1e12:.1f} ps, {high_bits} UI expected")
    return 0.5 * ((rising[0] - start) + (falling[0] - start - high_bits * UI))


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
