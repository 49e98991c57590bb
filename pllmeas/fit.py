"""Fits of the loop model's quantities from block runs: ring tuning curves and the loop filter."""

import numpy as np


def _finite(values, name):
    values = np.asarray(values, dtype=float)
    if values.ndim != 1 or values.size == 0:
        raise ValueError(f"{name} must be a non-empty 1-D list")
    if not np.all(np.isfinite(values)):
        raise ValueError(f"{name} must be finite")
    return values


def ring_curve(voltages, frequencies, v_mid):
    """(f_mid, gain, curvature) of ln f = ln f_mid + gain x + curvature x^2 / 2, x = v - v_mid.

    A line through two points, a least-squares parabola through three or more.
    The frequency must rise with the voltage at every point.
    """
    voltages = _finite(voltages, "voltages")
    frequencies = _finite(frequencies, "frequencies")
    if voltages.shape != frequencies.shape or voltages.size < 2:
        raise ValueError("need at least two voltages, one for each frequency")
    if np.any(frequencies <= 0):
        raise ValueError("frequencies must be positive")
    order = np.argsort(voltages)
    x = voltages[order] - v_mid
    logs = np.log(frequencies[order])
    if np.any(np.diff(x) <= 0):
        raise ValueError("voltages repeat")
    if np.any(np.diff(logs) <= 0):
        raise ValueError("frequency does not rise with the control voltage")
    degree = min(2, x.size - 1)
    coefficients = np.polyfit(x, logs, degree)[::-1]
    coefficients = np.append(coefficients, [0.0] * (3 - coefficients.size))
    return float(np.exp(coefficients[0])), float(coefficients[1]), float(2 * coefficients[2])


def curve_frequency(curve, v, v_mid):
    """Frequency of a fitted curve at v."""
    f_mid, gain, curvature = curve
    x = np.asarray(v, dtype=float) - v_mid
    return f_mid * np.exp(gain * x + 0.5 * curvature * x * x)


def curve_gain(curve, v, v_mid):
    """d(ln f)/dv of a fitted curve at v, per volt."""
    _, gain, curvature = curve
    return gain + curvature * (np.asarray(v, dtype=float) - v_mid)


def curve_voltage(curve, frequency, v_mid):
    """Control voltage where a fitted curve reaches frequency, on its rising side nearest v_mid."""
    f_mid, gain, curvature = curve
    if not frequency > 0 or not f_mid > 0:
        raise ValueError("frequencies must be positive")
    target = np.log(frequency / f_mid)
    if abs(curvature) < 1e-12:
        if gain <= 0:
            raise ValueError("the curve does not rise")
        return v_mid + target / gain
    roots = np.roots([0.5 * curvature, gain, -target])
    found = [root.real for root in roots if abs(root.imag) < 1e-12 and gain + curvature * root.real > 0]
    if not found:
        raise ValueError(f"{frequency:g} Hz is not reached on the rising side of the curve")
    return v_mid + min(found, key=abs)


def filter_impedance(frequency, r, c1, c2):
    """Impedance of R in series with C1, in parallel with C2."""
    s = 2j * np.pi * np.asarray(frequency, dtype=float)
    return 1 / (s * c2 + 1 / (r + 1 / (s * c1)))


def loop_filter(frequencies, impedances):
    """(R, C1, C2) from the filter's impedance at a low, a middle and a high frequency.

    The lowest frequency must lie well below the zero and the highest well above
    the pole, so that the total and the parallel capacitance show there. R comes
    from the magnitude at the frequency closest to the geometric mean of the zero
    and the pole.
    """
    frequencies = _finite(frequencies, "frequencies")
    impedances = np.asarray(impedances, dtype=complex)
    if impedances.shape != frequencies.shape or frequencies.size < 3:
        raise ValueError("need at least three frequencies, one impedance each")
    if not np.all(np.isfinite(impedances)):
        raise ValueError("impedances must be finite")
    if np.any(frequencies <= 0) or np.any(np.diff(frequencies) <= 0):
        raise ValueError("frequencies must be positive and rising")
    omega = 2 * np.pi * frequencies
    c_total = -1 / (omega[0] * impedances[0].imag)
    c2 = -1 / (omega[-1] * impedances[-1].imag)
    if not (c_total > 0 and c2 > 0 and c_total > c2):
        raise ValueError("impedance is not that of a second-order filter")
    c1 = c_total - c2

    # magnitude rises monotonically with r at a fixed frequency in the middle, so bisect
    middle = int(np.argmin(np.abs(np.log(frequencies) - np.mean(np.log(frequencies[[0, -1]])))))
    wanted = abs(impedances[middle])
    low, high = 1.0, 1e9
    if not abs(filter_impedance(frequencies[middle], low, c1, c2)) < wanted < abs(
            filter_impedance(frequencies[middle], high, c1, c2)):
        raise ValueError("impedance magnitude is outside what the capacitors allow")
    for _ in range(200):
        guess = np.sqrt(low * high)
        if abs(filter_impedance(frequencies[middle], guess, c1, c2)) < wanted:
            low = guess
        else:
            high = guess
    return float(np.sqrt(low * high)), float(c1), float(c2)


def equivalent_pole(frequency, response):
    """Single pole with the same phase lag as response (output over input) at frequency."""
    if not (np.isfinite(frequency) and frequency > 0):
        raise ValueError("frequency must be positive")
    response = complex(response)
    if not (np.isfinite(response.real) and np.isfinite(response.imag)) or response == 0:
        raise ValueError("response must be finite and non-zero")
    lag = -np.angle(response)
    if not 0 < lag < np.pi / 2:
        raise ValueError(f"phase lag of {lag:.3f} rad is no single low-pass pole")
    return float(frequency / np.tan(lag))
