import io
from pathlib import Path

import numpy as np

MAXIMUM_TRACES = 150


def eye_png(eye, path, title=None):
    """Eye diagram of an eye.Eye as a small PNG, with vref and the measured opening marked."""
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    traces = np.asarray(eye.traces)
    phase = np.asarray(eye.phase)
    if traces.ndim != 2 or traces.shape[1] != phase.size or traces.shape[0] == 0:
        raise ValueError("eye traces do not match the phase axis")
    step = max(1, traces.shape[0] // MAXIMUM_TRACES)

    figure, axes = plt.subplots(figsize=(4.8, 3.2), dpi=100)
    axes.plot(phase, 1e3 * traces[::step].T, color="tab:blue", linewidth=0.5, alpha=0.25)
    axes.axhline(1e3 * eye.vref, color="tab:red", linewidth=0.8)
    left = eye.centre_ui - eye.width_ui / 2
    axes.plot([left, left + eye.width_ui], [1e3 * eye.vref] * 2, color="black", linewidth=2)
    column = int(round((eye.centre_ui - phase[0]) / (phase[1] - phase[0])))
    high = traces[eye.ones, column].min()
    axes.plot([eye.centre_ui] * 2, [1e3 * high - eye.height_mv, 1e3 * high], color="black", linewidth=2)
    axes.set_xlim(phase[0], phase[-1])
    axes.set_xlabel("time (UI)")
    axes.set_ylabel("voltage (mV)")
    axes.set_title(title or f"{eye.height_mv:.0f} mV, {eye.width_ui:.2f} UI", fontsize=9)
    axes.grid(alpha=0.3)
    figure.tight_layout()
    path = Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    buffer = io.BytesIO()
    figure.savefig(buffer, format="png", dpi=100)
    plt.close(figure)

    # palette image
    from PIL import Image
    buffer.seek(0)
    Image.open(buffer).convert("RGB").quantize(colors=64).save(path, optimize=True)
    return path
