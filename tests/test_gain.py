from pathlib import Path

import numpy as np
import pytest

from dunstrobe import gain, spice
from dunstrobe.gain import GainError

CASES = Path(__file__).parent / "cases"


def one_pole(dc=3.0, pole=5e9, sign=1.0):
    frequency = np.logspace(8, 11, 121)
    response = sign * dc / (1 + 1j * frequency / pole)
    return frequency, response.real, response.imag


def test_one_pole_gain_from_case_file():
    frequency, (real, imaginary) = spice.read_wrdata(CASES / "receiver_one_pole_ac.txt", 2)
    expected = 3.0 / np.sqrt(1 + (4e9 / 5e9) ** 2)
    assert gain.gain_at(frequency, real, imaginary, 4e9) == pytest.approx(expected, rel=0.005)


def test_bandwidth_of_one_pole():
    assert gain.bandwidth(*one_pole()) == pytest.approx(5e9, rel=0.02)


def test_gain_falls_between_4_and_6_ghz():
    frequency, real, imaginary = one_pole()
    assert gain.gain_at(frequency, real, imaginary, 6e9) < gain.gain_at(frequency, real, imaginary, 4e9)


def test_swapped_outputs_raise():
    frequency, real, imaginary = one_pole(sign=-1.0)
    with pytest.raises(GainError):
        gain.gain_at(frequency, real, imaginary, 4e9)
    with pytest.raises(GainError):
        gain.bandwidth(frequency, real, imaginary)


def test_frequency_outside_sweep_raises():
    frequency, real, imaginary = one_pole()
    with pytest.raises(GainError):
        gain.gain_at(frequency[:40], real[:40], imaginary[:40], 4e9)


def test_flat_response_has_no_bandwidth():
    frequency = np.logspace(8, 9, 11)
    with pytest.raises(GainError):
        gain.bandwidth(frequency, np.full(11, 2.0), np.zeros(11))


def test_truncated_case_file_raises():
    with pytest.raises((spice.SimulationError, ValueError)):
        spice.read_wrdata(CASES / "receiver_ac_truncated.txt", 2)


def test_missing_or_garbled_data_raise():
    with pytest.raises(GainError):
        gain.gain_at([], [], [], 4e9)
    with pytest.raises(GainError):
        gain.gain_at([1e9, 1e10], [1.0, np.nan], [0.0, 0.0], 4e9)
    with pytest.raises(GainError):
        gain.gain_at([1e10, 1e9], [1.0, 1.0], [0.0, 0.0], 4e9)


def tone_pair(source_amplitude, output_amplitude, points=4287):
    time = np.linspace(0, 3e-9, points)
    source = source_amplitude * np.sin(2 * np.pi * 4e9 * time)
    output = 0.4 + output_amplitude * np.sin(2 * np.pi * 4e9 * time - 1.1)
    return time, source, output


@pytest.mark.parametrize("source_amplitude, output_amplitude", [(0.005, 0.02), (0.02, 0.005)])
def test_tone_gain_known_ratio_in_both_orders(source_amplitude, output_amplitude):
    time, source, output = tone_pair(source_amplitude, output_amplitude)
    measured = gain.tone_gain(time, source, output, 4e9, 1e-9, 3e-9)
    assert measured == pytest.approx(output_amplitude / source_amplitude, rel=1e-3)


def test_tone_ignores_other_harmonics_of_the_clock():
    time, source, output = tone_pair(0.005, 0.02)
    output = output + 0.05 * np.sin(2 * np.pi * 2e9 * time) + 0.05 * np.sin(2 * np.pi * 8e9 * time)
    assert gain.tone_gain(time, source, output, 4e9, 1e-9, 3e-9) == pytest.approx(4.0, rel=1e-3)


def test_tone_window_too_short_or_outside_raises():
    time, source, output = tone_pair(0.005, 0.02)
    with pytest.raises(GainError):
        gain.tone_gain(time, source, output, 4e9, 1e-9, 1.3e-9)
    with pytest.raises(GainError):
        gain.tone_gain(time, source, output, 4e9, 2e-9, 4e-9)
    with pytest.raises(GainError):
        gain.tone_gain(time, np.zeros_like(time), output, 4e9, 1e-9, 3e-9)
    source[100] = np.nan
    with pytest.raises(GainError):
        gain.tone_gain(time, source, output, 4e9, 1e-9, 3e-9)


def test_window_mean_of_a_step():
    time = np.linspace(0, 2e-9, 2001)
    values = np.where(time < 1e-9, 0.0, 1e-3)
    assert gain.window_mean(time, values, 1.2e-9, 2e-9) == pytest.approx(1e-3)
    assert gain.window_mean(time, values, 0.2e-9, 0.9e-9) == pytest.approx(0.0)
    assert gain.window_mean(time, values, 0.5e-9, 1.5e-9) == pytest.approx(0.5e-3, rel=0.01)


def test_window_mean_outside_or_garbled_raises():
    time = np.linspace(0, 2e-9, 201)
    with pytest.raises(GainError):
        gain.window_mean(time, np.zeros_like(time), 1.5e-9, 2.5e-9)
    with pytest.raises(GainError):
        gain.window_mean(time, np.zeros_like(time), 1.5e-9, 1.0e-9)
    with pytest.raises(GainError):
        gain.window_mean(time, np.zeros(10), 0.5e-9, 1.0e-9)


@pytest.mark.parametrize("shift", [7e-12, -20e-12])
def test_edge_delay_finds_the_mean_boundary(shift):
    unit = 125e-12
    bits = np.array([0, 1, 1, 0, 1, 0, 0, 1, 1, 1, 0, 1])
    time = np.linspace(0, bits.size * unit, 6001)
    signal = np.zeros_like(time)
    for k in range(bits.size):
        edge = 1e-9 + k * unit + shift
        step = (2 * bits[k] - 1) - (2 * bits[k - 1] - 1 if k else -1)
        signal += step / 2 * np.tanh((time - edge) / 8e-12)
    signal -= signal[0] + 1
    found = gain.edge_delay(time, signal, 1e-9, unit)
    assert found == pytest.approx(1e-9 + shift, abs=0.5e-12)


def test_edge_delay_without_crossing_raises():
    time = np.linspace(0, 1e-9, 101)
    with pytest.raises(GainError):
        gain.edge_delay(time, np.ones_like(time), 0.1e-9, 125e-12)
