"""Edge, period, pulse and power measurements on ngspice transient data.

Times are in seconds. Every function raises ValueError on missing, garbled or
insufficient input rather than returning an empty answer.
"""

import os

import numpy as np


def read_wrdata(path):
    """Read a `wrdata` file written with wr_singlescale and wr_vecnames.

    Returns a dict of column name to array. Names are kept as ngspice wrote
    them (v(net), i(vsource)); a voltage v(net) is also available as net.
    """
    if not os.path.isfile(path):
        raise ValueError(f"{path}: no such wrdata file")
    with open(path) as handle:
        header = handle.readline().split()
        rows = [line.split() for line in handle if line.strip()]
    if not header or header[0] != "time":
        raise ValueError(f"{path}: first column is not time (set wr_singlescale and wr_vecnames)")
    if len(set(header)) != len(header):
        raise ValueError(f"{path}: repeated column names")
    if len(rows) < 2:
        raise ValueError(f"{path}: fewer than two data rows")
    for number, row in enumerate(rows, start=2):
        if len(row) != len(header):
            raise ValueError(f"{path}:{number}: {len(row)} values under {len(header)} names")
    try:
        table = np.array(rows, dtype=float)
    except ValueError as error:
        raise ValueError(f"{path}: non-numeric data ({error})") from None
    if not np.all(np.isfinite(table)):
        raise ValueError(f"{path}: data holds nan or inf")
    time = table[:, 0]
    if np.any(np.diff(time) < 0):
        raise ValueError(f"{path}: time runs backwards (one sweep per file)")

    data = {}
    for column, name in enumerate(header):
        data[name] = table[:, column]
    for name in header:
        if name.startswith("v(") and name.endswith(")"):
            data.setdefault(name[2:-1], data[name])
    return data


def _trace(t, v):
    t = np.asarray(t, dtype=float)
    v = np.asarray(v, dtype=float)
    if t.ndim != 1 or t.shape != v.shape:
        raise ValueError("time and signal must be 1-D arrays of equal length")
    if t.size < 2:
        raise ValueError("fewer than two samples")
    if not (np.all(np.isfinite(t)) and np.all(np.isfinite(v))):
        raise ValueError("samples hold nan or inf")
    if np.any(np.diff(t) < 0):
        raise ValueError("time runs backwards")
    return t, v


def _window(t, t_from, t_to):
    start = t[0] if t_from is None else float(t_from)
    stop = t[-1] if t_to is None else float(t_to)
    if not start < stop:
        raise ValueError(f"empty window {start:g} to {stop:g} s")
    if start < t[0] or stop > t[-1]:
        raise ValueError(f"window {start:g} to {stop:g} s lies outside the data ({t[0]:g} to {t[-1]:g} s)")
    return start, stop


def crossings(t, v, level, edge="rise", allow_empty=False):
    """Times where v crosses level, linearly interpolated.

    A sample equal to the level counts as above it. edge is "rise", "fall"
    or "both"; with "both" the edges come in time order.
    """
    if edge not in ("rise", "fall", "both"):
        raise ValueError(f"edge must be rise, fall or both, not {edge!r}")
    t, v = _trace(t, v)
    above = v >= level
    change = np.flatnonzero(above[1:] != above[:-1])
    if edge == "rise":
        change = change[above[change + 1]]
    elif edge == "fall":
        change = change[~above[change + 1]]
    v0, v1 = v[change], v[change + 1]
    t0, t1 = t[change], t[change + 1]
    times = t0 + (level - v0) * (t1 - t0) / (v1 - v0)
    if times.size == 0 and not allow_empty:
        raise ValueError(f"no {edge} crossing of {level:g}")
    return times


def _edges_in(t, v, level, edge, t_from, t_to):
    t, v = _trace(t, v)
    start, stop = _window(t, t_from, t_to)
    times = crossings(t, v, level, edge, allow_empty=True)
    return times[(times >= start) & (times <= stop)]


def periods(t, v, level, t_from=None, t_to=None):
    """Rise-to-rise periods of the rising edges inside the window."""
    rises = _edges_in(t, v, level, "rise", t_from, t_to)
    if rises.size < 2:
        raise ValueError(f"fewer than two rising edges through {level:g} in the window")
    return np.diff(rises)


def longest_period(t, v, level, t_from=None, t_to=None):
    """Longest time between rising edges in the window, open intervals included.

    The time from the window's start to the first rising edge and from the
    last one to the window's end count as periods, so a clock that stops, or
    never starts, reads as long as it stays still.
    """
    t, v = _trace(t, v)
    start, stop = _window(t, t_from, t_to)
    rises = _edges_in(t, v, level, "rise", start, stop)
    bounds = np.concatenate(([start], rises, [stop]))
    return float(np.diff(bounds).max())


def pulses(t, v, level, t_from=None, t_to=None):
    """(high_widths, low_widths) of the pulses whose both edges lie in the window."""
    t_arr, v_arr = _trace(t, v)
    start, stop = _window(t_arr, t_from, t_to)
    above = v_arr >= level
    change = np.flatnonzero(above[1:] != above[:-1])
    rising = above[change + 1]
    times = crossings(t_arr, v_arr, level, "both", allow_empty=True)
    inside = (times >= start) & (times <= stop)
    times, rising = times[inside], rising[inside]
    widths = np.diff(times)
    high = widths[rising[:-1]]
    low = widths[~rising[:-1]]
    if high.size == 0 or low.size == 0:
        raise ValueError(f"no complete high and low pulse through {level:g} in the window")
    return high, low


def frequency(t, v, level, t_from, t_to):
    """Mean frequency over the whole periods between the first and last rising edge in the window."""
    rises = _edges_in(t, v, level, "rise", t_from, t_to)
    if rises.size < 2:
        raise ValueError(f"fewer than two rising edges through {level:g} in the window")
    return (rises.size - 1) / (rises[-1] - rises[0])


def paired_phase_errors(ref_edges, fb_edges):
    """(reference edge times, errors) for the reference edges that have a feedback edge within half a period.

    The error is the nearest feedback edge minus the reference edge, positive
    when the feedback is late. The half period is taken from the reference
    edge to its next neighbour (the last edge uses the one before).
    """
    ref = np.asarray(ref_edges, dtype=float)
    fb = np.asarray(fb_edges, dtype=float)
    if ref.ndim != 1 or fb.ndim != 1:
        raise ValueError("edge lists must be 1-D")
    if ref.size < 2:
        raise ValueError("fewer than two reference edges")
    if fb.size < 1:
        raise ValueError("no feedback edges")
    if np.any(np.diff(ref) <= 0) or np.any(np.diff(fb) <= 0):
        raise ValueError("edge lists must be strictly increasing")
    spacing = np.diff(ref)
    period = np.append(spacing, spacing[-1])

    after = np.searchsorted(fb, ref)
    before = np.clip(after - 1, 0, fb.size - 1)
    after = np.clip(after, 0, fb.size - 1)
    late = fb[after] - ref
    early = fb[before] - ref
    error = np.where(np.abs(late) <= np.abs(early), late, early)

    keep = np.abs(error) < period / 2
    if not np.any(keep):
        raise ValueError("no feedback edge within half a reference period of any reference edge")
    return ref[keep], error[keep]


def phase_errors(ref_edges, fb_edges):
    """Signed feedback-minus-reference times for each reference edge with a feedback edge within half a period."""
    return paired_phase_errors(ref_edges, fb_edges)[1]


def average(t, y, t_from, t_to):
    """Time average of y over the window, trapezoidal, with the ends interpolated."""
    t, y = _trace(t, y)
    start, stop = _window(t, t_from, t_to)
    inside = (t > start) & (t < stop)
    times = np.concatenate(([start], t[inside], [stop]))
    values = np.concatenate(([np.interp(start, t, y)], y[inside], [np.interp(stop, t, y)]))
    return np.sum(0.5 * (values[1:] + values[:-1]) * np.diff(times)) / (stop - start)


def supply_power(t, voltage, current, t_from, t_to):
    """Average power delivered by a voltage source over the window, in watts.

    ngspice gives a source's current flowing into its positive terminal, so a
    source that delivers power has a negative current.
    """
    t, voltage = _trace(t, voltage)
    current = np.asarray(current, dtype=float)
    if current.shape != t.shape:
        raise ValueError("current and time differ in length")
    return average(t, -voltage * current, t_from, t_to)


def step_grid(edges, window, step, stop):
    """Times every step from each edge to edge + window, before stop, in order.

    A PWL source that toggles at these times puts an ngspice breakpoint at each,
    which holds the time step there while the truncation error sets it elsewhere.
    """
    if not (step > 0 and window >= step and stop > 0):
        raise ValueError(f"step grid: step {step:g}, window {window:g} and stop {stop:g} must be positive")
    times = [np.arange(edge, min(edge + window, stop), step) for edge in sorted(edges) if 0 <= edge < stop]
    if not times:
        raise ValueError("step grid: no edge before the stop time")
    times = np.concatenate(times)
    if np.any(np.diff(times) <= 0):
        raise ValueError("step grid: windows overlap")
    return times
