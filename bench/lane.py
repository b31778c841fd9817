#!/usr/bin/env python3
import argparse
import importlib.util
import resource
import sys
from dataclasses import dataclass, field
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from dunstrobe import dram, energy, eye, lane, prbs, spice  # noqa: E402
from dunstrobe.corner import Corner  # noqa: E402
from dunstrobe.lane import UI, EDGE  # noqa: E402
from dunstrobe.pwl import Waveform  # noqa: E402

WRITE_BITS = 128
READ_BURSTS = (64, 64)
LEAD_UI = 16
AGGRESSOR_SEEDS = (0x35, 0x4B)
SLICER_TRIM_MID = 16
SAVED = {"write": ["v(dram_dq)", "v(dram_dqs_t)", "v(dram_dqs_c)", "i(vsupply_dq)", "i(vsupply_dqs)"],
         "read": ["v(xdq_read.gainp)", "v(xdq_read.gainn)", "v(rph0)", "v(rph1)", "v(rph2)", "v(rph3)",
                  "v(q0)", "v(q1)", "v(q2)", "v(q3)", "v(dq_pad)", "v(dqs_t_pad)", "v(dqs_c_pad)",
                  "v(xdq_read.vref)"]}
PHASES = ["v(rph0)", "v(rph1)", "v(rph2)", "v(rph3)"]
DECISIONS = ["v(q0)", "v(q1)", "v(q2)", "v(q3)"]
PILOT_CODES = {"tx_delay": 0, "rx_delay": 0, "vref_read": 20}
GATE_LEAD = 4 * UI
RESET_LEAD = 250e-12
RESET_TAIL = 1e-9
POWER_UP = 200e-12
VREF_FLOOR = 0.10
VREF_STEP = 0.01
MAX_STEP = 5e-12


@dataclass
class Plan:
    stop: float
    write_bits: list = field(default_factory=list)
    write_start: float = 0.0
    strobe_bits: list = field(default_factory=list)
    enable: list = field(default_factory=list)
    odt: list = field(default_factory=list)
    gate: list = field(default_factory=list)
    reset: list = field(default_factory=list)
    reads: list = field(default_factory=list)
    termination: list = field(default_factory=list)
    pull_down: str = "pd_code"
    direction: str = "write"


def load_calibration():
    path = Path(__file__).resolve().parent / "cal.py"
    spec = importlib.util.spec_from_file_location("bench_cal", path)
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


def deck(corner, codes, plan, name):
    """The lane deck of one run, write or read.

    A write run holds the transmit halves of both slices and a read run the
    receive halves with the drivers as termination. The half that a run does not
    use is left out to save time. The transmit strobe path ahead of the strobe
    drivers is static during a read, so a read run ties the drivers' data inputs
    low, the level that path holds then."""
    vdd = corner.vdd
    pu = lane.ties(lane.code_bits(codes["pu_code"], 6))
    pd = lane.ties(lane.code_bits(codes[plan.pull_down], 6))
    ui_count = int(plan.stop / UI) + 8
    lines = [f"dunstrobe lane {name} {corner.name}", corner.preamble(), lane.library(),
             f"Vsupply_dq vdd_dq 0 {ramp(vdd)}", f"Vsupply_dqs vdd_dqs 0 {ramp(vdd)}",
             f"Vsupply_rx vdd_rx 0 {ramp(vdd)}", f"Vsupply_clock vdd_clk 0 {ramp(vdd)}",
             f"Vtie tie_high 0 {ramp(vdd)}",
             lane.clocks(vdd),
             lane.launch_flops("data", "vdd_dq", lane.serialiser_waves(plan.write_bits, vdd), ["d0", "d1", "d2", "d3"]),
             lane.control("en", lane.level_wave(plan.enable, vdd)),
             lane.control("odt", lane.level_wave(plan.odt, vdd)),
             f"Xdq_write vdd_dq 0 d0 d1 d2 d3 ph0 ph1 ph2 ph3 en odt {pu} {pd} dq_pad dq_write",
             f"Xdqs_drive vdd_dqs 0 strobe_t strobe_c en odt {pu} {pd} dqs_t_pad dqs_c_pad strobe_drive"]
    if plan.direction == "write":
        tx_coarse, tx_fine = lane.delay_code(codes["tx_delay"])
        lines += [lane.launch_flops("strobe", "vdd_dqs", lane.serialiser_waves(plan.strobe_bits, vdd),
                                    ["s0", "s1", "s2", "s3"]),
                  f"Xdqs_write vdd_dqs 0 s0 s1 s2 s3 ph0 ph1 ph2 ph3 {lane.ties(tx_coarse)} {lane.ties(tx_fine)} "
                  "strobe_serial strobe_t strobe_c strobe_write"]
    else:
        rx_coarse, rx_fine = lane.delay_code(codes["rx_delay"])
        vref = lane.ties(lane.code_bits(codes["vref_read"], 6))
        trim = lane.ties(lane.code_bits(SLICER_TRIM_MID, 5))
        bias = [f"Ibias_{net} vdd_rx {net} {ramp(20e-6)}" for net in
                ("ibias_dq_pre", "ibias_dq_gain", "ibias_dqs_pre", "ibias_dqs_gain")]
        lines += bias + [lane.wire("ibias_dq_pre", "ibias_dq_gain", "ibias_dqs_pre", "ibias_dqs_gain"),
                         "Vstrobe_t strobe_t 0 0", "Vstrobe_c strobe_c 0 0",
                         lane.control("gate", lane.level_wave(plan.gate, vdd)),
                         lane.control("rstb", lane.level_wave(plan.reset, vdd)),
                         "Vloop loop 0 0", "Vshort short 0 0", "Valt strobe_serial 0 0",
                         f".ic v(xdq_read.vref)={(VREF_FLOOR + VREF_STEP * codes['vref_read']) * vdd:.4f}",
                         f"Xdq_read vdd_rx 0 dq_pad {vref} ibias_dq_pre ibias_dq_gain rph0 rph1 rph2 rph3 short "
                         f"{' '.join([trim] * 4)} q0 q1 q2 q3 qb0 qb1 qb2 qb3 dq_read",
                         f"Xdqs_read vdd_rx 0 dqs_t_pad dqs_c_pad ibias_dqs_pre ibias_dqs_gain gate loop strobe_serial "
                         f"{lane.ties(rx_coarse)} {lane.ties(rx_fine)} rstb rph0 rph1 rph2 rph3 strobe_read"]
    saved = SAVED[plan.direction]
    lines += [f"Cpad_dq dq_pad 0 {lane.PAD_CAPACITANCE}", f"Cpad_dqs_t dqs_t_pad 0 {lane.PAD_CAPACITANCE}",
              f"Cpad_dqs_c dqs_c_pad 0 {lane.PAD_CAPACITANCE}",
              lane.aggressors(vdd, AGGRESSOR_SEEDS, ui_count),
              "Xchannel aggressor_a_near dq_pad aggressor_b_near aggressor_a_far dram_dq aggressor_b_far channel_long",
              "Xchannel_t dqs_t_pad dram_dqs_t channel_strobe", "Xchannel_c dqs_c_pad dram_dqs_c channel_strobe",
              dram.netlist(vdd, "dram_dq", "dram_dqs_t", "dram_dqs_c", reads=plan.reads, termination=plan.termination),
              ".options reltol=1e-3 klu",
              f".tran 1p {plan.stop * 1e12:.0f}p 0 {MAX_STEP * 1e12:.0f}p uic",
              ".control", "set wr_singlescale", "set wr_vecnames", "run",
              f"wrdata {name}.txt " + " ".join(saved), "echo dunstrobe_run_complete", ".endc", ".end"]
    return "\n".join(lines) + "\n"


def ramp(value):
    """Supplies and bias currents rise from zero, so the run starts from the all-zero state it assumes."""
    return f"pwl(0 0 {POWER_UP * 1e12:.0f}p {value:g})"


def simulate(corner, codes, plan, folder, name):
    spice.run(deck(corner, codes, plan, name), folder, name)
    return load(folder, name, plan.direction)


def load(folder, name, direction):
    saved = SAVED[direction]
    data = np.loadtxt(Path(folder) / f"{name}.txt", skiprows=1)
    if data.ndim != 2 or data.shape[1] != len(saved) + 1:
        raise spice.SimulationError(f"{name}.txt has {data.shape} values, {len(saved) + 1} columns expected")
    return {"time": data[:, 0], **{key: data[:, i + 1] for i, key in enumerate(saved)}}


def read_window(read, channel_delay):
    """Gate and divider reset windows for one read burst, at the controller's pads.

    The gate opens in the middle of the static preamble and closes in the
    postamble, before the DRAM releases the strobe. The divider leaves reset just
    before the gate opens and enters it only once the last sampling edge has left
    the delay line."""
    static_start = read.start - 2 * UI * (dram.PREAMBLE_STATIC_PERIODS + dram.PREAMBLE_TOGGLE_PERIODS)
    gate_open = static_start + GATE_LEAD / 2 + channel_delay + UI
    gate_close = read.start + len(read.bits) * UI + 1.5 * UI + channel_delay
    return (gate_open, gate_close), (gate_open - RESET_LEAD, gate_close + RESET_TAIL)


def pilot_plans(channel_delay):
    """Two short runs that give the block delays the codes are computed from.

    A single rising edge on DQ and on the strobe at UI 8 gives the write
    strobe's lag at code 0. A read of 1100 pairs gives the channel delay, the
    data path delay to the slicers and the strobe path's phase at code 0."""
    steps = [0] * 8 + [1] * 12 + [0] * 4
    write = Plan(stop=20 * UI + 0.6e-9, write_bits=steps, strobe_bits=steps,
                 enable=[(2 * UI, 1)], termination=[(0.0, None)])
    read = dram.Read(1.6e-9, [1, 1, 0, 0] * 2)
    gate, reset = read_window(read, channel_delay)
    return write, Plan(stop=read.start + 15 * UI + 0.5e-9, odt=[(0.3e-9, 1)],
                       gate=[(gate[0], 1), (gate[1], 0)], reset=[(reset[0], 1), (reset[1], 0)],
                       reads=[read], direction="read")


def first_after(times, start):
    times = np.asarray(times)
    later = times[times > start]
    if later.size == 0:
        raise spice.SimulationError(f"no edge after {start:.4g} s")
    return float(later[0])


def pilot_figures(write, read_wave, read_plan, vdd):
    """Delays at code 0 and the read levels, from the two pilot runs."""
    time = write["time"]
    high = float(np.max(write["v(dram_dq)"]))
    dq_edge = first_after(lane.crossings(time, write["v(dram_dq)"], high / 2, +1), 8 * UI)
    strobe = write["v(dram_dqs_t)"] - write["v(dram_dqs_c)"]
    strobe_edge = first_after(lane.crossings(time, strobe, 0.0, +1), 8 * UI)

    time = read_wave["time"]
    read = read_plan.reads[0]
    pad = read_wave["v(dqs_t_pad)"] - read_wave["v(dqs_c_pad)"]
    toggle = read.start - 2 * UI
    channel = first_after(lane.crossings(time, pad, 0.0, +1), toggle) - toggle
    slicer = read_wave["v(xdq_read.gainp)"] - read_wave["v(xdq_read.gainn)"]
    inside = (time > read.start) & (time < read.start + len(read.bits) * UI)
    levels = read_wave["v(dq_pad)"][inside]
    phase_edges = np.concatenate([lane.crossings(time, read_wave[name], vdd / 2, +1) for name in PHASES])
    phase_edges = phase_edges[(phase_edges > read.start) & (phase_edges < read.start + len(read.bits) * UI)]
    if phase_edges.size < 4:
        raise spice.SimulationError(f"pilot read gave {phase_edges.size} divider edges, 4 or more expected")
    angle = np.angle(np.mean(np.exp(2j * np.pi * (phase_edges - read.start) / UI)))
    return {"write_lag": strobe_edge - dq_edge, "channel_delay": channel,
            "data_delay": lane.data_delay(time, slicer, read.start, 2), "strobe_phase": (angle / (2 * np.pi) * UI) % UI,
            "read_high": float(levels.max()), "read_low": float(levels.min()),
            "vref_measured": float(np.median(read_wave["v(xdq_read.vref)"][inside]))}


def dcdl_steps(corner, folder):
    """Coarse and fine steps of the delay line at this corner, from three instances.

    Each instance passes one rising edge, so a delay longer than a clock period
    can't be taken for a shorter one."""
    from dunstrobe import kit
    codes = {"base": (0, 0), "coarse": (8, 0), "fine": (0, 15)}
    edge = 600e-12
    lines = [f"dunstrobe delay steps {corner.name}", corner.preamble(),
             kit.bench_cells(["INVx2_ASAP7_75t_R", "INVx4_ASAP7_75t_R"]),
             f"Vsupply vdd 0 {ramp(corner.vdd)}", f"Vtie tie_high 0 {ramp(corner.vdd)}",
             f"Vedge edge_source 0 pwl(0 {corner.vdd} {edge * 1e12:.0f}p {corner.vdd} "
             f"{(edge + EDGE) * 1e12:.0f}p 0)",
             "Xedge 0 vdd edge_source edge INVx4_ASAP7_75t_R", lane.wire("edge").strip()]
    for name, (coarse, fine) in codes.items():
        lines.append(f"X{name} vdd 0 edge 0 0 {lane.ties(lane.code_bits(coarse, 5))} "
                     f"{lane.ties(lane.code_bits(fine, 4))} out_{name} dcdl")
        lines.append(f"X{name}_load 0 vdd out_{name} load_{name} INVx2_ASAP7_75t_R")
        lines.append(f".meas tran delay_{name} trig v(edge) val={corner.vdd / 2} rise=1 "
                     f"targ v(out_{name}) val={corner.vdd / 2} rise=1 td={edge * 1e12:.0f}p")
    lines += [f".tran 1p {(edge + 1.2e-9) * 1e12:.0f}p 0 {MAX_STEP * 1e12:.0f}p uic",
              ".control", "run", "echo dunstrobe_run_complete", ".endc", ".end"]
    text = spice.run("\n".join(lines) + "\n", folder, "dcdl_steps")
    found = spice.measures(text, [f"delay_{name}" for name in codes])
    coarse = (found["delay_coarse"] - found["delay_base"]) / 8
    fine = (found["delay_fine"] - found["delay_base"]) / 15
    if not 0 < fine < coarse:
        raise spice.SimulationError(f"delay steps out of order: coarse {coarse:.3g}, fine {fine:.3g}")
    return coarse, fine


def delay_word(delay, coarse, fine):
    """The dcdl code word (coarse * 16 + fine) nearest a wanted delay above code 0."""
    if delay < 0:
        raise ValueError("negative delay")
    c = min(int(delay // coarse), 31)
    f = min(int(round((delay - c * coarse) / fine)), 15)
    return 16 * c + f


def computed_codes(codes, pilot, steps, vdd):
    """tx_delay, rx_delay, the read VREF and the write framing, computed from block figures.

    The write strobe must lag the data by (m + 1/2) UI at the DRAM. The read
    phases must fall half a UI after the data edges at the slicers."""
    coarse, fine = steps
    lag = pilot["write_lag"]
    m = max(0, int(np.ceil((lag - UI / 2) / UI)))
    tx = delay_word((m + 0.5) * UI - lag, coarse, fine)
    rx = delay_word((pilot["data_delay"] + UI / 2 - pilot["strobe_phase"]) % UI, coarse, fine)
    target = 0.5 * (pilot["read_high"] + pilot["read_low"])
    step = 0.01 * vdd
    vref = int(round(PILOT_CODES["vref_read"] + (target - pilot["vref_measured"]) / step))
    return dict(codes, tx_delay=tx, rx_delay=rx, vref_read=min(max(vref, 0), 63), write_offset=m)


def write_plan(bits, offset, channel_delay):
    strobe = [0] * (LEAD_UI - offset) + [1 - k % 2 for k in range(len(bits))] + [0] * 16
    data = [0] * LEAD_UI + list(bits) + [0] * 16
    last = (LEAD_UI + len(bits) + offset + 2) * UI
    return Plan(stop=last + channel_delay + 0.3e-9, write_bits=data, strobe_bits=strobe,
                enable=[(6 * UI, 1), (last + 2 * UI, 0)], termination=[(0.0, None)])


def read_plan(bits, channel_delay):
    first = dram.Read(1.6e-9, bits[:READ_BURSTS[0]])
    second = dram.Read(first.start + (READ_BURSTS[0] + 18) * UI, bits[READ_BURSTS[0]:READ_BURSTS[0] + READ_BURSTS[1]])
    gate, reset = [], []
    for read in (first, second):
        (g0, g1), (r0, r1) = read_window(read, channel_delay)
        gate += [(g0, 1), (g1, 0)]
        reset += [(r0, 1), (r1, 0)]
    return Plan(stop=gate[-1][0] + 0.5e-9, odt=[(0.3e-9, 1)], gate=gate, reset=reset,
                reads=[first, second], direction="read")


def write_eye_of(wave, sent):
    """Bits stored by the DRAM sampler and the write eye at the DRAM pad."""
    samples = dram.sample(wave["time"], wave["v(dram_dq)"], wave["v(dram_dqs_t)"], wave["v(dram_dqs_c)"],
                          start=(LEAD_UI - 2) * UI, count=WRITE_BITS)
    stored = [int(b) for b in samples.bits]
    return stored, eye.measure(wave["time"], wave["v(dram_dq)"], samples.vref, samples.times, bits=np.asarray(sent))


def draw_write_eye(write_eye, corner, folder):
    from dunstrobe import plots
    plots.eye_png(write_eye, Path(folder) / f"lane_write_eye_{corner.name}.png",
                  f"write eye at the DRAM pad, transistors, {corner.name}, "
                  f"{write_eye.height_mv:.0f} mV, {write_eye.width_ui:.2f} UI")


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--corner", default="tt")
    parser.add_argument("--wires", type=float)
    parser.add_argument("--folder")
    parser.add_argument("--plots", help="draw the write eye into this folder")
    parser.add_argument("--redraw", action="store_true",
                        help="only draw the write eye from the write waveforms already in --folder")
    args = parser.parse_args()
    corner = Corner(args.corner, wires=args.wires, folder=args.folder)
    folder = corner.folder
    if args.redraw:
        if not args.plots:
            parser.error("--redraw needs --plots")
        sent = prbs.prbs7(WRITE_BITS)
        stored, write_eye = write_eye_of(load(folder, "write", "write"), sent)
        draw_write_eye(write_eye, corner, args.plots)
        print(f"write_errors = {lane.errors(stored, sent)}")
        print(f"write_eye_mv = {write_eye.height_mv:.2f}")
        return
    start = resource.getrusage(resource.RUSAGE_CHILDREN).ru_utime

    # calibration on transistors
    found = load_calibration().calibrate(corner, folder / "cal")
    if found["fail"]:
        raise spice.SimulationError(f"calibration failed with flags {found['fail']:03b}")
    codes = {key: found[key] for key in ("pu_code", "pd_code", "odt_code", "null_code")}

    # block delays and read levels
    nominal_channel = 0.27e-9
    write_pilot, read_pilot = pilot_plans(nominal_channel)
    pilot_codes = dict(codes, **PILOT_CODES)
    figures = pilot_figures(simulate(corner, pilot_codes, write_pilot, folder, "pilot_write"),
                            simulate(corner, pilot_codes, read_pilot, folder, "pilot_read"),
                            read_pilot, corner.vdd)
    steps = dcdl_steps(corner, folder)
    codes = computed_codes(codes, figures, steps, corner.vdd)

    # write
    sent = prbs.prbs7(WRITE_BITS)
    plan = write_plan(sent, codes["write_offset"], figures["channel_delay"])
    wave = simulate(corner, codes, plan, folder, "write")
    time = wave["time"]
    stored, write_eye = write_eye_of(wave, sent)
    write_errors = lane.errors(stored, sent)
    if args.plots:
        draw_write_eye(write_eye, corner, args.plots)
    window = (LEAD_UI * UI + 100e-12, (LEAD_UI + 127) * UI + 100e-12)
    dq_energy = energy.per_bit(time, -wave["i(vsupply_dq)"], corner.vdd, *window, 127)
    strobe_energy = energy.per_bit(time, -wave["i(vsupply_dqs)"], corner.vdd, *window, 127)

    # read back what the DRAM stored
    plan = read_plan(stored, figures["channel_delay"])
    wave = simulate(corner, codes, plan, folder, "read")
    time = wave["time"]
    read_errors, margins, read_bits = 0, [], 0
    slicer = wave["v(xdq_read.gainp)"] - wave["v(xdq_read.gainn)"]
    for read in plan.reads:
        gate_open, gate_close = read_window(read, figures["channel_delay"])[0]
        samples_read = lane.read_decisions(time, [wave[p] for p in PHASES], [wave[q] for q in DECISIONS],
                                           corner.vdd, gate_open, gate_close + 2 * UI)
        first_centre = read.start + figures["data_delay"] + UI / 2
        received = lane.assign_bits(samples_read, first_centre, len(read.bits))
        read_errors += lane.errors(received, read.bits)
        read_bits += len(read.bits)
        margins.append(lane.sampling_margin(samples_read, first_centre, read.bits, time, slicer))

    cpu = resource.getrusage(resource.RUSAGE_CHILDREN).ru_utime - start
    bits = WRITE_BITS + read_bits
    print(f"errors = {write_errors + read_errors}")
    print(f"write_errors = {write_errors}")
    print(f"read_errors = {read_errors}")
    print(f"bits = {bits}")
    print(f"write_eye_mv = {write_eye.height_mv:.2f}")
    print(f"write_eye_ui = {write_eye.width_ui:.4f}")
    print(f"write_energy_pj = {(dq_energy + strobe_energy / 8) * 1e12:.4f}")
    print(f"read_margin_ps = {min(margins) * 1e12:.2f}")
    print(f"cpu_seconds_per_bit = {cpu / bits:.3f}")
    for key in ("pu_code", "pd_code", "odt_code", "tx_delay", "rx_delay", "vref_read", "write_offset"):
        print(f"code_{key} = {codes[key]}")
    for key, value in figures.items():
        print(f"pilot_{key} = {value:.6g}")


if __name__ == "__main__":
    main()
