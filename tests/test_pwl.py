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
