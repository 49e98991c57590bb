"""Open-loop gain of the charge-pump loop, its crossover and phase margin, and the reference spur."""

import math

import numpy as np

from pllmeas import fit


def _check(**values):
    for name, value in values.items():
        if not (isinstance(value, (int, float)) and math.isfinite(value) and value > 0):
            raise ValueError(f"{name} must be a positive number, got {value!r}")


def open_loop(frequency, icp, r, c1, c2, gain_per_v, f_ref, reg_pole_hz):
    """Open-loop gain at frequency (Hz): Icp Z(s) g f_ref / s, the half-period delay and the regulator's pole.

    g is d(ln f)/dv of the ring, so Kvco / N = g f_ref for any N.
    """
    _check(icp=icp, r=r, c1=c1, c2=c2, gain_per_v=gain_per_v, f_ref=f_ref, reg_pole_hz=reg_pole_hz)
    s = 2j * np.pi * np.asarray(frequency, dtype=float)
    sampling = np.exp(-s * 0.5 / f_ref)
    regulator = 1 / (1 + s / (2 * np.pi * reg_pole_hz))
    return icp * fit.filter_impedance(frequency, r, c1, c2) * gain_per_v * f_ref / s * sampling * regulator


def open_loop_phase_deg(frequency, r, c1, c2, f_ref, reg_pole_hz):
    """Phase of the open loop in degrees, unwrapped from -180 at low frequency."""
    omega = 2 * np.pi * np.asarray(frequency, dtype=float)
    c_series = c1 * c2 / (c1 + c2)
    radians = (-np.pi + np.arctan(omega * r * c1) - np.arctan(omega * r * c_series)
               - omega * 0.5 / f_ref - np.arctan(omega / (2 * np.pi * reg_pole_hz)))
    return np.degrees(radians)


def crossover(icp, r, c1, c2, gain_per_v, f_ref, reg_pole_hz):
    """(unity-gain frequency in Hz, phase margin in degrees) of the open loop."""
    def magnitude(f):
        return abs(open_loop(f, icp, r, c1, c2, gain_per_v, f_ref, reg_pole_hz))

    low, high = 1.0, 0.5 * f_ref
    if not magnitude(low) > 1 > magnitude(high):
        raise ValueError("open loop does not cross unity below half the reference frequency")
    for _ in range(200):
        middle = math.sqrt(low * high)
        if magnitude(middle) > 1:
            low = middle
        else:
            high = middle
    f_unity = math.sqrt(low * high)
    margin = 180 + float(open_loop_phase_deg(f_unity, r, c1, c2, f_ref, reg_pole_hz))
    return f_unity, margin


def reference_spur_dbc(charge_c, r, c1, c2, gain_per_v, f_vco, f_ref, reg_pole_hz):
    """Reference spur in dBc from a static error charge per reference cycle.

    The charge is taken as one impulse a cycle, whose fundamental (2 Q / T) drives the
    filter's impedance at f_ref, through the regulator, into the ring as narrow-band FM.
    """
    _check(r=r, c1=c1, c2=c2, gain_per_v=gain_per_v, f_vco=f_vco, f_ref=f_ref, reg_pole_hz=reg_pole_hz)
    if not math.isfinite(charge_c):
        raise ValueError("charge must be finite")
    if charge_c == 0:
        raise ValueError("a zero error charge has no spur level")
    current = 2 * abs(charge_c) * f_ref
    ripple = current * abs(fit.filter_impedance(f_ref, r, c1, c2)) / math.hypot(1, f_ref / reg_pole_hz)
    modulation = gain_per_v * f_vco * ripple / f_ref
    return 20 * math.log10(modulation / 2)
