import numpy as np
import pytest

from dunstrobe import energy


def test_constant_current_known_answer():
    time = np.linspace(0, 10e-9, 1001)
    current = np.full_like(time, 5e-3)
    result = energy.per_bit(time, current, 0.7, 1e-9, 9e-9, 64)
    assert result == pytest.approx(0.7 * 5e-3 * 8e-9 / 64)


def test_window_edges_interpolated():
    time = np.array([0.0, 1e-9, 2e-9])
    current = np.array([0.0, 2e-3, 0.0])
    result = energy.per_bit(time, current, 1.0, 0.5e-9, 1.5e-9, 1)
    assert result == pytest.approx(1.5e-12)


def test_wrong_sign_raises():
    time = np.linspace(0, 1e-9, 11)
    with pytest.raises(ValueError):
        energy.per_bit(time, np.full_like(time, -1e-3), 0.7, 0, 1e-9, 8)


def test_window_outside_waveform_raises():
    time = np.linspace(0, 1e-9, 11)
    with pytest.raises(ValueError):
        energy.per_bit(time, np.full_like(time, 1e-3), 0.7, 0, 2e-9, 8)


def test_truncated_current_raises():
    time = np.linspace(0, 1e-9, 11)
    with pytest.raises(ValueError):
        energy.per_bit(time, np.full(10, 1e-3), 0.7, 0, 1e-9, 8)


@pytest.mark.spice
def test_ngspice_supply_current_sign(tmp_path):
    from dunstrobe import spice
    deck = ("supply sign\nvsupply vdd 0 0.7\nrload vdd 0 70\n.tran 10p 2n\n"
            ".control\nrun\nwrdata supply.txt i(vsupply)\necho dunstrobe_run_complete\n.endc\n.end\n")
    spice.run(deck, tmp_path, "supply")
    time, (current,) = spice.read_wrdata(tmp_path / "supply.txt", 1)
    assert energy.supply_per_bit(time, current, 0.7, 0.5e-9, 1.5e-9, 8) == pytest.approx(0.875e-12, rel=1e-3)
    with pytest.raises(ValueError):
        energy.per_bit(time, current, 0.7, 0.5e-9, 1.5e-9, 8)
