"""Open-loop calibration of the ring for the closed-loop run: band, lock voltage and filter start."""

import numpy as np

from pllmeas import edges


def window_averages(t, y, windows):
    """Time average of y over each (start, end) window."""
    return np.array([edges.average(t, y, start, end) for start, end in windows])


def window_frequencies(t, v, level, windows):
    """Mean frequency of v over each (start, end) window."""
    return np.array([edges.frequency(t, v, level, start, end) for start, end in windows])


def _positive(values, name):
    values = np.asarray(values, dtype=float)
    if values.ndim != 1 or values.size == 0:
        raise ValueError(f"{name} must be a non-empty 1-D list")
    if not np.all(np.isfinite(values)) or np.any(values <= 0):
        raise ValueError(f"{name} must be finite and positive")
    return values


def nearest_band(frequencies, target):
    """Index of the frequency nearest target on a logarithmic scale."""
    frequencies = _positive(frequencies, "band frequencies")
    if not target > 0:
        raise ValueError("target frequency must be positive")
    return int(np.argmin(np.abs(np.log(frequencies / target))))


def lock_voltage(voltages, frequencies, target, reach=0.5):
    """(voltage, gain) where the fit of ln f against voltage reaches ln target.

    The fit is a line through two points and a parabola through three or more.
    The frequency must rise with the voltage at every point, and the answer
    may lie outside the measured voltages by at most reach times their span.
    gain is d(ln f)/dv of the fit at the answer, per volt.
    """
    voltages = np.asarray(voltages, dtype=float)
    frequencies = _positive(frequencies, "frequencies")
    if voltages.shape != frequencies.shape or voltages.size < 2:
        raise ValueError("need at least two voltages, one for each frequency")
    if not np.all(np.isfinite(voltages)):
        raise ValueError("voltages must be finite")
    order = np.argsort(voltages)
    voltages, logs = voltages[order], np.log(frequencies[order])
    if np.any(np.diff(voltages) <= 0):
        raise ValueError("voltages repeat")
    if np.any(np.diff(logs) <= 0):
        raise ValueError("frequency does not rise with the control voltage")
    if not target > 0:
        raise ValueError("target frequency must be positive")

    fit = np.polyfit(voltages, logs, min(2, voltages.size - 1))
    span = voltages[-1] - voltages[0]
    low, high = voltages[0] - reach * span, voltages[-1] + reach * span
    shifted = fit.copy()
    shifted[-1] -= np.log(target)
    roots = np.roots(shifted)
    slope = np.polyder(fit)
    found = [root.real for root in roots
             if abs(root.imag) < 1e-12 and low <= root.real <= high and np.polyval(slope, root.real) > 0]
    if not found:
        raise ValueError(f"{target:g} Hz is not reached between {low:.3f} and {high:.3f} V")
    voltage = min(found, key=lambda root: abs(root - np.mean(voltages)))
    return voltage, float(np.polyval(slope, voltage))


def inverse_lock_voltage(voltages, frequencies, target):
    """Voltage at ln target of the quadratic through (ln f, v) at three points.

    The loop run computes the same Lagrange form in ngspice's control language
    while the run is paused, so this is its check.
    """
    voltages = np.asarray(voltages, dtype=float)
    frequencies = _positive(frequencies, "frequencies")
    if voltages.shape != (3,) or frequencies.shape != (3,):
        raise ValueError("need exactly three voltages and three frequencies")
    if not np.all(np.isfinite(voltages)):
        raise ValueError("voltages must be finite")
    logs = np.log(frequencies)
    if len(set(logs.round(12))) != 3:
        raise ValueError("two calibration points have the same frequency")
    if not target > 0:
        raise ValueError("target frequency must be positive")
    wanted = np.log(target)
    total = 0.0
    for k in range(3):
        others = [j for j in range(3) if j != k]
        weight = np.prod([(wanted - logs[j]) / (logs[k] - logs[j]) for j in others])
        total += voltages[k] * weight
    return float(total)
