from pathlib import Path

import numpy as np
import pytest

from dunstrobe import slicer
from dunstrobe.slicer import MeasurementError

CASES = Path(__file__).resolve().parent / "cases"
VDD = 0.7
PERIOD = 500e-12
STEP = 1e-12


def clock(count, first=200e-12, edge=20e-12):
    """A clock with `count` rising edges whose midpoints fall at first + k * PERIOD."""
    knots_t, knots_v = [0.0], [0.0]
    for k in range(count):
        rise = first + k * PERIOD
        knots_t += [rise - edge / 2, rise + edge / 2, rise + PERIOD / 2 - edge / 2, rise + PERIOD / 2 + edge / 2]
        knots_v += [0.0, VDD, VDD, 0.0]
    stop = first + count * PERIOD
    time = np.arange(0.0, stop, STEP)
    return time, np.interp(time, knots_t, knots_v)


def outputs(time, bits, q_delay, qb_delay, first=200e-12, edge=10e-12):
    """q and qb of a set-reset latch that takes bit k at the k-th clock rise plus its delay."""
    q_t, q_v, qb_t, qb_v = [0.0], [0.0], [0.0], [VDD]
    state = 0
    for k, bit in enumerate(bits):
        rise = first + k * PERIOD
        if bit != state:
            q_t += [rise + (q_delay if bit else qb_delay) - edge / 2, rise + (q_delay if bit else qb_delay) + edge / 2]
            q_v += [q_v[-1], VDD * bit]
            qb_t += [rise + (qb_delay if not bit else q_delay) - edge / 2, rise + (qb_delay if not bit else q_delay) + edge / 2]
            qb_v += [qb_v[-1], VDD * (1 - bit)]
            state = bit
    return np.interp(time, q_t, q_v), np.interp(time, qb_t, qb_v)


def test_crossing_of_a_ramp_at_known_time():
    time = np.linspace(0, 100e-12, 101)
    ramp = VDD * time / 100e-12
    assert slicer.crossings(time, ramp, VDD / 2)[0] == pytest.approx(50e-12)
    assert slicer.crossings(time, ramp, VDD / 2, rising=False).size == 0
    assert slicer.crossings(time, VDD - ramp, 0.25 * VDD, rising=False)[0] == pytest.approx(75e-12)


def test_decisions_follow_q_not_qb():
    bits = [1, 0, 0, 1, 1, 0, 1, 0]
    time, clk = clock(len(bits) + 1)
    q, qb = outputs(time, bits + [0], 40e-12, 40e-12)
    _, high = slicer.decisions(time, clk, q, qb, VDD)
    assert list(high) == [bool(b) for b in bits]
    _, swapped = slicer.decisions(time, clk, qb, q, VDD)
    assert list(swapped) == [not b for b in bits]


def test_undecided_output_raises():
    bits = [1, 0, 1]
    time, clk = clock(len(bits) + 1)
    q, qb = outputs(time, bits + [0], 40e-12, 40e-12)
    with pytest.raises(MeasurementError):
        slicer.decisions(time, clk, q, np.full_like(qb, VDD / 2), VDD)


def test_offset_from_ramp_known_threshold():
    levels = np.arange(-8, 9) * 1e-3
    outcomes = levels > 2.5e-3
    assert slicer.offset_from_ramp(levels, outcomes) == pytest.approx(2.5e-3)
    outcomes = levels > -3.5e-3
    assert slicer.offset_from_ramp(levels, outcomes) == pytest.approx(-3.5e-3)


def test_offset_from_ramp_swapped_sense_raises():
    levels = np.arange(-8, 9) * 1e-3
    with pytest.raises(MeasurementError, match="swapped"):
        slicer.offset_from_ramp(levels, levels < 2.5e-3)


def test_offset_from_ramp_counts_flips_near_threshold():
    levels = np.arange(-8, 9) * 0.1e-3
    outcomes = np.array([0, 0, 0, 0, 0, 0, 0, 0, 1, 0, 1, 0, 1, 1, 1, 1, 1], dtype=bool)
    assert slicer.offset_from_ramp(levels, outcomes) == pytest.approx(0.15e-3)
    with pytest.raises(MeasurementError, match="mixed"):
        slicer.offset_from_ramp(levels * 10, outcomes)


@pytest.mark.parametrize("outcomes", [
    np.zeros(17, dtype=bool),
    np.ones(17, dtype=bool),
    np.array([0, 0, 0, 1, 0, 0, 0, 0, 1, 1, 1, 1, 1, 1, 1, 1, 1], dtype=bool),
])
def test_offset_from_ramp_outside_or_scattered_raises(outcomes):
    with pytest.raises(MeasurementError):
        slicer.offset_from_ramp(np.arange(-8, 9) * 1e-3, outcomes)


def test_offset_from_ramp_bad_levels_raise():
    with pytest.raises(MeasurementError):
        slicer.offset_from_ramp([0.0, 0.001, 0.002], [False, True])
    with pytest.raises(MeasurementError):
        slicer.offset_from_ramp([0.0, 0.001, 0.003], [False, True, True])
    with pytest.raises(MeasurementError):
        slicer.offset_from_ramp([0.001, 0.0, 0.002], [False, False, True])
    with pytest.raises(MeasurementError):
        slicer.offset_from_ramp([0.0, np.nan, 0.002], [False, False, True])


def linear_table(lsb, shift=0.0):
    return {code: (code - 16) * lsb + shift for code in range(32)}


def test_trim_figures_known_lsb_and_ranges():
    figures = slicer.trim_figures(linear_table(2.8e-3, shift=1e-3))
    assert figures["lsb"] == pytest.approx(2.8e-3)
    assert figures["largest_step"] == pytest.approx(2.8e-3)
    assert figures["range_up"] == pytest.approx(15 * 2.8e-3)
    assert figures["range_down"] == pytest.approx(16 * 2.8e-3)


def test_trim_figures_sparse_table():
    table = {code: (code - 16) * 2.8e-3 for code in (0, 1, 15, 16, 17, 31)}
    figures = slicer.trim_figures(table)
    assert figures["lsb"] == pytest.approx(2.8e-3)
    assert figures["range_up"] == pytest.approx(42e-3)


def test_trim_figures_picks_largest_step_in_either_half():
    for code in (3, 27):
        table = linear_table(2.0e-3)
        for later in range(code, 32):
            table[later] += 2.0e-3
        assert slicer.trim_figures(table)["largest_step"] == pytest.approx(4.0e-3)


def test_trim_figures_falling_table_raises():
    with pytest.raises(MeasurementError, match="does not rise"):
        slicer.trim_figures(linear_table(-2.8e-3))
    table = linear_table(2.8e-3)
    table[20] = table[19]
    with pytest.raises(MeasurementError):
        slicer.trim_figures(table)


def test_trim_figures_missing_or_garbled_table_raises():
    table = linear_table(2.8e-3)
    del table[16]
    with pytest.raises(MeasurementError):
        slicer.trim_figures(table)
    with pytest.raises(MeasurementError):
        slicer.trim_figures({16: 0.0, 17: 2.8e-3, 31: 42e-3})
    table = linear_table(2.8e-3)
    table[5] = float("nan")
    with pytest.raises(MeasurementError):
        slicer.trim_figures(table)


def test_decision_times_known_delays_in_both_orders():
    bits = [1, 0, 1, 0, 1, 0]
    time, clk = clock(len(bits) + 1)
    q, qb = outputs(time, bits + [0], 30e-12, 45e-12)
    q_delay, qb_delay = slicer.decision_times(time, clk, q, qb, VDD)
    assert q_delay == pytest.approx(30e-12, abs=0.5e-12)
    assert qb_delay == pytest.approx(45e-12, abs=0.5e-12)
    q, qb = outputs(time, bits + [0], 45e-12, 30e-12)
    q_delay, qb_delay = slicer.decision_times(time, clk, q, qb, VDD)
    assert q_delay == pytest.approx(45e-12, abs=0.5e-12)
    assert qb_delay == pytest.approx(30e-12, abs=0.5e-12)


def test_decision_times_keep_the_slowest_evaluation():
    bits = [1, 0, 1, 0]
    time, clk = clock(len(bits) + 1)
    q_fast, qb = outputs(time, bits + [0], 30e-12, 30e-12)
    q_slow, _ = outputs(time, [1, 0, 0, 0, 0], 60e-12, 30e-12)
    late = time > 200e-12 + 2 * PERIOD - 50e-12
    q = np.where(late, q_fast, q_slow)
    assert slicer.decision_times(time, clk, q, qb, VDD)[0] == pytest.approx(60e-12, abs=0.5e-12)


def test_decision_times_without_output_edge_raise():
    time, clk = clock(4)
    with pytest.raises(MeasurementError):
        slicer.decision_times(time, clk, np.zeros_like(time), np.full_like(time, VDD), VDD)


def test_worst_keeps_sign_in_both_orders():
    assert slicer.worst([1e-3, -4e-3, 2e-3]) == pytest.approx(-4e-3)
    assert slicer.worst([-1e-3, 4e-3, -2e-3]) == pytest.approx(4e-3)
    with pytest.raises(MeasurementError):
        slicer.worst([])
    with pytest.raises(MeasurementError):
        slicer.worst([1e-3, float("nan")])


def test_truncated_or_garbled_wave_file_raises():
    for name in ("slicer_truncated_wave.txt", "slicer_garbled_wave.txt"):
        with pytest.raises(MeasurementError):
            slicer.read_waves(CASES / name, 4)
    with pytest.raises(MeasurementError):
        slicer.read_waves(CASES / "no_such_wave.txt", 4)


def test_nan_waveform_raises():
    time = np.linspace(0, 1e-9, 11)
    values = np.linspace(0, VDD, 11)
    values[4] = np.nan
    with pytest.raises(MeasurementError):
        slicer.crossings(time, values, VDD / 2)


def bench_module():
    import importlib.util
    path = Path(__file__).resolve().parent.parent / "bench" / "slicer.py"
    spec = importlib.util.spec_from_file_location("slicer_bench", path)
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


@pytest.mark.spice
def test_slicer_sense_and_trim_direction(tmp_path):
    from dunstrobe.corner import Corner
    bench_code = bench_module()
    bench = bench_code.Bench(Corner("tt", folder=tmp_path), tmp_path)
    levels = [0.02, -0.02, 0.02]
    assert list(bench.outcomes("rx_slicer", 0.4, levels)) == [True, False, True]
    assert list(bench.outcomes("rx_slicer", 0.4, levels, code=31)) == [False, False, False]
    assert list(bench.outcomes("rx_slicer", 0.4, levels, code=0)) == [True, True, True]
    assert list(bench.outcomes("cal_comp", 0.35, levels)) == [True, False, True]


def test_compare_bits_known_errors_and_offsets():
    bits = np.array([1, 0, 0, 1, 1, 0, 1, 0])
    start, unit = 1.0e-9, 125e-12
    rises = start + (np.arange(bits.size) + 0.5) * unit + 10e-12
    high = bits.astype(bool).copy()
    high[3] = not high[3]
    compared, wrong, offsets = slicer.compare_bits(rises, high, bits, start, unit)
    assert (compared, wrong) == (8, 1)
    assert np.allclose(offsets, 10e-12)


def test_compare_bits_one_unit_late_shows_errors():
    bits = np.array([1, 0, 0, 1, 1, 0, 1, 0, 0, 1])
    start, unit = 1.0e-9, 125e-12
    rises = start + (np.arange(bits.size) + 0.5) * unit
    _, wrong, _ = slicer.compare_bits(rises, bits.astype(bool), bits, start - unit, unit)
    assert wrong >= 4


def test_compare_bits_skips_clocks_outside_the_bits():
    bits = np.array([1, 0, 1])
    rises = np.array([0.5e-9, 1.06e-9, 1.19e-9, 1.31e-9, 2.0e-9])
    compared, wrong, _ = slicer.compare_bits(rises, [True, True, False, True, False], bits, 1.0e-9, 125e-12)
    assert (compared, wrong) == (3, 0)


def test_compare_bits_garbled_input_raises():
    with pytest.raises(MeasurementError):
        slicer.compare_bits([1e-9, 2e-9], [True], [1, 0], 0.0, 125e-12)
    with pytest.raises(MeasurementError):
        slicer.compare_bits([1e-9], [True], [2], 0.0, 125e-12)
    with pytest.raises(MeasurementError):
        slicer.compare_bits([np.nan], [True], [1], 0.0, 125e-12)


def b_source_values(text, time):
    expression = text.replace("\n+ ", " ").split("V = ", 1)[1]
    return eval(expression, {"tanh": np.tanh, "time": time})


def test_input_steps_hold_each_level_at_its_clock_rise():
    bench_code = bench_module()
    levels = [0.004, -0.002, 0.010, 0.010, -0.008]
    period = bench_code.PERIOD["rx_slicer"]
    rises = bench_code.FIRST_RISE + np.arange(len(levels)) * period
    positive = b_source_values(bench_code.steps("Binput_p", "source_p", 0.4, levels, 1, period), rises)
    negative = b_source_values(bench_code.steps("Binput_n", "source_n", 0.4, levels, -1, period), rises)
    assert np.allclose(positive - negative, levels, atol=1e-6)
    assert np.allclose((positive + negative) / 2, 0.4, atol=1e-6)
