"""Agreement of two phase-step responses, such as the model's and the transistor loop's."""

import numpy as np

# two reference edges are the same edge when they lie within this share of the edge spacing
ALIGN_SHARE = 0.1


def _response(times, errors, name):
    times = np.asarray(times, dtype=float)
    errors = np.asarray(errors, dtype=float)
    if times.ndim != 1 or errors.ndim != 1 or times.size == 0:
        raise ValueError(f"{name}: times and errors must be non-empty 1-D lists")
    if times.shape != errors.shape:
        raise ValueError(f"{name}: {times.size} times but {errors.size} errors")
    if not (np.all(np.isfinite(times)) and np.all(np.isfinite(errors))):
        raise ValueError(f"{name}: times and errors must be finite")
    if np.any(np.diff(times) <= 0):
        raise ValueError(f"{name}: times must rise strictly")
    return times, errors


def agree_pct(t_a, e_a, t_b, e_b, step_s, t_from, t_to, min_window_s=0.0):
    """Largest |e_a - e_b| over the common reference-edge times in [t_from, t_to], in % of |step_s|.

    Every edge of either response inside the window must have a partner in the other
    within a tenth of the edge spacing, the edges must cover the window to within one
    spacing at each end, and the window must be at least min_window_s long.
    """
    t_a, e_a = _response(t_a, e_a, "first response")
    t_b, e_b = _response(t_b, e_b, "second response")
    if not (np.isfinite(step_s) and step_s != 0):
        raise ValueError("step must be finite and non-zero")
    if not (np.isfinite(t_from) and np.isfinite(t_to) and t_to > t_from):
        raise ValueError("window must be finite with its end after its start")
    if t_to - t_from < min_window_s:
        raise ValueError(f"window of {t_to - t_from:g} s is shorter than the required {min_window_s:g} s")

    inside_a = (t_a >= t_from) & (t_a <= t_to)
    inside_b = (t_b >= t_from) & (t_b <= t_to)
    if inside_a.sum() < 2 or inside_b.sum() < 2:
        raise ValueError("fewer than two edges of a response inside the window")
    spacing = float(np.median(np.diff(t_a[inside_a])))
    spacing_b = float(np.median(np.diff(t_b[inside_b])))
    if abs(spacing - spacing_b) > ALIGN_SHARE * spacing:
        raise ValueError(f"edge spacings differ: {spacing:g} and {spacing_b:g} s")
    tolerance = ALIGN_SHARE * spacing

    differences = []
    for times, errors, others, other_errors, name in ((t_a, e_a, t_b, e_b, "first"),
                                                       (t_b, e_b, t_a, e_a, "second")):
        for when, error in zip(times[(times >= t_from) & (times <= t_to)],
                               errors[(times >= t_from) & (times <= t_to)]):
            k = int(np.argmin(np.abs(others - when)))
            if abs(others[k] - when) > tolerance:
                raise ValueError(f"{name} response's edge at {when:g} s has no partner in the other")
            differences.append(abs(error - other_errors[k]))

    common = t_a[inside_a]
    if common[0] - t_from > spacing * (1 + ALIGN_SHARE) or t_to - common[-1] > spacing * (1 + ALIGN_SHARE):
        raise ValueError("edges do not cover the window")
    if np.any(np.diff(common) > 1.5 * spacing):
        raise ValueError("edges are missing inside the window")
    return 100.0 * max(differences) / abs(step_s)
