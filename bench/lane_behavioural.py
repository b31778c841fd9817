import argparse
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from dunstrobe import dram, eye, plots, prbs, spice
from dunstrobe.corner import Corner
from dunstrobe.pwl import Waveform

UI = 125e-12
CONTROLLER_OHMS = 60
CONTROLLER_EDGE = 20e-12
AGGRESSOR_OHMS = 60
PAD = "200f"
SEED = 0x7F
AGGRESSOR_SEEDS = (0x21, 0x5A)
WRITE_START = 1e-9
SETTLE = 1e-9
STEP = "0.5p"


def timeline(bits):
    """Source times of the write burst, the termination window and the read burst."""
    write_end = WRITE_START + bits * UI
    termination_off = write_end + SETTLE
    enable = termination_off + dram.SWITCHING_TIME + 0.5e-9
    read_start = enable + 2 * UI * (dram.PREAMBLE_STATIC_PERIODS + dram.PREAMBLE_TOGGLE_PERIODS)
    read_end = read_start + (bits + 2 * dram.POSTAMBLE_PERIODS) * UI
    return {"write_end": write_end, "termination_off": termination_off,
            "read_start": read_start, "stop": read_end + SETTLE}


def controller(vdd, name, pad, wave):
    """Stepping-stone driver, a PWL level behind the driver resistance. A level of 0 V is the read termination."""
    return "\n".join([wave.source(f"V{name}_level", f"{name}_level"),
                      f"R{name} {name}_level {pad} {CONTROLLER_OHMS}",
                      f"C{name}_pad {pad} 0 {PAD}"])


def deck(corner, bits, times):
    vdd = corner.vdd
    data = prbs.prbs7(bits, SEED)
    strobe = [1 - k % 2 for k in range(bits)]
    centre = WRITE_START + UI / 2
    write_strobe_end = centre + bits * UI + 2 * UI * dram.POSTAMBLE_PERIODS
    edge = CONTROLLER_EDGE

    dq = Waveform().bits(data, WRITE_START, UI, edge, vdd).edge(times["write_end"], edge, 0.0)
    true = Waveform().bits(strobe, centre, UI, edge, vdd)
    complement = Waveform(vdd).bits([1 - s for s in strobe], centre, UI, edge, vdd)
    complement.edge(write_strobe_end, edge, 0.0)
    lines = [
        "lane behavioural stepping stone",
        corner.header,
        f".include {spice.ROOT / 'bench' / 'channel_long.sp'}",
        f".include {spice.ROOT / 'bench' / 'channel_strobe.sp'}",
        f".include {dram.SUBCIRCUIT}",
        "",
        "* controller stand-ins",
        controller(vdd, "ctrl_dq", "pad_dq", dq),
        controller(vdd, "ctrl_dqs_t", "pad_dqs_t", true),
        controller(vdd, "ctrl_dqs_c", "pad_dqs_c", complement),
        "",
        "* aggressors",
    ]
    for side, seed in zip(("a", "b"), AGGRESSOR_SEEDS):
        pattern = prbs.prbs7(bits, seed)
        near = Waveform().bits(pattern, WRITE_START, UI, edge, vdd).edge(times["write_end"], edge, 0.0)
        far = Waveform().bits(pattern, times["read_start"], UI, edge, vdd)
        far.edge(times["read_start"] + bits * UI, edge, 0.0)
        lines += [near.source(f"Vaggressor_{side}_near", f"aggressor_{side}_near_level"),
                  f"Raggressor_{side}_near aggressor_{side}_near_level {side}_near {AGGRESSOR_OHMS}",
                  far.source(f"Vaggressor_{side}_far", f"aggressor_{side}_far_level"),
                  f"Raggressor_{side}_far aggressor_{side}_far_level {side}_far {AGGRESSOR_OHMS}"]
    lines += [
        "",
        "* channels",
        "Xchannel a_near pad_dq b_near a_far dram_dq b_far channel_long",
        "Xstrobe_t pad_dqs_t dram_dqs_t channel_strobe",
        "Xstrobe_c pad_dqs_c dram_dqs_c channel_strobe",
        "",
        "* dram",
        dram.netlist(vdd, "dram_dq", "dram_dqs_t", "dram_dqs_c",
                     reads=[dram.Read(times["read_start"], data)],
                     termination=[(0.0, times["termination_off"])]),
        f".tran {STEP} {times['stop']:.6g} 0 {STEP}",
        ".control",
        "run",
        "wrdata lane.txt v(dram_dq) v(dram_dqs_t) v(dram_dqs_c) v(pad_dq) v(pad_dqs_t) v(pad_dqs_c)",
        "echo dunstrobe_run_complete",
        ".endc",
        ".end",
    ]
    return "\n".join(lines) + "\n", data


def measure(folder, data, times, plot_folder=None):
    bits = data.size
    time, (dram_dq, dram_t, dram_c, pad_dq, pad_t, pad_c) = spice.read_wrdata(folder / "lane.txt", 6)
    figures = {}

    # write at the dram pad
    written = dram.sample(time, dram_dq, dram_t, dram_c, start=WRITE_START, stop=times["termination_off"],
                          count=bits)
    write = prbs.compare(written.bits, shift=0, seed=SEED)
    write_eye = eye.measure(time, dram_dq, written.vref, written.times, data)

    # read at the controller pad
    crossings = dram.strobe_crossings(time, pad_t, pad_c)
    crossings = crossings[crossings >= times["read_start"] - 2 * UI]
    if crossings.size < bits + 2:
        raise dram.SamplerError(f"{crossings.size} read strobe crossings, {bits + 2} expected")
    clock = crossings[2:bits + 2] + UI / 2
    read_vref = dram.midpoint_vref(np.interp(clock, time, pad_dq))
    read_eye = eye.measure(time, pad_dq, read_vref, clock)
    instants = clock + read_eye.centre_ui * read_eye.ui
    received = (np.interp(instants, time, pad_dq) > read_vref).astype(np.uint8)
    read = prbs.compare(received, shift=0, seed=SEED)

    figures["errors"] = write.errors + read.errors
    figures["bits"] = write.bits + read.bits
    figures["write_errors"] = write.errors
    figures["read_errors"] = read.errors
    figures["write_shift"] = prbs.align(written.bits, SEED).shift
    figures["read_shift"] = prbs.align(received, SEED).shift
    figures["write_eye_mv"] = write_eye.height_mv
    figures["write_eye_ui"] = write_eye.width_ui
    figures["write_vref_mv"] = 1e3 * written.vref
    figures["write_centre_ui"] = write_eye.centre_ui
    figures["read_eye_mv"] = read_eye.height_mv
    figures["read_eye_ui"] = read_eye.width_ui
    figures["read_vref_mv"] = 1e3 * read_vref
    if plot_folder:
        plots.eye_png(write_eye, Path(plot_folder) / "lane_behavioural_write_eye.png",
                      f"write eye at the DRAM pad, {write_eye.height_mv:.0f} mV, {write_eye.width_ui:.2f} UI")
        plots.eye_png(read_eye, Path(plot_folder) / "lane_behavioural_read_eye.png",
                      f"read eye at the controller pad, {read_eye.height_mv:.0f} mV, {read_eye.width_ui:.2f} UI")
    return figures


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--corner", default="tt")
    parser.add_argument("--wires", type=int, default=None)
    parser.add_argument("--bits", type=int, default=128)
    parser.add_argument("--folder", default=None)
    parser.add_argument("--plots", default=None)
    arguments = parser.parse_args()

    corner = Corner(arguments.corner, wires=arguments.wires, folder=arguments.folder)
    times = timeline(arguments.bits)
    text, data = deck(corner, arguments.bits, times)
    try:
        spice.run(text, corner.folder, "lane_behavioural")
        figures = measure(corner.folder, data, times, arguments.plots)
    except (spice.SimulationError, ValueError) as error:
        print(f"behavioural lane failed: {error}", file=sys.stderr)
        return 1
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
