import numpy as np
import pytest

from dunstrobe import eye, plots


def test_eye_png_written(tmp_path):
    ui = 125e-12
    bits = np.array([0, 1, 1, 0, 1, 0, 0, 1, 0, 1, 1, 0])
    time = np.arange(0, (len(bits) + 2) * ui, 1e-12)
    index = np.clip(((time - ui) // ui).astype(int), 0, len(bits) - 1)
    voltage = 0.3 * bits[index]
    clock = ui + (np.arange(1, len(bits) - 1) + 0.5) * ui
    result = eye.measure(time, voltage, 0.15, clock, bits[1:-1])
    path = plots.eye_png(result, tmp_path / "eye.png")
    data = path.read_bytes()
    assert data[:8] == b"\x89PNG\r\n\x1a\n" and len(data) < 200_000


def test_mismatched_traces_raise(tmp_path):
    class Broken:
        traces = np.zeros((4, 10))
        phase = np.linspace(-1, 1, 11)
    with pytest.raises(ValueError):
        plots.eye_png(Broken(), tmp_path / "eye.png")
