import numpy as np
import pytest

from dunstrobe import dram, eye, spice
from dunstrobe.dram import Read, SamplerError
from dunstrobe.pwl import Waveform

UI = 125e-12
BITS = np.array([1, 0, 0, 1, 1, 1, 0, 1, 0, 0, 1, 0, 1, 1, 0, 0])


def write_waveforms(bits=BITS, strobe_offset=0.5 * UI, start=1e-9, edge=20e-12, high=0.35, step=0.5e-12):
    """DQ bits from start, and a strobe that rests low and then toggles once a UI from start + strobe_offset."""
    time = np.arange(0.0, start + (len(bits) + 4) * UI, step)
    dq = Waveform().bits(bits, start, UI, edge, high).at(time)
    strobe = Waveform(-1.0).bits([1 - k % 2 for k in range(len(bits))], start + strobe_offset, UI, edge, 1.0, -1.0)
    difference = strobe.edge(start + strobe_offset + len(bits) * UI, edge, -1.0).at(time)
    return time, dq, 0.175 + 0.15 * difference, 0.175 - 0.15 * difference


def test_sampler_decides_each_bit_at_crossings():
    time, dq, dqs_t, dqs_c = write_waveforms()
    samples = dram.sample(time, dq, dqs_t, dqs_c, start=0.9e-9, count=len(BITS))
    expected = 1e-9 + (np.arange(len(BITS)) + 0.5) * UI
    assert np.allclose(samples.times, expected, atol=0.2e-12)
    assert samples.bits.tolist() == BITS.tolist()
    assert samples.vref == pytest.approx(0.175, abs=0.002)


def test_edge_aligned_strobe_samples_transitions():
    time, dq, dqs_t, dqs_c = write_waveforms(strobe_offset=0.0)
    samples = dram.sample(time, dq, dqs_t, dqs_c, vref=0.175, start=0.9e-9, count=len(BITS))
    changed = np.flatnonzero(np.diff(BITS)) + 1
    assert np.allclose(samples.values[changed], 0.175, atol=0.01)


def test_vref_sets_decisions():
    time, dq, dqs_t, dqs_c = write_waveforms()
    assert dram.sample(time, dq, dqs_t, dqs_c, vref=0.4, count=16).bits.sum() == 0
    assert dram.sample(time, dq, dqs_t, dqs_c, vref=-0.01, count=16).bits.sum() == 16


def test_crossings_in_both_directions_alternate():
    time, dq, dqs_t, dqs_c = write_waveforms()
    crossings = dram.strobe_crossings(time, dqs_t, dqs_c)
    assert crossings.size == len(BITS)
    after = np.interp(crossings + 10e-12, time, dqs_t - dqs_c)
    assert np.all(after[0::2] > 0) and np.all(after[1::2] < 0)


def test_idle_strobe_gives_no_crossing():
    time = np.arange(0, 2e-9, 1e-12)
    noise = 0.005 * np.sin(2 * np.pi * 7e9 * time)
    assert dram.strobe_crossings(time, noise, -noise).size == 0
    with pytest.raises(SamplerError):
        dram.sample(time, noise, noise, -noise)


def test_truncated_burst_raises():
    time, dq, dqs_t, dqs_c = write_waveforms()
    keep = time < 1e-9 + 8 * UI
    with pytest.raises(SamplerError):
        dram.sample(time[keep], dq[keep], dqs_t[keep], dqs_c[keep], count=16)


def test_garbled_waveform_raises():
    time, dq, dqs_t, dqs_c = write_waveforms()
    with pytest.raises(SamplerError):
        dram.sample(time, dq[:-1], dqs_t, dqs_c)
    broken = dq.copy()
    broken[10] = np.inf
    with pytest.raises(SamplerError):
        dram.sample(time, broken, dqs_t, dqs_c)
    with pytest.raises(SamplerError):
        dram.sample(time, np.zeros_like(dq), dqs_t, dqs_c)


def test_midpoint_vref_of_unequal_levels_in_both_orders():
    for values in ([0.02, 0.05, 0.30, 0.33, 0.01], [0.33, 0.30, 0.01, 0.05, 0.02]):
        assert dram.midpoint_vref(values) == pytest.approx(0.175)


def test_read_burst_checks():
    with pytest.raises(ValueError):
        Read(5e-9, [1, 0, 1])
    read = Read(5e-9, BITS)
    begin, end = read.driven()
    assert begin == pytest.approx(5e-9 - 6 * UI - 30e-12)
    assert end == pytest.approx(5e-9 + (16 + 3) * UI + 30e-12)
    with pytest.raises(ValueError):
        dram.netlist(0.7, "dq", "t", "c", reads=[read], termination=[(1e-9, 4.2e-9)])
    dram.netlist(0.7, "dq", "t", "c", reads=[read], termination=[(1e-9, 3.9e-9)])


@pytest.mark.spice
def test_read_burst_into_termination(tmp_path):
    start = 2e-9
    deck = ("dram read\n.include " + str(dram.SUBCIRCUIT) + "\n"
            + dram.netlist(0.7, "dq", "dqs_t", "dqs_c", reads=[Read(start, BITS)], termination=[(0.1e-9, 0.5e-9)])
            + "rdq dq 0 60\nrt dqs_t 0 60\nrc dqs_c 0 60\n.tran 0.5p 5n\n"
            + ".control\nrun\nwrdata read.txt v(dq) v(dqs_t) v(dqs_c)\necho dunstrobe_run_complete\n.endc\n.end\n")
    spice.run(deck, tmp_path, "read")
    time, (dq, dqs_t, dqs_c) = spice.read_wrdata(tmp_path / "read.txt", 3)
    crossings = dram.strobe_crossings(time, dqs_t, dqs_c)
    pad_delay = 200e-15 * 24
    assert np.allclose(crossings - start - UI * np.arange(-2, len(BITS)), pad_delay, atol=0.5e-12)
    edges = eye.threshold_crossings(time, dq, 0.21)
    assert np.min(np.abs(edges[:, None] - crossings[None, 2:]), axis=1).max() < 0.5e-12
    bits = (np.interp(crossings[2:] + UI / 2, time, dq) > 0.21).astype(int)
    assert bits.tolist() == BITS.tolist()
    assert dq.max() == pytest.approx(0.42, abs=0.003)
    static = (time > start - 5.5 * UI) & (time < start - 2.5 * UI)
    assert np.all(dqs_t[static] < 0.01) and np.all(dqs_c[static] > 0.41)
    assert np.interp(start + 18.5 * UI, time, dqs_c) == pytest.approx(0.42, abs=0.003)
    assert np.all(np.abs(dqs_c[time > start + 20.5 * UI]) < 0.01)
    assert np.all(np.abs(dq[(time > 0.5e-9) & (time < 1e-9)]) < 1e-3)


def test_mode_register_vref_is_ten_percent_and_one_percent_a_code():
    assert dram.mode_register_vref(0, 0.7) == pytest.approx(0.070)
    assert dram.mode_register_vref(40, 0.7) == pytest.approx(0.350)
    assert dram.mode_register_vref(63, 0.665) == pytest.approx(0.665 * 0.73)
    for code in (-1, 64, 2.5):
        with pytest.raises(dram.SamplerError):
            dram.mode_register_vref(code, 0.7)
