import numpy as np
import pytest

from pllmeas import post_mux

VDD = 1.8
STEP = 5e-12
VCO_PERIOD = 2e-9
SWITCHES = [(100e-9, 300e-9), (400e-9, 600e-9)]
BURSTS = [(110e-9, 140e-9), (410e-9, 440e-9)]
REF_PULSES = [(20e-9, 51.25e-9), (200e-9, 231.25e-9), (500e-9, 531.25e-9), (650e-9, 681.25e-9)]


def clock(t, rises, falls, rise_edge, fall_edge):
    # linear edges centred on the given half-supply crossings
    times, levels = [t[0]], [0.0]
    for rise, fall in zip(rises, falls):
        times += [rise - rise_edge / 2, rise + rise_edge / 2, fall - fall_edge / 2, fall + fall_edge / 2]
        levels += [0.0, VDD, VDD, 0.0]
    times.append(t[-1])
    levels.append(0.0)
    return np.interp(t, times, levels)


def run(rise_delay=0.40e-9, fall_delay=0.43e-9, rise_edge=100e-12, fall_edge=140e-12,
        short_high=None, short_in_last=False, bursts=BURSTS, ref_pulses=REF_PULSES, vco_windows=None):
    t = np.arange(0.0, 700e-9, STEP)
    vco_rises = np.arange(1e-9, 699e-9, VCO_PERIOD)
    vco_falls = vco_rises + VCO_PERIOD / 2
    running = np.ones(vco_rises.size, dtype=bool)
    if vco_windows is not None:
        running[:] = False
        for start, stop in vco_windows:
            running |= (vco_rises > start) & (vco_falls < stop)
    clk_vco = clock(t, vco_rises[running], vco_falls[running], 100e-12, 100e-12)

    rises = [rise for rise, _ in ref_pulses]
    falls = [fall for _, fall in ref_pulses]
    for number, (start, stop) in enumerate(bursts):
        inside = np.flatnonzero((vco_rises > start) & (vco_rises < stop))
        burst_rises = list(vco_rises[inside] + rise_delay)
        burst_falls = list(vco_falls[inside] + fall_delay)
        if short_high is not None:
            last = number == len(bursts) - 1
            if short_in_last and last:
                burst_falls[-1] = burst_rises[-1] + short_high
            elif not short_in_last and number == 0:
                burst_falls[0] = burst_rises[0] + short_high
        rises += burst_rises
        falls += burst_falls
    order = np.argsort(rises)
    clk_fabric = clock(t, np.array(rises)[order], np.array(falls)[order], rise_edge, fall_edge)

    sel = clock(t, [on for on, _ in SWITCHES], [off for _, off in SWITCHES], 50e-12, 50e-12)
    return {"time": t, "clk_vco": clk_vco, "clk_fabric": clk_fabric, "sel_pll": sel,
            "vdd": np.full_like(t, VDD)}


def test_known_figures():
    figures = post_mux.measure(run())
    # longest pulse is high (1 ns + 30 ps), shortest low (1 ns - 30 ps)
    assert figures["min_pulse_ns"] == pytest.approx(0.97, abs=2e-3)
    assert figures["edge_ps"] == pytest.approx(112, abs=1)
    assert figures["skew_ps"] == pytest.approx(30, abs=1)


def test_swapped_edges_and_delays():
    figures = post_mux.measure(run(rise_delay=0.43e-9, fall_delay=0.40e-9, rise_edge=140e-12, fall_edge=100e-12))
    assert figures["min_pulse_ns"] == pytest.approx(0.97, abs=2e-3)
    assert figures["edge_ps"] == pytest.approx(112, abs=1)
    assert figures["skew_ps"] == pytest.approx(30, abs=1)


@pytest.mark.parametrize("short_in_last", [False, True])
def test_short_pulse_first_or_last(short_in_last):
    figures = post_mux.measure(run(short_high=0.45e-9, short_in_last=short_in_last))
    assert figures["min_pulse_ns"] == pytest.approx(0.45, abs=2e-3)
    assert figures["skew_ps"] == pytest.approx(30, abs=1)


def test_half_width_pulse_is_caught():
    figures = post_mux.measure(run(short_high=0.9e-9))
    halved = post_mux.measure(run(short_high=0.45e-9))
    assert halved["min_pulse_ns"] == pytest.approx(figures["min_pulse_ns"] / 2, rel=0.01)


def test_missing_burst_fails():
    with pytest.raises(ValueError, match="bursts"):
        post_mux.measure(run(bursts=BURSTS[:1]))


def test_pll_clock_in_windows_about_the_bursts():
    # the PLL clock stopped away from the switches leaves every figure as it is
    windows = [(start - 10e-9, stop + 10e-9) for start, stop in BURSTS]
    assert post_mux.measure(run(vco_windows=windows)) == post_mux.measure(run())


@pytest.mark.parametrize("windows", [
    [(100e-9, 150e-9), (400e-9, 430e-9)],
    [(100e-9, 150e-9), (412e-9, 450e-9)],
    [(100e-9, 150e-9), (406e-9, 450e-9)],
    [(100e-9, 150e-9), (400e-9, 442e-9)],
])
def test_pll_clock_stopped_near_a_burst_fails(windows):
    # the second window ends inside its burst, starts inside it, starts two periods
    # ahead of it, or ends one period past it
    with pytest.raises(ValueError, match="PLL clock not running"):
        post_mux.measure(run(vco_windows=windows))


def test_flat_pll_clock_fails():
    data = run()
    data["clk_vco"] = np.zeros_like(data["time"])
    with pytest.raises(ValueError, match="PLL clock has fewer"):
        post_mux.measure(data)


def test_missing_column_fails():
    data = run()
    del data["clk_vco"]
    with pytest.raises(ValueError, match="clk_vco"):
        post_mux.measure(data)


def test_longest_period_between_edges():
    # the reference pulse at 200 ns to the second burst's first edge (411 ns plus the rise delay)
    figures = post_mux.measure(run())
    assert figures["period_max_ns"] == pytest.approx(211.4, abs=0.01)


def test_stopped_clock_reads_to_the_end_of_the_data():
    # no reference pulses after the second burst: its last edge (439 ns plus the rise delay) to 700 ns
    figures = post_mux.measure(run(ref_pulses=REF_PULSES[:2]))
    assert figures["period_max_ns"] == pytest.approx(260.6, abs=0.01)
