#!/usr/bin/env python3
import argparse
import os
import re
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from dunstrobe import spice  # noqa: E402

RTL = ROOT / "rtl"
TESTS = ROOT / "tests"
BENCH = ROOT / "bench"
MODEL = ROOT / "model"
FIGURE = re.compile(r"^(\w+) = (-?[0-9.]+)$", re.MULTILINE)
SUMMARY = re.compile(r"^(\d+) passed, (\d+) failed$", re.MULTILINE)
FAILED_CHECK = re.compile(r"^check failed: ", re.MULTILINE)
UNKNOWN_OUTPUT = re.compile(r"^unknown output ", re.MULTILINE)
FAILED_PRECHARGE = re.compile(r"^precharge check failed: ", re.MULTILINE)


class LogicError(Exception):
    pass


def rtl_sources():
    package = RTL / "dunstrobe_map.sv"
    return [package] + sorted(path for path in RTL.glob("*.sv") if path != package)


def model_sources(root=ROOT):
    # the model's own harness is a second top and stays out
    return sorted(path for path in (Path(root) / "model").glob("*.sv") if path.name != "harness.sv")


def compile_sources(folder, name, sources, top_folder=TESTS, root=ROOT, defines=()):
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    target = folder / (name + ".vvp")
    paths = [str(path) for path in sources] + [str(Path(top_folder) / (name + ".sv"))]
    macros = [f"-D{define}" for define in defines]
    result = subprocess.run(["iverilog", "-g2012", "-I", str(root), *macros, "-s", name, "-o", str(target), *paths],
                            capture_output=True, text=True, cwd=root)
    if result.returncode != 0:
        raise LogicError("iverilog: " + (result.stderr or result.stdout).strip())
    return target


def compile_bench(folder, name, modules):
    return compile_sources(folder, name, [RTL / "dunstrobe_map.sv"] + [RTL / module for module in modules])


def simulate(target, plusargs=(), timeout=600, cwd=ROOT):
    result = subprocess.run(["vvp", "-n", str(target), *plusargs], capture_output=True, text=True,
                            timeout=timeout, cwd=cwd)
    return result.stdout + result.stderr


def summary(text):
    found = SUMMARY.findall(text)
    if not found:
        raise LogicError("testbench printed no summary")
    passed, failed = (int(value) for value in found[-1])
    return passed, failed


def figures(text):
    return {name: float(value) for name, value in FIGURE.findall(text)}


def bench_result(text):
    """checks and failures of a logic_tb run, which must have reached its end"""
    values = figures(text)
    if "checks" not in values or "failures" not in values:
        raise LogicError("the logic bench stopped before its totals")
    failures = int(values["failures"])
    if failures != len(FAILED_CHECK.findall(text)):
        raise LogicError("the logic bench's failure count disagrees with its failed checks")
    training = re.findall(r"^training_us = ([0-9.]+)$", text, re.MULTILINE)
    if not training:
        raise LogicError("the logic bench printed no training time")
    return int(values["checks"]), failures, float(training[0])


STEPS = ("calibration", "gate", "read_eye", "write_eye", "dram_vref", "read_vref", "other")


def lag_result(text):
    """the DRAM VREF trained with the DRAM's lag off and on, the training time with the lag off, and the
    first reported training's time by step"""
    found = {}
    for name in ("unlagged_dram_vref", "lagged_dram_vref", "unlagged_training_us",
                 *(f"step_{step}_us" for step in STEPS)):
        hits = re.findall(rf"^{name} = ([0-9.]+)$", text, re.MULTILINE)
        if not hits:
            raise LogicError(f"the logic bench printed no {name}")
        found[name] = float(hits[0])
    return found


def reset_result(text):
    """unknown outputs, precharge checks, precharge failures and the clk_word edge that released the
    precharge, of a reset test that reached its end"""
    values = {}
    for name in ("reset_unknowns", "reset_precharge_checks", "reset_precharge_failures", "precharge_release_cycles"):
        found = re.findall(rf"^{name} = (-?\d+)$", text, re.MULTILINE)
        if not found:
            raise LogicError(f"the reset test printed no {name}")
        values[name] = int(found[-1])
    unknowns = values["reset_unknowns"]
    precharge_failures = values["reset_precharge_failures"]
    passed, failed = summary(text)
    if unknowns + precharge_failures != failed or unknowns != len(UNKNOWN_OUTPUT.findall(text)):
        raise LogicError("the reset test's unknown count disagrees with its summary or its reports")
    if precharge_failures != len(FAILED_PRECHARGE.findall(text)):
        raise LogicError("the reset test's precharge failures disagree with its failed checks")
    return unknowns, values["reset_precharge_checks"], precharge_failures, values["precharge_release_cycles"]


def main(argv=None):
    parser = argparse.ArgumentParser(description="logic bench: dunstrobe_ctrl around the model, and its reset test")
    parser.add_argument("--corner", default="tt")
    parser.add_argument("--wires", type=int, default=1)
    parser.add_argument("--folder", default=os.environ.get("SIGNOFF_DIR"))
    parser.add_argument("--tables", help="folder of model tables; the committed typical tables when absent")
    parser.add_argument("--root", default=str(ROOT), help="tree to take rtl/, model/ and bench/ from")
    args = parser.parse_args(argv)
    if not args.folder:
        parser.error("--folder is needed outside sign-off")
    if args.corner != "tt" or args.wires != 1:
        sys.exit("bench logic runs once, on the typical tables; give another corner's tables with --tables")

    watch = spice.Stopwatch()
    root = Path(args.root).resolve()
    folder = Path(args.folder).resolve()
    rtl = [root / "rtl" / "dunstrobe_map.sv"] + sorted(
        path for path in (root / "rtl").glob("*.sv") if path.name != "dunstrobe_map.sv")
    try:
        bench = compile_sources(folder, "logic_tb", rtl + model_sources(root), root / "bench", root)
        # the bench checks the logic's decisions exactly, so the model runs without its noise
        plusargs = ["+noiseless"] + ([f"+tables={Path(args.tables).resolve()}"] if args.tables else [])
        text = simulate(bench, plusargs, timeout=900, cwd=root)
        (folder / "logic_tb.log").write_text(text)
        checks, failures, training_us = bench_result(text)
        lag = lag_result(text)
        short_text = simulate(bench, plusargs + ["+channel=short"], timeout=900, cwd=root)
        (folder / "logic_tb_short.log").write_text(short_text)
        short_checks, short_failures, short_training_us = bench_result(short_text)
        short_lag = lag_result(short_text)

        reset = compile_sources(folder, "dunstrobe_ctrl_reset_tb", rtl, root / "tests", root)
        reset_text = simulate(reset, cwd=root)
        (folder / "reset.log").write_text(reset_text)
        unknowns, precharge_checks, precharge_failures, precharge_release = reset_result(reset_text)
    except (LogicError, subprocess.TimeoutExpired) as error:
        print(f"bench logic failed: {error}", file=sys.stderr)
        return 1

    print(f"checks = {checks + short_checks + precharge_checks}")
    print(f"failures = {failures + short_failures + precharge_failures}")
    print(f"reset_unknowns = {unknowns}")
    print(f"precharge_release_cycles = {precharge_release}")
    print(f"training_us = {training_us:.3f}")
    print(f"training_short_us = {short_training_us:.3f}")
    for profile, found in (("", lag), ("short_", short_lag)):
        print(f"dram_vref_{profile}unlagged = {found['unlagged_dram_vref']:.0f}")
        print(f"dram_vref_{profile}lagged = {found['lagged_dram_vref']:.0f}")
        print(f"training_{profile}unlagged_us = {found['unlagged_training_us']:.3f}")
        for step in STEPS:
            print(f"training_{profile}{step}_us = {found[f'step_{step}_us']:.3f}")
    for name, value in watch.figures().items():
        print(f"{name} = {value:.1f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
