#!/usr/bin/env python3
import argparse
import re
import resource
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
RTL = ROOT / "rtl"
TESTS = ROOT / "tests"
FIGURE = re.compile(r"^(\w+) = (-?[0-9.]+)$", re.MULTILINE)
SUMMARY = re.compile(r"^(\d+) passed, (\d+) failed$", re.MULTILINE)


class LogicError(Exception):
    pass


def rtl_sources():
    package = RTL / "dunstrobe_map.sv"
    return [package] + sorted(path for path in RTL.glob("*.sv") if path != package)


def compile_sources(folder, name, sources, top_folder=TESTS, root=ROOT):
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    target = folder / (name + ".vvp")
    paths = [str(path) for path in sources] + [str(Path(top_folder) / (name + ".sv"))]
    result = subprocess.run(["iverilog", "-g2012", "-o", str(target), *paths],
                            capture_output=True, text=True, cwd=root)
    if result.returncode != 0:
        raise LogicError("iverilog: " + (result.stderr or result.stdout).strip())
    return target


def compile_bench(folder, name, modules):
    return compile_sources(folder, name, [RTL / "dunstrobe_map.sv"] + [RTL / module for module in modules])


def simulate(target, plusargs=(), timeout=600):
    result = subprocess.run(["vvp", "-n", str(target), *plusargs], capture_output=True, text=True,
                            timeout=timeout)
    return result.stdout + result.stderr


def summary(text):
    found = SUMMARY.findall(text)
    if not found:
        raise LogicError("testbench printed no summary")
    passed, failed = (int(value) for value in found[-1])
    return passed, failed


def figures(text):
    return {name: float(value) for name, value in FIGURE.findall(text)}
