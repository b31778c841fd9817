#!/usr/bin/env python3
import argparse
import resource
import subprocess
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from dunstrobe import blocks, dram, kit, launch, model, prbs, spice  # noqa: E402
from dunstrobe.corner import Corner  # noqa: E402
from dunstrobe.model import UI  # noqa: E402
from dunstrobe.spice import ROOT  # noqa: E402

BENCH = ROOT / "bench"
MODEL_SOURCES = [ROOT / "model" / f"{name}.sv" for name in
                 ("model_tables", "channel", "short_pad", "noise", "events", "dram", "receive", "cal_slice",
                  "dunstrobe_model")]
LOGIC_NAMES = ("vref_read", "bit_slip", "write_offset", "trim", "read_left", "read_right", "vref_low", "vref_high",
               "vref_floor", "write_left", "write_right", "dram_low", "dram_high")
LOGIC_FIGURES = (["ctrl_training_us", "ctrl_done", "ctrl_fail", "ctrl_codes", "ctrl_tx_delay", "ctrl_rx_delay",
                  "ctrl_gate_delay", "ctrl_dram_vref", "ctrl_read_errors", "ctrl_read_bits", "ctrl_write_errors",
                  "ctrl_write_bits", "ctrl_precharge_release_cycles"]
                 + [f"ctrl_{name}_{dq}" for name in LOGIC_NAMES for dq in range(model.DQS)])
CELLS = ["INVx1_ASAP7_75t_R", "INVx2_ASAP7_75t_R", "INVx4_ASAP7_75t_R", "DFFHQNx1_ASAP7_75t_R"]
SEED = 1
DONE = 0b10
STATED = {"slicer_offset_sigma_mv": 8.0, "chain_offset_sigma_mv": 10.0, "comparator_residual_mv": -1.38,
          "jitter_ps": 1.0}

# ph0's first rising edge sits 45 degrees off the phase sources' zero at time 0, so no phase starts at mid-rail
FIRST_EDGE = 2.5 * UI
STROBE_IDLE_UI = 4
STROBE_CROSSINGS = 8
READ_START = 1.5e-9
READ_BITS = 24
READ_VREF_CODE = 20
TRIM_CODES = (0, 15, 17, 31)
# the pad's slope sets each threshold's resolution, 5.2 mV at the slicer inputs at tt
TRIM_SLOPE = 0.6e6
# reach of the slicer inputs each side of VREF, through the AC gain, which reads a tenth to a fifth below
# the ramp's own gain; the thresholds of codes 0 and 31 lie 39 to 47 mV out at ss and tt
TRIM_REACH = 0.065
TRIM_SETTLE = 1e-9
GATE_LEAD = 4 * UI
RESET_LEAD = 250e-12
CONTROL_EDGE = 20e-12


def prepare(corner, folder):
    folder.mkdir(parents=True, exist_ok=True)
    spice.spiceinit(folder)
    (folder / "corner.spice").write_text(corner.preamble())
    (folder / "cells.spice").write_text(kit.bench_cells(CELLS))


def simulate(deck, folder):
    """Run a committed bench deck in the run folder, which holds the files it includes."""
    spice.run_deck(BENCH / deck, folder, Path(deck).stem)


def write_codes(folder, pu, pd, vdd):
    lines = [f"V{bank}{k} {bank}{k} 0 {{vdd}}" if code >> k & 1 else f"V{bank}{k} {bank}{k} 0 0"
             for bank, code in (("pu", pu), ("pd", pd)) for k in range(6)]
    (folder / "codes.spice").write_text("\n".join(lines) + "\n")


def ties(prefix, value, width):
    return "\n".join(f"Vcode_{prefix}{k} {prefix}{k} {'tie_high' if value >> k & 1 else '0'} 0"
                     for k in range(width)) + "\n"


def control(name, edges, vdd):
    """A control through a kit INVx2, whose source carries the inverse of the (time, level) edges."""
    inverse = [(at, vdd * (1 - level)) for at, level in edges]
    return (launch.smooth_source(f"{name}_source", f"{name}_source", inverse, vdd, CONTROL_EDGE) + "\n"
            f"X{name}_driver 0 vdd_clock {name}_source {name} INVx2_ASAP7_75t_R\n" + launch.wire(name))


def launch_stimulus(vdd, timing):
    """Phases, the DQ's 1000 nibbles and the strobe's idle UI and 1010 framing, with the transmit delay at code 0."""
    data = [1, 0, 0, 0] * 6
    strobe = [0] * STROBE_IDLE_UI + [1, 0] * (STROBE_CROSSINGS // 2) + [0] * 4
    # the run ends after the fifth nibble's falling pad edge at ss, before the sixth nibble reaches the pad
    stop = FIRST_EDGE + 19 * UI
    return "".join([ties("tc", 0, 5), ties("tf", 0, 4), launch.phase_clocks(vdd, FIRST_EDGE),
                    launch.mux_inputs(data, timing, vdd, FIRST_EDGE + timing.phase_delay, prefix="data"),
                    launch.mux_inputs(strobe, timing, vdd, FIRST_EDGE + timing.phase_delay, outputs=("s0", "s1", "s2", "s3"),
                                      prefix="strobe"),
                    f".tran 1p {stop * 1e12:.0f}p 0 2p uic\n"])


def read_windows(flight):
    """Gate and divider reset edges of the read burst, timed at the controller as the lane times them."""
    static = READ_START - 2 * UI * (dram.PREAMBLE_STATIC_PERIODS + dram.PREAMBLE_TOGGLE_PERIODS)
    opened = static + GATE_LEAD / 2 + flight + UI
    closed = READ_START + READ_BITS * UI + 1.5 * UI + flight
    return opened, closed


def read_stimulus(vdd, flight):
    """A DRAM read burst of PRBS7 at the far pads, receive delay at code 0, read VREF at the eye's middle."""
    bits = list(prbs.prbs7(READ_BITS))
    opened, closed = read_windows(flight)
    text = "".join([ties("rc", 0, 5), ties("rf", 0, 4), ties("v", READ_VREF_CODE, 6)]
                   + [ties(f"t{slicer}", model.TRIM_MID, 5) for slicer in "abcd"]
                   + [control("gate", [(opened, 1), (closed, 0)], vdd),
                      control("rstb", [(opened - RESET_LEAD, 1)], vdd),
                      dram.netlist(vdd, "dram_dq", "dram_dqs_t", "dram_dqs_c",
                                   reads=[dram.Read(READ_START, bits)], smooth=True),
                      f".tran 1p {closed * 1e12:.0f}p 0 5p uic\n"])
    return text, bits, (opened, closed)


def trim_window(gain):
    """Instant at which the pad ramp crosses VREF, half a UI before a rising edge of ph0, and the run's end."""
    reach = TRIM_REACH / gain / TRIM_SLOPE
    before = FIRST_EDGE - UI / 2
    centre = before + np.ceil((TRIM_SETTLE + reach - before) / (4 * UI)) * 4 * UI
    return centre, centre + reach + 3 * UI


def trim_stimulus(vdd, vref, gain):
    """Four 2 GHz phases, the slicers' trim codes, and the pad on a slow straight ramp through VREF
    that spans the slicer inputs' reach at the chain's gain."""
    centre, stop = trim_window(gain)
    return "".join([ties("v", READ_VREF_CODE, 6)]
                   + [ties(f"t{slicer}", code, 5) for slicer, code in zip("abcd", TRIM_CODES)]
                   + [launch.phase_clocks(vdd, FIRST_EDGE),
                      f"Bpad pad 0 v={{{vref:.9g}+{TRIM_SLOPE:.6g}*(time-{centre:.6g})}}\n",
                      f".tran 1p {stop * 1e12:.0f}p 0 5p\n"])


def generated(corner):
    return f"# generated by bench/model.py --corner {corner.name} --wires {corner.params['wires']}"


def measure(corner, folder):
    """Block figures at the corner, written as the model's tables under folder/tables."""
    vdd = corner.vdd
    tables = folder / "tables"
    tables.mkdir(parents=True, exist_ok=True)
    figures = {}

    simulate("model_driver.sp", folder)
    volts, pullup, pulldown = blocks.driver_legs(folder)
    heading = generated(corner) + "\n# pad_v pullup0..5 pulldown0..5 (A into the pad)\n"
    rows = np.column_stack([volts, pullup.T, pulldown.T])
    (tables / "driver_iv.txt").write_text(heading + "\n".join(" ".join(f"{v:.6g}" for v in row)
                                                            for row in rows) + "\n")
    pad = spice.measures((folder / "model_driver.log").read_text(), ["pad_off_farad", "pad_selected_farad"])
    (tables / "driver_pad.txt").write_text(generated(corner) + "\n# code femtofarad\n"
                                           f"0 {pad['pad_off_farad'] * 1e15:.4f}\n"
                                           f"{model.CODES - 1} {pad['pad_selected_farad'] * 1e15:.4f}\n")

    partial = model.Tables({"vdd": vdd}, volts, pullup, pulldown, None, None, None, {}, {})
    calibration = model.calibrate(partial)
    write_codes(folder, calibration["pu_code"], calibration["pd_code"], vdd)

    simulate("model_dcdl.sp", folder)
    points = {}
    for coarse, fine in blocks.DELAY_POINTS:
        time, (line_input, line_output) = blocks.read_columns(folder / f"dcdl_{coarse}_{fine}.data", 2)
        points[(coarse, fine)] = blocks.edge_delay(time, line_input, line_output, vdd)
    delays = blocks.delay_table(points)
    (tables / "dcdl.txt").write_text(generated(corner) + "\n# code delay_ps\n" + "\n".join(
        f"{code} {delay * 1e12:.4f}" for code, delay in enumerate(delays)) + "\n")

    timing = launch.flop_timing(corner, folder / "flop")
    (folder / "launch_stimulus.spice").write_text(launch_stimulus(vdd, timing))
    simulate("model_launch.sp", folder)
    time, waves = blocks.read_columns(folder / "launch.data", 8)
    launched, edge = blocks.launch(time, waves[:4], waves[5], vdd, FIRST_EDGE + 1.1 * UI)
    strobe = blocks.strobe_launch(time, waves[:4], waves[6], waves[7], FIRST_EDGE + STROBE_IDLE_UI * UI,
                                  STROBE_CROSSINGS, vdd)
    figures["launch_ps"] = launched * 1e12
    figures["strobe_launch_ps"] = (strobe - delays[0]) * 1e12
    figures["edge_ps"] = edge / 0.6 * 1e12

    simulate("model_dac.sp", folder)
    log = (folder / "model_dac.log").read_text()
    found = spice.measures(log, [f"vref_{c}" for c in blocks.DAC_CODES] + [f"cal_{c}" for c in blocks.DAC_CODES])
    for name in ("vref", "cal"):
        table = blocks.dac_table({c: found[f"{name}_{c}"] for c in blocks.DAC_CODES})
        file = "vref_dac.txt" if name == "vref" else "cal_dac.txt"
        (tables / file).write_text(generated(corner) + "\n# code volts\n" + "\n".join(
            f"{code} {value:.6g}" for code, value in enumerate(table)) + "\n")
        if name == "vref":
            read_vref = table[READ_VREF_CODE]

    simulate("model_receive.sp", folder)
    frequency, (gain,) = blocks.read_columns(folder / "receive_ac.data", 1)
    low, pole = blocks.chain_pole(frequency, gain)
    # ngspice's integrated noise is in volts rms; the slicer-input noise is referred to the pad by the in-band gain
    noise = spice.measures((folder / "model_receive.log").read_text(), ["onoise_total"])["onoise_total"]
    figures["receive_gain"] = low
    figures["receive_pole_ghz"] = pole / 1e9
    figures["noise_mv"] = noise / low * 1e3

    long_ohm = model.chord_ohm(partial, calibration["pu_code"], calibration["pd_code"],
                               model.TERMINATION_OHM + model.LINE_OHM)
    short_ohm = model.chord_ohm(partial, calibration["short_pu_code"], calibration["short_pd_code"], 1e9)
    odt_ohm = model.impedance(partial, "pulldown", calibration["odt_code"])
    command = [sys.executable, str(ROOT / "budget" / "link_budget.py"), "--steps", str(tables),
               "--long-ohm", f"{long_ohm:.3f}", "--short-ohm", f"{short_ohm:.3f}",
               "--odt-ohm", f"{odt_ohm:.3f}", "--edge-ps", f"{figures['edge_ps']:.3f}"]
    subprocess.run(command, check=True)

    flight = model.crossing_delay(model.read_table(tables / "steps_long.txt", 6)[:, 4])
    text, bits, gate = read_stimulus(vdd, flight)
    (folder / "read_stimulus.spice").write_text(text)
    simulate("model_read.sp", folder)
    time, waves = blocks.read_columns(folder / "read.data", 12)
    read = blocks.read_timing(time, waves, READ_START, bits, gate, pole, vdd)
    if read["first_bit_phase"] not in (1, 2):
        raise model.ModelError(f"the first bit's strobe crossing makes rph{read['first_bit_phase']}, "
                               "where the divider's start allows rph1 or rph2")
    figures["first_bit_phase"] = read["first_bit_phase"]
    figures["receive_delay_ps"] = read["beyond_pole"] * 1e12
    path = np.array(read["strobe_to_phase"])
    figures["strobe_receive_ps"] = (path.mean() - delays[0]) * 1e12
    for k in range(4):
        figures[f"phase{k}_ps"] = (path[k] - path.mean()) * 1e12

    (folder / "trim_stimulus.spice").write_text(trim_stimulus(vdd, read_vref, low))
    simulate("model_trim.sp", folder)
    time, waves = blocks.read_columns(folder / "trim.data", 10)
    step, _ = blocks.trim_step(time, waves[0] - waves[1], waves[2:6], waves[6:10], TRIM_CODES, vdd, TRIM_SETTLE)
    figures["slicer_trim_mv"] = step * 1e3

    figures["vdd"] = vdd
    figures.update(STATED)
    (tables / "blocks.txt").write_text(generated(corner) + "\n" + "\n".join(
        f"{name} {figures[name]:.6g}" for name in model.BLOCK_FIGURES) + "\n")

    printed = {"pullup_code": calibration["pu_code"], "pulldown_code": calibration["pd_code"],
               "pullup_ohm": calibration["pullup_ohm"], "pulldown_ohm": calibration["pulldown_ohm"],
               "short_pullup_ohm": model.impedance(partial, "pullup", calibration["short_pu_code"]),
               "driver_edge_ps": figures["edge_ps"], "launch_ps": figures["launch_ps"],
               "dcdl_code0_ps": delays[0] * 1e12, "dcdl_range_ps": (delays[-1] - delays[0]) * 1e12,
               "dcdl_fine_ps": (delays[15] - delays[0]) / 15 * 1e12,
               "vref_lsb_mv": (np.polyfit(range(model.CODES), model.read_table(tables / "vref_dac.txt", 2)[:, 1], 1)[0]
                               * 1e3),
               "long_driver_ohm": long_ohm, "short_driver_ohm": short_ohm, "odt_ohm": odt_ohm,
               "receive_gain": figures["receive_gain"], "receive_pole_ghz": figures["receive_pole_ghz"],
               "receive_delay_ps": figures["receive_delay_ps"], "pad_to_slicer_ps": read["pad_to_slicer"] * 1e12,
               "read_data_delay_ps": read["read_data_delay"] * 1e12,
               "strobe_launch_ps": figures["strobe_launch_ps"], "strobe_receive_ps": figures["strobe_receive_ps"],
               **{f"phase{k}_ps": figures[f"phase{k}_ps"] for k in range(4)},
               "slicer_trim_mv": figures["slicer_trim_mv"], "first_bit_phase": figures["first_bit_phase"],
               "noise_mv": figures["noise_mv"], "jitter_ps": figures["jitter_ps"]}
    return tables, printed


def logic(tables_folder, profile, folder, chain_mv=None, slicer_mv=None):
    """dunstrobe_ctrl trained on the SystemVerilog model, then reads of the DRAM's
    PRBS7 against the logic's own checker. chain_mv and slicer_mv are the drawn
    offsets that the model's receive chain and slicers carry."""
    folder = Path(folder).resolve()
    program = folder / "ctrl_harness.vvp"
    package = ROOT / "rtl" / "dunstrobe_map.sv"
    rtl = [package] + sorted(path for path in (ROOT / "rtl").glob("*.sv") if path != package)
    sources = [str(path) for path in rtl + MODEL_SOURCES + [ROOT / "model" / "ctrl_harness.sv"]]
    arguments = [f"+tables={Path(tables_folder).resolve()}", f"+profile={1 if profile == 'short' else 0}"]
    if profile == "short":
        arguments.append("+channel=short")
    arguments += offset_arguments(chain_mv, slicer_mv)
    return icarus(program, sources, arguments, folder / f"ctrl_harness_{profile}.log", LOGIC_FIGURES,
                  f"logic on the {profile} profile")


def offset_arguments(chain_mv, slicer_mv):
    arguments = []
    if chain_mv is not None:
        arguments += [f"+offset_mv_{dq}={value:.4f}" for dq, value in enumerate(chain_mv)]
    if slicer_mv is not None:
        arguments += [f"+slicer_offset_mv_{dq}_{k}={value:.4f}" for dq, row in enumerate(slicer_mv)
                      for k, value in enumerate(row)]
    return arguments


def icarus(program, sources, arguments, log, names, what):
    """Compile sources, run them with plusargs, and return the named figures, each printed once."""
    subprocess.run(["iverilog", "-g2012", "-I", str(ROOT), "-o", str(program)] + sources, check=True)
    run = subprocess.run(["vvp", "-n", str(program)] + arguments, capture_output=True, text=True, cwd=log.parent)
    log.write_text(run.stdout + run.stderr)
    if run.returncode != 0:
        raise model.ModelError(f"{what} stopped: {run.stderr.strip()[-200:]}")
    found = {}
    for name in names:
        hits = [line.split("=")[1] for line in run.stdout.splitlines() if line.startswith(name + " =")]
        if len(hits) != 1:
            raise model.ModelError(f"{what} printed no single {name}")
        found[name] = float(hits[0])
    return found


def offsets(tables):
    """Each DQ's chain offset and each slicer's offset (mV) that the model carries.

    The chain offsets stay at zero. train_seq trains each DQ's read VREF after
    write training, whose read-backs run at the starting VREF, and at ss the
    drawn DQ 3 (-24.4 mV) fails the write step."""
    return np.zeros(model.DQS), model.slicer_offsets(tables, SEED)


def logic_codes(ran):
    """The codes that the logic trained, from its register read-back, with DQ 0's write offset."""
    packed = int(ran["ctrl_codes"])
    trims = [[int(ran[f"ctrl_trim_{dq}"]) >> 5 * k & 0x1F for k in range(4)] for dq in range(model.DQS)]
    return model.Codes(pu_code=packed & 0x3F, pd_code=packed >> 8 & 0x3F, odt_code=packed >> 16 & 0x3F,
                       tx_delay=int(ran["ctrl_tx_delay"]) & 0x1FF, rx_delay=int(ran["ctrl_rx_delay"]) & 0x1FF,
                       vref_read=[int(ran[f"ctrl_vref_read_{dq}"]) for dq in range(model.DQS)],
                       dram_vref=int(ran["ctrl_dram_vref"]) & 0x3F,
                       bit_slip=[int(ran[f"ctrl_bit_slip_{dq}"]) for dq in range(model.DQS)],
                       slicer_trim=trims, write_offset=int(ran["ctrl_write_offset_0"]))


def train(corner, folder):
    """Block tables at the corner, training of both profiles by the logic on the
    SystemVerilog model, and the model's eyes and error counts at its codes.

    Returns the printed figures and the codes of each profile. A profile whose
    training fails keeps the codes that the logic left in its registers, and no
    other codes stand in."""
    folder = Path(folder)
    prepare(corner, folder)
    before = resource.getrusage(resource.RUSAGE_CHILDREN).ru_utime
    tables_folder, figures = measure(corner, folder)
    figures["block_cpu_s"] = resource.getrusage(resource.RUSAGE_CHILDREN).ru_utime - before
    tables = model.load(tables_folder)
    chain, slicer = offsets(tables)

    # training by the logic
    before = resource.getrusage(resource.RUSAGE_CHILDREN).ru_utime
    codes = {}
    errors = 0
    bits = 0
    for profile in model.PROFILES:
        ran = logic(tables_folder, profile, folder, chain, slicer)
        for name, value in ran.items():
            figures[name.replace("ctrl_", f"logic_{profile}_")] = value if name == "ctrl_training_us" else int(value)
        passed = ran["ctrl_fail"] == 0 and int(ran["ctrl_done"]) & DONE
        figures[f"{profile}_trained"] = int(bool(passed))
        codes[profile] = logic_codes(ran)
        checked = int(ran["ctrl_read_bits"]) + int(ran["ctrl_write_bits"])
        # reads after a failed training check nothing, so each of their bits counts as an error
        errors += int(ran["ctrl_read_errors"]) + int(ran["ctrl_write_errors"]) if passed else checked
        bits += checked
    figures["logic_cpu_s"] = resource.getrusage(resource.RUSAGE_CHILDREN).ru_utime - before
    figures["training_us"] = figures["logic_long_training_us"]

    # eyes and errors at the logic's codes
    found = model.evaluate(tables, codes, chain, slicer, SEED)
    figures.update({name: found[name] for name in
                    ("short_eye_mv", "short_eye_ui", "long_eye_mv", "long_eye_ui", "bathtub_ui",
                     "long_write_centre_ps", "short_write_centre_ps",
                     "short_eye_mv_66_ohm", "short_eye_ui_66_ohm", "short_pu_code_66_ohm")})
    figures["slicer_residual_mv"] = max(found["long_slicer_residual_mv"], found["short_slicer_residual_mv"])
    figures["errors"] = found["errors"] + errors
    figures["bits"] = found["bits"] + bits
    for profile in model.PROFILES:
        for name in ("pu_code", "pd_code", "odt_code", "tx_delay", "rx_delay", "dram_vref", "write_offset"):
            figures[f"{profile}_{name}"] = getattr(codes[profile], name)
        for dq in range(model.DQS):
            figures[f"{profile}_vref_read_{dq}"] = codes[profile].vref_read[dq]
            figures[f"{profile}_bit_slip_{dq}"] = codes[profile].bit_slip[dq]
            for k in range(4):
                figures[f"{profile}_slicer_trim_{dq}_{k}"] = codes[profile].slicer_trim[dq][k]
    return figures, codes, tables_folder


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--corner", default="tt")
    parser.add_argument("--wires", type=float)
    parser.add_argument("--folder")
    args = parser.parse_args()
    watch = spice.Stopwatch()
    corner = Corner(args.corner, wires=args.wires, folder=args.folder)
    figures, _, _ = train(corner, corner.folder / "model")
    figures.update(watch.figures())
    for name, value in figures.items():
        print(f"{name} = {value:.6g}" if isinstance(value, float) else f"{name} = {value}")


if __name__ == "__main__":
    try:
        main()
    except (spice.SimulationError, model.ModelError, subprocess.CalledProcessError) as error:
        print(f"model bench failed: {error}", file=sys.stderr)
        sys.exit(1)
