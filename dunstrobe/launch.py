import math
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from . import kit, spice
from .edges import crossings, transition_times
from .pwl import TANH_20_80, Waveform

UI = 125e-12
NIBBLE = 4 * UI
EDGE = 20e-12
FLOP = "DFFHQNx1_ASAP7_75t_R"
DRIVER = "INVx1_ASAP7_75t_R"
CLOCK_CELLS = ("INVx2_ASAP7_75t_R", "INVx4_ASAP7_75t_R")
CELLS = [FLOP, DRIVER, *CLOCK_CELLS]


FLOP_CYCLES = 6
FLOP_STEP = 1e-12
DATA_LEAD = 200e-12
POWER_UP = 100e-12


class LaunchError(ValueError):
    pass


def smooth_wave(edges, initial, rise):
    """The levels stepping through (centre, level) edges, each with a 20 to 80 % time of rise."""
    if rise <= 0:
        raise LaunchError("edge time must be positive")
    wave = Waveform(float(initial))
    for centre, level in sorted(edges, key=lambda edge: edge[0]):
        wave.edge(float(centre), rise / 0.6, float(level))
    return wave


def smooth_value(time, edges, initial, rise):
    """The value that smooth_source gives, evaluated here."""
    return smooth_wave(edges, initial, rise).smooth_at(time)


def smooth_source(name, plus, edges, initial, rise=EDGE, minus="0"):
    """A B source stepping through (centre, level) edges with tanh shapes of 20 to 80 % time rise.

    The value is smooth everywhere, so the source sets no breakpoint."""
    return smooth_wave(edges, initial, rise).smooth_source(f"B{name}", plus, minus)


def clock_source(name, plus, high, period, first_rise, rise=EDGE, minus="0"):
    """A 50 % clock from 0 to high, rising through its midpoint at first_rise, as tanh of a sine.

    The scale puts the 20 to 80 % time at rise, and dividing by tanh of the scale
    makes the extremes exactly 0 and high."""
    scale = TANH_20_80 * period / (2 * math.pi * rise)
    return (f"B{name} {plus} {minus} v={{{high / 2:.6g}*(1+tanh({scale:.6g}*sin({2 * math.pi / period:.6g}"
            f"*(time-{first_rise:.6g})))/{math.tanh(scale):.9g})}}")


def wire(*nets):
    return "".join(f"Cwire_{net} {net} 0 {{cwire*wires}}\n" for net in nets)


@dataclass(frozen=True)
class Timing:
    """Launch timing of the kit flop at one corner, in seconds.

    phase_delay runs from the clock source's midpoint to ph0's midpoint crossing.
    launch_rise and launch_fall run from ph0's crossing to the flop output's
    midpoint crossing for a rising and a falling output. driver_rise and
    driver_fall run from a smooth source's centre to the kit inverter's output
    crossing, named by the output's direction. Edges are 20 to 80 %."""
    phase_delay: float
    launch_rise: float
    launch_fall: float
    flop_edge_rise: float
    flop_edge_fall: float
    driver_rise: float
    driver_fall: float
    driver_edge_rise: float
    driver_edge_fall: float


def flop_stimulus(vdd, rise=EDGE):
    """Stimulus of the kit-flop deck: the launch clock, the flop's data and the driver's input.

    The flop's data toggles DATA_LEAD ahead of each rising ph0 edge, so its
    output toggles once a cycle; the driver's input makes an edge each way
    half a cycle apart."""
    first = NIBBLE
    data = [(first + k * NIBBLE - DATA_LEAD, vdd * (k % 2)) for k in range(FLOP_CYCLES)]
    driver = [(first + NIBBLE / 4 + k * NIBBLE / 2, vdd * ((k + 1) % 2)) for k in range(2 * FLOP_CYCLES - 2)]
    return "\n".join([clock_source("clock", "clock_source", vdd, NIBBLE, first, rise),
                      smooth_source("data", "data_source", data, vdd, rise),
                      smooth_source("driver", "driver_source", driver, 0.0, rise)]) + "\n"


def flop_deck(corner, stimulus="stimulus.spi"):
    """The kit flop clocked as ser8to4 launches, with a kit inverter driving a second tx_mux4 input.

    ph0 and the flop's clock each come from the clock source through their
    own kit INVx2 and INVx4, as the bench's phases do, so the flop loads no
    phase. ph0 drives a real tx_mux4 phase pin, and the flop and the inverter
    each drive a real tx_mux4 data pin. The supply rises from zero and the
    run starts from the all-zero state, because the kit flop's operating
    point fails at 0 C; the first clock edges set the flop."""
    stop = (FLOP_CYCLES + 1) * NIBBLE
    lines = ["kit flop launch timing", corner.preamble(), kit.bench_cells(CELLS),
             f".include {stimulus}",
             smooth_source("power", "power", [(POWER_UP, corner.vdd)], 0.0, POWER_UP / 2),
             "Vsupply vdd power 0",
             f"Xclock_first 0 vdd clock_source clock_b {CLOCK_CELLS[0]}",
             f"Xclock_phase 0 vdd clock_b ph0 {CLOCK_CELLS[1]}",
             f"Xlaunch_first 0 vdd clock_source launch_b {CLOCK_CELLS[0]}",
             f"Xlaunch_second 0 vdd launch_b launch {CLOCK_CELLS[1]}",
             f"Xdata 0 vdd data_source flop_d {CLOCK_CELLS[0]}",
             f"Xflop 0 vdd launch flop_d flop_q {FLOP}",
             f"Xdriver 0 vdd driver_source driver_q {DRIVER}",
             "Xload vdd 0 flop_q driver_q 0 0 ph0 0 0 0 load_out tx_mux4",
             wire("clock_b", "ph0", "launch_b", "launch", "flop_d", "flop_q", "driver_q"),
             f".tran {FLOP_STEP:g} {stop:.6g} 0 {FLOP_STEP:g} uic",
             ".control", "run",
             "wrdata flop.txt v(clock_source) v(ph0) v(flop_q) v(driver_source) v(driver_q)",
             "echo dunstrobe_run_complete", ".endc", ".end"]
    return "\n".join(lines) + "\n"


def first_after(times, instant, what):
    later = np.asarray(times)[np.asarray(times) > instant]
    if later.size == 0:
        raise LaunchError(f"no {what} after {instant * 1e12:.1f} ps")
    return float(later[0])


def measure_flop(time, clock, phase, flop, driver_in, driver_out, vdd):
    """Timing from the kit-flop deck's waves; the last full cycle of each kind is used."""
    half = vdd / 2
    clock_up, _ = crossings(time, clock, half)
    phase_up, _ = crossings(time, phase, half)
    flop_up, flop_down = crossings(time, flop, half)
    if clock_up.size < 3 or flop_up.size < 2 or flop_down.size < 2:
        raise LaunchError("kit flop did not toggle on every clock edge")
    outputs = sorted([(t, "rise") for t in flop_up] + [(t, "fall") for t in flop_down])
    launch = {}
    for edge in phase_up[1:]:
        later = [(t, kind) for t, kind in outputs if edge < t < edge + NIBBLE / 2]
        if later:
            launch[later[0][1]] = float(later[0][0] - edge)
    if set(launch) != {"rise", "fall"}:
        raise LaunchError("kit flop output did not follow ph0 both ways")
    source = clock_up[-2]
    ph0 = first_after(phase_up, source, "ph0 edge")
    flop_rise, flop_fall = transition_times(time, flop, 0.0, vdd)
    driver_up, driver_down = crossings(time, driver_out, half)
    source_up, source_down = crossings(time, driver_in, half)
    if source_up.size < 2 or source_down.size < 2:
        raise LaunchError("driver source made too few edges")
    # the inverter's rising output follows the source's falling edge
    driver_rise = first_after(driver_up, source_down[-1], "driver edge") - source_down[-1]
    driver_fall = first_after(driver_down, source_up[-1], "driver edge") - source_up[-1]
    driver_edge_rise, driver_edge_fall = transition_times(time, driver_out, 0.0, vdd)
    if min(flop_rise.size, flop_fall.size, driver_edge_rise.size, driver_edge_fall.size) == 0:
        raise LaunchError("an output never made a full swing")
    return Timing(phase_delay=float(ph0 - source), launch_rise=launch["rise"], launch_fall=launch["fall"],
                  flop_edge_rise=float(flop_rise[-1]), flop_edge_fall=float(flop_fall[-1]),
                  driver_rise=float(driver_rise), driver_fall=float(driver_fall),
                  driver_edge_rise=float(driver_edge_rise[-1]), driver_edge_fall=float(driver_edge_fall[-1]))


def flop_timing(corner, folder, rise=EDGE):
    """Run the kit-flop deck at the corner and return its Timing."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "stimulus.spi").write_text(flop_stimulus(corner.vdd, rise))
    spice.run(flop_deck(corner), folder, "flop")
    time, waves = spice.read_wrdata(folder / "flop.txt", 5)
    return measure_flop(time, *waves, corner.vdd)


def nibble_edges(bits, timing, vdd, first_edge):
    """Edge lists (centre, level) of the four driver sources that make tx_mux4 send bits.

    UI n = 4m + i is d_i of nibble m, sent in the window that opens on ph_i's
    rising edge, with ph0 rising at first_edge + m * NIBBLE. As ser8to4
    launches, d3 and d2 change a launch delay after ph0 rises at the start of
    their nibble and d1 and d0 a launch delay after ph2 rises half a nibble
    earlier, the instant ph0 falls, since their flops take ph2 as clock. The driver inverts, so each source carries the inverse bit and
    its edge leads the output by the driver's delay."""
    if any(bit not in (0, 1) for bit in bits):
        raise LaunchError("bits must be 0 or 1")
    nibbles = -(-len(bits) // 4)
    stream = list(bits) + [0] * (4 * nibbles - len(bits))
    sources = []
    for i in range(4):
        level, edges = 0, []
        for m in range(nibbles):
            bit = stream[4 * m + i]
            if bit == level:
                continue
            clock = first_edge + m * NIBBLE - (0 if i >= 2 else NIBBLE / 2)
            output = clock + (timing.launch_rise if bit else timing.launch_fall)
            centre = output - (timing.driver_rise if bit else timing.driver_fall)
            edges.append((centre, vdd * (1 - bit)))
            level = bit
        sources.append(edges)
    return sources


def mux_inputs(bits, timing, vdd, first_edge, outputs=("d0", "d1", "d2", "d3"), supply="vdd",
               prefix="launch", rise=EDGE):
    """Deck lines for the four mux inputs: smooth sources through one kit inverter each.

    first_edge is ph0's rising midpoint crossing at the start of nibble 0,
    which is the source's edge plus Timing.phase_delay when the phases come
    from phase_clocks. Every input has the same inverter and wire, and nothing here touches a
    phase, so the phases keep equal loads."""
    lines = []
    for i, (edges, out) in enumerate(zip(nibble_edges(bits, timing, vdd, first_edge), outputs)):
        source = f"{prefix}{i}_source"
        lines.append(smooth_source(f"{prefix}{i}", source, edges, vdd, rise))
        lines.append(f"X{prefix}{i}_driver 0 {supply} {source} {out} {DRIVER}")
        lines.append(wire(out).rstrip())
    return "\n".join(lines) + "\n"


def phase_clocks(vdd, first_edge, rise=EDGE, supply="vdd_clock"):
    """Four 2 GHz phases through a kit INVx2 and INVx4 each, ph_i's source rising at first_edge + i * UI.

    ph_i rises a phase delay (Timing.phase_delay) after its source."""
    lines = []
    for i in range(4):
        lines.append(clock_source(f"phase{i}", f"phase{i}_source", vdd, NIBBLE, first_edge + i * UI, rise))
        lines.append(f"Xphase{i}_first 0 {supply} phase{i}_source phase{i}_b {CLOCK_CELLS[0]}")
        lines.append(f"Xphase{i}_second 0 {supply} phase{i}_b ph{i} {CLOCK_CELLS[1]}")
        lines.append(wire(f"phase{i}_b", f"ph{i}").rstrip())
    return "\n".join(lines) + "\n"
