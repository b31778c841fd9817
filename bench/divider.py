import argparse
import re
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from dunstrobe import kit, phases, spice
from dunstrobe.corner import Corner

DQS = 8
CAPTURE_PINS = 16
PERIOD = 250e-12
FAST_PERIOD = 200e-12
CLOCK_EDGE = 15e-12
FIRST_RISE = 100e-12
RESET_CYCLES = 2
SETTLE_CYCLES = 1
MEASURE_CYCLES = 4
FAST_CYCLES = 4
QUIET_COMMON_MODE = 0.4
QUIET_DIFFERENTIAL = 0.04
CELLS = ["INVx1_ASAP7_75t_R", "INVx2_ASAP7_75t_R"]


def replicate(text, factor, suffix):
    """The subcircuits in text as factor identical copies in parallel, renamed with suffix.

    Copies whose inputs are all the same behave as one, so one instance with
    every device multiplied stands in for them at a fraction of the CPU time."""
    text = re.sub(r"(?m)\s\$.*$", "", text).replace("\n+", " ")
    out = []
    for line in text.splitlines():
        fields = line.split()
        if not fields or fields[0].startswith("*"):
            out.append(line)
            continue
        head = fields[0].lower()
        if head == ".subckt" or (head == ".ends" and len(fields) > 1):
            fields[1] += suffix
        elif head[0] == "x":
            fields[-1] += suffix
        elif head[0] == "n":
            fields.append(f"m={factor}")
        elif head[0] == "c":
            fields[3] = f"{{{factor}*{_value(fields[3])}}}"
        elif head[0] == "r":
            fields[3] = f"{{{_value(fields[3])}/{factor}}}"
        out.append(" ".join(fields))
    return "\n".join(out) + "\n"


def _value(token):
    return token[1:-1] if token.startswith("{") else f"({token})"


def subckt(netlist, name):
    match = re.search(rf"(?ims)^\.subckt\s+{name}\s.*?^\.ends\b[^\n]*", netlist)
    if match is None:
        raise spice.SimulationError(f"{name} is not in the netlist")
    return match.group(0)


def clock_source(vdd):
    """Bench clock at the inverter input: 4 GHz through reset and the measurement, then 5 GHz.

    Returns the PWL source text and the times at which the 5 GHz part starts and the run stops."""
    points = [(0.0, vdd)]
    level, t = vdd, FIRST_RISE
    slow_edges = 2 * (RESET_CYCLES + SETTLE_CYCLES + MEASURE_CYCLES + 1)
    for k in range(slow_edges + 2 * FAST_CYCLES + 2):
        level = vdd - level
        points += [(t - CLOCK_EDGE / 2, vdd - level), (t + CLOCK_EDGE / 2, level)]
        t += (PERIOD if k < slow_edges else FAST_PERIOD) / 2
    switch = FIRST_RISE + slow_edges * PERIOD / 2
    text = " ".join(f"{time:.6g} {value:g}" for time, value in points)
    return f"Vclock clock_source 0 pwl({text})", switch, t


def deck(corner, save):
    vdd = corner.vdd
    release = FIRST_RISE + (RESET_CYCLES + 0.75) * PERIOD
    source, switch, stop = clock_source(vdd)
    lines = ["divider bench", corner.preamble(), kit.bench_cells(CELLS),
             replicate(subckt(corner.netlist, "rx_slicer"), DQS, "_byte"),
             replicate(kit.bench_cells(["DFFHQNx1_ASAP7_75t_R"]), CAPTURE_PINS, "_byte"),
             "Vsupply VDD 0 {vdd}", source,
             "Xclock 0 VDD clock_source clk INVx2_ASAP7_75t_R",
             f"Vreset reset_source 0 pwl(0 {vdd:g} {release - CLOCK_EDGE / 2:.6g} {vdd:g}"
             f" {release + CLOCK_EDGE / 2:.6g} 0)",
             "Xreset 0 VDD reset_source rstb INVx1_ASAP7_75t_R",
             "Xdivider VDD 0 clk rstb rph0 rph1 rph2 rph3 rx_div",
             f"Vquiet_p quiet_p 0 {QUIET_COMMON_MODE + QUIET_DIFFERENTIAL / 2:g}",
             f"Vquiet_n quiet_n 0 {QUIET_COMMON_MODE - QUIET_DIFFERENTIAL / 2:g}"]

    # byte loads
    for k in range(4):
        lines.append(f"Xslicers{k} VDD 0 quiet_p quiet_n rph{k} 0 0 0 0 0 0 decision{k} decision_bar{k} rx_slicer_byte")
        lines.append(f"Cslicer_route{k} rph{k} 0 {{{DQS}*cwire*wires}}")
    for k in (1, 3):
        lines.append(f"Xcapture{k} 0 VDD rph{k} 0 capture{k} DFFHQNx1_ASAP7_75t_R_byte")
        lines.append(f"Ccapture_route{k} rph{k} 0 {{{DQS}*cwire*wires}}")

    # The run starts from 0 V with uic, because the operating point of the loaded slicers costs more than the transient. Reset must bring the divider up from power-on.
    lines += [".control",
              f"tran 1p {stop:.6g} 0 1p uic",
              f"wrdata {save} v(clk) v(rstb) v(rph0) v(rph1) v(rph2) v(rph3)",
              "echo dunstrobe_run_complete",
              ".endc", ".end"]
    return "\n".join(lines) + "\n", switch


def measure(corner, save, switch):
    time, (clk, rstb, *outputs) = spice.read_wrdata(save, 6)
    level = corner.vdd / 2
    first, edge = phases.first_edge(time, clk, rstb, outputs, level)
    start = edge + SETTLE_CYCLES * PERIOD
    edges = [phases.crossings(time, phase, level) for phase in outputs]
    spacing = phases.spacings(edges, start, switch)
    window = (time >= start) & (time < switch)
    return {"phase_error_ps": abs(phases.worst_error(spacing, PERIOD / 2)) * 1e12,
            "first_edge_ps": first * 1e12,
            "edge_ps": max(phases.transition(time[window], phase[window], 0.0, corner.vdd) for phase in outputs) * 1e12,
            "input_duty_error_ps": phases.duty_error(time[window], clk[window], level, PERIOD) * 1e12,
            "toggles_5ghz": int(phases.toggles(time, clk, outputs, corner.vdd, switch + FAST_PERIOD))}


def main():
    parser = argparse.ArgumentParser(description="rx_div phases, reset and 5 GHz toggling at one corner")
    parser.add_argument("--corner", default="tt")
    parser.add_argument("--wires", type=float, default=None)
    parser.add_argument("--folder", default=None)
    args = parser.parse_args()
    corner = Corner(args.corner, wires=args.wires, folder=args.folder)
    name = f"divider_{corner.name}_w{corner.wires:g}"
    text, switch = deck(corner, name + ".data")
    spice.run(text, corner.folder, name)
    for figure, value in measure(corner, Path(corner.folder) / (name + ".data"), switch).items():
        print(f"{figure} = {value:.4g}")


if __name__ == "__main__":
    try:
        main()
    except (spice.SimulationError, ValueError) as error:
        print(f"divider bench failed: {error}", file=sys.stderr)
        sys.exit(1)
