"""Loop transfer functions, impulse sensitivity and jitter integration for the noise budget.

Frequencies are in Hz, phase in radians, spectra one-sided. L(f) is the
single-sideband phase noise, half the phase spectrum S_phi(f).
"""

import math
import os

import numpy as np

LOOP_KEYS = ("icp_a", "r_ohm", "c1_f", "c2_f", "kvco_hz_per_v", "n", "f_ref_hz", "reg_pole_hz", "f_vco_hz")


def check_loop(loop):
    """The loop dict as floats; every key present, finite and positive."""
    missing = [key for key in LOOP_KEYS if key not in loop]
    if missing:
        raise ValueError("loop values missing: " + ", ".join(missing))
    values = {}
    for key in LOOP_KEYS:
        value = float(loop[key])
        if not (math.isfinite(value) and value > 0):
            raise ValueError(f"loop value {key} = {loop[key]!r} is not finite and positive")
        values[key] = value
    return values


def filter_impedance(f, loop):
    """Impedance of R in series with C1, in parallel with C2."""
    s = 2j * np.pi * np.asarray(f, dtype=float)
    zero_branch = loop["r_ohm"] + 1 / (s * loop["c1_f"])
    return zero_branch / (1 + s * loop["c2_f"] * zero_branch)


def regulator_response(f, loop):
    return 1 / (1 + 1j * np.asarray(f, dtype=float) / loop["reg_pole_hz"])


def open_loop(f, loop):
    """G(s) = (Icp / 2 pi) Z(s) (2 pi Kvco / s) P_reg(s) exp(-s Tref / 2) / N.

    Kvco is in Hz per volt, so the two factors of 2 pi cancel.
    """
    loop = check_loop(loop)
    f = np.asarray(f, dtype=float)
    s = 2j * np.pi * f
    delay = np.exp(-s / (2 * loop["f_ref_hz"]))
    return (loop["icp_a"] * filter_impedance(f, loop) * loop["kvco_hz_per_v"] * regulator_response(f, loop)
            * delay / (loop["n"] * s))


def closed_loop(f, loop):
    """(reference to output, N G / (1 + G), and VCO to output, 1 / (1 + G))."""
    gain = open_loop(f, loop)
    return float(loop["n"]) * gain / (1 + gain), 1 / (1 + gain)


def crossover_hz(loop, f_low=1e3, f_high=1e9):
    """Frequency where |G| falls through 1, by bisection on a log scale."""
    low, high = math.log(f_low), math.log(f_high)
    if not abs(open_loop(f_low, loop)) > 1 > abs(open_loop(f_high, loop)):
        raise ValueError("|G| does not cross 1 between the search limits")
    for _ in range(100):
        middle = 0.5 * (low + high)
        if abs(open_loop(math.exp(middle), loop)) > 1:
            low = middle
        else:
            high = middle
    return math.exp(0.5 * (low + high))


def phase_margin_deg(loop):
    gain = open_loop(crossover_hz(loop), loop)
    return 180 + math.degrees(np.angle(gain))


def vco_phase_from_voltage(f, v2, kvco_hz_per_v):
    """Open-loop phase spectrum of a voltage noise v2 (V^2/Hz) at the VCO's control: (Kvco / f)^2 v2."""
    f = np.asarray(f, dtype=float)
    return (kvco_hz_per_v / f) ** 2 * np.asarray(v2, dtype=float)


def edge_jitter_phase(sigma_s, f_ref_hz):
    """White phase spectrum at the reference of an edge jitter sigma_s, spread over 0 to f_ref / 2."""
    sigma_phase = 2 * np.pi * f_ref_hz * sigma_s
    return 2 * sigma_phase ** 2 / f_ref_hz


def integrate_jitter(f, s_phi, f_vco_hz, f_low, f_high):
    """rms jitter in seconds of a one-sided phase spectrum between f_low and f_high.

    The spectrum is integrated with trapezoids in log f on the points it is
    given, so the ends must be among them or inside its range.
    """
    f = np.asarray(f, dtype=float)
    s_phi = np.asarray(s_phi, dtype=float)
    if f.ndim != 1 or f.shape != s_phi.shape or f.size < 2:
        raise ValueError("frequency and spectrum must be 1-D arrays of equal length")
    if not (np.all(np.isfinite(s_phi)) and np.all(s_phi >= 0)):
        raise ValueError("spectrum holds a negative, nan or inf value")
    if np.any(np.diff(f) <= 0) or f[0] <= 0:
        raise ValueError("frequencies must be positive and rising")
    if f_low < f[0] * (1 - 1e-9) or f_high > f[-1] * (1 + 1e-9) or not f_low < f_high:
        raise ValueError(f"integration range {f_low:g} to {f_high:g} Hz lies outside the spectrum")
    grid = np.geomspace(f_low, f_high, 2000)
    values = np.exp(np.interp(np.log(grid), np.log(f), np.log(np.maximum(s_phi, 1e-300))))
    variance = np.trapezoid(values * grid, np.log(grid))
    return math.sqrt(variance) / (2 * np.pi * f_vco_hz)


def dbc_hz(s_phi):
    """L(f) in dBc/Hz of a one-sided phase spectrum."""
    return 10 * np.log10(np.maximum(np.asarray(s_phi, dtype=float) / 2, 1e-300))


def phase_steps(edges, kicks, skip=3, drift_order=2):
    """(period, step of every kick, rms residual of the fit) from the edge times of a free-running oscillator.

    The edges are fitted as t_n = t0 + n T + a polynomial drift in n of up to
    drift_order + the steps of the kicks before them. The drift takes up the
    slow settling of the supply, which would otherwise leak into the steps.
    The first skip edges after each kick are left out of the fit, since the
    disturbance is still settling there. A positive step delays the edges.
    """
    edges = np.asarray(edges, dtype=float)
    kicks = np.asarray(kicks, dtype=float)
    if edges.ndim != 1 or kicks.ndim != 1 or kicks.size == 0:
        raise ValueError("need a list of edges and at least one kick")
    if np.any(np.diff(edges) <= 0) or np.any(np.diff(kicks) <= 0):
        raise ValueError("edges and kicks must be in time order")
    if kicks[0] <= edges[0] or kicks[-1] >= edges[-1]:
        raise ValueError("every kick must lie between the first and the last edge")
    after = np.searchsorted(edges, kicks)
    keep = np.ones(edges.size, dtype=bool)
    for first in after:
        keep[first:first + skip] = False
    for start, stop in zip(np.concatenate(([0], after)), np.concatenate((after, [edges.size]))):
        if np.count_nonzero(keep[start:stop]) < 2:
            raise ValueError("fewer than two settled edges between two kicks")
    index = np.arange(edges.size)
    scaled = index / edges.size
    columns = [np.ones(edges.size), index.astype(float)]
    columns += [scaled ** power for power in range(2, drift_order + 1)]
    columns += [(index >= first).astype(float) for first in after]
    matrix = np.column_stack(columns)[keep]
    if matrix.shape[0] <= matrix.shape[1]:
        raise ValueError("fewer settled edges than unknowns")
    solution, *_ = np.linalg.lstsq(matrix, edges[keep], rcond=None)
    residual = float(np.sqrt(np.mean((edges[keep] - matrix @ solution) ** 2)))
    return float(solution[1]), solution[len(columns) - after.size:], residual


def kick_phases(kicks, rises, period):
    """Phase in [0, 2 pi) of each kick after the last rising edge of the kicked node before it."""
    kicks = np.asarray(kicks, dtype=float)
    rises = np.asarray(rises, dtype=float)
    position = np.searchsorted(rises, kicks) - 1
    if np.any(position < 0):
        raise ValueError("a kick comes before the kicked node's first rising edge")
    return 2 * np.pi * np.mod((kicks - rises[position]) / period, 1.0)


def isf_per_charge(steps, period, charge):
    """Phase shift per injected charge, rad/C: delayed edges are a negative phase."""
    if not charge > 0:
        raise ValueError("kick charge must be positive")
    return -2 * np.pi * np.asarray(steps, dtype=float) / (period * charge)


def periodic_grid(phases, values, points=256):
    """values at phases, sorted and resampled on a uniform grid over one cycle."""
    phases = np.mod(np.asarray(phases, dtype=float), 2 * np.pi)
    values = np.asarray(values, dtype=float)
    if phases.shape != values.shape or phases.size < 4:
        raise ValueError("need at least four phases, one for each value")
    order = np.argsort(phases)
    grid = np.linspace(0, 2 * np.pi, points, endpoint=False)
    return grid, np.interp(grid, phases[order], values[order], period=2 * np.pi)


def isf_stats(phases, gamma):
    """(rms, dc) of an impulse sensitivity function sampled at the given phases."""
    _, uniform = periodic_grid(phases, gamma)
    return float(np.sqrt(np.mean(uniform ** 2))), float(np.mean(uniform))


def ring_phase_noise(f, kick_phases_rad, gamma_per_c, bias_phases, white, flicker, stages):
    """Open-loop phase spectrum of a ring from its impulse sensitivity and cyclostationary noise.

    Hajimiri's form, L = Gamma^2 i^2 / (8 pi^2 q_max^2 f^2), with gamma_per_c =
    Gamma / q_max. white (A^2/Hz) is the short-circuit noise at the stage output
    at each bias phase, flicker (A^2/Hz, one row per bias phase) its excess over
    the white level at the offsets f. The white part folds with the rms of
    gamma times the noise's modulation, the flicker part with its mean, since a
    slow source is the same for the whole cycle. Every stage adds the same.
    """
    f = np.asarray(f, dtype=float)
    grid, gamma = periodic_grid(kick_phases_rad, gamma_per_c)
    white = np.asarray(white, dtype=float)
    flicker = np.asarray(flicker, dtype=float)
    if flicker.shape != (white.size, f.size):
        raise ValueError("flicker needs one row of the offsets for every bias phase")
    if np.any(white < 0) or np.any(flicker < 0):
        raise ValueError("noise spectra must not be negative")
    _, white_grid = periodic_grid(bias_phases, white, grid.size)
    white_term = np.mean(gamma ** 2 * white_grid)
    amplitude = np.array([periodic_grid(bias_phases, np.sqrt(flicker[:, k]), grid.size)[1] for k in range(f.size)])
    flicker_term = np.mean(gamma[None, :] * amplitude, axis=1) ** 2
    single_sideband = stages * (white_term + flicker_term) / (8 * np.pi ** 2 * f ** 2)
    return 2 * single_sideband


def read_spectrum(path):
    """(frequency, density) from a two-column wrdata file of a noise spectrum."""
    if not os.path.isfile(path):
        raise ValueError(f"{path}: no such noise spectrum")
    rows = []
    with open(path) as handle:
        for number, line in enumerate(handle, start=1):
            fields = line.split()
            if not fields:
                continue
            if number == 1 and not _numeric(fields[0]):
                continue
            if len(fields) != 2:
                raise ValueError(f"{path}:{number}: expected frequency and density")
            try:
                rows.append((float(fields[0]), float(fields[1])))
            except ValueError:
                raise ValueError(f"{path}:{number}: non-numeric value") from None
    table = np.array(rows, dtype=float)
    if table.shape[0] < 2:
        raise ValueError(f"{path}: fewer than two points")
    if not np.all(np.isfinite(table)) or np.any(table[:, 1] < 0):
        raise ValueError(f"{path}: density holds nan, inf or a negative value")
    if np.any(np.diff(table[:, 0]) <= 0) or table[0, 0] <= 0:
        raise ValueError(f"{path}: frequencies are not positive and rising")
    return table[:, 0], table[:, 1]


def _numeric(text):
    try:
        float(text)
    except ValueError:
        return False
    return True
