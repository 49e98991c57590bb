"""Fabric clock figures of the bypass multiplexer run."""

import sys

import numpy as np

from pllmeas import edges, post

DATA_FILE = "mux.txt"

# rising edges closer than this belong to one burst of the PLL clock; the
# reference clock's are 62.5 ns apart
BURST_GAP = 5e-9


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


def check_pll_clock(t, source, level, runs, before=4, after=2):
    """Fail unless the PLL clock runs from before periods ahead of each burst to after periods past it."""
    source_rises = edges.crossings(t, source, level, "rise", allow_empty=True)
    if source_rises.size < 3:
        raise ValueError("PLL clock has fewer than three rising edges")
    period = np.median(np.diff(source_rises))
    targets = list(runs)
    targets += [run[0] - period * np.arange(1, before + 1) for run in runs]
    targets += [run[-1] + period * np.arange(1, after + 1) for run in runs]
    lags = latest_before(source_rises, np.concatenate(targets))
    if not np.all(lags < period):
        raise ValueError("PLL clock not running through every burst at the fabric root")


def measure(data):
    for name in ("time", "clk_vco", "clk_fabric", "sel_pll", "vdd"):
        if name not in data:
            raise ValueError(f"column {name} missing")
    t = data["time"]
    supply = float(np.median(data["vdd"]))
    if supply <= 0:
        raise ValueError("supply is not up")
    half = supply / 2
    fabric = data["clk_fabric"]

    switches = edges.crossings(t, data["sel_pll"], half, "rise", allow_empty=True).size
    if switches == 0:
        raise ValueError("sel_pll never rises: no switch in the run")
    runs = bursts(edges.crossings(t, fabric, half, "rise", allow_empty=True))
    if len(runs) != switches:
        raise ValueError(f"{len(runs)} bursts of the PLL clock at the fabric root for {switches} switches to the PLL")
    check_pll_clock(t, data["clk_vco"], half, runs)

    high, low = edges.pulses(t, fabric, half)
    rise, fall = transition_times(t, fabric, 0.1 * supply, 0.9 * supply)
    if rise.size == 0 or fall.size == 0:
        raise ValueError("no complete 10-90 % edge at the fabric root")
    rise_delay, fall_delay = path_delays(t, data["clk_vco"], fabric, half, runs)

    # from the first rising edge on, with the open interval after the last one, so a stopped clock reads long
    first = edges.crossings(t, fabric, half, "rise")[0]
    longest = edges.longest_period(t, fabric, half, first, t[-1])
    return {
        "period_max_ns": longest * 1e9,
        "min_pulse_ns": min(high.min(), low.min()) * 1e9,
        "edge_ps": max(rise.max(), fall.max()) * 1e12,
        "skew_ps": abs(rise_delay.mean() - fall_delay.mean()) * 1e12,
    }


def main():
    return post.run("post_mux", DATA_FILE, measure)


if __name__ == "__main__":
    sys.exit(main())
