"""Figures of the reference when the fabric switches to the ring, and of the fabric's pulses.

The comparator's threshold from a staircase of swings, the crystal's growth constant from the
amplifier's negative resistance, the jitter at a smaller swing than the steady one, and the
shortest pulse and period of an edge list. Times in seconds, voltages in volts. Every function
raises ValueError on missing, garbled or insufficient input.
"""

import math
import re

import numpy as np

from pllmeas import edges


def comparator_threshold(t, xo, clk_ref, vdd, steps, judged):
    """Swing (peak to peak at xo) from which clk_ref rises once in each judged cycle of every step on.

    steps is a list of (start, end) judging windows in rising order of swing, each holding judged
    cycles of the crystal. A step whose count of rises falls short sets the threshold back to the
    next step, as in the comparator bench. Raises when no step qualifies.
    """
    if not steps or judged < 1:
        raise ValueError("no steps to judge")
    t = np.asarray(t, dtype=float)
    rises = edges.crossings(t, clk_ref, vdd / 2, "rise", allow_empty=True)
    threshold = None
    for start, end in steps:
        if not end > start:
            raise ValueError(f"step window {start:g} to {end:g} s is empty")
        inside = (t >= start) & (t <= end)
        if np.count_nonzero(inside) < 4:
            raise ValueError(f"step window {start:g} to {end:g} s holds too few samples")
        swing = float(np.ptp(np.asarray(xo, dtype=float)[inside]))
        count = int(np.count_nonzero((rises >= start) & (rises < end)))
        if count >= judged:
            if threshold is None:
                threshold = swing
        else:
            threshold = None
    if threshold is None:
        raise ValueError("clk_ref misses a cycle at the largest swing, so there is no threshold")
    return threshold


SCALE = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12, "f": 1e-15}


def spice_number(text):
    """A SPICE value such as 60, 9.91m, 10f or 1meg, as a float."""
    found = re.fullmatch(r"([-+]?(?:\d+\.?\d*|\.\d+)(?:e[-+]?\d+)?)(t|g|meg|k|m|u|n|p|f)?[a-z]*", text.strip().lower())
    if not found:
        raise ValueError(f"{text!r} is not a SPICE number")
    return float(found.group(1)) * SCALE.get(found.group(2), 1.0)


def growth_constant(rn_ohm, rm_ohm, lm_h):
    """Time constant of the crystal's swing, 2 Lm / (Rn - Rm), for negative resistance Rn."""
    if not (math.isfinite(rn_ohm) and math.isfinite(rm_ohm) and lm_h > 0 and rm_ohm > 0):
        raise ValueError(f"growth constant of Rn {rn_ohm}, Rm {rm_ohm}, Lm {lm_h}")
    if rn_ohm <= rm_ohm:
        raise ValueError(f"Rn {rn_ohm:.1f} ohm does not exceed Rm {rm_ohm:.1f} ohm: no growth")
    return 2 * lm_h / (rn_ohm - rm_ohm)


def jitter_at_swing(by_source, steady_pp, switch_pp, source="reference"):
    """Total jitter with source's share scaled by steady_pp / switch_pp, the other sources as they are.

    A comparator's edge jitter goes as one over the slope at its threshold, and the slope of a sine
    goes as its swing. A swing above the steady one is taken as the steady one.
    """
    if source not in by_source:
        raise ValueError(f"no {source} share in the budget")
    values = {name: float(value) for name, value in by_source.items()}
    if not all(math.isfinite(value) and value >= 0 for value in values.values()):
        raise ValueError("a share of the budget is not a finite positive number")
    if not (steady_pp > 0 and switch_pp > 0):
        raise ValueError(f"swings {steady_pp} and {switch_pp} V must be positive")
    scale = max(1.0, steady_pp / switch_pp)
    values[source] *= scale
    return math.sqrt(sum(value ** 2 for value in values.values()))


def shortest_pulses(events, t_from=None):
    """(shortest high or low pulse, shortest rise-to-rise period) of a clock given as (time, level) changes.

    Only pulses and periods that start at or after t_from count; the first change opens the first
    pulse. Raises unless two whole pulses and one whole period are found.
    """
    times, levels = [], []
    for when, level in events:
        if level not in (0, 1):
            raise ValueError(f"level {level} at {when} is not 0 or 1")
        if times and when < times[-1]:
            raise ValueError("events run backwards in time")
        if levels and level == levels[-1]:
            continue
        times.append(float(when))
        levels.append(level)
    times = np.array(times)
    levels = np.array(levels)
    start = -math.inf if t_from is None else t_from
    widths = [b - a for a, b in zip(times[:-1], times[1:]) if a >= start]
    rises = times[(levels == 1) & (times >= start)]
    if len(widths) < 2 or rises.size < 2:
        raise ValueError("fewer than two pulses or one period in the events")
    return float(min(widths)), float(np.min(np.diff(rises)))


def worst(figures, highest=True):
    """(key, value) of the highest figure, or of the lowest when highest is False."""
    if not figures:
        raise ValueError("no figures to choose from")
    for key, value in figures.items():
        if value is None or not math.isfinite(value):
            raise ValueError(f"figure of {key} is {value}")
    key = (max if highest else min)(figures, key=lambda name: figures[name])
    return key, figures[key]
