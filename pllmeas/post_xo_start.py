"""Start-up figures of the crystal oscillator from the xo_start run."""

import sys

import numpy as np

from pllmeas import edges, post

DATA_FILE = "xo_start.txt"
CYCLE = 1 / 16e6

# fit window of the growth, as fractions of the swing at release; the
# amplifier is still linear below about a fifth of it
FIT_LOW = 0.02
FIT_HIGH = 0.2
SETTLE = 2e-6

# the swing dips while the bias steps down after the release; the run must go
# on at least this many times the dip's delay, or a dropout could lie past its end
TAIL_PER_DIP = 1.5
BLOCK = 16
FALL = 1e-3

# time grid after the release: the crystal's period lengthens with the square
# of the step, so the steps are held to a root mean square over time, and a
# clk_ref edge crossed in one long step reads late by up to that step
TAIL_STEP = 1.25e-9
EDGE_STEP = 0.15e-9


def envelope(t, v, cycle=CYCLE, t_from=None, t_to=None):
    """Peak-to-peak swing of v in whole cycles, as (cycle centres, swings)."""
    t = np.asarray(t, dtype=float)
    v = np.asarray(v, dtype=float)
    start = t[0] if t_from is None else t_from
    stop = t[-1] if t_to is None else t_to
    count = int((stop - start) // cycle)
    if count < 1:
        raise ValueError("window shorter than one cycle")
    index = np.floor((t - start) / cycle).astype(int)
    keep = (index >= 0) & (index < count)
    index, values = index[keep], v[keep]
    high = np.full(count, -np.inf)
    low = np.full(count, np.inf)
    np.maximum.at(high, index, values)
    np.minimum.at(low, index, values)
    filled = np.isfinite(high) & np.isfinite(low)
    if not np.any(filled):
        raise ValueError("no samples in the window")
    centres = start + (np.arange(count) + 0.5) * cycle
    return centres[filled], (high - low)[filled]


def growth_tau(centres, swings, low, high):
    """Time constant of an exponential growth fitted where low <= swing <= high."""
    if not 0 < low < high:
        raise ValueError("fit window must satisfy 0 < low < high")
    # the last rise from low to high only, found backwards from the end, so the
    # supply ramp's transient stays out of the fit
    not_above = np.flatnonzero(swings <= high)
    if not_above.size == 0:
        raise ValueError(f"swing never below {high:g} V")
    end = not_above[-1] + 1
    below = np.flatnonzero(swings[:end] < low)
    if below.size == 0:
        raise ValueError(f"swing never below {low:g} V before the growth")
    start = below[-1] + 1
    if end - start < 10:
        raise ValueError(f"only {end - start} cycles in the last rise from {low:g} to {high:g} V of swing")
    inside = slice(start, end)
    slope, _ = np.polyfit(centres[inside], np.log(swings[inside]), 1)
    if slope <= 0:
        raise ValueError("swing does not grow in the fit window")
    return 1 / slope


def last_fall(centres, swings, cycles=BLOCK, fall=FALL):
    """Time after which the swing, averaged over blocks of cycles, falls by no more than fall (relative) a block."""
    count = swings.size // cycles
    if count < 2:
        raise ValueError(f"fewer than {2 * cycles} cycles after the release")
    means = swings[:count * cycles].reshape(count, cycles).mean(axis=1)
    mids = centres[:count * cycles].reshape(count, cycles).mean(axis=1)
    falls = np.flatnonzero(means[1:] < means[:-1] * (1 - fall))
    return mids[falls[-1] + 1] if falls.size else mids[0]


def check_steps(t, clk, level, t_from, tail_step=TAIL_STEP, edge_step=EDGE_STEP):
    """Fail when the samples after t_from are too coarse for the clk_ref figures."""
    t = np.asarray(t, dtype=float)
    clk = np.asarray(clk, dtype=float)
    steps = np.diff(t[t >= t_from])
    if steps.size == 0:
        raise ValueError("no samples after the release")
    rms = np.sqrt(np.sum(steps ** 3) / np.sum(steps))
    if rms > tail_step:
        raise ValueError(f"steps after the release are {rms * 1e9:.3f} ns (root mean square over time), more than {tail_step * 1e9:.2f} ns")

    above = clk >= level
    change = np.flatnonzero(above[1:] != above[:-1])
    change = change[t[change + 1] >= t_from]
    if change.size:
        jumps = t[change + 1] - t[change]
        worst = int(np.argmax(jumps))
        if jumps[worst] > edge_step:
            raise ValueError(f"clk_ref crosses {level:g} V at {t[change[worst]] * 1e6:.3f} us in one step of {jumps[worst] * 1e9:.3f} ns, more than {edge_step * 1e9:.2f} ns")


def measure(data):
    for name in ("time", "xo", "clk_ref", "boost", "vdd"):
        if name not in data:
            raise ValueError(f"column {name} missing")
    t = data["time"]
    half = data["vdd"][-1] / 2
    if half <= 0:
        raise ValueError("supply is not up at the end of the run")

    falls = edges.crossings(t, data["boost"], half, "fall", allow_empty=True)
    falls = falls[falls > SETTLE]
    if falls.size == 0:
        raise ValueError("boost never falls: no release in the run")
    release = falls[0]

    centres, swings = envelope(t, data["xo"], t_from=SETTLE, t_to=release)
    at_release = swings[-1]
    tau = growth_tau(centres, swings, FIT_LOW * at_release, FIT_HIGH * at_release)

    after, swings_after = envelope(t, data["xo"], t_from=release)
    dip = last_fall(after, swings_after) - release
    tail = t[-1] - release
    if dip * TAIL_PER_DIP > tail:
        raise ValueError(f"swing falls until {dip * 1e6:.1f} us after the release, too late in a tail of {tail * 1e6:.1f} us")

    check_steps(t, data["clk_ref"], half, release)
    longest = edges.longest_period(t, data["clk_ref"], half, t_from=release)
    high, low = edges.pulses(t, data["clk_ref"], half, t_from=release)
    return {
        "release_us": release * 1e6,
        "tau_us": tau * 1e6,
        "swing_dip_us": dip * 1e6,
        "clk_ref_period_max_ns": longest * 1e9,
        "clk_ref_pulse_min_ns": min(high.min(), low.min()) * 1e9,
    }


def main():
    return post.run("post_xo_start", DATA_FILE, measure)


if __name__ == "__main__":
    sys.exit(main())
