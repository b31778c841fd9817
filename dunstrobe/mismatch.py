import re
import zlib
from pathlib import Path

import numpy as np

from . import calibration, slicer
from .slicer import MeasurementError
from .spice import ROOT

SIGMA_ONE_FIN = 0.020
SEEDS = tuple(range(1, 33))
TARGET_OHMS = 60.0
SUBCKT = re.compile(r"^\.subckt\s+(\S+)[^\n]*\n(.*?)^\.ends", re.MULTILINE | re.DOTALL | re.IGNORECASE)
FINS = re.compile(r"\bnfin\s*=\s*(\S+)", re.IGNORECASE)


# devices and their draws

def joined(text):
    """Netlist lines with their + continuations joined and comments left out."""
    lines = []
    for line in text.splitlines():
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:]
        elif line.strip() and not line.lstrip().startswith("*"):
            lines.append(line)
    return lines


def library(folders=(ROOT / "analog", ROOT / "bench")):
    """Every subcircuit of the given folders as (lines, whether it is the IP's), by lower-case name.

    The IP's subcircuits are those of the first folder; the others are the benches' own
    loads and wrappers, walked through but given no draw."""
    found = {}
    for index, folder in enumerate(folders):
        for path in sorted(Path(folder).glob("*.sp")):
            for match in SUBCKT.finditer(path.read_text()):
                found[match.group(1).lower()] = (joined(match.group(2)), index == 0)
    return found


def top_lines(text):
    """The deck's lines outside its subcircuit definitions."""
    return joined(SUBCKT.sub("", text))


def devices(text, subcircuits, rename=None):
    """(instance name, key, fins) of every FinFET of the IP below the deck's instances.

    The instance name is ngspice's flattened one (n.xcal.xdac.nname). The key names the
    same device whatever deck holds it: rename maps a top instance to the path the device
    has in the slice (xdac to xcal.xdac), so that a seed gives it the same draw everywhere."""
    rename = {key.lower(): value.lower() for key, value in (rename or {}).items()}
    found = []

    def walk(lines, path, keyed, ip):
        for line in lines:
            fields = line.split()
            head = fields[0].lower()
            if head.startswith("x"):
                name = fields[-1].lower()
                if name in subcircuits:
                    body, is_ip = subcircuits[name]
                    walk(body, path + [head], keyed + [rename.get(head, head) if not path else head], is_ip)
            elif head.startswith("n") and ip:
                fins = FINS.search(line)
                if not fins or not fins.group(1).isdigit():
                    raise MeasurementError(f"device {'.'.join(path + [head])} has no whole fin count")
                found.append(("n." + ".".join(path + [head]), "n." + ".".join(keyed + [head]), int(fins.group(1))))

    walk(top_lines(text), [], [], False)
    if not found:
        raise MeasurementError("the deck holds no device of the IP")
    return found


def draw(seed, key, fins, sigma=SIGMA_ONE_FIN):
    """delvtrand of one device: a normal draw of sigma over the square root of its fins, fixed by seed and key."""
    generator = np.random.default_rng([seed, zlib.crc32(key.encode())])
    return sigma / np.sqrt(fins) * generator.standard_normal()


def alters(seed, found):
    """A control block giving each device its draw, for a deck to include ahead of its own."""
    lines = [f"alter {name} delvtrand={draw(seed, key, fins):.6e}" for name, key, fins in found]
    return ".control\n" + "\n".join(lines) + "\n.endc\n"


# comparator threshold by the halving search

def search_threshold(time, zq, q, clock, vdd, period, search_start):
    """The zq pin's level over the search's last period.

    The search's moves halve each period, so what they have left to travel after any
    decision is no more than that decision's own move. A search whose decisions all agree
    ran out of reach before the threshold and raises."""
    rises = slicer.crossings(time, clock, vdd / 2)
    rises = rises[(rises > search_start - period) & (rises + 0.8 * period < time[-1])]
    if rises.size < 3:
        raise MeasurementError("too few comparator decisions in the search")
    high = np.interp(rises + 0.8 * period, time, q) > vdd / 2
    if np.all(high) or not np.any(high):
        raise MeasurementError("every decision of the search agreed, so the threshold lies outside its reach")
    window = time >= time[-1] - period
    return float(np.mean(zq[window]))


# slicer decisions and thresholds

def slicer_decisions(time, clocks, qs, qbs, vdd):
    """Rise times and decisions (True for q high) of each slicer, read just before its next evaluation."""
    return [slicer.decisions(time, clock, q, qb, vdd) for clock, q, qb in zip(clocks, qs, qbs)]


def sweep_table(rises, high, first_code_at, period, codes=32):
    """Each trim code's decision from a sweep that moves the code on after every evaluation.

    Code c is held for the evaluation nearest first_code_at + c * period."""
    table = []
    for code in range(codes):
        at = first_code_at + code * period
        index = int(np.argmin(np.abs(rises - at)))
        if abs(rises[index] - at) > period / 4:
            raise MeasurementError(f"no evaluation near code {code}'s slot")
        table.append(bool(high[index]))
    return table


def flip_code(table):
    """The first code whose decision is low, past which the threshold lies above the input.

    A table that is not high then low (the threshold falls with the code somewhere) raises."""
    table = [bool(value) for value in table]
    if any(table[k + 1] and not table[k] for k in range(len(table) - 1)):
        raise MeasurementError("a decision went high again at a higher trim code")
    return table.index(False) if False in table else len(table)


def ramp_threshold(rises, high, differential_at_rise):
    """Input differential at which the decisions change over a ramp, the middle of the last
    high and first low evaluation (or the reverse), whichever way the ramp runs."""
    high = np.asarray(high, dtype=bool)
    levels = np.asarray(differential_at_rise, dtype=float)
    if high.size != levels.size or high.size < 3:
        raise MeasurementError("a threshold needs one level for each of three decisions or more")
    changes = np.flatnonzero(high[:-1] != high[1:])
    if changes.size == 0:
        raise MeasurementError("no decision changed, so the threshold lies outside the ramp")
    first, last = changes[0], changes[-1] + 1
    above = high[first] if levels[first] > levels[last] else high[last]
    if not above:
        raise MeasurementError("decisions were high below the threshold, sense swapped")
    return float((levels[first] + levels[last]) / 2)


# worst cases over the seeds

def furthest(values, target=TARGET_OHMS):
    """(seed, value) of the value furthest from target, signed; the first seed of equals."""
    items = list(values.items())
    if not items:
        raise MeasurementError("no seed to judge")
    value = calibration.worst([v for _, v in items], target)
    return next(seed for seed, v in items if v == value), value


def largest(values):
    """(seed, value) of the largest magnitude, keeping its sign; the first seed of equals."""
    items = list(values.items())
    if not items:
        raise MeasurementError("no seed to judge")
    value = slicer.worst([v for _, v in items])
    return next(seed for seed, v in items if v == value), value
