import numpy as np
import pytest

from dunstrobe import edges, launch, spice
from dunstrobe.corner import Corner
from dunstrobe.launch import NIBBLE, UI, LaunchError, Timing

VDD = 0.7
TIMING = Timing(phase_delay=18e-12, launch_rise=40e-12, launch_fall=55e-12, flop_edge_rise=12e-12,
                flop_edge_fall=12e-12, driver_rise=11e-12, driver_fall=9e-12,
                driver_edge_rise=8e-12, driver_edge_fall=7e-12)


def run_sources(tmp_path, lines, nodes, stop):
    deck = "\n".join(["smooth sources", *lines, *[f"R{node} {node} 0 1k" for node in nodes],
                      f".tran 0.1p {stop:.6g} 0 0.1p", ".control", "run",
                      "wrdata out.txt " + " ".join(f"v({node})" for node in nodes),
                      "echo dunstrobe_run_complete", ".endc", ".end"]) + "\n"
    spice.run(deck, tmp_path, "sources")
    return spice.read_wrdata(tmp_path / "out.txt", len(nodes))


def test_smooth_value_levels_and_edge_time():
    time = np.arange(0, 1e-9, 0.05e-12)
    value = launch.smooth_value(time, [(200e-12, 0.7), (500e-12, 0.1)], 0.0, 30e-12)
    rising, falling = edges.transition_times(time, value, 0.0, 0.7)
    assert rising == pytest.approx([30e-12], abs=0.05e-12)
    assert value[np.searchsorted(time, 350e-12)] == pytest.approx(0.7, abs=1e-5)
    assert value[-1] == pytest.approx(0.1, abs=1e-5)
    rising, falling = edges.transition_times(time[time > 350e-12], value[time > 350e-12], 0.1, 0.7)
    assert falling == pytest.approx([30e-12], abs=0.05e-12)
    up, down = edges.crossings(time, value, 0.35)
    assert up == pytest.approx([200e-12], abs=0.05e-12)


@pytest.mark.spice
def test_smooth_source_in_ngspice(tmp_path):
    source = launch.smooth_source("step", "step", [(300e-12, VDD), (700e-12, 0.0), (1100e-12, VDD)], 0.0, 25e-12)
    assert "pwl" not in source and "pulse" not in source
    time, (value,) = run_sources(tmp_path, [source], ["step"], 1.5e-9)
    assert value[0] == pytest.approx(0.0, abs=1e-6)
    assert value[np.searchsorted(time, 500e-12)] == pytest.approx(VDD, abs=1e-5)
    assert value[np.searchsorted(time, 900e-12)] == pytest.approx(0.0, abs=1e-5)
    rising, falling = edges.transition_times(time, value, 0.0, VDD)
    assert rising == pytest.approx([25e-12, 25e-12], abs=0.2e-12)
    assert falling == pytest.approx([25e-12], abs=0.2e-12)
    up, down = edges.crossings(time, value, VDD / 2)
    assert up == pytest.approx([300e-12, 1100e-12], abs=0.2e-12)
    assert down == pytest.approx([700e-12], abs=0.2e-12)


@pytest.mark.spice
def test_clock_source_in_ngspice(tmp_path):
    source = launch.clock_source("clock", "clock", VDD, NIBBLE, 100e-12, 20e-12)
    time, (value,) = run_sources(tmp_path, [source], ["clock"], 2.2e-9)
    assert value.max() == pytest.approx(VDD, abs=1e-4)
    assert value.min() == pytest.approx(0.0, abs=1e-4)
    rising, falling = edges.transition_times(time, value, 0.0, VDD)
    assert rising.mean() == pytest.approx(20e-12, abs=0.4e-12)
    assert falling.mean() == pytest.approx(20e-12, abs=0.4e-12)
    up, down = edges.crossings(time, value, VDD / 2)
    assert up[:4] == pytest.approx(100e-12 + NIBBLE * np.arange(4), abs=0.2e-12)
    assert down[:4] == pytest.approx(350e-12 + NIBBLE * np.arange(4), abs=0.2e-12)


def test_nibble_framing_and_edge_choice():
    bits = [1, 0, 0, 0, 0, 1, 0, 1, 0, 0, 1, 0]
    sources = [np.ravel(edges) for edges in launch.nibble_edges(bits, TIMING, VDD, first_edge=1e-9)]
    # d0 rises for nibble 0 after ph0 falls half a nibble before it, and falls for nibble 1
    assert sources[0] == pytest.approx(np.ravel([(1e-9 - NIBBLE / 2 + 40e-12 - 11e-12, 0.0),
                                        (1e-9 + NIBBLE / 2 + 55e-12 - 9e-12, VDD)]))
    assert sources[1] == pytest.approx(np.ravel([(1e-9 + NIBBLE / 2 + 40e-12 - 11e-12, 0.0),
                                        (1e-9 + 3 * NIBBLE / 2 + 55e-12 - 9e-12, VDD)]))
    # d2 launches on ph0's rising edge at the start of its nibble
    assert sources[2] == pytest.approx(np.ravel([(1e-9 + 2 * NIBBLE + 40e-12 - 11e-12, 0.0)]))
    assert sources[3] == pytest.approx(np.ravel([(1e-9 + NIBBLE + 40e-12 - 11e-12, 0.0),
                                        (1e-9 + 2 * NIBBLE + 55e-12 - 9e-12, VDD)]))


def test_mux_inputs_load_every_input_alike():
    text = launch.mux_inputs([1, 0, 1, 0] * 3, TIMING, VDD, 1e-9)
    drivers = [line for line in text.splitlines() if line.startswith("Xlaunch")]
    assert len(drivers) == 4
    assert {line.split()[-1] for line in drivers} == {launch.DRIVER}
    assert not any(f"ph{i}" in text for i in range(4))
    assert sum(line.startswith("Cwire_d") for line in text.splitlines()) == 4


def test_garbled_bits_and_edge_raise():
    with pytest.raises(LaunchError):
        launch.nibble_edges([1, 2, 0, 0], TIMING, VDD, 0.0)
    with pytest.raises(LaunchError):
        launch.smooth_source("x", "x", [(1e-10, 1.0)], 0.0, 0.0)


def flop_waves(launch_rise, launch_fall):
    time = np.arange(0, 3.5e-9, 0.25e-12)
    first = NIBBLE
    clock_edges = [(first + k * NIBBLE / 2, VDD * ((k + 1) % 2)) for k in range(12)]
    clock = launch.smooth_value(time, clock_edges, 0.0, 20e-12)
    phase = launch.smooth_value(time, [(t + 18e-12, v) for t, v in clock_edges], 0.0, 15e-12)
    flop_edges = [(first + 18e-12 + k * NIBBLE + (launch_rise if k % 2 == 0 else launch_fall), VDD * ((k + 1) % 2))
                  for k in range(6)]
    flop = launch.smooth_value(time, flop_edges, 0.0, 12e-12)
    driver_edges = [(first + NIBBLE / 4 + k * NIBBLE / 2, VDD * ((k + 1) % 2)) for k in range(10)]
    driver_in = launch.smooth_value(time, driver_edges, 0.0, 20e-12)
    driver_out = launch.smooth_value(time, [(t + (9e-12 if v else 11e-12), VDD - v) for t, v in driver_edges],
                                     VDD, 8e-12)
    return time, clock, phase, flop, driver_in, driver_out


@pytest.mark.parametrize("rise, fall", [(40e-12, 55e-12), (55e-12, 40e-12)])
def test_measure_flop_known_delays(rise, fall):
    timing = launch.measure_flop(*flop_waves(rise, fall), VDD)
    assert timing.phase_delay == pytest.approx(18e-12, abs=0.2e-12)
    assert timing.launch_rise == pytest.approx(rise, abs=0.2e-12)
    assert timing.launch_fall == pytest.approx(fall, abs=0.2e-12)
    assert timing.driver_fall == pytest.approx(9e-12, abs=0.2e-12)
    assert timing.driver_rise == pytest.approx(11e-12, abs=0.2e-12)
    assert timing.flop_edge_rise == pytest.approx(12e-12, abs=0.2e-12)


def test_measure_flop_without_toggling_raises():
    time, clock, phase, flop, driver_in, driver_out = flop_waves(40e-12, 50e-12)
    with pytest.raises(LaunchError):
        launch.measure_flop(time, clock, phase, np.zeros_like(flop), driver_in, driver_out, VDD)


def test_measure_flop_truncated_raises():
    time, clock, phase, flop, driver_in, driver_out = flop_waves(40e-12, 50e-12)
    with pytest.raises(ValueError):
        launch.measure_flop(time, clock, phase[:-5], flop, driver_in, driver_out, VDD)


@pytest.mark.spice
def test_kit_flop_timing_at_tt(tmp_path):
    timing = launch.flop_timing(Corner("tt", folder=tmp_path), tmp_path)
    assert 12e-12 < timing.phase_delay < 25e-12
    assert 35e-12 < timing.launch_rise < 60e-12
    assert 35e-12 < timing.launch_fall < 60e-12
    assert 6e-12 < timing.driver_rise < 16e-12
    assert timing.flop_edge_rise < UI / 4


@pytest.mark.spice
def test_mux_inputs_follow_the_kit_flop_at_tt(tmp_path):
    corner = Corner("tt", folder=tmp_path)
    timing = launch.flop_timing(corner, tmp_path / "flop")
    bits = [0, 0, 0, 0, 1, 1, 1, 1, 0, 0, 0, 0, 1, 1, 1, 1]
    first = 1e-9
    deck = "\n".join(["mux inputs", corner.preamble(), launch.kit.bench_cells(launch.CELLS),
                      f"Vsupply vdd 0 {corner.vdd:g}", f"Vclock vdd_clock 0 {corner.vdd:g}",
                      launch.phase_clocks(corner.vdd, first),
                      launch.mux_inputs(bits, timing, corner.vdd, first + timing.phase_delay, supply="vdd_clock"),
                      "Xmux vdd 0 d0 d1 d2 d3 ph0 ph1 ph2 ph3 out tx_mux4",
                      ".tran 1p 3.5n 0 1p", ".control", "run", "wrdata mux.txt v(ph0) v(ph2) v(d0) v(d2)",
                      "echo dunstrobe_run_complete", ".endc", ".end"]) + "\n"
    spice.run(deck, tmp_path, "mux")
    time, (ph0, ph2, d0, d2) = spice.read_wrdata(tmp_path / "mux.txt", 4)
    half = corner.vdd / 2
    ph0_up, _ = edges.crossings(time, ph0, half)
    ph2_up, _ = edges.crossings(time, ph2, half)
    d0_up, d0_down = edges.crossings(time, d0, half)
    d2_up, d2_down = edges.crossings(time, d2, half)
    # nibble 1 sets every input and nibble 2 clears it; d1 and d0 launch on ph2's rising edge, as ph0 falls
    rise = first + timing.phase_delay + NIBBLE
    assert d2_up[0] == pytest.approx(ph0_up[np.argmin(abs(ph0_up - rise))] + timing.launch_rise, abs=1e-12)
    assert d2_down[0] == pytest.approx(ph0_up[np.argmin(abs(ph0_up - rise - NIBBLE))] + timing.launch_fall, abs=1e-12)
    assert d0_up[0] == pytest.approx(ph2_up[np.argmin(abs(ph2_up - rise + NIBBLE / 2))] + timing.launch_rise,
                                     abs=1e-12)
