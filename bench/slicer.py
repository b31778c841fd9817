import argparse
import functools
import resource
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from dunstrobe import kit, spice
from dunstrobe.corner import Corner
from dunstrobe.spice import ROOT
from dunstrobe import slicer

BENCH = ROOT / "bench"
DECKS = {"rx_slicer": "slicer.sp", "cal_comp": "comparator.sp"}
PERIOD = {"rx_slicer": 500e-12, "cal_comp": 1000e-12}
FIRST_RISE = 200e-12
SUPPLY_RAMP = 50e-12
INPUT_EDGE_TAU = 3e-12
MID_CODE = 16
CELLS = ["INVx1_ASAP7_75t_R", "INVx2_ASAP7_75t_R", "INVx4_ASAP7_75t_R"]


def steps(name, node, common_mode, levels, sign, period):
    """A B-source that holds common_mode + sign*level/2 for each evaluation, with tanh steps.

    Each level changes 100 ps after the clock falls, so it has settled through the source
    resistance before the next rise."""
    terms = [f"{common_mode + sign * levels[0] / 2:.6g}"]
    for k in range(1, len(levels)):
        change = sign * (levels[k] - levels[k - 1]) / 2
        if change:
            at = FIRST_RISE + (k - 1) * period + period / 2 + 100e-12
            terms.append(f"{change / 2:+.6g}*(1+tanh((time-{at:.6g})/{INPUT_EDGE_TAU:g}))")
    lines = [f"{name} {node} 0 V = {terms[0]}"]
    for k in range(1, len(terms), 4):
        lines.append("+ " + " ".join(terms[k:k + 4]))
    return "\n".join(lines) + "\n"


def settle(name, node, level):
    """A static level that rises from zero with the supply."""
    return f"{name} {node} 0 V = {level:g}*0.5*(1+tanh((time-{SUPPLY_RAMP / 2:g})/{SUPPLY_RAMP / 6:g}))\n"


def stimulus(corner, block, common_mode, levels, code=MID_CODE, short=False):
    period = PERIOD[block]
    vdd = corner.vdd
    stop = FIRST_RISE + len(levels) * period + 50e-12
    text = f".param first_rise={FIRST_RISE:g} period={period:g}\n"
    text += steps("Binput_p", "source_p", common_mode, levels, 1, period)
    text += steps("Binput_n", "source_n", common_mode, levels, -1, period)
    if block == "rx_slicer":
        text += settle("Bshort", "short", vdd if short else 0)
        for k in range(5):
            text += settle(f"Btrim{k}", f"trim{k}", vdd * ((code >> k) & 1))
    return text + f".tran 1p {stop:.6g} 0 5p uic\n"


@functools.cache
def cells():
    return kit.cells(CELLS)


def run_deck(corner, deck, folder, name, stimulus_text=None):
    """Run one bench deck in its own folder with the corner, kit cells and stimulus beside it."""
    folder = Path(folder) / name
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "corner.sp").write_text(corner.header + "\n" + corner.netlist)
    (folder / "cells.sp").write_text(cells())
    if stimulus_text is not None:
        (folder / "stimulus.sp").write_text(stimulus_text)
    return folder, spice.run_deck(BENCH / deck, folder, name)


class Bench:
    def __init__(self, corner, folder):
        self.corner = corner
        self.folder = Path(folder)
        self.count = 0

    def transient(self, block, common_mode, levels, code=MID_CODE, short=False):
        self.count += 1
        name = f"{block}_{self.count:03d}"
        folder, _ = run_deck(self.corner, DECKS[block], self.folder, name,
                             stimulus(self.corner, block, common_mode, levels, code, short))
        return slicer.read_waves(folder / "slicer.txt", 4)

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

    def input_capacitance(self):
        self.count += 1
        _, log = run_deck(self.corner, "slicer_input.sp", self.folder, f"input_{self.count:03d}")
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
    parser.add_argument("--folder", default=None)
    parser.add_argument("--full-trim", action="store_true", help="offset at all 32 trim codes")
    arguments = parser.parse_args()

    corner = Corner(arguments.corner, wires=arguments.wires, folder=arguments.folder)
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
    results = {job: task(job) for job in jobs}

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
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    figures["cpu_s"] = usage.ru_utime + usage.ru_stime
    figures["simulations"] = bench.count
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
