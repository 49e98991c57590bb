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


def preset_start(starts, ends, target):
    """Start voltage that ends at target, from two runs through the preset.

    The preset pulls the filter towards a fixed level through a resistance,
    so the end voltage is a + b * start with 0 < b < 1, taken from the two
    (start, end) pairs.
    """
    starts = np.asarray(starts, dtype=float)
    ends = np.asarray(ends, dtype=float)
    if starts.shape != (2,) or ends.shape != (2,):
        raise ValueError("need exactly two start and two end voltages")
    if not (np.all(np.isfinite(starts)) and np.all(np.isfinite(ends))):
        raise ValueError("voltages must be finite")
    if starts[0] == starts[1]:
        raise ValueError("the two start voltages are equal")
    slope = (ends[1] - ends[0]) / (starts[1] - starts[0])
    if not 0 < slope < 1:
        raise ValueError(f"the preset maps the filter voltage with slope {slope:.3f}, not between 0 and 1")
    return starts[0] + (target - ends[0]) / slope
