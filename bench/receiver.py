import argparse
import resource
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from dunstrobe import duty, eye, gain, kit, latency, prbs, slicer, spice
from dunstrobe.corner import Corner
from dunstrobe.spice import ROOT

BENCH = ROOT / "bench"
CELLS = ["INVx1_ASAP7_75t_R", "INVx2_ASAP7_75t_R", "NAND2x1_ASAP7_75t_R"]
UNIT = 125e-12
DRIVER_TO_PAD = 60 / 110
EDGE_TAU = 21.6e-12
TONE = 4e9
TONE_SOURCE = 0.01
TONE_STOP = 3e-9
TONE_START = 1e-9
COMMON_MODES = {"100": 0.10, "210": 0.21, "450": 0.45}
DATA_BITS = 140
SETTLE_BITS = 12
SLICER_DELAY = 60e-12
NULL_STOP = 6e-9
NULL_STEP = 3e-9
NULL_WINDOW = 1e-9
STROBE_STOP = 4e-9
STROBE_START = 1.5e-9
BIAS_OUTPUTS = [f"preamp{k}" for k in range(8)] + [f"gain{k}" for k in range(8)] + ["strobe_preamp", "strobe_gain"]
BIAS_REFERENCE = 20.0
TRANSIENT = ".tran 1p {stop:.4g} 0 2p\n"


class Runner:
    """Runs the bench decks, each in its own folder beside its corner and stimulus files."""

    def __init__(self, corner):
        self.corner = corner
        self.cpu = {}
        netlist = corner.netlist
        if ".subckt rx_bias" not in netlist.lower():
            netlist += (ROOT / "analog" / "rx_bias.sp").read_text()
        self.corner_text = corner.header + "\n" + netlist
        self.cells_text = kit.cells(CELLS)

    def run(self, deck, name, stimulus=""):
        folder = self.corner.folder / name
        folder.mkdir(parents=True, exist_ok=True)
        (folder / "corner.sp").write_text(self.corner_text)
        (folder / "cells.sp").write_text(self.cells_text)
        (folder / "stimulus.sp").write_text(stimulus)
        before = resource.getrusage(resource.RUSAGE_CHILDREN)
        try:
            text = spice.run_deck(BENCH / deck, folder, name)
        finally:
            after = resource.getrusage(resource.RUSAGE_CHILDREN)
            self.cpu[name] = (after.ru_utime + after.ru_stime) - (before.ru_utime + before.ru_stime)
        return folder, text


def edges(bits, high, tau=EDGE_TAU):
    """A B-source expression for bits held one UI each, with tanh edges on the boundaries."""
    bits = [int(bit) for bit in bits]
    terms = [f"{high * bits[0]:.6g}"]
    for k in range(1, len(bits)):
        step = bits[k] - bits[k - 1]
        if step:
            terms.append(f"{step * high / 2:+.6g}*(1+tanh((time-{k * UNIT:.6g})/{tau:.4g}))")
    lines = [f"Bdram dram 0 V = {terms[0]}"]
    for k in range(1, len(terms), 4):
        lines.append("+ " + " ".join(terms[k:k + 4]))
    return "\n".join(lines) + "\n"


def tone_stimulus(common_mode):
    return (f".param first_sample=100p\nvshort short 0 0\nvvref vref_source 0 {common_mode:g}\n"
            f"Bdram dram 0 V = {common_mode / DRIVER_TO_PAD:.6g}+{TONE_SOURCE:g}*sin(2*pi*{TONE:g}*time)\n"
            + TRANSIENT.format(stop=TONE_STOP))


def data_stimulus(bits, vdd):
    return (f".param first_sample={UNIT / 2 + SLICER_DELAY:.6g}\nvshort short 0 0\n"
            f"vvref vref_source 0 {vdd * DRIVER_TO_PAD / 2:.6g}\n" + edges(bits, vdd)
            + TRANSIENT.format(stop=len(bits) * UNIT + 0.35e-9))


def null_stimulus(vdd):
    return (f".param first_sample=100p\nvshort short 0 {vdd:g}\n"
            f"vvref vref_source 0 {vdd * DRIVER_TO_PAD / 2:.6g}\n"
            f"Bdram dram 0 V = {vdd / 2:g}*(1+tanh((time-{NULL_STEP:g})/{EDGE_TAU:g}))\n"
            + TRANSIENT.format(stop=NULL_STOP))


def strobe_stimulus():
    wave = "tanh(2*sin(2*pi*4e9*time))"
    return (f"Btrue true_source 0 V = {{vdd}}/2*(1+{wave})\n"
            f"Bcomplement complement_source 0 V = {{vdd}}/2*(1-{wave})\n"
            + TRANSIENT.format(stop=STROBE_STOP))


def columns(folder, name, count):
    return slicer.read_waves(folder / name, count)


def bias_figures(log, figures):
    found = spice.measures(log, [f"bias_{name}_ua" for name in BIAS_OUTPUTS])
    errors = []
    for name in BIAS_OUTPUTS:
        current = found[f"bias_{name}_ua"]
        figures[f"bias_{name}_ua"] = current
        errors.append((current - BIAS_REFERENCE) / BIAS_REFERENCE * 100)
    figures["bias_error_percent"] = slicer.worst(errors)


def tone_figures(runner, figures):
    for tag, common_mode in COMMON_MODES.items():
        folder, log = runner.run("receiver.sp", f"tone_{tag}", tone_stimulus(common_mode))
        time, pad, vref, gainp, gainn, *_ = columns(folder, "receiver.txt", 17)
        figures[f"gain_chain_4g_cm{tag}"] = gain.tone_gain(time, pad - vref, gainp - gainn, TONE,
                                                          TONE_START, TONE_STOP)
        if tag == "210":
            bias_figures(log, figures)
            figures["gain_output_cm_balanced_v"] = gain.window_mean(time, (gainp + gainn) / 2,
                                                                    TONE_START, TONE_STOP)
    figures["gain_chain_4g"] = min(figures[f"gain_chain_4g_cm{tag}"] for tag in COMMON_MODES)


def data_figures(runner, figures):
    vdd = runner.corner.vdd
    bits = prbs.prbs7(DATA_BITS)
    folder, _ = runner.run("receiver.sp", "data", data_stimulus(bits, vdd))
    time, pad, vref, gainp, gainn, *rest = columns(folder, "receiver.txt", 17)
    phases, q, qb, supply = rest[0:4], rest[4:8], rest[8:12], rest[12]
    out = gainp - gainn
    kept = bits[SETTLE_BITS:]
    first = SETTLE_BITS * UNIT
    delay = latency.bit_delay(time, out, kept, UNIT, (first, first + UNIT + 100e-12))
    delay = gain.edge_delay(time[time >= delay], out[time >= delay], delay, UNIT)
    figures["latency_ps"] = (delay - first) * 1e12
    middles = delay + (np.arange(kept.size - 1) + 0.5) * UNIT
    result = eye.measure(time, out, 0.0, middles, kept[:-1])
    figures["eye_height_mv"] = result.height_mv
    figures["eye_width_ui"] = result.width_ui
    stop = delay + (kept.size - 1) * UNIT
    figures["gain_output_cm_read_v"] = gain.window_mean(time, (gainp + gainn) / 2, delay, stop)
    figures["idd_chain_ua"] = gain.window_mean(time, supply, delay, stop) * 1e6
    compared = wrong = 0
    offsets = []
    for k in range(4):
        rises, high = slicer.decisions(time, phases[k], q[k], qb[k], vdd)
        count, errors, distances = slicer.compare_bits(rises, high, kept[:-1], delay, UNIT)
        compared += count
        wrong += errors
        offsets += list(distances)
    if compared < 4 * 25:
        raise slicer.MeasurementError(f"only {compared} slicer decisions fell inside the compared bits")
    figures["slicer_bits_compared"] = compared
    figures["slicer_bit_errors"] = wrong
    figures["sampling_offset_ps"] = float(np.mean(offsets)) * 1e12


def null_figures(runner, figures):
    folder, _ = runner.run("receiver.sp", "null", null_stimulus(runner.corner.vdd))
    time, pad, vref, gainp, gainn, *_ = columns(folder, "receiver.txt", 17)
    for label, stop in (("low", NULL_STEP), ("high", NULL_STOP)):
        start = stop - NULL_WINDOW
        figures[f"null_pad_{label}_v"] = gain.window_mean(time, pad, start, stop)
        figures[f"null_residual_{label}_mv"] = gain.window_mean(time, gainp - gainn, start, stop) * 1e3
        figures[f"gain_output_cm_null_{label}_v"] = gain.window_mean(time, (gainp + gainn) / 2, start, stop)
    figures["null_residual_mv"] = slicer.worst([figures["null_residual_low_mv"], figures["null_residual_high_mv"]])
    figures["null_cm_shift_mv"] = slicer.worst(
        [(figures[f"gain_output_cm_null_{label}_v"] - figures["gain_output_cm_balanced_v"]) * 1e3
         for label in ("low", "high")])
    figures["null_cm_below_read_mean_mv"] = (figures["gain_output_cm_read_v"]
                                             - figures["gain_output_cm_null_low_v"]) * 1e3


def ac_figures(runner, figures):
    folder, log = runner.run("receiver_ac.sp", "ac")
    found = spice.measures(log, ["preamp_cm_210", "gain_cm_210", "idd_chain_ua", "input_imaginary_4g"])
    for tag in COMMON_MODES:
        frequency, (real, imaginary) = spice.read_wrdata(folder / f"ac_{tag}.txt", 2)
        figures[f"gain_preamp_6g_cm{tag}"] = gain.gain_at(frequency, real, imaginary, 6e9)
    figures["gain_preamp_6g"] = min(figures[f"gain_preamp_6g_cm{tag}"] for tag in COMMON_MODES)
    figures["preamp_output_cm_v"] = found["preamp_cm_210"]
    figures["idd_chain_idle_ua"] = found["idd_chain_ua"]
    figures["input_capacitance_ff"] = -found["input_imaginary_4g"] / (2 * np.pi * 4e9 * 0.5) * 1e15


def strobe_figures(runner, figures):
    folder, log = runner.run("receiver_strobe.sp", "strobe", strobe_stimulus())
    time, square, differential, gainp, gainn, supply = columns(folder, "strobe.txt", 5)
    vdd = runner.corner.vdd
    squared = duty.duty(time, square, vdd / 2, STROBE_START)
    figures["strobe_period_ps"] = squared["period"] * 1e12
    figures["duty_error_ps"] = squared["error"] * 1e12
    figures["strobe_source_duty_error_ps"] = duty.duty(time, differential, 0.0, STROBE_START)["error"] * 1e12
    figures["strobe_gain_duty_error_ps"] = duty.duty(time, gainp - gainn, 0.0, STROBE_START)["error"] * 1e12
    figures["idd_squarer_balanced_ua"] = spice.measures(log, ["idd_squarer_balanced_ua"])["idd_squarer_balanced_ua"]
    figures["idd_squarer_ua"] = gain.window_mean(time, supply, STROBE_START, STROBE_STOP) * 1e6


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--corner", default="tt")
    parser.add_argument("--wires", type=int, default=None)
    parser.add_argument("--folder", default=None)
    args = parser.parse_args()
    corner = Corner(args.corner, wires=args.wires, folder=args.folder)
    runner = Runner(corner)
    figures = {}
    ac_figures(runner, figures)
    tone_figures(runner, figures)
    data_figures(runner, figures)
    null_figures(runner, figures)
    strobe_figures(runner, figures)
    for name, seconds in runner.cpu.items():
        figures[f"cpu_{name}_s"] = seconds
    figures["cpu_s"] = sum(runner.cpu.values())
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")


if __name__ == "__main__":
    try:
        main()
    except (spice.SimulationError, gain.GainError, slicer.MeasurementError, duty.DutyError,
            latency.LatencyError, eye.EyeError, ValueError, OSError) as error:
        print(f"receiver bench failed: {error}", file=sys.stderr)
        sys.exit(1)
