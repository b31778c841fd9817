from pathlib import Path

import pytest

from dunstrobe import impedance
from dunstrobe.spice import SimulationError

VDD = 0.7


def sweep_log(side, resistance_of_code, codes=impedance.CODES):
    lines = []
    for code in codes:
        current = (VDD / 2) / resistance_of_code(code)
        if side == "pulldown":
            current = -current
        lines.append(f"{impedance.current_name(side, code)} = {current:.9e}")
    return "\n".join(lines) + "\ndunstrobe_run_complete\n"


def test_pullup_resistor():
    assert impedance.ohms(VDD, VDD / 2, 0.35 / 60) == pytest.approx(60)


def test_pulldown_resistor():
    assert impedance.ohms(0.0, VDD / 2, -0.35 / 40) == pytest.approx(40)


def test_wrong_sign_caught():
    with pytest.raises(ValueError):
        impedance.ohms(VDD, VDD / 2, -0.35 / 60)
    with pytest.raises(ValueError):
        impedance.ohms(0.0, VDD / 2, 0.35 / 60)
    with pytest.raises(ValueError):
        impedance.ohms(VDD, VDD / 2, 0.0)


def test_table_of_binary_legs():
    log = sweep_log("pulldown", lambda code: 1920.0 / code)
    table = impedance.code_table(log, "pulldown", VDD)
    assert table[1] == pytest.approx(1920)
    assert table[32] == pytest.approx(60)
    assert impedance.nearest_code(table, 60) == 32
    assert impedance.nearest_code(table, 120) == 16
    assert impedance.reversals(table) == 0
    assert impedance.step_percent(table, 32) == pytest.approx(100 / 33)


def test_pullup_log_read_as_pulldown_raises():
    log = sweep_log("pullup", lambda code: 1920.0 / code)
    with pytest.raises(SimulationError):
        impedance.code_table(log, "pulldown", VDD)


def test_reversal_counted():
    table = {1: 100.0, 2: 90.0, 3: 95.0, 4: 80.0}
    assert impedance.reversals(table) == 1


def test_nearest_code_either_side():
    assert impedance.nearest_code({10: 64.0, 11: 57.0}, 60) == 11
    assert impedance.nearest_code({10: 63.0, 11: 56.0}, 60) == 10


def test_missing_code_raises():
    log = sweep_log("pullup", lambda code: 1920.0 / code, codes=range(1, 40))
    with pytest.raises(SimulationError):
        impedance.code_table(log, "pullup", VDD)


def test_garbled_value_raises():
    log = sweep_log("pullup", lambda code: 1920.0 / code).replace(
        "pullup_current_7 = ", "pullup_current_7 = nan ")
    with pytest.raises(SimulationError):
        impedance.code_table(log, "pullup", VDD)


def test_recorded_sweep_case():
    log = (Path(__file__).parent / "cases" / "driver_sweep_tt.log").read_text()
    for side in impedance.SIDES:
        table = impedance.code_table(log, side, VDD)
        assert impedance.nearest_code(table, 60) == 32
        assert table[1] == pytest.approx(32 * table[32], rel=0.05)
        assert impedance.reversals(table) == 0


def test_recorded_sweep_cut_short_raises():
    log = (Path(__file__).parent / "cases" / "driver_sweep_tt.log").read_text()
    with pytest.raises(SimulationError):
        impedance.code_table(log[:len(log) // 3], "pulldown", VDD)
