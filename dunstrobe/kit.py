import re
from pathlib import Path

from .spice import pdk_root

LIBRARY = "asap7/netlist/asap7sc7p5t_28_R.sp"
SHORT_FLOOR = 1e-3
SHUNT_OHMS = 1e9
RESISTOR = re.compile(r"^(r\S+\s+\S+\s+\S+\s+)(\S+)(.*)$", re.IGNORECASE)


def cells(names, library=None, floor=None):
    """Kit standard cells as ngspice subcircuits.

    The kit's netlist names its FinFETs M..., but the OSDI BSIM-CMG model needs
    instances whose names start with N, so each device line is renamed. The model takes
    its width from nfin, so W is dropped. The extraction's $ annotations are
    dropped and its % separators become underscores, which ngspice reads safely.
    With floor given, every resistor below floor ohms is raised to it."""
    path = Path(library or pdk_root() / LIBRARY)
    text = path.read_text()
    blocks = {}
    for match in re.finditer(r"^\.subckt\s+(\S+).*?^\.ends", text, re.MULTILINE | re.DOTALL | re.IGNORECASE):
        blocks[match.group(1).replace("%", "_")] = match.group(0)
    wanted, out = list(names), []
    seen = set()
    while wanted:
        name = wanted.pop(0)
        if name in seen:
            continue
        if name not in blocks:
            raise KeyError(f"kit cell {name} not in {path}")
        seen.add(name)
        body = blocks[name].replace("\n+", " ")
        lines = []
        for line in body.splitlines():
            line = re.sub(r"\s\$.*$", "", line).replace("%", "_")
            if re.match(r"^M\S+\s", line):
                line = "N" + re.sub(r"\sW=\S+", "", line)
            elif re.match(r"^x\S+\s", line, re.IGNORECASE):
                wanted.append(line.split()[-1])
            elif floor is not None:
                line = raise_resistor(line, floor)
            lines.append(line)
        out.append("\n".join(lines))
    return "\n\n".join(out) + "\n"


def raise_resistor(line, floor):
    match = RESISTOR.match(line)
    if not match:
        return line
    try:
        value = float(match.group(2))
    except ValueError:
        return line
    if value >= floor:
        return line
    return f"{match.group(1)}{floor:g}{match.group(3)}"


def bench_cells(names, library=None):
    """Kit cells for benches that must reach a DC operating point, with the
    option line that lets them reach it.

    The extraction joins some nets with 10 micro-ohm resistors (three in
    DFFHQNx1), and at 0 C the only path from some flop nodes to a rail is the
    leakage of off FinFETs. Between the two the Sparse 1.3 matrix spans more
    than double precision and the operating point turns to NaN. The shorts are
    raised to 1 milliohm and every node gets 1 gigaohm to ground (rshunt),
    which draws under a nanoampere a node."""
    return f".options rshunt={SHUNT_OHMS:g}\n" + cells(names, library, floor=SHORT_FLOOR)

