import numpy as np


def per_bit(time, current, volts, start, stop, bits):
    """Energy drawn from a supply of volts over [start, stop], divided by bits.

    current is the current that leaves the supply's positive terminal into the
    circuit. Energy that comes out negative means the current was given with
    the wrong sign, and raises."""
    time = np.asarray(time, dtype=float)
    current = np.asarray(current, dtype=float)
    if time.ndim != 1 or time.shape != current.shape or time.size < 2:
        raise ValueError("time and current must be equal one-dimensional arrays")
    if not np.all(np.isfinite(current)):
        raise ValueError("current holds a value that is not finite")
    if bits <= 0 or stop <= start:
        raise ValueError("need a positive bit count and a window of positive length")
    if start < time[0] or stop > time[-1]:
        raise ValueError(f"window {start:g} to {stop:g} s lies outside the waveform")
    grid = np.concatenate(([start], time[(time > start) & (time < stop)], [stop]))
    drawn = np.interp(grid, time, current)
    joules = volts * float(np.sum(0.5 * (drawn[1:] + drawn[:-1]) * np.diff(grid)))
    if joules <= 0:
        raise ValueError("supply delivered no energy; check the sign of the current")
    return joules / bits


def supply_per_bit(time, source_current, volts, start, stop, bits):
    """per_bit from ngspice's branch current of the supply's voltage source, i(vsupply).

    ngspice gives that current flowing into the source's positive terminal, so it
    is negative while the supply delivers energy and is turned over here."""
    return per_bit(time, -np.asarray(source_current, dtype=float), volts, start, stop, bits)
