import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "bench"))

import divider

CELL = """.subckt load VDD VSS clk
.param unit=0.2f
Ntail tail clk VSS VSS nmos_lvt l=20n nfin=6 $ 6 fins: tail
+ asej=1e-15
Cw_tail tail VSS {cwire*wires}
Ctrim tail VSS 2f
Rshort tail VSS 50
Xinner VSS tail inner
.ends load
.subckt inner VSS a
Cinner a VSS {unit}
.ends
"""


def test_replicate_scales_every_element_and_renames_the_cells():
    text = divider.replicate(CELL, 8, "_byte")
    lines = text.splitlines()
    assert ".subckt load_byte VDD VSS clk" in lines
    assert ".ends load_byte" in lines
    assert ".subckt inner_byte VSS a" in lines
    assert "Xinner VSS tail inner_byte" in lines
    assert "Ntail tail clk VSS VSS nmos_lvt l=20n nfin=6 asej=1e-15 m=8" in lines
    assert "Cw_tail tail VSS {8*cwire*wires}" in lines
    assert "Ctrim tail VSS {8*(2f)}" in lines
    assert "Rshort tail VSS {(50)/8}" in lines
    assert "Cinner a VSS {8*unit}" in lines
    assert ".param unit=0.2f" in lines


def test_clock_source_switches_from_4_to_5_ghz():
    text, switch, stop = divider.clock_source(0.7)
    values = [float(v) for v in text[text.index("(") + 1:-1].split()]
    times, levels = values[0::2], values[1::2]
    falls = [t for t, a, b in zip(times[1:], levels[:-1], levels[1:]) if a > b]
    rises_at_clk = [t + divider.CLOCK_EDGE / 2 for t in falls]
    slow = [t for t in rises_at_clk if t < switch]
    fast = [t for t in rises_at_clk if t > switch + divider.FAST_PERIOD / 2]
    assert all(abs(b - a - divider.PERIOD) < 1e-15 for a, b in zip(slow, slow[1:]))
    assert all(abs(b - a - divider.FAST_PERIOD) < 1e-15 for a, b in zip(fast, fast[1:]))
    assert len(fast) >= divider.FAST_CYCLES
    assert stop > fast[-1]
