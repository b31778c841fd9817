import numpy as np

from .spice import SimulationError, read_wrdata

BOTTOM = 0.10
STEP = 0.01
CODES = 64
MINIMUM_POINTS = 20


def tap_voltage(code, vdd):
    """Ideal output of vref_dac at a code, 10 % of VDDQ at code 0 in 1 % steps."""
    if not 0 <= int(code) < CODES or int(code) != code:
        raise ValueError(f"vref code {code} out of range")
    return vdd * (BOTTOM + STEP * code)


def read_waves(path):
    """Time, vref and pad from the bench's wrdata file."""
    try:
        time, (vref, pad) = read_wrdata(path, 2)
    except (OSError, ValueError) as error:
        raise SimulationError(f"{path}: {error}") from error
    if not (np.all(np.isfinite(vref)) and np.all(np.isfinite(pad))):
        raise SimulationError(f"{path}: non-finite samples")
    if np.any(np.diff(time) <= 0):
        raise SimulationError(f"{path}: time axis does not increase")
    return time, vref, pad


def window(time, values, start, stop):
    if stop <= start:
        raise ValueError("window ends before it starts")
    if start < time[0] or stop > time[-1]:
        raise SimulationError(f"window {start:.4g} to {stop:.4g} s lies outside the run "
                              f"({time[0]:.4g} to {time[-1]:.4g} s)")
    kept = (time >= start) & (time <= stop)
    if np.count_nonzero(kept) < MINIMUM_POINTS:
        raise SimulationError(f"only {np.count_nonzero(kept)} samples from {start:.4g} to {stop:.4g} s")
    return time[kept], values[kept]


def kickback_mv(time, vref, start, stop):
    """Peak-to-peak excursion of vref over a window of data, in mV."""
    _, kept = window(time, vref, start, stop)
    return 1e3 * float(kept.max() - kept.min())


def settle_ns(time, vref, step, stop, target, tolerance):
    """Time from a code step until vref stays within tolerance of target, in ns.

    The crossing is interpolated between the last sample outside the band and the
    one after it. A window that ends outside the band has not settled and raises."""
    if tolerance <= 0:
        raise ValueError("tolerance must be positive")
    kept_time, kept = window(time, vref, step, stop)
    error = np.abs(kept - target)
    if error[-1] > tolerance:
        raise SimulationError(f"vref ends {1e3 * (kept[-1] - target):.2f} mV from {target:.4f} V, "
                              f"outside {1e3 * tolerance:.2f} mV, {1e9 * (stop - step):.1f} ns after the step")
    outside = np.flatnonzero(error > tolerance)
    if outside.size == 0:
        return 0.0
    i = outside[-1]
    fraction = (error[i] - tolerance) / (error[i] - error[i + 1])
    crossing = kept_time[i] + fraction * (kept_time[i + 1] - kept_time[i])
    return 1e9 * (crossing - step)


def slowest(settling):
    """The step that settled last, as (name, ns), from a mapping of name to ns."""
    if not settling:
        raise ValueError("no settling figures")
    return max(settling.items(), key=lambda item: item[1])


def correlation(first, second):
    """Correlation coefficient of two sampled waves of the same length."""
    first = np.asarray(first, dtype=float) - np.mean(first)
    second = np.asarray(second, dtype=float) - np.mean(second)
    scale = np.sqrt(np.sum(first ** 2) * np.sum(second ** 2))
    if scale == 0:
        raise ValueError("a constant wave has no correlation")
    return float(np.sum(first * second) / scale)
