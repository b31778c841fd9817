import numpy as np


class Waveform:
    """Piecewise-linear levels built from ramps, for ngspice PWL sources."""

    def __init__(self, initial=0.0):
        self.times = [0.0]
        self.values = [float(initial)]

    def ramp(self, begin, duration, value):
        value = float(value)
        if value == self.values[-1]:
            return self
        if duration <= 0:
            raise ValueError("ramp duration must be positive")
        if begin < self.times[-1]:
            raise ValueError(f"ramp at {begin:.4g} s overlaps the one ending at {self.times[-1]:.4g} s")
        if begin > self.times[-1]:
            self.times.append(begin)
            self.values.append(self.values[-1])
        self.times.append(begin + duration)
        self.values.append(value)
        return self

    def edge(self, centre, duration, value):
        """A ramp whose midpoint falls at `centre`."""
        return self.ramp(centre - duration / 2, duration, value)

    def bits(self, bits, start, ui, edge, high, low=0.0):
        """Bit k held from start + k*ui, edges centred on the bit boundaries."""
        for k, bit in enumerate(bits):
            if bit not in (0, 1):
                raise ValueError(f"bit {k} is {bit!r}, not 0 or 1")
            self.edge(start + k * ui, edge, high if bit else low)
        return self

    def at(self, time):
        return np.interp(time, self.times, self.values)

    def source(self, name, plus, minus="0"):
        pairs = [f"{t:.6g} {v:.6g}" for t, v in zip(self.times, self.values)]
        lines = [f"{name} {plus} {minus} pwl("]
        for i in range(0, len(pairs), 6):
            lines.append("+ " + " ".join(pairs[i:i + 6]))
        lines.append("+ )")
        return "\n".join(lines)
