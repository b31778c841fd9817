#!/usr/bin/env python3
import argparse
import importlib.util
import resource
import sys
from dataclasses import dataclass, field
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from dunstrobe import dram, duty, energy, eye, kit, lane, launch, model, prbs, spice, vref  # noqa: E402
from dunstrobe.corner import Corner  # noqa: E402
from dunstrobe.lane import UI  # noqa: E402
from dunstrobe.pwl import Waveform  # noqa: E402

BENCH = Path(__file__).resolve().parent
WRITE_BITS = 128
READ_BURSTS = (64, 64)
LEAD_UI = 16
FIRST_EDGE = 1e-9
ENABLE_RISE = 0.25e-9
ODT_RISE = 0.3e-9
AGGRESSOR_SEEDS = (0x35, 0x4B)
AGGRESSOR_AHEAD = {"write": 16, "read": 72}
PHASES = ["v(rph0)", "v(rph1)", "v(rph2)", "v(rph3)"]
DECISIONS = ["v(q0)", "v(q1)", "v(q2)", "v(q3)"]
WRITE_SAVED = ["v(dram_dq)", "v(dram_dqs_t)", "v(dram_dqs_c)", "v(strobe_serial)", "v(xdqs_write.delayed)",
               "i(vsupply_dq)", "i(vsupply_dqs)"]
SAVED = {"write": WRITE_SAVED, "short": WRITE_SAVED,
         "read": ["v(xdq_read.gainp)", "v(xdq_read.gainn)", *PHASES, *DECISIONS, "v(dq_pad)", "v(dqs_t_pad)",
                  "v(dqs_c_pad)", "v(xdq_read.vref)"]}
GATE_LEAD = 4 * UI
RESET_LEAD = 250e-12
RESET_TAIL = 1e-9
MAX_STEP = 5e-12
RESET_RELEASE = 0.2e-9
WORD = 1e-9
PRECHARGE_LEAD = 1e-9
SHORT_CORNERS = ("tt", "ss")
KIT_CELLS = ["INVx2_ASAP7_75t_R", "INVx4_ASAP7_75t_R", "INVx1_ASAP7_75t_R", "DFFHQNx1_ASAP7_75t_R"]


@dataclass
class Plan:
    stop: float
    direction: str = "write"
    write_bits: list = field(default_factory=list)
    strobe_bits: list = field(default_factory=list)
    enable: list = field(default_factory=list)
    odt: list = field(default_factory=list)
    gate: list = field(default_factory=list)
    reset: list = field(default_factory=list)
    reads: list = field(default_factory=list)
    termination: list = field(default_factory=list)
    pull_down: str = "pd_code"
    precharge_release: float = 0.0


def ties(prefix, value, width):
    """Code bits as zero-volt sources from the tie rail or ground."""
    return "\n".join(f"Vcode_{prefix}{k} {prefix}{k} {'tie_high' if bit else '0'} 0"
                     for k, bit in enumerate(lane.code_bits(value, width)))


def control(name, times_levels, vdd):
    """A bench control through a kit inverter with a real edge; the source carries the inverse."""
    wave = lane.level_wave(times_levels, vdd)
    return (wave.smooth_source(f"V{name}_source", f"{name}_source") + "\n"
            f"X{name}_driver 0 vdd_clock {name}_source {name} INVx2_ASAP7_75t_R\n" + launch.wire(name))


def aggressors(vdd, count, skip):
    """The neighbours' PRBS7 from FIRST_EDGE, starting skip bits into each sequence."""
    lines = []
    for name, seed in zip(("a", "b"), AGGRESSOR_SEEDS):
        wave = Waveform(0.0).bits(list(prbs.prbs7(count + skip, seed))[skip:], FIRST_EDGE, UI, lane.EDGE, vdd)
        lines.append(wave.smooth_source(f"Vaggressor_{name}", f"aggressor_{name}_source"))
    return "\n".join(lines) + "\n"


def precharge_release(cycles):
    """The instant at which the logic releases vref_dac's pre: its count of clk_word cycles after
    reset's release, taken as whole periods from the end of the supplies' ramp, the latest it can fall."""
    if cycles < 1:
        raise ValueError(f"the logic releases pre {cycles} cycles after reset")
    return RESET_RELEASE + cycles * WORD


def precharge(vdd, release):
    """vref_dac's pre through a kit inverter, high while the supplies ramp and released at release."""
    wave = Waveform(0.0).ramp(release - lane.EDGE / 2, lane.EDGE, vdd)
    return (wave.smooth_source("Vpre_source", "pre_source") + "\n"
            "Xpre_driver 0 vdd_clock pre_source pre INVx2_ASAP7_75t_R\n" + launch.wire("pre"))


def stimulus(corner, codes, plan, timing):
    """The stimulus file of one run: code ties, clocks, mux inputs, controls, aggressors, DRAM and the run time.

    Every run starts from zero with the supplies ramping, because the decks
    find no operating point. A read's en is static, so the read deck ties it,
    and a read's transmit half only terminates, so it has no clocks or mux
    inputs."""
    vdd = corner.vdd
    first_edge = FIRST_EDGE + timing.phase_delay
    lines = [ties("pu", codes["pu_code"], 6), ties("pd", codes[plan.pull_down], 6)]
    if plan.direction in ("write", "short"):
        coarse, fine = divmod(codes["tx_delay"], 16)
        lines += [launch.phase_clocks(vdd, FIRST_EDGE), control("en", plan.enable, vdd),
                  control("odt", plan.odt, vdd), ties("tc", coarse, 5), ties("tf", fine, 4),
                  launch.mux_inputs(plan.write_bits, timing, vdd, first_edge, supply="vdd_dq", prefix="data"),
                  launch.mux_inputs(plan.strobe_bits, timing, vdd, first_edge, outputs=("s0", "s1", "s2", "s3"),
                                    supply="vdd_dqs", prefix="strobe")]
    else:
        coarse, fine = divmod(codes["rx_delay"], 16)
        lines += [control("odt", plan.odt, vdd), precharge(vdd, plan.precharge_release),
                  ties("rc", coarse, 5), ties("rf", fine, 4), ties("v", codes["vref_read"], 6)]
        lines += [ties(f"t{slicer}", trim, 5) for slicer, trim in zip("abcd", codes["slicer_trim"])]
        lines += [control("gate", plan.gate, vdd), control("rstb", plan.reset, vdd)]
    if plan.direction != "short":
        lines.append(aggressors(vdd, int(plan.stop / UI) + 8, aggressor_skip(plan)))
    lines += [dram.netlist(vdd, "dram_dq", "dram_dqs_t", "dram_dqs_c", reads=plan.reads,
                           termination=plan.termination, smooth=True),
              f".tran 1p {plan.stop * 1e12:.0f}p 0 {MAX_STEP * 1e12:.0f}p uic"]
    return "\n".join(lines) + "\n"


def aggressor_skip(plan):
    """Aggressor bits left out at FIRST_EDGE, so that the data's first bit always meets the same aggressor bits.

    The crosstalk pattern is then fixed by AGGRESSOR_AHEAD, the aggressor bits
    sent before the data's first bit, whatever the lead before it."""
    first = plan.reads[0].start if plan.direction == "read" else FIRST_EDGE + LEAD_UI * UI
    skip = AGGRESSOR_AHEAD[plan.direction] - round((first - FIRST_EDGE) / UI)
    if skip < 0:
        raise ValueError(f"the {plan.direction} data starts more than {AGGRESSOR_AHEAD[plan.direction]} UI in")
    return skip


def simulate(corner, codes, plan, timing, folder):
    """One run of bench/lane_write.sp or bench/lane_read.sp in its own folder."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "corner.spice").write_text(corner.preamble())
    (folder / "cells.spice").write_text(kit.bench_cells(KIT_CELLS))
    (folder / f"{plan.direction}_stimulus.spice").write_text(stimulus(corner, codes, plan, timing))
    spice.run_deck(BENCH / f"lane_{plan.direction}.sp", folder, plan.direction)
    return load(folder, plan.direction)


def load(folder, direction):
    saved = SAVED[direction]
    data = np.loadtxt(Path(folder) / f"{direction}.txt", skiprows=1)
    if data.ndim != 2 or data.shape[1] != len(saved) + 1:
        raise spice.SimulationError(f"{direction}.txt has {data.shape} values, {len(saved) + 1} columns expected")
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


def write_plan(bits, offset, channel_delay, direction="write"):
    """PRBS data from UI LEAD_UI and the 1010 strobe framing moved offset UI earlier.

    The short profile's writes have no DRAM termination."""
    strobe = [0] * (LEAD_UI - offset) + [1 - k % 2 for k in range(len(bits))] + [0] * 16
    data = [0] * LEAD_UI + list(bits) + [0] * 16
    last = FIRST_EDGE + (LEAD_UI + len(bits) + offset + 2) * UI
    return Plan(stop=last + channel_delay + 0.3e-9, direction=direction, write_bits=data, strobe_bits=strobe,
                enable=[(ENABLE_RISE, 1), (last + 2 * UI, 0)],
                termination=[(0.0, None)] if direction == "write" else [])


def read_plan(bits, channel_delay, release):
    """Two bursts with the gate closed and reopened between them.

    vref_dac's precharge puts VREF within half an LSB of its tap 0.2 ns after pre
    falls at every corner, so the first burst starts PRECHARGE_LEAD after the
    release and its preamble 0.25 ns after VREF has settled."""
    first = dram.Read(release + PRECHARGE_LEAD, bits[:READ_BURSTS[0]])
    second = dram.Read(first.start + (READ_BURSTS[0] + 18) * UI, bits[READ_BURSTS[0]:sum(READ_BURSTS)])
    gate, reset = [], []
    for read in (first, second):
        (g0, g1), (r0, r1) = read_window(read, channel_delay)
        gate += [(g0, 1), (g1, 0)]
        reset += [(r0, 1), (r1, 0)]
    return Plan(stop=gate[-1][0] + 0.5e-9, direction="read", odt=[(ODT_RISE, 1)], gate=gate,
                reset=reset, reads=[first, second], pull_down="odt_code", precharge_release=release)


def write_eye_of(wave, sent, vref):
    """Bits stored by the DRAM sampler deciding against the mode register's VREF, and the write eye
    at the DRAM pad at that VREF around the strobe's crossings."""
    samples = dram.sample(wave["time"], wave["v(dram_dq)"], wave["v(dram_dqs_t)"], wave["v(dram_dqs_c)"],
                          vref=vref, start=FIRST_EDGE + (LEAD_UI - 2) * UI, count=WRITE_BITS)
    stored = [int(b) for b in samples.bits]
    return stored, eye.measure(wave["time"], wave["v(dram_dq)"], samples.vref, samples.times, bits=np.asarray(sent))


def draw_write_eye(write_eye, corner, folder):
    from dunstrobe import plots
    plots.eye_png(write_eye, Path(folder) / f"lane_write_eye_{corner.name}.png",
                  f"write eye at the DRAM pad, transistors, {corner.name}, "
                  f"{write_eye.height_mv:.0f} mV, {write_eye.width_ui:.2f} UI")


def strobe_duty(wave):
    """Duty error of the write strobe at the DRAM pad, high time less half the period.

    The static-low preamble leaves the lossy line charged unevenly for several
    strobe periods, so the first 16 UI of the burst are left out."""
    time = wave["time"]
    strobe = wave["v(dram_dqs_t)"] - wave["v(dram_dqs_c)"]
    inside = time > FIRST_EDGE + (LEAD_UI + 16) * UI
    return duty.duty(time[inside], strobe[inside], 0.0)["error"]


def vref_errors(wave, plan, channel_delay, code, vdd):
    """VREF less its tap voltage, in mV, as each burst's first bit reaches the pad."""
    tap = vref.tap_voltage(code, vdd)
    return [1e3 * (float(np.interp(read.start + channel_delay, wave["time"], wave["v(xdq_read.vref)"])) - tap)
            for read in plan.reads]


def short_judged(corner):
    """The short write runs only where its rows are judged: tt for the energy, ss for the agreement, wires 1."""
    return corner.name in SHORT_CORNERS and float(corner.params["wires"]) == 1


def read_back(wave, plan, channel_delay, data_delay, vdd):
    """Errors, compared bits, the worst signed margin and the phase spacing of a read run."""
    time = wave["time"]
    slicer = wave["v(xdq_read.gainp)"] - wave["v(xdq_read.gainn)"]
    errors, bits, margins, spacing = 0, 0, [], []
    for read in plan.reads:
        gate_open, gate_close = read_window(read, channel_delay)[0]
        samples = lane.read_decisions(time, [wave[p] for p in PHASES], [wave[q] for q in DECISIONS],
                                      vdd, gate_open, gate_close + 2 * UI)
        first_centre = read.start + data_delay + UI / 2
        errors += lane.errors(lane.assign_bits(samples, first_centre, len(read.bits)), read.bits)
        bits += len(read.bits)
        margins.append(lane.sampling_margin(samples, first_centre, read.bits, time, slicer))
        edges = sorted(instant for instant, _ in samples)
        spacing += list(np.diff(edges))
    if not spacing:
        raise spice.SimulationError("the read gave no sampling edges")
    return errors, bits, min(margins), (min(spacing), max(spacing))


def load_model_bench():
    path = BENCH / "model.py"
    spec = importlib.util.spec_from_file_location("bench_model", path)
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


def lane_codes(trained):
    """The codes of one profile as the lane's decks take them, for DQ 0."""
    return {"pu_code": trained.pu_code, "pd_code": trained.pd_code, "odt_code": trained.odt_code,
            "tx_delay": trained.tx_delay, "rx_delay": trained.rx_delay, "vref_read": trained.vref_read[0],
            "dram_vref": trained.dram_vref, "write_offset": trained.write_offset,
            "slicer_trim": list(trained.slicer_trim[0])}


def cpu():
    return resource.getrusage(resource.RUSAGE_CHILDREN).ru_utime


def write_centre_ps(write_eye):
    """The DRAM's strobe crossing less the centre of the write eye at its VREF, in ps, signed."""
    return -write_eye.centre_ui * write_eye.ui * 1e12


def agreement(model_value, transistor_value):
    return abs(model_value - transistor_value) / transistor_value * 100


def write_run(corner, codes, timing, folder, direction, channel_delay):
    sent = prbs.prbs7(WRITE_BITS)
    plan = write_plan(sent, codes["write_offset"], channel_delay, direction)
    wave = simulate(corner, codes, plan, timing, Path(folder) / direction)
    stored, write_eye = write_eye_of(wave, sent, dram.mode_register_vref(codes["dram_vref"], corner.vdd))
    window = (FIRST_EDGE + LEAD_UI * UI + 100e-12, FIRST_EDGE + (LEAD_UI + 127) * UI + 100e-12)
    dq = energy.per_bit(wave["time"], -wave["i(vsupply_dq)"], corner.vdd, *window, 127)
    strobe = energy.per_bit(wave["time"], -wave["i(vsupply_dqs)"], corner.vdd, *window, 127)
    return sent, stored, write_eye, (dq + strobe / 8), strobe_duty(wave)


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--corner", default="tt")
    parser.add_argument("--wires", type=float)
    parser.add_argument("--folder")
    parser.add_argument("--plots", help="draw the write eye into this folder")
    parser.add_argument("--redraw", action="store_true",
                        help="only draw the write eye from the write waveforms already in --folder")
    parser.add_argument("--dram-vref", type=int, help="the DRAM's VREF code of the run that --redraw draws")
    args = parser.parse_args()
    watch = spice.Stopwatch()
    corner = Corner(args.corner, wires=args.wires, folder=args.folder)
    folder = corner.folder
    if args.redraw:
        if not args.plots or args.dram_vref is None:
            parser.error("--redraw needs --plots and --dram-vref")
        _, write_eye = write_eye_of(load(folder / "write", "write"), prbs.prbs7(WRITE_BITS),
                                    dram.mode_register_vref(args.dram_vref, corner.vdd))
        draw_write_eye(write_eye, corner, args.plots)
        return

    # codes from the logic trained on the model
    start = cpu()
    figures, trained, tables_folder = load_model_bench().train(corner, folder / "model")
    tables = model.load(tables_folder)
    codes = lane_codes(trained["long"])
    flight = model.crossing_delay(tables.long["read"])
    data_delay = figures["read_data_delay_ps"] * 1e-12
    timing = launch.flop_timing(corner, folder / "flop")
    model_cpu = cpu() - start

    # write
    start = cpu()
    sent, stored, write_eye, write_energy, duty_error = write_run(corner, codes, timing, folder, "write", flight)
    write_errors = lane.errors(stored, sent)
    if args.plots:
        draw_write_eye(write_eye, corner, args.plots)
    model_height, model_width = model.write_eye(tables, sent, trained["long"], AGGRESSOR_SEEDS)

    # read back what the DRAM stored
    plan = read_plan(stored, flight, precharge_release(figures["logic_long_precharge_release_cycles"]))
    wave = simulate(corner, codes, plan, timing, folder / "read")
    read_errors, read_bits, margin, spacing = read_back(wave, plan, flight, data_delay, corner.vdd)
    burst_vref = vref_errors(wave, plan, flight, codes["vref_read"], corner.vdd)
    deck_cpu = cpu() - start
    bits = WRITE_BITS + read_bits

    # short profile, where its rows are judged
    short = None
    if short_judged(corner):
        start = cpu()
        short_codes = lane_codes(trained["short"])
        short_sent, short_stored, short_eye, short_energy, short_duty = write_run(corner, short_codes, timing,
                                                                                  folder, "short", flight)
        short_height, short_width = model.short_write_eye(tables, short_sent, trained["short"])
        short = cpu() - start

    print(f"errors = {write_errors + read_errors}")
    print(f"write_errors = {write_errors}")
    print(f"read_errors = {read_errors}")
    print(f"bits = {bits}")
    print(f"write_eye_mv = {write_eye.height_mv:.2f}")
    print(f"write_eye_ui = {write_eye.width_ui:.4f}")
    print(f"write_energy_pj = {write_energy * 1e12:.4f}")
    print(f"write_strobe_duty_ps = {duty_error * 1e12:.2f}")
    print(f"read_margin_ps = {margin * 1e12:.2f}")
    print(f"read_phase_spacing_min_ps = {spacing[0] * 1e12:.2f}")
    print(f"read_phase_spacing_max_ps = {spacing[1] * 1e12:.2f}")
    print(f"model_write_eye_mv = {model_height:.2f}")
    print(f"model_write_eye_ui = {model_width:.4f}")
    print(f"agree_height_pct = {agreement(model_height, write_eye.height_mv):.2f}")
    print(f"agree_width_pct = {agreement(model_width, write_eye.width_ui):.2f}")
    print(f"write_centre_ps = {write_centre_ps(write_eye):.2f}")
    print(f"model_write_centre_ps = {figures['long_write_centre_ps']:.2f}")
    for name, error in zip(("first", "second"), burst_vref):
        print(f"read_vref_error_{name}_mv = {error:.2f}")
    if short is not None:
        print(f"short_errors = {lane.errors(short_stored, short_sent)}")
        print(f"short_eye_mv = {short_eye.height_mv:.2f}")
        print(f"short_eye_ui = {short_eye.width_ui:.4f}")
        print(f"short_energy_pj = {short_energy * 1e12:.4f}")
        print(f"short_strobe_duty_ps = {short_duty * 1e12:.2f}")
        print(f"model_short_eye_mv = {short_height:.2f}")
        print(f"model_short_eye_ui = {short_width:.4f}")
        print(f"short_agree_height_pct = {agreement(short_height, short_eye.height_mv):.2f}")
        print(f"short_agree_width_pct = {agreement(short_width, short_eye.width_ui):.2f}")
        print(f"short_write_centre_ps = {write_centre_ps(short_eye):.2f}")
        print(f"model_short_write_centre_ps = {figures['short_write_centre_ps']:.2f}")
    print(f"cpu_seconds_per_bit = {deck_cpu / bits:.3f}")
    print(f"cpu_model_minutes = {model_cpu / 60:.2f}")
    if short is not None:
        print(f"cpu_short_seconds = {short:.1f}")
    for name, value in watch.figures().items():
        print(f"{name} = {value:.0f}")
    for key in ("pu_code", "pd_code", "odt_code", "tx_delay", "rx_delay", "vref_read", "dram_vref", "write_offset"):
        print(f"code_{key} = {codes[key]}")
    for k, trim in enumerate(codes["slicer_trim"]):
        print(f"code_slicer_trim_{k} = {trim}")
    print(f"code_precharge_release_ns = {plan.precharge_release * 1e9:.2f}")
    print(f"codes_trained = {figures['long_trained']}")


if __name__ == "__main__":
    main()
