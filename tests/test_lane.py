from types import SimpleNamespace

import numpy as np
import pytest

from dunstrobe import dram, lane, vref
from dunstrobe.lane import UI
from dunstrobe.spice import ROOT


def test_code_bits_little_endian():
    assert lane.code_bits(6, 6) == [0, 1, 1, 0, 0, 0]
    with pytest.raises(ValueError):
        lane.code_bits(64, 6)


def test_crossings_direction_and_time():
    time = np.linspace(0.1e-9, 4e-9, 3901)
    signal = np.sin(2 * np.pi * 1e9 * time)
    rising = lane.crossings(time, signal, 0.0, +1)
    falling = lane.crossings(time, signal, 0.0, -1)
    assert rising[:2] == pytest.approx([1e-9, 2e-9], abs=1e-13)
    assert falling[:2] == pytest.approx([0.5e-9, 1.5e-9], abs=1e-13)
    assert lane.crossings(time, signal, 0.5, +1)[0] == pytest.approx(1e-9 + 1e-9 / 12, abs=1e-13)


def test_crossings_garbled_input_raises():
    with pytest.raises(ValueError):
        lane.crossings([0.0, 1.0], [0.0])




def square(time, edges, vdd):
    wave = np.zeros_like(time)
    for k, edge in enumerate(edges):
        wave[time >= edge] = vdd if k % 2 == 0 else 0.0
    return wave


def test_read_decisions_and_assignment():
    vdd = 0.7
    time = np.arange(0, 6e-9, 1e-12)
    sent = [1, 0, 0, 1, 1, 1, 0, 1]
    first = 1e-9
    phases, outputs = [], []
    for i in range(4):
        rises = [first + (i + 4 * n) * UI for n in range(2)]
        edges = sorted(rises + [r + 2 * UI for r in rises])
        phases.append(square(time, edges, vdd))
        q = np.zeros_like(time)
        for n, rise in enumerate(rises):
            q[time >= rise + 30e-12] = vdd * sent[i + 4 * n]
        outputs.append(q)
    samples = lane.read_decisions(time, phases, outputs, vdd, 0.5e-9, 3e-9)
    assert [b for _, b in samples] == sent
    received = lane.assign_bits(samples, first, len(sent))
    assert received == sent
    assert lane.errors(received, sent) == 0
    shifted = lane.assign_bits(samples, first + UI, len(sent))
    assert shifted[-1] is None and lane.errors(shifted, sent) > 0


def test_assign_bits_double_sample_counts_as_error():
    samples = [(1e-9, 1), (1e-9 + 10e-12, 1), (1e-9 + UI, 0)]
    assert lane.assign_bits(samples, 1e-9, 2) == [None, 0]


def test_errors_counts_flips_and_missing():
    assert lane.errors([1, 0, None, 1], [1, 1, 0, 1]) == 2
    with pytest.raises(ValueError):
        lane.errors([1, 0], [1, 0, 1])


def test_sampling_margin_picks_the_nearer_edge_either_side():
    time = np.arange(0, 2e-9, 0.1e-12)
    signal = np.where((time > 0.5e-9) & (time < 0.875e-9), 1.0, -1.0)
    first_centre = 0.5e-9 + UI / 2
    sent = [1, 1, 1, 0]
    left = [(0.5e-9 + 30e-12, 1)]
    right = [(0.875e-9 - 20e-12, 1)]
    assert lane.sampling_margin(left, first_centre, sent, time, signal) == pytest.approx(30e-12, abs=0.2e-12)
    assert lane.sampling_margin(right, first_centre, sent, time, signal) == pytest.approx(20e-12, abs=0.2e-12)
    assert lane.sampling_margin(left + right, first_centre, sent, time, signal) == pytest.approx(20e-12, abs=0.2e-12)
    assert lane.sampling_margin(right + left, first_centre, sent, time, signal) == pytest.approx(20e-12, abs=0.2e-12)


def test_sampling_margin_is_negative_past_the_edge():
    time = np.arange(0, 2e-9, 0.1e-12)
    signal = np.where((time > 0.5e-9) & (time < 0.75e-9), 1.0, -1.0)
    sent = [1, 1, 0, 0]
    # centres computed 20 ps late
    first_centre = 0.5e-9 + UI / 2 + 20e-12
    late = [(0.75e-9 + 11e-12, 1)]
    assert lane.sampling_margin(late, first_centre, sent, time, signal) == pytest.approx(-11e-12, abs=0.2e-12)
    # centres computed 20 ps early
    early = [(0.5e-9 - 7e-12, 0)]
    assert lane.sampling_margin(early, first_centre - 40e-12, sent, time, signal) == pytest.approx(-7e-12, abs=0.2e-12)
    good = [(0.5e-9 + 60e-12, 1)]
    assert lane.sampling_margin(good + late, first_centre, sent, time, signal) < 0
    assert lane.sampling_margin(late + good, first_centre, sent, time, signal) < 0
    flipped = [1 - b for b in sent]
    assert lane.sampling_margin(good, first_centre, flipped, time, signal) == pytest.approx(-60e-12, abs=0.2e-12)


def test_sampling_margin_without_crossing_raises():
    time = np.arange(0, 1e-9, 1e-12)
    with pytest.raises(ValueError):
        lane.sampling_margin([(0.5e-9, 1)], 0.5e-9, [1], time, np.ones_like(time))


def test_sampling_margin_with_no_sample_on_the_burst_raises():
    time = np.arange(0, 2e-9, 0.1e-12)
    signal = np.where(time > 0.5e-9, 1.0, -1.0)
    with pytest.raises(ValueError):
        lane.sampling_margin([(1.9e-9, 1)], 0.5e-9, [1, 1], time, signal)


def burst(time, start, delay, edge, bits):
    """Slicer input of a burst with linear edges of 20 to 80 % time edge, levels -1 and +1."""
    level = np.full_like(time, -1.0)
    for k, bit in enumerate(bits):
        level[time >= start + delay + k * UI] = 1.0 if bit else -1.0
    ramp = int(round(edge / 0.6 / (time[1] - time[0])))
    kernel = np.ones(ramp) / ramp
    padded = np.concatenate([np.full(ramp, level[0]), level])
    return np.convolve(padded, kernel)[ramp + ramp // 2:ramp + ramp // 2 + time.size]





def test_short_write_runs_only_where_its_rows_are_judged(lane_bench):
    def corner(name, wires):
        return SimpleNamespace(name=name, params={"wires": str(wires)})
    assert lane_bench.short_judged(corner("tt", 1)) and lane_bench.short_judged(corner("ss", 1))
    assert not lane_bench.short_judged(corner("ff", 1))
    assert not lane_bench.short_judged(corner("ss", 2)) and not lane_bench.short_judged(corner("tt", 2.0))
    assert not lane_bench.short_judged(corner("ss_cold", 1))


def test_aggressors_meet_the_data_at_the_same_bits(lane_bench):
    write = lane_bench.write_plan([0, 1] * 64, 1, 300e-12)
    read = lane_bench.read_plan([0, 1] * 64, 300e-12, lane_bench.precharge_release(2))
    first = {"write": lane_bench.FIRST_EDGE + lane_bench.LEAD_UI * UI, "read": read.reads[0].start}
    for plan in (write, read):
        skip = lane_bench.aggressor_skip(plan)
        assert skip >= 0
        assert skip + round((first[plan.direction] - lane_bench.FIRST_EDGE) / UI) == lane_bench.AGGRESSOR_AHEAD[plan.direction]
    late = lane_bench.Plan(stop=1e-6, direction="read", reads=[dram.Read(1e-6, (0, 1))])
    with pytest.raises(ValueError):
        lane_bench.aggressor_skip(late)


def test_vref_error_at_each_burst_start(lane_bench):
    plan = lane_bench.read_plan([0, 1] * 64, 300e-12, lane_bench.precharge_release(2))
    time = np.arange(0, plan.stop, 1e-12)
    tap = vref.tap_voltage(17, 0.7)
    first, second = (read.start + 300e-12 for read in plan.reads)
    wave = np.where(time < (first + second) / 2, tap + 2e-3, tap - 1e-3)
    errors = lane_bench.vref_errors({"time": time, "v(xdq_read.vref)": wave}, plan, 300e-12, 17, 0.7)
    assert errors == pytest.approx([2.0, -1.0], abs=1e-6)
    assert lane_bench.vref_errors({"time": time, "v(xdq_read.vref)": wave[::-1]}, plan, 300e-12, 17, 0.7)[0] < 0


def test_pre_falls_whole_word_cycles_after_reset(lane_bench):
    assert lane_bench.precharge_release(2) == pytest.approx(2.2e-9)
    plan = lane_bench.read_plan([0, 1] * 64, 300e-12, 2.2e-9)
    assert plan.precharge_release == pytest.approx(2.2e-9)
    assert plan.reads[0].start == pytest.approx(3.2e-9)
    assert "pwl" not in lane_bench.precharge(0.7, 2.2e-9)
    with pytest.raises(ValueError):
        lane_bench.precharge_release(0)
