import importlib.util
from pathlib import Path

import pytest

from dunstrobe import model

ROOT = Path(__file__).resolve().parent.parent
TABLES = ROOT / "model" / "tables"


@pytest.fixture(scope="module")
def bench():
    spec = importlib.util.spec_from_file_location("bench_model", ROOT / "bench" / "model.py")
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


@pytest.fixture(scope="module")
def trained():
    return model.train_tables(model.load(TABLES), seed=1, bits=256)


def logic_run(pu, pd, odt, tx_delay, rx_delay):
    ran = {"ctrl_codes": pu | pd << 8 | odt << 16, "ctrl_tx_delay": tx_delay, "ctrl_rx_delay": rx_delay,
           "ctrl_dram_vref": 14}
    ran.update({f"ctrl_vref_read_{dq}": 20 + dq for dq in range(model.DQS)})
    ran.update({f"ctrl_bit_slip_{dq}": dq % 2 for dq in range(model.DQS)})
    ran.update({f"ctrl_write_offset_{dq}": 2 + dq % 2 for dq in range(model.DQS)})
    return ran


def test_logic_codes_unpack_the_codes_register(bench, trained):
    codes = bench.logic_codes(trained["long"], logic_run(33, 30, 29, 300, 7))
    assert (codes.pu_code, codes.pd_code, codes.odt_code) == (33, 30, 29)
    assert (codes.tx_delay, codes.rx_delay, codes.dram_vref) == (300, 7, 14)
    assert codes.vref_read == [20 + dq for dq in range(model.DQS)]
    assert codes.bit_slip[:2] == [0, 1]
    assert codes.write_offset == 2
    assert codes.slicer_trim == trained["long"].slicer_trim


@pytest.mark.parametrize("profile", ["long", "short"])
def test_framing_offset_at_the_sequence_codes_is_the_sequence_offset(trained, profile):
    lane = model.Lane(model.load(TABLES), profile, trained[profile])
    assert lane.framing_offset() == trained[profile].write_offset


def test_framing_offset_grows_with_the_transmit_delay(trained):
    tables = model.load(TABLES)
    early = model.Lane(tables, "long", model.Codes(32, 32, 32, tx_delay=0)).framing_offset()
    late = model.Lane(tables, "long", model.Codes(32, 32, 32, tx_delay=511)).framing_offset()
    assert late - early == pytest.approx((tables.dcdl[511] - tables.dcdl[0]) / model.UI, abs=1)
