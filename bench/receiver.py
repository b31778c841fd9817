import argparse
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from dunstrobe import duty, eye, gain, kit, latency, prbs, spice
from dunstrobe.corner import Corner
from dunstrobe.spice import ROOT

UNIT = 125e-12
EDGE = 30e-12
DRIVER_OHMS = 40
TERMINATION_OHMS = 60
PAD = "200f"
SLICER_GATE = "0.3f"
COMMON_MODES = {"010": 0.10, "021": 0.21, "045": 0.45}
VREF = 0.21
DATA_BITS = 140
SETTLE_BITS = 12
STROBE_CYCLES = 14
STROBE_SETTLE = 4


def slicer_loads(prefix, outp, outn):
    lines = []
    for k in range(4):
        lines.append(f"Cslicer_{prefix}_p{k} {outp} VSS {SLICER_GATE}")
        lines.append(f"Cslicer_{prefix}_n{k} {outn} VSS {SLICER_GATE}")
    return "\n".join(lines)


def supplies():
    return "vdd VDD 0 {vdd}\nvss VSS 0 0\n"


def ac_deck(corner):
    lines = [supplies()]
    for tag, common in COMMON_MODES.items():
        lines += [f"vdd_preamp_{tag} vdd_preamp_{tag} 0 {{vdd}}",
                  f"vdd_gain_{tag} vdd_gain_{tag} 0 {{vdd}}",
                  f"ibias_preamp_{tag} VDD ibias_preamp_{tag} 20u",
                  f"ibias_gain_{tag} VDD ibias_gain_{tag} 20u",
                  f"vinp_{tag} inp_{tag} 0 dc {common} ac 0.5",
                  f"vinn_{tag} inn_{tag} 0 dc {common} ac -0.5",
                  f"Xpreamp_{tag} vdd_preamp_{tag} VSS inp_{tag} inn_{tag} ibias_preamp_{tag} "
                  f"middlep_{tag} middlen_{tag} rx_preamp",
                  f"Xgain_{tag} vdd_gain_{tag} VSS middlep_{tag} middlen_{tag} ibias_gain_{tag} "
                  f"outp_{tag} outn_{tag} rx_gain",
                  slicer_loads(tag, f"outp_{tag}", f"outn_{tag}")]
    control = [".control", "op"]
    for tag in COMMON_MODES:
        control += [f"let idd_preamp_{tag} = -i(vdd_preamp_{tag})*1e6",
                    f"let idd_gain_{tag} = -i(vdd_gain_{tag})*1e6",
                    f"let preamp_cm_{tag} = (v(middlep_{tag})+v(middlen_{tag}))/2",
                    f"let gain_cm_{tag} = (v(outp_{tag})+v(outn_{tag}))/2",
                    f"print idd_preamp_{tag} idd_gain_{tag} preamp_cm_{tag} gain_cm_{tag}"]
    control += ["ac dec 40 1e8 1e11",
                "let input_imaginary = imag(i(vinp_021))",
                "meas ac input_imaginary_4g find input_imaginary at=4e9"]
    for tag in COMMON_MODES:
        control += [f"let preamp_{tag} = v(middlep_{tag})-v(middlen_{tag})",
                    f"let chain_{tag} = v(outp_{tag})-v(outn_{tag})",
                    f"let preamp_real_{tag} = real(preamp_{tag})",
                    f"let preamp_imaginary_{tag} = imag(preamp_{tag})",
                    f"let chain_real_{tag} = real(chain_{tag})",
                    f"let chain_imaginary_{tag} = imag(chain_{tag})",
                    f"wrdata ac_{tag}.txt preamp_real_{tag} preamp_imaginary_{tag} "
                    f"chain_real_{tag} chain_imaginary_{tag}"]
    control += [f"echo {spice.END_MARK}", ".endc", ".end"]
    return "receiver ac\n" + corner.preamble() + "\n".join(lines + control) + "\n"


def pwl(name, node, levels, unit, edge, low, high):
    points = [(0.0, levels[0])]
    for k in range(1, len(levels)):
        if levels[k] != levels[k - 1]:
            points.append((k * unit, levels[k - 1]))
            points.append((k * unit + edge, levels[k]))
    text = " ".join(f"{t:.4e} {high if v else low}" for t, v in points)
    return f"{name} {node} 0 pwl({text})"


def pad(prefix, source, pad_node):
    return "\n".join([f"Rdriver_{prefix} {source} {pad_node} {DRIVER_OHMS}",
                      f"Cpad_{prefix} {pad_node} 0 {PAD}",
                      f"Rtermination_{prefix} {pad_node} 0 {TERMINATION_OHMS}"])


def data_deck(corner, bits):
    stop = len(bits) * UNIT + 0.2e-9
    lines = [supplies(),
             "vdd_blocks vdd_blocks 0 {vdd}",
             "ibias_preamp VDD ibias_preamp 20u",
             "ibias_gain VDD ibias_gain 20u",
             pwl("vdram", "dram", bits, UNIT, EDGE, 0, "{vdd}"),
             f"Rdriver dram channel {DRIVER_OHMS}",
             "Cchannel channel 0 1p",
             "Rchannel channel pad 10",
             f"Cpad pad 0 {PAD}",
             f"Rtermination pad 0 {TERMINATION_OHMS}",
             f"vvref vref_source 0 {VREF}",
             "Rvref vref_source vref 2k",
             "Cvref vref 0 2p",
             "Xpreamp vdd_blocks VSS pad vref ibias_preamp middlep middlen rx_preamp",
             "Xgain vdd_blocks VSS middlep middlen ibias_gain outp outn rx_gain",
             slicer_loads("data", "outp", "outn")]
    control = [".control", "option method=gear", f"tran 0.5p {stop:.4e}",
               "let out = v(outp)-v(outn)",
               "let idd_blocks = -i(vdd_blocks)",
               "meas tran idd_average avg idd_blocks from=2n",
               "wrdata data.txt out v(pad) v(outp) v(outn)",
               f"echo {spice.END_MARK}", ".endc", ".end"]
    return "receiver data\n" + corner.preamble() + "\n".join(lines + control) + "\n"


def squarer_cell(corner):
    if ".subckt rx_squarer" in corner.netlist.lower():
        return ""
    return (ROOT / "analog" / "rx_squarer.sp").read_text()


def strobe_deck(corner):
    levels = [0] * 4 + [k % 2 for k in range(2 * STROBE_CYCLES)]
    stop = len(levels) * UNIT
    lines = [supplies(),
             squarer_cell(corner),
             kit.cells(["INVx1_ASAP7_75t_R", "NAND2x1_ASAP7_75t_R"]),
             pwl("vtrue", "true_source", levels, UNIT, EDGE, 0, "{vdd}"),
             pwl("vcomplement", "complement_source", [1 - v for v in levels], UNIT, EDGE, 0, "{vdd}"),
             pad("true", "true_source", "true"),
             pad("complement", "complement_source", "complement")]
    for path in ("squarer", "inverter"):
        lines += [f"vdd_{path} vdd_{path} 0 {{vdd}}",
                  f"ibias_preamp_{path} VDD ibias_preamp_{path} 20u",
                  f"ibias_gain_{path} VDD ibias_gain_{path} 20u",
                  f"Xpreamp_{path} vdd_{path} VSS true complement ibias_preamp_{path} "
                  f"middlep_{path} middlen_{path} rx_preamp",
                  f"Xgain_{path} vdd_{path} VSS middlep_{path} middlen_{path} ibias_gain_{path} "
                  f"outp_{path} outn_{path} rx_gain"]
    lines += ["vdd_square vdd_square 0 {vdd}",
              "Xsquarer vdd_square VSS outp_squarer outn_squarer square rx_squarer",
              "Xdelay_line_input VSS VDD square VDD delay_line_input NAND2x1_ASAP7_75t_R",
              "Xinverter VSS VDD outp_inverter inverted INVx1_ASAP7_75t_R",
              "Xinverter_dummy VSS VDD outn_inverter inverted_dummy INVx1_ASAP7_75t_R",
              "Xinverter_next VSS VDD inverted inverted_next INVx1_ASAP7_75t_R",
              "Xinverter_dummy_next VSS VDD inverted_dummy inverted_dummy_next INVx1_ASAP7_75t_R"]
    start = (4 + 2 * STROBE_SETTLE) * UNIT
    control = [".control", "option method=gear", "op",
               "let idd_squarer_idle = -i(vdd_square)*1e6", "print idd_squarer_idle",
               f"tran 0.5p {stop:.4e}",
               "let idd_square = -i(vdd_square)",
               f"meas tran idd_squarer_average avg idd_square from={start:.4e}",
               "let differential = v(true)-v(complement)",
               "wrdata strobe.txt v(square) v(inverted) differential v(outp_squarer) v(outn_squarer)",
               f"echo {spice.END_MARK}", ".endc", ".end"]
    return "receiver strobe\n" + corner.preamble() + "\n".join(lines + control) + "\n", start


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--corner", default="tt")
    parser.add_argument("--wires", type=int, default=None)
    parser.add_argument("--folder", default=None)
    args = parser.parse_args()
    corner = Corner(args.corner, wires=args.wires, folder=args.folder)
    folder = corner.folder
    figures = {}

    log = spice.run(ac_deck(corner), folder, "receiver_ac")
    for tag in COMMON_MODES:
        found = spice.measures(log, [f"idd_preamp_{tag}", f"idd_gain_{tag}",
                                     f"preamp_cm_{tag}", f"gain_cm_{tag}"])
        frequency, (preamp_real, preamp_imaginary, chain_real, chain_imaginary) = \
            spice.read_wrdata(folder / f"ac_{tag}.txt", 4)
        for at, label in ((4e9, "4g"), (6e9, "6g")):
            figures[f"gain_preamp_{label}_cm{tag}"] = gain.gain_at(frequency, preamp_real, preamp_imaginary, at)
            figures[f"gain_chain_{label}_cm{tag}"] = gain.gain_at(frequency, chain_real, chain_imaginary, at)
        figures[f"bandwidth_chain_ghz_cm{tag}"] = gain.bandwidth(frequency, chain_real, chain_imaginary) / 1e9
        if tag == "021":
            figures["idd_preamp_ua"] = found[f"idd_preamp_{tag}"]
            figures["idd_gain_ua"] = found[f"idd_gain_{tag}"]
            figures["preamp_output_cm_v"] = found[f"preamp_cm_{tag}"]
        figures[f"gain_output_cm_v_cm{tag}"] = found[f"gain_cm_{tag}"]
    imaginary = spice.measures(log, ["input_imaginary_4g"])["input_imaginary_4g"]
    figures["input_capacitance_ff"] = -imaginary / (2 * np.pi * 4e9 * 0.5) * 1e15
    figures["gain_preamp_6g"] = min(figures[f"gain_preamp_6g_cm{tag}"] for tag in COMMON_MODES)
    figures["gain_chain_4g"] = min(figures[f"gain_chain_4g_cm{tag}"] for tag in COMMON_MODES)

    bits = prbs.prbs7(DATA_BITS)
    log = spice.run(data_deck(corner, bits), folder, "receiver_data")
    figures["idd_ua"] = spice.measures(log, ["idd_average"])["idd_average"] * 1e6
    time, (out, pad_voltage, outp, outn) = spice.read_wrdata(folder / "data.txt", 4)
    kept = bits[SETTLE_BITS:]
    first = SETTLE_BITS * UNIT
    delay = latency.bit_delay(time, out, kept, UNIT, (first, first + UNIT + 60e-12))
    figures["latency_ps"] = (delay - first) * 1e12
    middles = delay + (np.arange(kept.size - 1) + 0.5) * UNIT
    result = eye.measure(time, out, 0.0, middles, kept[:-1])
    figures["eye_height_mv"] = result.height_mv
    figures["eye_width_ui"] = result.width_ui
    figures["eye_bits"] = kept.size - 1
    pad_eye = eye.measure(time, pad_voltage, VREF, first + (np.arange(kept.size - 1) + 0.5) * UNIT, kept[:-1])
    figures["pad_eye_height_mv"] = pad_eye.height_mv
    figures["pad_eye_width_ui"] = pad_eye.width_ui
    settled = time > SETTLE_BITS * UNIT
    figures["output_swing_mv"] = (np.max(out[settled]) - np.min(out[settled])) * 1e3
    figures["outp_high_v"] = float(np.max(outp[settled]))
    figures["outp_low_v"] = float(np.min(outp[settled]))

    deck, start = strobe_deck(corner)
    log = spice.run(deck, folder, "receiver_strobe")
    found = spice.measures(log, ["idd_squarer_idle", "idd_squarer_average"])
    time, (square, inverted, differential, outp, outn) = spice.read_wrdata(folder / "strobe.txt", 5)
    squared = duty.duty(time, square, corner.vdd / 2, start)
    source = duty.duty(time, differential, 0.0, start)
    output = duty.duty(time, outp - outn, 0.0, start)
    figures["strobe_period_ps"] = squared["period"] * 1e12
    figures["duty_error_ps"] = squared["error"] * 1e12
    figures["strobe_source_duty_error_ps"] = source["error"] * 1e12
    figures["strobe_gain_duty_error_ps"] = output["error"] * 1e12
    late = time > start
    figures["strobe_outp_high_v"] = float(np.max(outp[late]))
    figures["strobe_outp_low_v"] = float(np.min(outp[late]))
    figures["idd_squarer_idle_ua"] = found["idd_squarer_idle"]
    figures["idd_squarer_ua"] = found["idd_squarer_average"] * 1e6
    rising, falling = duty.crossings(time[late], inverted[late], corner.vdd / 2)
    figures["inverter_edges"] = len(rising) + len(falling)

    for name, value in figures.items():
        print(f"{name} = {value:.6g}")


if __name__ == "__main__":
    try:
        main()
    except (spice.SimulationError, ValueError, OSError) as error:
        print(f"receiver bench failed: {error}", file=sys.stderr)
        sys.exit(1)
