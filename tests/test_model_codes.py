import dataclasses
from pathlib import Path

import numpy as np
import pytest

from dunstrobe import model

ROOT = Path(__file__).resolve().parent.parent
TABLES = ROOT / "model" / "tables"


def logic_run(pu, pd, odt, tx_delay, rx_delay):
    ran = {"ctrl_codes": pu | pd << 8 | odt << 16, "ctrl_tx_delay": tx_delay, "ctrl_rx_delay": rx_delay,
           "ctrl_dram_vref": 14}
    ran.update({f"ctrl_vref_read_{dq}": 20 + dq for dq in range(model.DQS)})
    ran.update({f"ctrl_bit_slip_{dq}": dq % 2 for dq in range(model.DQS)})
    ran.update({f"ctrl_write_offset_{dq}": 2 + dq % 2 for dq in range(model.DQS)})
    ran.update({f"ctrl_trim_{dq}": (dq + 1) | 17 << 5 | 30 << 15 for dq in range(model.DQS)})
    return ran


def test_logic_codes_unpack_the_codes_register(model_bench):
    codes = model_bench.logic_codes(logic_run(33, 30, 29, 300, 7))
    assert (codes.pu_code, codes.pd_code, codes.odt_code) == (33, 30, 29)
    assert (codes.tx_delay, codes.rx_delay, codes.dram_vref) == (300, 7, 14)
    assert codes.vref_read == [20 + dq for dq in range(model.DQS)]
    assert codes.bit_slip[:2] == [0, 1]
    assert codes.write_offset == 2
    assert codes.slicer_trim[0] == [1, 17, 0, 30]
    assert codes.slicer_trim[7] == [8, 17, 0, 30]


@pytest.mark.parametrize("profile", ["long", "short"])
def test_framing_offset_at_the_logic_codes_is_the_logic_offset(logic_trained, profile):
    codes = logic_trained["codes"][profile]
    lane = model.Lane(model.load(TABLES), profile, codes)
    assert lane.framing_offset() == codes.write_offset


def step_at(picoseconds, points=1024):
    """A unit step on the 1 ps grid, first whole at the given point, so half-way 0.5 ps earlier."""
    return (np.arange(points) >= picoseconds).astype(float)


@pytest.mark.parametrize("tx_delay, strobe_launch_ps, write_ps, strobe_ps, offset", [
    (0, 50, 100, 300, 1),
    (29, 50, 100, 300, 1),
    (31, 50, 100, 300, 2),
    (511, 50, 100, 300, 5),
    (0, 0, 300, 50, -3),
])
def test_framing_offset_of_typed_in_delays(tx_delay, strobe_launch_ps, write_ps, strobe_ps, offset):
    """With the data launched at 30 ps and the delay line at 1 ps a code, the strobe leads the
    data by strobe_launch + tx_delay + (strobe - 0.5) - 30 - (write - 0.5) ps: 220, 249, 251 and
    731 ps, or 1.76, 1.99, 2.01 and 5.85 UI, in the first four cases, and -280 ps, -2.24 UI, in the
    last. The offset is the floor of that."""
    tables = model.load(TABLES)
    figures = dict(tables.figures, launch_ps=30.0, strobe_launch_ps=float(strobe_launch_ps))
    steps = dict(tables.long, write=step_at(write_ps), strobe=step_at(strobe_ps))
    typed = dataclasses.replace(tables, figures=figures, long=steps,
                                dcdl=np.arange(model.DELAY_CODES) * 1e-12)
    lane = model.Lane(typed, "long", model.Codes(32, 32, 32, tx_delay=tx_delay))
    assert lane.framing_offset() == offset
