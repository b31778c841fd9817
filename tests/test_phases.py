from pathlib import Path

import numpy as np
import pytest

from dunstrobe import kit, phases, spice
from dunstrobe.corner import Corner
from dunstrobe.phases import PhaseOrderError

CASES = Path(__file__).resolve().parent / "cases"
VDD = 0.7
EDGE = 10e-12
STEP = 0.5e-12


def square(time, rises, width):
    """A 0 to VDD pulse train with a linear EDGE-long ramp centred on each rise and fall."""
    points = [(0.0, 0.0)]
    for rise in rises:
        for centre, low_first in ((rise, True), (rise + width, False)):
            first, second = (0.0, VDD) if low_first else (VDD, 0.0)
            points += [(centre - EDGE / 2, first), (centre + EDGE / 2, second)]
    points.append((time[-1] + 1.0, 0.0))
    x, y = zip(*points)
    return np.interp(time, x, y)


def four_phases(offsets, cycles=4, period=500e-12, start=100e-12):
    """rph0..rph3 with rising edges at start + k * period + offsets[n], half-period pulses."""
    time = np.arange(0.0, start + (cycles + 1) * period, STEP)
    return time, [square(time, [start + k * period + offset for k in range(cycles)], period / 2)
                  for offset in offsets]


def edges_of(time, waves):
    return [phases.crossings(time, wave, VDD / 2) for wave in waves]


def test_crossings_of_a_ramp_interpolate_between_samples():
    time = np.array([0.0, 1e-12, 2e-12, 3e-12])
    wave = np.array([0.0, 0.2, 0.6, 0.7])
    assert phases.crossings(time, wave, 0.35) == pytest.approx([1.375e-12])
    assert phases.crossings(time, wave[::-1], 0.35, rising=False) == pytest.approx([1.625e-12])
    assert phases.crossings(time, wave[::-1], 0.35).size == 0


def test_spacings_of_ideal_phases_are_a_quarter_period():
    time, waves = four_phases([0.0, 125e-12, 250e-12, 375e-12])
    spacing = phases.spacings(edges_of(time, waves))
    assert spacing.size == 15
    assert spacing == pytest.approx(125e-12, abs=0.01e-12)
    assert phases.worst_error(spacing, 125e-12) == pytest.approx(0.0, abs=0.01e-12)


def test_known_spacing_errors():
    time, waves = four_phases([0.0, 128e-12, 251e-12, 376e-12])
    spacing = phases.spacings(edges_of(time, waves))
    assert spacing[:4] == pytest.approx([128e-12, 123e-12, 125e-12, 124e-12], abs=0.01e-12)
    assert phases.worst_error(spacing, 125e-12) == pytest.approx(3e-12, abs=0.01e-12)


@pytest.mark.parametrize("offsets, expected", [
    ([0.0, 129e-12, 252e-12, 376e-12], 4e-12),
    ([0.0, 123e-12, 252e-12, 376e-12], 4e-12),
    ([0.0, 120e-12, 247e-12, 374e-12], -5e-12),
    ([0.0, 127e-12, 247e-12, 372e-12], -5e-12),
])
def test_worst_error_is_the_largest_in_either_order_and_keeps_its_sign(offsets, expected):
    time, waves = four_phases(offsets)
    spacing = phases.spacings(edges_of(time, waves))
    assert phases.worst_error(spacing, 125e-12) == pytest.approx(expected, abs=0.01e-12)


def test_window_limits_the_edges():
    time, waves = four_phases([0.0, 125e-12, 250e-12, 375e-12])
    spacing = phases.spacings(edges_of(time, waves), start=600e-12, stop=1250e-12)
    assert spacing.size == 5


@pytest.mark.parametrize("order", [[0, 3, 2, 1], [1, 0, 2, 3], [0, 1, 3, 2]])
def test_a_swapped_phase_is_caught(order):
    time, waves = four_phases([0.0, 125e-12, 250e-12, 375e-12])
    with pytest.raises(PhaseOrderError):
        phases.spacings(edges_of(time, [waves[k] for k in order]))


def test_a_phase_running_at_the_clock_rate_is_caught():
    time, waves = four_phases([0.0, 125e-12, 250e-12, 375e-12])
    waves[2] = square(time, np.arange(50e-12, time[-1] - 250e-12, 250e-12), 125e-12)
    with pytest.raises(PhaseOrderError):
        phases.spacings(edges_of(time, waves))


def test_missing_or_garbled_waveforms_raise():
    time, waves = four_phases([0.0, 125e-12, 250e-12, 375e-12])
    with pytest.raises(ValueError):
        phases.spacings([])
    with pytest.raises(ValueError):
        phases.spacings([np.array([]) for _ in range(4)])
    with pytest.raises(ValueError):
        phases.crossings(time[:-1], waves[0], VDD / 2)
    broken = waves[0].copy()
    broken[100] = np.nan
    with pytest.raises(ValueError):
        phases.crossings(time, broken, VDD / 2)
    with pytest.raises(ValueError):
        phases.crossings(time[::-1], waves[0], VDD / 2)
    with pytest.raises(ValueError):
        phases.worst_error([], 125e-12)


def test_first_edge_after_reset_release():
    time = np.arange(0.0, 2e-9, STEP)
    clk = square(time, np.arange(100e-12, 2e-9, 250e-12), 125e-12)
    rstb = square(time, [760e-12], 10.0)
    rises = [1e-9 + 80e-12 + 500e-12 * k for k in range(2)]
    waves = [square(time, [r + offset for r in rises], 250e-12) for offset in (0.0, 125e-12, 250e-12, 375e-12)]
    delay, edge = phases.first_edge(time, clk, rstb, waves, VDD / 2)
    assert edge == pytest.approx(850e-12, abs=0.01e-12)
    assert delay == pytest.approx(230e-12, abs=0.01e-12)
    with pytest.raises(PhaseOrderError):
        phases.first_edge(time, clk, rstb, [waves[2], waves[3], waves[0], waves[1]], VDD / 2)
    with pytest.raises(ValueError):
        phases.first_edge(time, clk, np.zeros_like(time), waves, VDD / 2)


def test_transition_and_duty():
    time = np.arange(0.0, 2e-9, STEP)
    clk = square(time, np.arange(100e-12, 1.8e-9, 250e-12), 128e-12)
    assert phases.transition(time, clk, 0.0, VDD) == pytest.approx(0.6 * EDGE, abs=0.01e-12)
    assert phases.duty_error(time, clk, VDD / 2, 250e-12) == pytest.approx(3e-12, abs=0.01e-12)
    with pytest.raises(ValueError):
        phases.transition(time, np.zeros_like(time), 0.0, VDD)


def test_toggle_check():
    time, waves = four_phases([0.0, 100e-12, 200e-12, 300e-12], cycles=6, period=400e-12)
    clk = square(time, np.arange(100e-12, time[-1], 200e-12), 100e-12)
    assert phases.toggles(time, clk, waves, VDD, 300e-12)
    stuck = [waves[0], np.full_like(time, VDD), waves[2], waves[3]]
    assert not phases.toggles(time, clk, stuck, VDD, 300e-12)
    assert not phases.toggles(time, clk, [waves[0], waves[3], waves[2], waves[1]], VDD, 300e-12)
    weak = [waves[0], 0.3 + 0.1 * waves[1], waves[2], waves[3]]
    assert not phases.toggles(time, clk, weak, VDD, 300e-12)
    once = [square(time, [1000e-12 + k * 100e-12], 200e-12) for k in range(4)]
    assert not phases.toggles(time, clk, once, VDD, 300e-12)
    with pytest.raises(ValueError):
        phases.toggles(time, clk, waves, VDD, time[-1] + 1e-12)


def test_garbled_and_truncated_waveform_files_raise():
    with pytest.raises((ValueError, spice.SimulationError)):
        spice.read_wrdata(CASES / "divider_garbled.data", 6)
    with pytest.raises(spice.SimulationError):
        spice.read_wrdata(CASES / "divider_truncated.data", 6)


def test_pair_spacings_of_known_phases():
    time, waves = four_phases([0.0, 128e-12, 251e-12, 376e-12])
    pairs = phases.pair_spacings(time, waves, VDD / 2)
    assert pairs == pytest.approx([128e-12, 123e-12, 125e-12, 124e-12], abs=0.01e-12)


def test_pair_spacings_keep_each_pair_in_place_whatever_the_first_edge():
    time, waves = four_phases([0.0, 121e-12, 250e-12, 379e-12])
    late = phases.pair_spacings(time, waves, VDD / 2, start=300e-12)
    assert late == pytest.approx([121e-12, 129e-12, 129e-12, 121e-12], abs=0.01e-12)
    time, waves = four_phases([0.0, 129e-12, 250e-12, 371e-12])
    assert phases.pair_spacings(time, waves, VDD / 2) == pytest.approx([129e-12, 121e-12, 121e-12, 129e-12], abs=0.01e-12)


def test_pair_spacings_catch_a_swapped_phase_and_broken_input():
    time, waves = four_phases([0.0, 125e-12, 250e-12, 375e-12])
    with pytest.raises(PhaseOrderError):
        phases.pair_spacings(time, [waves[0], waves[3], waves[2], waves[1]], VDD / 2)
    with pytest.raises(ValueError):
        phases.pair_spacings(time, [waves[0]], VDD / 2)
    with pytest.raises(ValueError):
        phases.pair_spacings(time, waves, VDD / 2, start=100e-12, stop=400e-12)
    with pytest.raises(ValueError):
        phases.pair_spacings(time, [waves[0], waves[1], np.zeros_like(time), waves[3]], VDD / 2)
    with pytest.raises(ValueError):
        phases.pair_spacings(time[:-1], waves, VDD / 2)


def test_edge_delay_keeps_its_sign():
    reference = np.array([100e-12, 600e-12, 1100e-12])
    assert phases.edge_delay(reference, reference + 3e-12, 125e-12) == pytest.approx(3e-12)
    assert phases.edge_delay(reference, reference - 2e-12, 125e-12) == pytest.approx(-2e-12)
    mixed = np.array([101e-12, 597e-12, 1104e-12])
    assert phases.edge_delay(reference, mixed, 125e-12) == pytest.approx(2e-12 / 3)


def test_edge_delay_without_a_near_edge_raises():
    reference = np.array([100e-12, 600e-12])
    with pytest.raises(ValueError):
        phases.edge_delay(reference, np.array([100e-12]), 125e-12)
    with pytest.raises(ValueError):
        phases.edge_delay(reference, np.array([]), 125e-12)
    with pytest.raises(ValueError):
        phases.edge_delay(np.array([]), reference, 125e-12)


@pytest.mark.spice
@pytest.mark.parametrize("release", [787.5e-12, 662.5e-12], ids=["clk_low", "clk_high"])
def test_rx_div_holds_reset_and_rph0_rises_on_the_first_edge(tmp_path, release):
    corner = Corner("tt", wires=1, folder=tmp_path)
    deck = "\n".join([
        "rx_div reset", corner.preamble(), kit.bench_cells(["INVx2_ASAP7_75t_R"]),
        "Vsupply VDD 0 {vdd}",
        "Vclock clock_source 0 pulse(0.7 0 92.5p 15p 15p 110p 250p)",
        "Xclock 0 VDD clock_source clk INVx2_ASAP7_75t_R",
        f"Vreset rstb 0 pwl(0 0 {release - 7.5e-12:.6g} 0 {release + 7.5e-12:.6g} 0.7)",
        "Xdivider VDD 0 clk rstb rph0 rph1 rph2 rph3 rclk rx_div",
        *[f"Cload{k} rph{k} 0 10f" for k in range(4)],
        "Crclk rclk 0 1f",
        ".control", "tran 1p 2n 0 1p uic",
        "wrdata phases.data v(clk) v(rstb) v(rph0) v(rph1) v(rph2) v(rph3) v(rclk)",
        "echo dunstrobe_run_complete", ".endc", ".end"]) + "\n"
    spice.run(deck, tmp_path, "reset")
    time, (clk, rstb, *waves, rclk) = spice.read_wrdata(tmp_path / "phases.data", 7)
    held = (time > 300e-12) & (time < release)
    for wave, level in zip(waves + [rclk], (0.0, 0.0, VDD, VDD, 0.0)):
        assert np.all(np.abs(wave[held] - level) < 0.05 * VDD)
    delay, edge = phases.first_edge(time, clk, rstb, waves, VDD / 2)
    assert edge == pytest.approx(855e-12, abs=10e-12)
    assert 40e-12 < delay < 100e-12
    spacing = phases.spacings([phases.crossings(time, wave, VDD / 2) for wave in waves], edge)
    assert phases.worst_error(spacing, 125e-12) == pytest.approx(0.0, abs=3e-12)
    rph1 = phases.crossings(time, waves[1], VDD / 2)
    assert abs(phases.edge_delay(rph1[rph1 > edge], phases.crossings(time, rclk, VDD / 2), 125e-12)) < 10e-12
