import argparse
import os
import subprocess
import sys
from concurrent.futures import ProcessPoolExecutor
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from dunstrobe import impedance, kit, launch, mismatch, slicer, spice  # noqa: E402
from dunstrobe.corner import Corner  # noqa: E402
from dunstrobe.slicer import MeasurementError  # noqa: E402

BENCH = Path(__file__).resolve().parent
ROOT = BENCH.parent
CELLS = ["INVx1_ASAP7_75t_R", "INVx2_ASAP7_75t_R", "INVx4_ASAP7_75t_R"]
DECKS = ("mismatch_dc", "mismatch_chain", "mismatch_comparator", "mismatch_slicers", "mismatch_driver")
# the blocks of cal_slice stand alone in the dc deck, so their draws are keyed by their place in the slice
SLICE_NAMES = {"xdac": "xcal.xdac", "xreplica_zq": "xcal.xreplica_zq",
               "xreplica_upper": "xcal.xreplica_upper", "xreplica_lower": "xcal.xreplica_lower"}
LEGS = (0, 1, 2, 4, 8, 16, 32)

COMPARATOR_PERIOD = 1e-9
# The null sits near code 40 with nominal devices, where the threshold at the zq pin is close
# to half supply, so the search before cancellation holds the dac there.
COMPARATOR_CODE = 40
COMPARATOR_SETTLE = 2
SEARCH_SPAN = 32e-3
SEARCH_PERIODS = 8
RESIDUAL_SPAN = 4e-3
RESIDUAL_PERIODS = 5
SEARCH_START = COMPARATOR_PERIOD / 2 + COMPARATOR_SETTLE * COMPARATOR_PERIOD + 0.15e-9

UI = launch.UI
NIBBLE = launch.NIBBLE
FIRST_EDGE = 0.3e-9
SLICER_SETTLE = 2
SETTLE_END = FIRST_EDGE + SLICER_SETTLE * NIBBLE
TRIM_CODES = 32
TRIM_MID = 16
RAMP_NIBBLES = 24
STEP_NIBBLES = 64
STEP_CURRENT = 300e-6
STEP_CODES = (0, 8, 24, 31)
# the residual ramp spans this much either side of the shorted inputs' differential, and the wide
# ramp, run only where a threshold lies outside it, the whole trim range
RESIDUAL_REACH = 12e-3
WIDE_REACH = 70e-3


class Run:
    """One seed's run folder, with the corner, kit cells and mismatch files beside each deck's stimulus."""

    def __init__(self, corner, folder, seed, found):
        self.corner = corner
        self.folder = Path(folder)
        self.seed = seed
        self.found = found
        self.count = 0

    def deck(self, name, stimulus=None):
        self.count += 1
        folder = self.folder / f"{self.count:02d}_{name}"
        folder.mkdir(parents=True, exist_ok=True)
        (folder / "corner.spice").write_text(self.corner.preamble())
        (folder / "cells.spice").write_text(kit.bench_cells(CELLS))
        (folder / "mismatch.spice").write_text(mismatch.alters(self.seed, self.found[name])
                                               if self.seed else "* nominal devices\n")
        if stimulus is not None:
            (folder / f"{name.removeprefix('mismatch_')}_stimulus.spice").write_text(stimulus)
        log = spice.run_deck(BENCH / f"{name}.sp", folder, name)
        return folder, log


def ties(prefix, code, width, vdd):
    return "".join(f"V{prefix}{b} {prefix}{b} 0 {vdd if code >> b & 1 else 0:g}\n" for b in range(width))


def dc_figures(run):
    _, log = run.deck("mismatch_dc")
    names = [f"dac_level_{k}" for k in range(64)]
    names += [f"{replica}_current_{code}" for replica in ("zq", "upper", "lower") for code in LEGS]
    return spice.measures(log, names)


def chain_offset(run):
    """The receive chain's input offset at the pad against VREF, where rx_gain's outputs balance."""
    folder, _ = run.deck("mismatch_chain")
    sweep, difference = slicer.read_waves(folder / "chain.data", 1)
    crossings = slicer.crossings(sweep, difference, 0.0)
    if crossings.size != 1:
        raise MeasurementError(f"the chain's output crossed zero {crossings.size} times over the sweep")
    return float(crossings[0])


def comparator_stimulus(vdd, code, trial, span, periods):
    stop = SEARCH_START + periods * COMPARATOR_PERIOD
    return (f".param period={COMPARATOR_PERIOD:g} span={span:g} start_level={vdd / 2:.6g} "
            f"search_start={SEARCH_START:g}\n"
            + ties("k", code, 6, vdd) + ties("trial", trial, 6, vdd) + ties("pu", trial, 6, vdd)
            + f".tran 1p {stop:.6g} 0 5p\n")


def comparator_threshold(run, code, trial, span, periods):
    """The zq pin's threshold and the reference's level, at the dac code given."""
    vdd = run.corner.vdd
    folder, _ = run.deck("mismatch_comparator", comparator_stimulus(vdd, code, trial, span, periods))
    time_axis, zq, reference, _, clock, q = slicer.read_waves(folder / "comparator.data", 5)
    threshold = mismatch.search_threshold(time_axis, zq, q, clock, vdd, COMPARATOR_PERIOD, SEARCH_START)
    window = time_axis >= time_axis[-1] - COMPARATOR_PERIOD
    return threshold, float(np.mean(reference[window]))


def trim_sources(codes_in_time, vdd):
    """Each slicer's five trim lines stepping through (instant, code) changes, as smooth sources."""
    lines = []
    for slicer_index, changes in enumerate(codes_in_time):
        letter = "abcd"[slicer_index]
        initial = changes[0][1]
        for b in range(5):
            edges = [(at, vdd * (code >> b & 1)) for at, code in changes[1:]]
            wave = launch.smooth_wave(edges, vdd * (initial >> b & 1), 20e-12)
            lines.append(wave.smooth_source(f"Btrim_{letter}{b}", f"t{letter}{b}"))
    return "\n".join(lines) + "\n"


def slicers_stimulus(vdd, trims, ramp=None, nibbles=RAMP_NIBBLES):
    """Phases, trim codes and the test current of one slicer run.

    trims is a code for each slicer, or None for a sweep through every code, one an evaluation.
    ramp is (start, stop) current of a ramp over nibbles after the settling nibbles."""
    if trims is None:
        changes = [[(0.0, 0)] + [(FIRST_EDGE + k * UI + (SLICER_SETTLE + code) * NIBBLE - NIBBLE / 2, code)
                                 for code in range(1, TRIM_CODES)] for k in range(4)]
        stop = FIRST_EDGE + (SLICER_SETTLE + TRIM_CODES + 1) * NIBBLE
        trim_text = trim_sources(changes, vdd)
    else:
        stop = FIRST_EDGE + (SLICER_SETTLE + nibbles + 1) * NIBBLE
        trim_text = "".join(ties(f"t{letter}", code, 5, vdd) for letter, code in zip("abcd", trims))
    start_current, stop_current = ramp if ramp else (0.0, 0.0)
    return (f".param vref={vdd / 4:.6g} inject_start={start_current:g} inject_stop={stop_current:g} "
            f"ramp_start={SETTLE_END:g} ramp_stop={SETTLE_END + nibbles * NIBBLE:g}\n"
            + launch.phase_clocks(vdd, FIRST_EDGE, supply="vdd_clock") + trim_text
            + f".tran 1p {stop:.6g} 0 5p uic\n")


def slicer_waves(folder, vdd):
    columns = slicer.read_waves(folder / "slicers.data", 14)
    time_axis, gainp, gainn = columns[:3]
    clocks, qs, qbs = columns[3:7], columns[7:11], columns[11:15]
    return time_axis, gainp - gainn, mismatch.slicer_decisions(time_axis, clocks, qs, qbs, vdd)


def slicer_sweep(run):
    """Each slicer's decision at every trim code, inputs shorted, as the null sees them."""
    vdd = run.corner.vdd
    folder, _ = run.deck("mismatch_slicers", slicers_stimulus(vdd, None))
    time_axis, differential, decided = slicer_waves(folder, vdd)
    tables = []
    for k, (rises, high) in enumerate(decided):
        tables.append(mismatch.sweep_table(rises, high, SETTLE_END + k * UI, NIBBLE, TRIM_CODES))
    shorted = float(np.mean(differential[time_axis > SETTLE_END]))
    return tables, shorted


def slicer_ramp(run, trims, currents, nibbles=RAMP_NIBBLES):
    """Each slicer's input-referred threshold at its trim code over a ramp of test current, with
    the waves' time, differential and test current."""
    vdd = run.corner.vdd
    folder, _ = run.deck("mismatch_slicers", slicers_stimulus(vdd, trims, currents, nibbles))
    time_axis, differential, decided = slicer_waves(folder, vdd)
    thresholds = []
    for rises, high in decided:
        keep = rises > SETTLE_END
        levels = np.interp(rises[keep], time_axis, differential)
        thresholds.append(mismatch.ramp_threshold(rises[keep], high[keep], levels))
    current = np.interp(time_axis, [SETTLE_END, SETTLE_END + nibbles * NIBBLE], currents)
    return thresholds, time_axis, differential, current


def slicer_thresholds(run, trims, transimpedance):
    """Each slicer's threshold at its trim code, by a ramp about the shorted inputs' own differential,
    which the test current moves by transimpedance volts an ampere.

    A threshold outside the narrow ramp is found again on a ramp over the whole trim range."""
    def currents(reach):
        return -reach / transimpedance, reach / transimpedance

    try:
        return slicer_ramp(run, trims, currents(RESIDUAL_REACH))[0]
    except MeasurementError as error:
        if "outside the ramp" not in str(error):
            raise
    return slicer_ramp(run, trims, currents(WIDE_REACH))[0]


def driver_stimulus(vdd, pu_code, pd_code):
    return ties("pu", pu_code, 6, vdd) + ties("pd", pd_code, 6, vdd)


def driver_ohms(run, pu_code, pd_code):
    vdd = run.corner.vdd
    _, log = run.deck("mismatch_driver", driver_stimulus(vdd, pu_code, pd_code))
    currents = spice.measures(log, ["pullup_current", "pulldown_current"])
    return (impedance.ohms(vdd, vdd / 2, currents["pullup_current"]),
            impedance.ohms(0.0, vdd / 2, currents["pulldown_current"]))


def engine_codes(engine, folder, figures):
    path = Path(folder) / "figures.txt"
    path.write_text("".join(f"{name} = {value:.9g}\n" for name, value in figures.items()))
    # the harness ends the run itself after CYCLE_LIMIT engine cycles
    result = subprocess.run(["vvp", "-n", str(engine), f"+figures={path}"], capture_output=True, text=True)
    (Path(folder) / "engine.log").write_text(result.stdout + result.stderr)
    if result.returncode != 0:
        raise spice.SimulationError(f"cal_engine run failed: {(result.stderr or result.stdout).strip()}")
    names = ["engine_null_code", "engine_pu_code", "engine_pd_code", "engine_fail"]
    names += [f"engine_trim_{k}" for k in range(4)]
    values = spice.measures(result.stdout, names)
    return {name.removeprefix("engine_"): int(value) for name, value in values.items()}


def seed_run(corner, folder, seed, found, engine, transimpedance):
    """Figures, codes and residuals of one seed, and the CPU that its runs took."""
    cpu = spice.child_cpu()
    run = Run(corner, Path(folder) / f"seed_{seed:02d}", seed, found)
    vdd = corner.vdd
    figures = {"vdd": vdd}
    figures.update(dc_figures(run))
    chain = chain_offset(run)
    threshold, _ = comparator_threshold(run, COMPARATOR_CODE, 0, SEARCH_SPAN, SEARCH_PERIODS)
    figures["comparator_offset"] = threshold - figures[f"dac_level_{COMPARATOR_CODE}"]
    sweep, shorted = slicer_sweep(run)
    for k, table in enumerate(sweep):
        figures.update({f"slicer_high_{k}_{code}": int(high) for code, high in enumerate(table)})
    codes = engine_codes(engine, run.folder, figures)
    trims = [codes[f"trim_{k}"] for k in range(4)]
    pullup, pulldown = driver_ohms(run, codes["pu_code"], codes["pd_code"])
    residual, residual_reference = comparator_threshold(run, codes["null_code"], codes["pu_code"],
                                                           RESIDUAL_SPAN, RESIDUAL_PERIODS)
    thresholds = slicer_thresholds(run, trims, transimpedance)
    return {"seed": seed, "codes": codes, "pullup_ohm": pullup, "pulldown_ohm": pulldown,
            "comparator_raw_mv": figures["comparator_offset"] * 1e3,
            "comparator_offset_mv": (residual - residual_reference) * 1e3,
            "slicer_flip": [mismatch.flip_code(table) for table in sweep],
            "shorted_mv": shorted * 1e3,
            "chain_mv": chain * 1e3,
            "slicer_offset_mv": [value * 1e3 for value in thresholds],
            "cpu_s": spice.child_cpu() - cpu}


def trim_step(corner, folder, found):
    """The trim step of nominal slicers, from thresholds at four codes, and the transimpedance
    (volts of input differential a test ampere) of the shorted inputs over the ramp's middle half."""
    run = Run(corner, Path(folder) / "nominal", 0, found)
    thresholds, time_axis, differential, current = slicer_ramp(run, list(STEP_CODES), (-STEP_CURRENT, STEP_CURRENT),
                                                               STEP_NIBBLES)
    middle = np.abs(current) < STEP_CURRENT / 2
    transimpedance = float(np.polyfit(current[middle], differential[middle], 1)[0])
    if transimpedance >= 0:
        raise MeasurementError(f"test current moved the differential the wrong way ({transimpedance:g} ohm)")
    return float(np.polyfit(STEP_CODES, thresholds, 1)[0]), transimpedance


def compile_engine(folder):
    target = Path(folder) / "mismatch_engine.vvp"
    result = subprocess.run(["iverilog", "-g2012", "-o", str(target), str(ROOT / "rtl" / "cal_engine.sv"),
                             str(BENCH / "mismatch_engine.sv")], capture_output=True, text=True)
    if result.returncode != 0:
        raise spice.SimulationError("iverilog: " + (result.stderr or result.stdout).strip())
    return target.resolve()


def deck_devices():
    library = mismatch.library()
    return {name: mismatch.devices((BENCH / f"{name}.sp").read_text(), library,
                                   SLICE_NAMES if name == "mismatch_dc" else None) for name in DECKS}


def seed_line(result, trims):
    codes = result["codes"]
    return (f"# seed {result['seed']:2d} null {codes['null_code']:2d} pu {codes['pu_code']:2d} "
            f"pd {codes['pd_code']:2d} fail {codes['fail']:04b} trims {trims} flips {result['slicer_flip']} "
            f"chain {result['chain_mv']:+.2f} mV shorted {result['shorted_mv']:+.2f} mV "
            f"pullup {result['pullup_ohm']:.2f} pulldown {result['pulldown_ohm']:.2f} "
            f"comparator {result['comparator_raw_mv']:+.2f} to {result['comparator_offset_mv']:+.2f} mV "
            f"slicers {' '.join(f'{v:+.2f}' for v in result['slicer_raw_mv'])} to "
            f"{' '.join(f'{v:+.2f}' for v in result['slicer_offset_mv'])} mV cpu {result['cpu_s']:.0f} s")


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--corner", default="tt")
    parser.add_argument("--wires", type=float, default=None)
    parser.add_argument("--folder", default=None)
    parser.add_argument("--seeds", type=int, default=len(mismatch.SEEDS))
    parser.add_argument("--workers", type=int, default=min(8, os.cpu_count() or 1))
    arguments = parser.parse_args()
    watch = spice.Stopwatch()
    corner = Corner(arguments.corner, wires=arguments.wires, folder=arguments.folder)
    folder = corner.folder / "mismatch"
    folder.mkdir(parents=True, exist_ok=True)
    seeds = mismatch.SEEDS[:arguments.seeds]

    found = deck_devices()
    engine = compile_engine(folder)
    step, transimpedance = trim_step(corner, folder, found)
    with ProcessPoolExecutor(max_workers=arguments.workers) as pool:
        futures = [pool.submit(seed_run, corner, folder, seed, found, engine, transimpedance) for seed in seeds]
        results = [future.result() for future in futures]

    for result in results:
        trims = [result["codes"][f"trim_{k}"] for k in range(4)]
        result["slicer_raw_mv"] = [offset - (code - TRIM_MID) * step * 1e3
                                   for offset, code in zip(result["slicer_offset_mv"], trims)]
        print(seed_line(result, trims))

    by_seed = {name: {r["seed"]: r[name] for r in results} for name in
               ("pullup_ohm", "pulldown_ohm", "comparator_offset_mv", "comparator_raw_mv")}
    slicer_after = {r["seed"]: slicer.worst(r["slicer_offset_mv"]) for r in results}
    slicer_before = {r["seed"]: slicer.worst(r["slicer_raw_mv"]) for r in results}
    figures = {"seeds": len(results), "sigma_1fin_mv": mismatch.SIGMA_ONE_FIN * 1e3}
    for name in ("pullup_ohm", "pulldown_ohm"):
        seed, value = mismatch.furthest(by_seed[name])
        figures[name], figures[f"{name}_seed"] = value, seed
    for name, values in (("comparator_offset_mv", by_seed["comparator_offset_mv"]),
                         ("comparator_raw_offset_mv", by_seed["comparator_raw_mv"]),
                         ("slicer_offset_mv", slicer_after), ("slicer_raw_offset_mv", slicer_before)):
        seed, value = mismatch.largest(values)
        figures[name], figures[f"{name}_signed"], figures[f"{name}_seed"] = abs(value), value, seed
    figures["failed_seeds"] = sum(1 for r in results if r["codes"]["fail"])
    figures["trim_step_mv"] = step * 1e3
    figures["chain_offset_mv"] = mismatch.largest({r["seed"]: r["chain_mv"] for r in results})[1]
    figures["shorted_differential_mv"] = mismatch.largest({r["seed"]: r["shorted_mv"] for r in results})[1]
    figures["test_transimpedance_ohm"] = transimpedance
    figures["cpu_per_seed_s"] = float(np.mean([r["cpu_s"] for r in results]))
    figures.update(watch.figures())
    for name, value in figures.items():
        print(f"{name} = {value:.4g}" if isinstance(value, float) else f"{name} = {value}")


if __name__ == "__main__":
    try:
        main()
    except (spice.SimulationError, MeasurementError) as error:
        print(f"mismatch bench failed: {error}", file=sys.stderr)
        sys.exit(1)
