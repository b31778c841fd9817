import argparse
import os
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from dunstrobe import kit, spice
from dunstrobe.corner import Corner
from dunstrobe.pwl import Waveform
from dunstrobe import slicer

SOURCE_OHMS = {"rx_slicer": 1500, "cal_comp": 5000}
PERIOD = {"rx_slicer": 500e-12, "cal_comp": 1000e-12}
CLOCK_EDGE = 15e-12
FIRST_RISE = 200e-12
SUPPLY_RAMP = 50e-12
MID_CODE = 16
CELLS = ["INVx1_ASAP7_75t_R", "INVx2_ASAP7_75t_R", "INVx4_ASAP7_75t_R"]


def deck(corner, block, common_mode, levels, code=MID_CODE, short=False, save=""):
    """One transient with the input differential stepped once an evaluation.

    The differential changes 100 ps after each clock fall, so every level has
    settled through the source resistance before the next rise. The run starts
    from zero with the supply and trim levels ramped in the first 50 ps, because at
    ff ngspice can fail to find the operating point of the trim varactors, whose
    drain is tied to their source."""
    period = PERIOD[block]
    vdd = corner.vdd
    stop = FIRST_RISE + len(levels) * period + 50e-12
    positive = Waveform(common_mode + levels[0] / 2)
    negative = Waveform(common_mode - levels[0] / 2)
    for k, level in enumerate(levels[1:]):
        change = FIRST_RISE + k * period + period / 2 + 100e-12
        positive.ramp(change, 10e-12, common_mode + level / 2)
        negative.ramp(change, 10e-12, common_mode - level / 2)
    lines = [corner.preamble(), kit.cells(CELLS),
             f"Vsupply VDD 0 pwl(0 0 {SUPPLY_RAMP:g} {vdd:g})",
             f"Vclock clock_source 0 pulse(0 {vdd:g} {FIRST_RISE - 30e-12:.6g} {CLOCK_EDGE:g} {CLOCK_EDGE:g}"
             f" {period / 2 - CLOCK_EDGE:.6g} {period:.6g})",
             "Xclock_first 0 VDD clock_source clock_middle INVx2_ASAP7_75t_R",
             "Xclock_second 0 VDD clock_middle clock_drive INVx4_ASAP7_75t_R",
             "Vclock_sense clock_drive clk 0",
             positive.source("Vinput_p", "source_p"),
             negative.source("Vinput_n", "source_n"),
             f"Rsource_p source_p inp {SOURCE_OHMS[block]}",
             f"Rsource_n source_n inn {SOURCE_OHMS[block]}"]
    if block == "rx_slicer":
        bits = [(code >> k) & 1 for k in range(5)]
        lines.append(f"Vshort short 0 pwl(0 0 {SUPPLY_RAMP:g} {vdd if short else 0:g})")
        lines += [f"Vtrim{k} trim{k} 0 pwl(0 0 {SUPPLY_RAMP:g} {vdd * bit:g})" for k, bit in enumerate(bits)]
        lines += ["Xdut VDD 0 inp inn clk short trim0 trim1 trim2 trim3 trim4 q qb rx_slicer",
                  "Xload_q 0 VDD q q_load INVx1_ASAP7_75t_R",
                  "Xload_qb 0 VDD qb qb_load INVx1_ASAP7_75t_R"]
        probes = "v(clk) v(q) v(qb) i(Vclock_sense)"
    else:
        lines += ["Xdut VDD 0 inp inn clk q cal_comp",
                  "Xload_q 0 VDD q q_load INVx1_ASAP7_75t_R"]
        probes = "v(clk) v(q) v(xdut.qb) i(Vclock_sense)"
    lines += [f".tran 1p {stop:.6g} uic", ".control", "run", "set wr_singlescale",
              f"wrdata {save} {probes}", "echo dunstrobe_run_complete", ".endc", ".end"]
    return f"{block} ramp\n" + "\n".join(lines) + "\n"


def input_deck(corner, common_mode):
    """Small-signal capacitance of inp at 4 GHz with the clock held low and then high, and
    the resistance of the closed short switch at the ends of the common-mode range."""
    vdd = corner.vdd
    lines = [corner.preamble(), kit.cells(CELLS),
             "Vsupply VDD 0 {vdd}",
             "Vclock clk 0 0",
             f"Vinput_p inp 0 dc {common_mode:g} ac 1",
             f"Vinput_n inn 0 dc {common_mode:g}",
             "Vshort short 0 0"]
    lines += [f"Vtrim{k} trim{k} 0 {vdd if k == 4 else 0:g}" for k in range(5)]
    lines += ["Xdut VDD 0 inp inn clk short trim0 trim1 trim2 trim3 trim4 q qb rx_slicer",
              "Xload_q 0 VDD q q_load INVx1_ASAP7_75t_R",
              "Xload_qb 0 VDD qb qb_load INVx1_ASAP7_75t_R",
              ".option rshunt=1e15", ".ac lin 1 4e9 4e9", ".control", "run",
              "let input_low_ff = -imag(i(Vinput_p)) / (2 * pi * 4e9) * 1e15",
              "print input_low_ff",
              f"alter Vclock dc = {vdd:g}", "run",
              "let input_high_ff = -imag(i(Vinput_p)) / (2 * pi * 4e9) * 1e15",
              "print input_high_ff",
              "alter Vclock dc = 0", f"alter Vshort dc = {vdd:g}"]
    for level in (0.3, 0.5):
        lines += [f"alter Vinput_p dc = {level + 0.005:g}", f"alter Vinput_n dc = {level - 0.005:g}", "op",
                  f"let short_cm{level * 1000:.0f}_ohms = 0.01 / abs(i(Vinput_p))",
                  f"print short_cm{level * 1000:.0f}_ohms"]
    lines += ["echo dunstrobe_run_complete", ".endc", ".end"]
    return "rx_slicer input capacitance\n" + "\n".join(lines) + "\n"


class Bench:
    def __init__(self, corner, folder):
        self.corner = corner
        self.folder = Path(folder)
        self.count = 0

    def transient(self, block, common_mode, levels, code=MID_CODE, short=False):
        self.count += 1
        name = f"{block}_{self.count:03d}"
        wave = self.folder / (name + ".txt")
        text = deck(self.corner, block, common_mode, levels, code, short, wave.name)
        spice.run(text, self.folder, name)
        return slicer.read_waves(wave, 4)

    def outcomes(self, block, common_mode, levels, code=MID_CODE, short=False):
        """Decisions for each level; the first level is evaluated twice to set the SR latch."""
        levels = [levels[0]] + list(levels)
        time, clock, q, qb, _ = self.transient(block, common_mode, levels, code, short)
        _, high = slicer.decisions(time, clock, q, qb, self.corner.vdd)
        if high.size != len(levels):
            raise slicer.MeasurementError(f"{high.size} decisions for {len(levels)} levels")
        return high[1:]

    def offset(self, block, common_mode, code=MID_CODE, span=0.08):
        """Threshold by four ramps of 11 levels, each searching one step either side of the last.

        The margin of one step is kept because the decision at a level within a few tenths
        of a millivolt of the threshold can go either way."""
        low, high = -span, span
        for _ in range(4):
            levels = np.linspace(low, high, 11)
            outcomes = self.outcomes(block, common_mode, levels, code)
            threshold = slicer.offset_from_ramp(levels, outcomes)
            step = levels[1] - levels[0]
            low, high = threshold - step, threshold + step
        return threshold

    def decision_time(self, block, common_mode, amplitude=0.005, cycles=4):
        levels = [amplitude * (-1) ** k for k in range(cycles + 1)]
        time, clock, q, qb, _ = self.transient(block, common_mode, levels)
        keep = time > FIRST_RISE + PERIOD[block] / 2
        return slicer.decision_times(time[keep], clock[keep], q[keep], qb[keep], self.corner.vdd)

    def input_capacitance(self, common_mode=0.4):
        self.count += 1
        name = f"input_{self.count:03d}"
        log = spice.run(input_deck(self.corner, common_mode), self.folder, name)
        return spice.measures(log, ["input_low_ff", "input_high_ff", "short_cm300_ohms", "short_cm500_ohms"])

    def clock_capacitance(self, block):
        """Charge drawn through the clock pin over one rising edge, divided by the supply."""
        time, clock, _, _, current = self.transient(block, 0.4 if block == "rx_slicer" else 0.35,
                                                    [0.005, -0.005, 0.005])
        rises = slicer.crossings(time, clock, self.corner.vdd / 2)
        falls = slicer.crossings(time, clock, self.corner.vdd / 2, rising=False)
        start = rises[1]
        stop = falls[falls > start][0]
        window = (time > start - 60e-12) & (time < stop - 20e-12)
        charge = np.trapezoid(current[window], time[window])
        return charge / self.corner.vdd


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--corner", default="tt")
    parser.add_argument("--wires", type=float, default=None)
    parser.add_argument("--full-trim", action="store_true", help="offset at all 32 trim codes")
    parser.add_argument("--jobs", type=int, default=2)
    arguments = parser.parse_args()

    corner = Corner(arguments.corner, wires=arguments.wires,
                    folder=os.environ.get("SIGNOFF_DIR") or Path("/work/runs/slicer") / arguments.corner)
    bench = Bench(corner, corner.folder)
    codes = range(32) if arguments.full_trim else [0, 1, 15, 16, 17, 31]

    def task(job):
        kind = job[0]
        if kind == "trim":
            return bench.offset("rx_slicer", job[2], job[1])
        if kind == "offset":
            return bench.offset(job[1], job[2])
        if kind == "decision":
            return bench.decision_time(job[1], job[2])
        if kind == "input":
            return bench.input_capacitance()
        return bench.clock_capacitance(job[1])

    jobs = [("trim", code, 0.4) for code in codes]
    jobs += [("trim", code, cm) for cm in (0.3, 0.5) for code in (1, 31)]
    jobs += [("decision", "rx_slicer", cm) for cm in (0.3, 0.4, 0.5)]
    jobs += [("offset", "rx_slicer", cm) for cm in (0.3, 0.5)]
    jobs += [("offset", "cal_comp", cm) for cm in (0.33, 0.35, 0.37)]
    jobs += [("decision", "cal_comp", cm) for cm in (0.33, 0.37)]
    jobs += [("clock", "rx_slicer"), ("clock", "cal_comp"), ("input",)]
    with ThreadPoolExecutor(max_workers=arguments.jobs) as pool:
        results = dict(zip(jobs, pool.map(task, jobs)))

    offsets = {code: results[("trim", code, 0.4)] for code in codes}
    trim = slicer.trim_figures(offsets, MID_CODE)
    figures = {
        "slicer_offset_mv": offsets[MID_CODE] * 1e3,
        "slicer_offset_cm300_mv": results[("offset", "rx_slicer", 0.3)] * 1e3,
        "slicer_offset_cm500_mv": results[("offset", "rx_slicer", 0.5)] * 1e3,
        "slicer_trim_lsb_mv": trim["lsb"] * 1e3,
        "slicer_trim_largest_step_mv": trim["largest_step"] * 1e3,
        "slicer_trim_range_up_mv": trim["range_up"] * 1e3,
        "slicer_trim_range_down_mv": trim["range_down"] * 1e3,
        "slicer_trim_step_up_mv": (offsets[17] - offsets[16]) * 1e3,
        "slicer_trim_step_down_mv": (offsets[16] - offsets[15]) * 1e3,
    }
    for cm in (0.3, 0.5):
        ends = {code: results[("trim", code, cm)] for code in (1, 31)}
        figures[f"slicer_trim_lsb_cm{cm * 1000:.0f}_mv"] = (ends[31] - ends[1]) / 30 * 1e3
    for cm in (0.3, 0.4, 0.5):
        figures[f"slicer_decision_cm{cm * 1000:.0f}_ps"] = max(results[("decision", "rx_slicer", cm)]) * 1e12
    figures["slicer_decision_ps"] = max(figures[f"slicer_decision_cm{cm}_ps"] for cm in (300, 400, 500))
    figures["slicer_clock_ff"] = results[("clock", "rx_slicer")] * 1e15
    figures["slicer_input_clock_low_ff"] = results[("input",)]["input_low_ff"]
    figures["slicer_input_clock_high_ff"] = results[("input",)]["input_high_ff"]
    figures["slicer_short_cm300_ohms"] = results[("input",)]["short_cm300_ohms"]
    figures["slicer_short_cm500_ohms"] = results[("input",)]["short_cm500_ohms"]
    comparator = [results[("offset", "cal_comp", cm)] for cm in (0.33, 0.35, 0.37)]
    figures["comparator_offset_mv"] = slicer.worst(comparator) * 1e3
    figures["comparator_offset_cm350_mv"] = comparator[1] * 1e3
    figures["comparator_decision_ps"] = max(max(results[("decision", "cal_comp", cm)])
                                           for cm in (0.33, 0.37)) * 1e12
    figures["comparator_clock_ff"] = results[("clock", "cal_comp")] * 1e15
    if arguments.full_trim:
        for code in codes:
            print(f"# code {code:2d} offset {offsets[code] * 1e3:8.3f} mV")
    for name, value in figures.items():
        print(f"{name} = {round(value, 3) + 0.0:.4g}")


if __name__ == "__main__":
    try:
        main()
    except (spice.SimulationError, slicer.MeasurementError) as error:
        print(f"slicer bench failed: {error}", file=sys.stderr)
        sys.exit(1)
