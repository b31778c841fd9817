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
