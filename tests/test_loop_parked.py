import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))

import loop as bench  # noqa: E402
from pllmeas import loop as loopmeas  # noqa: E402

T_REF = bench.T_REF
VDD = 1.8
LEVEL = VDD / 2


def square(t, period, delay, high=0.5):
    """Logic wave that rises at delay + k * period, sampled on the time grid (a crossing reads within a step)."""
    phase = np.mod(t - delay, period) / period
    wave = np.where(phase < high, VDD, 0.0)
    return np.where(t < delay, 0.0, wave)


def grid(stop, step=0.25e-9):
    return np.arange(0, stop + step / 2, step)


def supply(t, milliwatts):
    """Source current that delivers the given power from VDD (negative, as ngspice gives it)."""
    return -np.full_like(t, milliwatts * 1e-3 / VDD)


def parked_data(running=True, period=T_REF * 1.0001, cycles=15, ring=None, fabric_skip=None, delay=10e-9):
    t = grid(cycles * T_REF)
    ref = square(t, period, delay) if running else np.zeros_like(t)
    fabric = square(t, period, delay + 2e-9) if running else np.zeros_like(t)
    if fabric_skip is not None:
        # one fabric pulse missing
        start = delay + 2e-9 + fabric_skip * period
        fabric[(t >= start) & (t < start + period)] = 0.0
    data = {"time": t, "vdd": np.full_like(t, VDD), "i(vsupply)": supply(t, 0.8), "clk_ref": ref,
            "clk_fabric": fabric, "xpll.clk_vco": np.zeros_like(t) if ring is None else ring(t)}
    return data


# settled_power

def test_settled_power_constant_known_answer():
    t = grid(10 * T_REF)
    bounds = np.arange(9) * T_REF + 0.5 * T_REF
    last, before = bench.settled_power(t, np.full_like(t, VDD), supply(t, 0.9), bounds, 4)
    assert last == pytest.approx(0.9e-3, rel=1e-9)
    assert before == pytest.approx(0.9e-3, rel=1e-9)


def test_settled_power_pulsed_known_answer():
    # 0.25 mA standing and 2 mA for a fifth of every period: 1.8 * (0.25 + 0.4) mA = 1.17 mW
    t = grid(10 * T_REF, T_REF / 400)
    pulse = square(t, T_REF, 0.0, high=0.2) / VDD
    current = -(0.25e-3 + 2e-3 * pulse)
    bounds = np.arange(9) * T_REF + 0.3 * T_REF
    last, before = bench.settled_power(t, np.full_like(t, VDD), current, bounds, 4)
    assert last == pytest.approx(1.17e-3, rel=2e-3)
    assert before == pytest.approx(1.17e-3, rel=2e-3)


def test_settled_power_returns_last_window_first():
    # 0.5 % higher in the last four periods, inside the 1 % tolerance
    t = grid(10 * T_REF)
    bounds = np.arange(9) * T_REF + 0.5 * T_REF
    current = np.where(t < bounds[4], -1e-3, -1.005e-3)
    last, before = bench.settled_power(t, np.full_like(t, VDD), current, bounds, 4)
    assert last == pytest.approx(1.809e-3, rel=1e-3)
    assert before == pytest.approx(1.8e-3, rel=1e-3)


@pytest.mark.parametrize("first, second", [(1e-3, 1.02e-3), (1.02e-3, 1e-3), (1e-3, 2e-3), (2e-3, 1e-3)])
def test_settled_power_unsettled_fails_both_orders(first, second):
    t = grid(10 * T_REF)
    bounds = np.arange(9) * T_REF + 0.5 * T_REF
    current = -np.where(t < bounds[4], first, second)
    with pytest.raises(ValueError, match="not settled"):
        bench.settled_power(t, np.full_like(t, VDD), current, bounds, 4)


def test_settled_power_swapped_sign_fails():
    t = grid(10 * T_REF)
    bounds = np.arange(9) * T_REF + 0.5 * T_REF
    with pytest.raises(ValueError, match="delivers"):
        bench.settled_power(t, np.full_like(t, VDD), -supply(t, 0.9), bounds, 4)


@pytest.mark.parametrize("bounds", [np.arange(8) * T_REF, np.array([0, 2, 1, 3, 4, 5, 6, 7, 8]) * T_REF,
                                    np.full(9, T_REF), np.arange(9) * T_REF + 5 * T_REF])
def test_settled_power_bad_bounds_fail(bounds):
    t = grid(10 * T_REF)
    with pytest.raises(ValueError):
        bench.settled_power(t, np.full_like(t, VDD), supply(t, 0.9), bounds, 4)


def test_settled_power_garbled_trace_fails():
    t = grid(10 * T_REF)
    bounds = np.arange(9) * T_REF + 0.5 * T_REF
    current = supply(t, 0.9)
    current[100] = np.nan
    with pytest.raises(ValueError):
        bench.settled_power(t, np.full_like(t, VDD), current, bounds, 4)
    with pytest.raises(ValueError):
        bench.settled_power(t, np.full_like(t, VDD), current[:-1], bounds, 4)


# parked_bounds

def test_running_bounds_are_the_last_reference_rises():
    period = T_REF * 1.0001
    data = parked_data(period=period)
    bounds = bench.parked_bounds(data, LEVEL, True, 4 * T_REF, 4)
    rises = 10e-9 + np.arange(20) * period
    rises = rises[rises < data["time"][-1]]
    assert bounds.size == 9
    assert bounds[-1] == pytest.approx(rises[-1], abs=0.25e-9)
    assert np.diff(bounds) == pytest.approx(np.full(8, period), abs=0.5e-9)


def test_stopped_bounds_are_nominal_periods_to_the_end():
    data = parked_data(running=False)
    bounds = bench.parked_bounds(data, LEVEL, False, 4 * T_REF, 4)
    assert bounds[-1] == data["time"][-1]
    assert np.diff(bounds) == pytest.approx(np.full(8, T_REF), rel=1e-12)


@pytest.mark.parametrize("running", [True, False])
def test_running_ring_fails(running):
    data = parked_data(running=running, ring=lambda t: square(t, 1 / 512e6, 0.1e-9))
    with pytest.raises(ValueError, match="ring runs"):
        bench.parked_bounds(data, LEVEL, running, 4 * T_REF)


def test_ring_started_late_fails():
    data = parked_data(ring=lambda t: np.where(t > 12 * T_REF, square(t, 1 / 512e6, 0.1e-9), 0.0))
    with pytest.raises(ValueError, match="ring runs"):
        bench.parked_bounds(data, LEVEL, True, 4 * T_REF)


def test_missing_fabric_edge_fails():
    with pytest.raises(ValueError, match="clk_fabric rose 7"):
        bench.parked_bounds(parked_data(fabric_skip=10), LEVEL, True, 4 * T_REF, 4)


def test_stuck_fabric_fails_with_crystal_running():
    data = parked_data()
    data["clk_fabric"] = np.zeros_like(data["time"])
    with pytest.raises(ValueError, match="clk_fabric rose 0"):
        bench.parked_bounds(data, LEVEL, True, 4 * T_REF)


def test_running_reference_fails_when_stopped_is_claimed():
    with pytest.raises(ValueError, match="crystal stopped"):
        bench.parked_bounds(parked_data(running=True), LEVEL, False, 4 * T_REF)


def test_stopped_reference_fails_when_running_is_claimed():
    with pytest.raises(ValueError, match="clk_ref rises"):
        bench.parked_bounds(parked_data(running=False), LEVEL, True, 4 * T_REF)


@pytest.mark.parametrize("running", [True, False])
def test_short_run_fails(running):
    data = parked_data(running=running, cycles=11)
    with pytest.raises(ValueError):
        bench.parked_bounds(data, LEVEL, running, 4 * T_REF, 4)


@pytest.mark.parametrize("name", ["time", "vdd", "i(vsupply)", "clk_ref", "clk_fabric", "xpll.clk_vco"])
def test_missing_vector_fails(name):
    data = parked_data()
    del data[name]
    with pytest.raises(ValueError, match="missing"):
        bench.parked_bounds(data, LEVEL, True, 4 * T_REF)


def test_garbled_vector_fails():
    data = parked_data()
    data["clk_ref"] = data["clk_ref"].copy()
    data["clk_ref"][500] = np.nan
    with pytest.raises(ValueError):
        bench.parked_bounds(data, LEVEL, True, 4 * T_REF)


def test_settling_outside_the_run_fails():
    data = parked_data()
    with pytest.raises(ValueError, match="outside"):
        bench.parked_bounds(data, LEVEL, True, 20 * T_REF)


@pytest.mark.parametrize("slow", [1.0, 1.05, 1.09])
@pytest.mark.parametrize("delay", [1e-9, 20e-9, 40e-9, 60e-9])
def test_deck_length_holds_both_windows(slow, delay):
    stop = (bench.PARKED_SETTLE_CYCLES + 2 * bench.PARKED_WINDOW_CYCLES + 1.5)
    for running in (True, False):
        data = parked_data(running=running, period=T_REF * slow, cycles=stop, delay=delay)
        bounds = bench.parked_bounds(data, LEVEL, running, bench.PARKED_SETTLE_CYCLES * T_REF)
        assert bounds.size == 2 * bench.PARKED_WINDOW_CYCLES + 1


# deck

@pytest.mark.parametrize("running", [True, False])
def test_deck_parks_the_loop(tmp_path, running):
    blocks = bench.split_top(tmp_path)
    assert "xring" in blocks and "xregulator" in blocks and "xout_buffer" in blocks
    deck = bench.parked_deck("nokit_header.spice", "nokit_cells.spice", tmp_path, VDD, "parked", running, blocks)
    for control in ("reg_en", "preset", "pump_en", "boost", "locked", "sel_pll"):
        assert f"\nv{control} {control} 0 0.0\n" in deck
    assert "\nvratio0 ratio0 0 1.8\n" in deck and "\nvband2 band2 0 1.8\n" in deck
    assert ("crystal ikick=" in deck) == running
    assert ("xcrystal_pins xi xo crystal_shunt" in deck) != running
    assert all(f"vsupply_{block} vdd vdd_{block} 0" in deck for block in blocks)
    stop = float(deck.split("\ntran ")[1].split()[1])
    assert stop == pytest.approx((bench.PARKED_SETTLE_CYCLES + 2 * bench.PARKED_WINDOW_CYCLES + 1.5) * T_REF)
    assert loopmeas.grid_distance(T_REF, bench.PARKED_STEP) >= bench.GRID_CLEARANCE
    split = (tmp_path / "pll_top_split.spice").read_text()
    instances = [line.split() for line in split.splitlines() if line.startswith("x")]
    assert len(instances) == len(blocks) and not any("vdd" in words for words in instances)
