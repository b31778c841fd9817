import math

from .spice import measures

SIDES = ("pullup", "pulldown")
CODES = range(1, 64)


def ohms(rail, pad, current):
    """Large-signal impedance (rail - pad) / current of a driver held at pad volts.

    current is the current that the driver pushes into the pad node, so a
    pull-up (rail above pad) gives a positive current and a pull-down a
    negative one. A current of the other sign or of zero cannot come from a
    driver and raises."""
    values = (rail, pad, current)
    if any(not isinstance(v, (int, float)) or not math.isfinite(v) for v in values):
        raise ValueError(f"impedance needs finite numbers, got {values}")
    if rail == pad:
        raise ValueError("rail and pad at the same voltage")
    resistance = (rail - pad) / current if current else -1.0
    if resistance <= 0:
        raise ValueError(f"current {current:g} A flows the wrong way for a driver "
                         f"from {rail:g} V to a pad at {pad:g} V")
    return resistance


def current_name(side, code):
    if side not in SIDES:
        raise ValueError(f"unknown side {side}")
    return f"{side}_current_{code}"


def code_table(log, side, vdd, codes=CODES):
    """Impedance at VDDQ/2 for each code from the printed pad currents of a sweep.

    The deck prints `pullup_current_N = I` (or pulldown), I being the current
    into the pad node with the pad held at vdd/2."""
    rail = vdd if side == "pullup" else 0.0
    names = [current_name(side, code) for code in codes]
    currents = measures(log, names)
    return {code: ohms(rail, vdd / 2, currents[current_name(side, code)]) for code in codes}


def nearest_code(table, target):
    if not table:
        raise ValueError("empty impedance table")
    return min(table, key=lambda code: (abs(table[code] - target), code))


def step_percent(table, code):
    """Relative impedance change from code to code + 1, in percent of the value at code."""
    if code not in table or code + 1 not in table:
        raise ValueError(f"codes {code} and {code + 1} are both needed")
    return 100.0 * (table[code] - table[code + 1]) / table[code]


def reversals(table):
    """Number of codes whose impedance is not below that of the code before."""
    codes = sorted(table)
    return sum(1 for a, b in zip(codes, codes[1:]) if table[b] >= table[a])
