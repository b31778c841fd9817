import numpy as np

# a tanh edge of time constant tau rises from 20 to 80 % in 2 atanh(0.6) tau
TANH_20_80 = 2 * np.arctanh(0.6)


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

    def edges(self):
        """(centre, 20 to 80 % time, step) of every ramp, a linear ramp of duration d rising 20 to 80 % in 0.6 d."""
        found = []
        for k in range(1, len(self.times)):
            step = self.values[k] - self.values[k - 1]
            if step:
                duration = self.times[k] - self.times[k - 1]
                found.append((0.5 * (self.times[k] + self.times[k - 1]), 0.6 * duration, step))
        return found

    def smooth_at(self, time):
        time = np.asarray(time, dtype=float)
        value = np.full(time.shape, self.values[0])
        for centre, rise, step in self.edges():
            value = value + 0.5 * step * (1 + np.tanh((time - centre) * TANH_20_80 / rise))
        return value

    def smooth_source(self, name, plus, minus="0"):
        """The same levels as a B source of tanh edges with the ramps' 20 to 80 % times.

        A PWL corner is a breakpoint that cuts ngspice's step, a tanh edge is not.
        An edge centred so near time 0 that the source would start more than 1 %
        of the way up it is refused."""
        terms = [f"{self.values[0]:.6g}"]
        for centre, rise, step in self.edges():
            if centre * TANH_20_80 / rise < np.arctanh(0.98):
                raise ValueError(f"edge at {centre:.4g} s is too close to time 0 for a smooth source")
            terms.append(f"{0.5 * step:.6g}*(1+tanh((time-{centre:.6g})*{TANH_20_80 / rise:.6g}))")
        lines = [f"B{name[1:] if name[0] in 'vVbB' else name} {plus} {minus} v="]
        for i in range(0, len(terms), 4):
            lines.append("+ " + ("" if i == 0 else "+") + "+".join(terms[i:i + 4]))
        return "\n".join(lines)
