import numpy as np
import pytest

from dunstrobe.pwl import Waveform


def test_bit_edges_centred_on_boundaries():
    wave = Waveform().bits([1, 0, 0, 1], start=100e-12, ui=125e-12, edge=30e-12, high=0.7)
    assert wave.at(100e-12) == pytest.approx(0.35)
    assert wave.at(225e-12) == pytest.approx(0.35)
    assert wave.at(85e-12) == 0.0 and wave.at(115e-12) == pytest.approx(0.7)
    assert wave.at(300e-12) == 0.0 and wave.at(475e-12) == pytest.approx(0.35) and wave.at(495e-12) == pytest.approx(0.7)


def test_source_line_parses_back():
    wave = Waveform(0.7).ramp(1e-9, 100e-12, 0.0)
    text = wave.source("vterm", "term")
    numbers = [float(x) for x in text.replace("+", " ").replace(")", " ").split()[4:]]
    assert text.startswith("vterm term 0 pwl(")
    assert numbers == pytest.approx([0, 0.7, 1e-9, 0.7, 1.1e-9, 0.0])


def test_overlapping_ramps_raise():
    with pytest.raises(ValueError):
        Waveform().ramp(1e-9, 100e-12, 1).ramp(1.05e-9, 100e-12, 0)
    with pytest.raises(ValueError):
        Waveform().bits([1, 0.5], start=0.1e-9, ui=125e-12, edge=30e-12, high=0.7)


def source_value(text, time):
    expression = text.split("v=", 1)[1].replace("\n+", " ").replace("\n", " ")
    return eval(expression, {"tanh": np.tanh, "time": np.asarray(time)})


def test_smooth_source_keeps_levels_and_rise_time():
    wave = Waveform(0.0).ramp(1e-9, 50e-12, 0.7).ramp(2e-9, 50e-12, 0.0)
    text = wave.smooth_source("Vx", "x")
    assert text.startswith("Bx x 0 v=")
    time = np.linspace(0.5e-9, 1.6e-9, 110001)
    value = source_value(text, time)
    assert value[0] == pytest.approx(0.0, abs=1e-6) and value[-1] == pytest.approx(0.7, abs=1e-6)
    rise = time[np.argmax(value > 0.56)] - time[np.argmax(value > 0.14)]
    assert rise == pytest.approx(30e-12, abs=0.05e-12)
    assert source_value(text, 1.025e-9) == pytest.approx(0.35, abs=1e-6)
    assert source_value(text, 3e-9) == pytest.approx(0.0, abs=1e-6)


def test_smooth_source_many_edges_match_the_ramps_at_their_ends():
    wave = Waveform(0.7).bits([0, 1, 1, 0, 1, 0, 0, 1, 0], start=1e-9, ui=125e-12, edge=20e-12, high=0.7)
    text = wave.smooth_source("Vdata", "data")
    ends = 1e-9 + 125e-12 * np.arange(9) + 62.5e-12
    assert source_value(text, ends) == pytest.approx(wave.at(ends), abs=1e-4)
    assert wave.smooth_at(ends) == pytest.approx(wave.at(ends), abs=1e-4)


def test_smooth_source_refuses_an_edge_at_time_zero():
    with pytest.raises(ValueError):
        Waveform(0.0).ramp(10e-12, 50e-12, 0.7).smooth_source("Vx", "x")
