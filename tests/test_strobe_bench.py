import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "bench"))

import strobe

VDD = 0.7


def burst_wave(time, widen, edge=3e-12):
    """The bench's two 1010 bursts with tanh edges, each high pulse widen seconds longer than one UI."""
    wave = np.zeros_like(time)
    for index, bit in enumerate(strobe.strobe_bits()):
        if bit:
            start = strobe.FIRST_EDGE + index * strobe.UI - widen / 2
            wave += VDD / 2 * (np.tanh((time - start) / edge) - np.tanh((time - start - strobe.UI - widen) / edge))
    return wave


def waves_of(time, true_widen, complement_widen):
    true = burst_wave(time, true_widen)
    complement = VDD - burst_wave(time, complement_widen)
    waves = {name: true for name in strobe.COLUMNS}
    for leg in ("strobe", "pad", "dram"):
        waves[f"{leg}_c"] = complement
    waves["strobe_t"] = true
    return waves


@pytest.fixture
def time():
    return np.arange(0.0, 10.4e-9, 0.5e-12)


def test_profiles_choose_channel_and_termination():
    long, short = strobe.profile_lines("long"), strobe.profile_lines("short")
    assert long.count(" channel_strobe") == 2 and "Vdram_term dram_term 0 1" in long
    assert short.count(" channel_short") == 2 and "Vdram_term dram_term 0 0" in short
    assert "channel_strobe" not in short


def test_every_profile_has_codes_at_every_process():
    for profile in strobe.CHANNELS:
        assert set(strobe.DRIVER_CODES[profile]) == {"tt", "ss", "ff"}
    assert strobe.DRIVER_CODES["short"]["ss"][0] < strobe.DRIVER_CODES["long"]["ss"][0]


def test_unknown_profile_fails():
    with pytest.raises(KeyError):
        strobe.profile_lines("medium")


def test_duty_error_is_high_less_half_period(time):
    found = strobe.duty_errors(time, waves_of(time, 3e-12, 3e-12), VDD)
    for error in found["dcdl_output"]:
        assert error == pytest.approx(3e-12, abs=0.1e-12)


def test_long_complement_low_raises_differential_duty(time):
    found = strobe.duty_errors(time, waves_of(time, 0.0, 4e-12), VDD)
    for error in found["dram"]:
        assert error == pytest.approx(2e-12, abs=0.15e-12)
    for error in found["dcdl_output"]:
        assert error == pytest.approx(0.0, abs=0.1e-12)


def test_narrow_pulses_give_negative_error(time):
    found = strobe.duty_errors(time, waves_of(time, -2e-12, -2e-12), VDD)
    for error in found["split"]:
        assert error == pytest.approx(-2e-12, abs=0.15e-12)


def test_missing_burst_fails(time):
    waves = waves_of(time, 0.0, 0.0)
    waves["delayed"] = np.where(time < 5e-9, waves["delayed"], 0.0)
    with pytest.raises(ValueError):
        strobe.duty_errors(time, waves, VDD)
