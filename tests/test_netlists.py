import re
from pathlib import Path

import pytest

from dunstrobe.corner import LEAVES

ANALOG = Path(__file__).resolve().parent.parent / "analog"
LEVELS = ["dq_slice", "strobe_slice", "cal_slice"]
SUPPLIES = {"vdd", "vss", "vddtx", "vddrx", "0"}


def subcircuits(path):
    """(name, ports, element lines) of every subcircuit in a file, nested ones included."""
    lines = path.read_text().replace("\n+", " ").splitlines()
    found, stack = [], []
    for line in lines:
        line = line.split("$")[0].strip()
        word = line.split()[0].lower() if line else ""
        if word == ".subckt":
            parts = line.split()
            stack.append((parts[1], [p for p in parts[2:] if "=" not in p], []))
        elif word == ".ends":
            found.append(stack.pop())
        elif stack and line and not line.startswith("*") and not line.startswith("."):
            stack[-1][2].append(line)
    assert not stack, f"{path.name}: unclosed subcircuit"
    return found


def all_files():
    return [ANALOG / f"{name}.sp" for name in LEAVES + LEVELS]


@pytest.mark.parametrize("path", all_files(), ids=lambda p: p.stem)
def test_no_ideal_element(path):
    for name, _, elements in subcircuits(path):
        for line in elements:
            assert line[0].lower() in "nrcx", f"{path.stem}/{name}: {line.split()[0]} is not a transistor, R, C or instance"


@pytest.mark.parametrize("name", LEAVES)
def test_leaf_has_transistors_with_reasons_and_junctions(name):
    path = ANALOG / f"{name}.sp"
    text = path.read_text().replace("\n+", " ")
    devices = [line for line in text.splitlines() if line[:1] and line[:1] in "Nn"]
    assert devices, f"{name} has no transistor"
    for line in devices:
        assert re.search(r"\$\s*\S", line), f"{name}: no size reason beside {line.split()[0]}"
        for key in ("asej", "adej", "psej", "pdej"):
            assert key + "=" in line.lower(), f"{name}: {line.split()[0]} lacks {key}"


@pytest.mark.parametrize("path", all_files(), ids=lambda p: p.stem)
def test_local_nets_carry_wire_load(path):
    for name, ports, elements in subcircuits(path):
        loaded = set()
        nets = set()
        for line in elements:
            parts = line.split()
            kind = parts[0][0].lower()
            if kind == "c" and "cwire*wires" in line.replace(" ", ""):
                loaded.add(parts[1].lower())
            elif kind == "n":
                nets.update(p.lower() for p in parts[1:5])
            elif kind == "x":
                pins = [p.lower() for p in parts[1:] if "=" not in p]
                nets.update(pins[:-1])
            elif kind in "rc":
                nets.update(p.lower() for p in parts[1:3])
        local = nets - {p.lower() for p in ports} - SUPPLIES
        missing = sorted(net for net in local if net not in loaded)
        if path.stem in LEVELS:
            # a net between two blocks carries the wire load of the block that drives it
            missing = [net for net in missing if not any(
                line.split()[0][0].lower() == "x" and net in [p.lower() for p in line.split()[1:] if "=" not in p][:-1]
                for line in elements)]
        assert not missing, f"{path.stem}/{name}: no wire load on {missing[:8]}"


@pytest.mark.parametrize("path", all_files(), ids=lambda p: p.stem)
def test_on_die_r_and_c_scale_with_the_corner(path):
    for name, _, elements in subcircuits(path):
        for line in elements:
            parts = line.split()
            kind = parts[0][0].lower()
            if kind == "r":
                assert "rscale" in line, f"{path.stem}/{name}: {parts[0]} does not scale with rscale"
            elif kind == "c" and "cwire" not in line:
                assert "cscale" in line, f"{path.stem}/{name}: {parts[0]} does not scale with cscale"


@pytest.mark.parametrize("path", all_files(), ids=lambda p: p.stem)
def test_no_element_outside_a_subcircuit(path):
    depth = 0
    for line in path.read_text().replace("\n+", " ").splitlines():
        line = line.split("$")[0].strip()
        word = line.split()[0].lower() if line else ""
        if word == ".subckt":
            depth += 1
        elif word == ".ends":
            depth -= 1
        elif depth == 0 and line and not line.startswith("*") and word not in (".param", ".include", ".lib"):
            pytest.fail(f"{path.stem}: {line.split()[0]} stands outside every subcircuit")


OUTPUTS = {"tx_mux4": ["out"], "tx_pod": ["pad"], "tx_replica": ["pad"], "dcdl": ["out"],
           "rx_preamp": ["outp", "outn"], "rx_gain": ["outp", "outn"], "rx_squarer": ["out"], "rx_slicer": ["q", "qb"],
           "rx_div": ["rph0", "rph1", "rph2", "rph3", "rclk"], "cal_comp": ["q"], "cal_dac": ["out", "ref"],
           "vref_dac": ["vref"],
           "rx_bias": [f"ibias_{kind}{k}" for kind in ("preamp", "gain") for k in range(8)]
           + ["ibias_strobe_preamp", "ibias_strobe_gain"]}


@pytest.mark.parametrize("name", LEAVES)
def test_output_ports_carry_wire_load(name):
    path = ANALOG / f"{name}.sp"
    found = {subckt: (ports, elements) for subckt, ports, elements in subcircuits(path)}
    assert name in found, f"{name}.sp does not define {name}"
    ports, elements = found[name]
    loaded = {line.split()[1].lower() for line in elements
              if line[0].lower() == "c" and "cwire*wires" in line.replace(" ", "")}
    for port in OUTPUTS[name]:
        assert port in [p.lower() for p in ports], f"{name}: output {port} is not a port"
        assert port in loaded, f"{name}: no wire load on output {port}"
