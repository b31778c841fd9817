import csv
from pathlib import Path

import numpy as np
import pytest

from dunstrobe import delay, spice

CASES = Path(__file__).parent / "cases"


def linear_table(insertion=50.0, coarse=16.0, fine=1.0):
    table = {}
    for c in range(delay.COARSE_CODES):
        for f in range(delay.FINE_CODES):
            if f in (0, delay.FINE_CODES - 1) or c in (0, delay.COARSE_CODES - 1):
                table[(c, f)] = (insertion + coarse * c + fine * f) * 1e-12
    return table


def test_known_delay_from_waves():
    time, (vin, vout) = spice.read_wrdata(CASES / "dcdl_waves.txt", 2)
    rising = delay.edge_delays(time, vin, vout, 0.35, "rise", count=3)
    falling = delay.edge_delays(time, vin, vout, 0.35, "fall", count=2)
    assert rising == pytest.approx(41.3e-12, abs=0.05e-12)
    assert falling == pytest.approx(41.3e-12, abs=0.05e-12)


def test_edges_after_start_only():
    time, (vin, vout) = spice.read_wrdata(CASES / "dcdl_waves.txt", 2)
    first = delay.crossings(time, vin, 0.35, "rise")[0]
    later = delay.edge_delays(time, vin, vout, 0.35, "rise", after=first + 1e-12)
    assert later[0] == pytest.approx(41.3e-12, abs=0.05e-12)


def test_swapped_edge_raises():
    time, (vin, vout) = spice.read_wrdata(CASES / "dcdl_waves.txt", 2)
    with pytest.raises(delay.DelayError, match="came before"):
        delay.edge_delays(time, vin, 0.7 - vout, 0.35, "rise")


def test_missing_output_edge_raises():
    time, (vin, _) = spice.read_wrdata(CASES / "dcdl_waves.txt", 2)
    with pytest.raises(delay.DelayError, match="no output"):
        delay.edge_delays(time, vin, np.zeros_like(vin), 0.35, "rise")


def test_too_few_input_edges_raise():
    time, (vin, vout) = spice.read_wrdata(CASES / "dcdl_waves.txt", 2)
    with pytest.raises(delay.DelayError, match="input has"):
        delay.edge_delays(time, vin, vout, 0.35, "rise", count=10)


def test_truncated_waves_raise():
    with pytest.raises((ValueError, spice.SimulationError)):
        spice.read_wrdata(CASES / "dcdl_waves_truncated.txt", 2)


def test_garbled_waveform_raises():
    time = np.linspace(0, 1e-9, 11)
    voltage = np.linspace(0, 0.7, 11)
    voltage[4] = np.nan
    with pytest.raises(delay.DelayError):
        delay.crossings(time, voltage, 0.35, "rise")
    with pytest.raises(delay.DelayError):
        delay.crossings(time[::-1], voltage, 0.35, "rise")
    with pytest.raises(delay.DelayError):
        delay.crossings(time, np.linspace(0, 0.7, 11), 0.35, "up")


def test_linear_line_figures():
    found = delay.figures(linear_table())
    assert found["insertion_ps"] == pytest.approx(50.0)
    assert found["range_ps"] == pytest.approx(31 * 16 + 15)
    assert found["fine_step_ps"] == pytest.approx(1.0)
    assert found["max_step_ps"] == pytest.approx(1.0)
    assert found["reversals"] == 0
    assert found["coarse_step_min_ps"] == pytest.approx(16.0)
    assert found["fine_per_coarse_min"] == pytest.approx(16.0)
    assert found["fine_per_coarse_max"] == pytest.approx(16.0)


def test_planted_reversal_counted_once():
    table = {}
    with open(CASES / "dcdl_table_reversal.csv") as source:
        for row in csv.DictReader(source):
            table[(int(row["coarse"]), int(row["fine"]))] = float(row["delay_ps"]) * 1e-12
    found = delay.figures(table)
    assert found["reversals"] == 1
    falling = [(a, b) for a, b, change, _ in delay.steps(table) if change < 0]
    assert falling == [((7, 15), (8, 0))]


def test_largest_fine_step_in_either_order():
    first = linear_table()
    first[(0, 4)] += 1.5e-12
    for f in range(5, delay.FINE_CODES):
        first[(0, f)] += 1.5e-12
    second = linear_table()
    for f in range(10, delay.FINE_CODES):
        second[(31, f)] += 1.5e-12
    assert delay.figures(first)["fine_step_ps"] == pytest.approx(2.5)
    assert delay.figures(second)["fine_step_ps"] == pytest.approx(2.5)


def test_largest_step_at_a_boundary_or_in_the_fine_stage():
    boundary = linear_table(coarse=18.0)
    assert delay.figures(boundary)["max_step_ps"] == pytest.approx(3.0)
    assert delay.figures(boundary)["fine_step_ps"] == pytest.approx(1.0)
    fine = linear_table()
    for f in range(8, delay.FINE_CODES):
        fine[(31, f)] += 2.0e-12
    assert delay.figures(fine)["max_step_ps"] == pytest.approx(3.0)


def test_coarse_ratio_extremes_in_either_order():
    low_first = linear_table()
    for c in range(3, delay.COARSE_CODES):
        for f in (0, 15):
            low_first[(c, f)] -= 1.0e-12
    for f in range(delay.FINE_CODES):
        low_first[(31, f)] = low_first[(31, 0)] + f * 1e-12
    found = delay.figures(low_first)
    assert found["fine_per_coarse_min"] == pytest.approx(15.0)
    assert found["fine_per_coarse_max"] == pytest.approx(16.0)
    high_last = linear_table()
    for f in range(delay.FINE_CODES):
        high_last[(31, f)] += 1.0e-12
    found = delay.figures(high_last)
    assert found["fine_per_coarse_max"] == pytest.approx(17.0)
    assert found["fine_per_coarse_min"] == pytest.approx(16.0)


def test_missing_or_garbled_code_raises():
    table = linear_table()
    del table[(12, 15)]
    with pytest.raises(delay.DelayError, match="missing"):
        delay.figures(table)
    table = linear_table()
    table[(5, 0)] = float("nan")
    with pytest.raises(delay.DelayError, match="no delay"):
        delay.figures(table)
    table = linear_table()
    table[(32, 0)] = 1e-9
    with pytest.raises(delay.DelayError, match="outside"):
        delay.figures(table)


def test_expected_delay_ignores_an_earlier_pulse():
    time, (vin, vout) = spice.read_wrdata(CASES / "dcdl_waves.txt", 2)
    disturbed = vout.copy()
    first = delay.crossings(time, vin, 0.35, "rise")[0]
    pulse = (time > first + 5e-12) & (time < first + 15e-12)
    disturbed[pulse] = 0.7
    assert delay.edge_delays(time, vin, disturbed, 0.35, "rise")[0] < 20e-12
    found = delay.edge_delays(time, vin, disturbed, 0.35, "rise", count=2, expected=45e-12, window=20e-12)
    assert found == pytest.approx(41.3e-12, abs=0.05e-12)
    with pytest.raises(delay.DelayError, match="where a rise"):
        delay.edge_delays(time, vin, 0.7 - vout, 0.35, "rise", expected=41e-12, window=20e-12)
    with pytest.raises(delay.DelayError, match="one expected"):
        delay.edge_delays(time, vin, vout, 0.35, "rise", expected=90e-12, window=20e-12)
