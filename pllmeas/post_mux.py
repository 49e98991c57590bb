"""Fabric clock figures of the bypass multiplexer run."""

import os
import sys

import numpy as np

from pllmeas import edges, post

DATA_FILE = "mux.txt"
ESCAPES_FILE = "mux_escapes.txt"

# rising edges closer than this belong to one burst of the PLL clock; the
# reference clock's are 62.5 ns apart
BURST_GAP = 5e-9

# escape from a stopped PLL clock
STOPPED_PERIODS = 3
ESCAPE_SKEW = 5e-9
CLEAR_SETTLE = 5e-9


def bursts(rises, gap=BURST_GAP):
    """Runs of at least two rising edges spaced less than gap apart."""
    rises = np.asarray(rises, dtype=float)
    if rises.size == 0:
        return []
    breaks = np.flatnonzero(np.diff(rises) >= gap) + 1
    return [run for run in np.split(rises, breaks) if run.size >= 2]


def latest_before(sources, targets):
    """Delay of each target from the last source edge before it (nan where none)."""
    index = np.searchsorted(sources, targets) - 1
    delays = np.full(targets.shape, np.nan)
    found = index >= 0
    delays[found] = targets[found] - sources[index[found]]
    return delays


def transition_times(t, v, low, high):
    """Rise times (low to high crossing) and fall times (high to low crossing)."""
    rise_low = edges.crossings(t, v, low, "rise")
    rise_high = edges.crossings(t, v, high, "rise")
    fall_high = edges.crossings(t, v, high, "fall")
    fall_low = edges.crossings(t, v, low, "fall")
    rise = latest_before(rise_low, rise_high)
    fall = latest_before(fall_high, fall_low)
    return rise[np.isfinite(rise)], fall[np.isfinite(fall)]


def path_delays(t, source, output, level, runs):
    """Rise and fall delays from source to output over the inner edges of each burst."""
    source_rises = edges.crossings(t, source, level, "rise")
    source_falls = edges.crossings(t, source, level, "fall")
    output_falls = edges.crossings(t, output, level, "fall")
    rise_delays, fall_delays = [], []
    for run in runs:
        if run.size < 3:
            continue
        inner = run[1:-1]
        falls = output_falls[(output_falls > run[1]) & (output_falls < run[-1])]
        rise_delays.append(latest_before(source_rises, inner))
        fall_delays.append(latest_before(source_falls, falls))
    if not rise_delays:
        raise ValueError("no burst of the PLL clock with three or more edges")
    rise = np.concatenate(rise_delays)
    fall = np.concatenate(fall_delays)
    if rise.size == 0 or fall.size == 0 or not (np.all(np.isfinite(rise)) and np.all(np.isfinite(fall))):
        raise ValueError("PLL clock edges missing ahead of the fabric clock's")
    return rise, fall


def check_pll_clock(t, source, level, runs, stopped=(), before=4, after=2):
    """Fail unless the PLL clock runs from before periods ahead of each burst to after periods past it.

    The bursts numbered in stopped end where the PLL clock stops, so only their start is checked.
    """
    source_rises = edges.crossings(t, source, level, "rise", allow_empty=True)
    if source_rises.size < 3:
        raise ValueError("PLL clock has fewer than three rising edges")
    period = np.median(np.diff(source_rises))
    targets = list(runs)
    targets += [run[0] - period * np.arange(1, before + 1) for run in runs]
    targets += [run[-1] + period * np.arange(1, after + 1) for number, run in enumerate(runs) if number not in stopped]
    lags = latest_before(source_rises, np.concatenate(targets))
    if not np.all(lags < period):
        raise ValueError("PLL clock not running through every burst at the fabric root")


def escape(t, data, half, ref_period, gate_fall, runs):
    """Figures of the escape from a stopped PLL clock that starts where gate falls.

    Returns the level at which the PLL clock stopped, the figures, the stretch
    that the period leaves out (from the stop to the rise of the first full
    fabric pulse from clk_ref) and the number of the burst that the stop ends.
    """
    fabric = data["clk_fabric"]
    vco_edges = edges.crossings(t, data["clk_vco"], half, "both", allow_empty=True)
    vco_rises = edges.crossings(t, data["clk_vco"], half, "rise", allow_empty=True)
    vco_edges = vco_edges[vco_edges < gate_fall]
    vco_rises = vco_rises[vco_rises < gate_fall]
    at = f"escape at {gate_fall * 1e9:.2f} ns"
    if vco_rises.size == 0:
        raise ValueError(f"{at}: the PLL clock never ran before it")
    stop = vco_edges[-1]
    if gate_fall - stop < STOPPED_PERIODS * ref_period:
        raise ValueError(f"{at}: the PLL clock stopped only {(gate_fall - stop) * 1e9:.1f} ns before it")

    # the fabric on the ring up to the stop
    ahead = [number for number, run in enumerate(runs) if run[0] < gate_fall]
    if not ahead:
        raise ValueError(f"{at}: no burst of the PLL clock at the fabric root before it")
    burst = ahead[-1]
    if not 0 < runs[burst][-1] - vco_rises[-1] < BURST_GAP:
        raise ValueError(f"{at}: the fabric root left the PLL clock before it stopped")
    if np.interp(stop, t, data["sel_pll"]) < half:
        raise ValueError(f"{at}: sel_pll is low where the PLL clock stops")
    sel_falls = edges.crossings(t, data["sel_pll"], half, "fall", allow_empty=True)
    sel_falls = sel_falls[sel_falls > stop]
    if sel_falls.size == 0 or abs(sel_falls[0] - gate_fall) > ESCAPE_SKEW:
        raise ValueError(f"{at}: sel_pll does not fall with gate")

    gate_rises = edges.crossings(t, data["gate"], half, "rise", allow_empty=True)
    gate_rises = gate_rises[gate_rises > gate_fall]
    if gate_rises.size == 0:
        raise ValueError(f"{at}: gate never rises again")
    gate_rise = gate_rises[0]

    # first fabric high pulse after the gate rise that follows a whole clk_ref high pulse, before the
    # next switch to the PLL
    sel_rises = edges.crossings(t, data["sel_pll"], half, "rise", allow_empty=True)
    sel_rises = sel_rises[sel_rises > gate_fall]
    until = sel_rises[0] if sel_rises.size else t[-1]
    ref_rises = edges.crossings(t, data["clk_ref"], half, "rise", allow_empty=True)
    ref_falls = edges.crossings(t, data["clk_ref"], half, "fall", allow_empty=True)
    fabric_rises = edges.crossings(t, fabric, half, "rise", allow_empty=True)
    fabric_falls = edges.crossings(t, fabric, half, "fall", allow_empty=True)
    first = None
    for rise in fabric_rises[(fabric_rises > gate_rise) & (fabric_rises < until)]:
        falls = fabric_falls[fabric_falls > rise]
        rise_index = np.searchsorted(ref_rises, rise) - 1
        if falls.size == 0 or rise_index < 0:
            continue
        fall_index = np.searchsorted(ref_falls, falls[0]) - 1
        if fall_index < 0:
            continue
        ref_rise, ref_fall = ref_rises[rise_index], ref_falls[fall_index]
        whole = ref_rise < ref_fall and not np.any((ref_rises > ref_rise) & (ref_rises < ref_fall))
        if whole and rise - ref_rise < BURST_GAP and falls[0] - ref_fall < BURST_GAP:
            first = (rise, falls[0])
            break
    if first is None:
        raise ValueError(f"{at}: the fabric never leaves the stopped ring (no full pulse from clk_ref after gate rises, "
                         f"{np.interp(gate_rise, t, fabric):.2f} V when it does)")

    held = (t >= gate_fall + CLEAR_SETTLE) & (t <= gate_rise)
    if not held.any():
        raise ValueError(f"{at}: no sample while gate is low")
    crossed = edges.crossings(t, fabric, half, "both", allow_empty=True)
    figures = {
        "ns": (first[1] - gate_fall) * 1e9,
        "stopped_v": float(np.interp(gate_fall, t, fabric)),
        "held_v": float(fabric[held].max()),
        "edges": int(np.count_nonzero((crossed > stop + BURST_GAP) & (crossed < first[0]))),
    }
    level = "high" if np.interp(gate_fall, t, data["clk_vco"]) >= half else "low"
    return level, figures, (stop, first[0]), burst


def read_escapes(path):
    """Number of escapes the deck ran, from its line "escapes N" (0 in a mismatch sample, else 2)."""
    if not os.path.isfile(path):
        raise ValueError(f"{path}: no such file")
    with open(path) as handle:
        words = handle.read().split()
    if len(words) != 2 or words[0] != "escapes" or words[1] not in ("0", "2"):
        raise ValueError(f"{path}: expected 'escapes 0' or 'escapes 2', read {' '.join(words)!r}")
    return int(words[1])


def measure(data, escape_count=2):
    for name in ("time", "clk_vco", "clk_fabric", "clk_ref", "sel_pll", "gate", "vdd"):
        if name not in data:
            raise ValueError(f"column {name} missing")
    t = data["time"]
    supply = float(np.median(data["vdd"]))
    if supply <= 0:
        raise ValueError("supply is not up")
    half = supply / 2
    fabric = data["clk_fabric"]

    if edges.crossings(t, data["clk_vco"], half, "rise", allow_empty=True).size < 3:
        raise ValueError("PLL clock has fewer than three rising edges")
    switches = edges.crossings(t, data["sel_pll"], half, "rise", allow_empty=True).size
    if switches == 0:
        raise ValueError("sel_pll never rises: no switch in the run")
    runs = bursts(edges.crossings(t, fabric, half, "rise", allow_empty=True))
    if len(runs) != switches:
        raise ValueError(f"{len(runs)} bursts of the PLL clock at the fabric root for {switches} switches to the PLL")

    # escapes: every gate fall after the release at power-up
    ref_rises = edges.crossings(t, data["clk_ref"], half, "rise", allow_empty=True)
    if ref_rises.size < 3:
        raise ValueError("clk_ref has fewer than three rising edges")
    ref_period = float(np.median(np.diff(ref_rises)))
    gate_rises = edges.crossings(t, data["gate"], half, "rise", allow_empty=True)
    if gate_rises.size == 0:
        raise ValueError("gate never rises")
    gate_falls = edges.crossings(t, data["gate"], half, "fall", allow_empty=True)
    gate_falls = gate_falls[gate_falls > gate_rises[0]]
    if escape_count not in (0, 2):
        raise ValueError(f"{escape_count} escapes: the deck runs 0 or 2")
    if escape_count == 0 and gate_falls.size:
        raise ValueError(f"gate falls at {gate_falls[0] * 1e9:.2f} ns in a run without escapes")
    escapes = {}
    skipped = []
    stopped = set()
    for gate_fall in gate_falls:
        level, figures, window, burst = escape(t, data, half, ref_period, gate_fall, runs)
        if level in escapes:
            raise ValueError(f"two escapes with the PLL clock stopped {level}")
        escapes[level] = figures
        skipped.append(window)
        stopped.add(burst)
    for level in ("high", "low"):
        if escape_count and level not in escapes:
            raise ValueError(f"no escape with the PLL clock stopped {level}")

    check_pll_clock(t, data["clk_vco"], half, runs, stopped)
    high, low = edges.pulses(t, fabric, half)
    rise, fall = transition_times(t, fabric, 0.1 * supply, 0.9 * supply)
    if rise.size == 0 or fall.size == 0:
        raise ValueError("no complete 10-90 % edge at the fabric root")
    switch_runs = [run for number, run in enumerate(runs) if number not in stopped]
    rise_delay, fall_delay = path_delays(t, data["clk_vco"], fabric, half, switch_runs)

    # from the first rising edge on, with the open interval after the last one, so a stopped clock reads long;
    # each escape, from the ring's stop to the first full pulse from clk_ref, is judged by escape_ns instead
    start = edges.crossings(t, fabric, half, "rise")[0]
    longest = 0.0
    for stop, restart in sorted(skipped):
        longest = max(longest, edges.longest_period(t, fabric, half, start, stop))
        start = restart
    longest = max(longest, edges.longest_period(t, fabric, half, start, t[-1]))

    figures = {
        "period_max_ns": longest * 1e9,
        "min_pulse_ns": min(high.min(), low.min()) * 1e9,
        "edge_ps": max(rise.max(), fall.max()) * 1e12,
        "skew_ps": abs(rise_delay.mean() - fall_delay.mean()) * 1e12,
    }
    if escapes:
        figures["escape_ns"] = max(escapes[level]["ns"] for level in escapes)
    for level in sorted(escapes):
        for name, value in escapes[level].items():
            figures[f"escape_{level}_{name}"] = value
    return figures


def main():
    escapes_path = os.path.join(os.environ.get("SIGNOFF_DIR", ""), ESCAPES_FILE)
    return post.run("post_mux", DATA_FILE, lambda data: measure(data, read_escapes(escapes_path)))


if __name__ == "__main__":
    sys.exit(main())
