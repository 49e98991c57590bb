import math

import numpy as np
import pytest

from pllmeas import switch

F = 16e6
VDD = 1.8


def staircase(levels, trip_pp, cycles=8, skip=2, misses=()):
    """A sine staircase at xo and an ideal comparator that rises once a cycle where the swing reaches trip_pp."""
    t = np.arange(0, len(levels) * cycles / F, 0.5e-9)
    step = np.minimum((t * F / cycles).astype(int), len(levels) - 1)
    swing = np.asarray(levels)[step]
    xo = 0.7 + swing / 2 * np.sin(2 * np.pi * F * t)
    on = (swing >= trip_pp) & ~np.isin(step, misses)
    clk = np.where(on & (np.sin(2 * np.pi * F * t) > 0), VDD, 0.0)
    # a quarter cycle early, so that each cycle's rise near its start falls inside
    windows = [((k * cycles + skip - 0.25) / F, ((k + 1) * cycles - 0.25) / F) for k in range(len(levels))]
    return t, xo, clk, windows, cycles - skip


def test_threshold_is_the_first_step_that_toggles_every_cycle():
    levels = [0.02 + 0.01 * k for k in range(10)]
    t, xo, clk, windows, judged = staircase(levels, 0.065)
    assert switch.comparator_threshold(t, xo, clk, VDD, windows, judged) == pytest.approx(0.07, abs=1e-3)


def test_a_missed_step_sets_the_threshold_back():
    levels = [0.02 + 0.01 * k for k in range(10)]
    t, xo, clk, windows, judged = staircase(levels, 0.045, misses=(5,))
    assert switch.comparator_threshold(t, xo, clk, VDD, windows, judged) == pytest.approx(0.08, abs=1e-3)


def test_no_threshold_when_the_last_step_misses():
    levels = [0.02 + 0.01 * k for k in range(6)]
    t, xo, clk, windows, judged = staircase(levels, 0.5)
    with pytest.raises(ValueError):
        switch.comparator_threshold(t, xo, clk, VDD, windows, judged)
    with pytest.raises(ValueError):
        switch.comparator_threshold(t, xo, clk, VDD, [], judged)


def test_growth_constant_of_the_crystal():
    assert switch.growth_constant(869.0, 60.0, 9.91e-3) == pytest.approx(2 * 9.91e-3 / 809.0)
    assert switch.growth_constant(332.0, 60.0, 9.91e-3) == pytest.approx(72.9e-6, rel=1e-3)
    with pytest.raises(ValueError):
        switch.growth_constant(50.0, 60.0, 9.91e-3)
    with pytest.raises(ValueError):
        switch.growth_constant(float("nan"), 60.0, 9.91e-3)


def test_jitter_at_a_smaller_swing_scales_the_reference_alone():
    shares = {"ring": 3.0, "reference": 4.0}
    assert switch.jitter_at_swing(shares, 0.8, 0.8) == pytest.approx(5.0)
    assert switch.jitter_at_swing(shares, 0.8, 0.4) == pytest.approx(math.hypot(3.0, 8.0))
    # a swing above the steady one does not lower the figure
    assert switch.jitter_at_swing(shares, 0.4, 0.8) == pytest.approx(5.0)
    with pytest.raises(ValueError):
        switch.jitter_at_swing({"ring": 3.0}, 0.8, 0.4)
    with pytest.raises(ValueError):
        switch.jitter_at_swing(shares, 0.8, 0.0)


def test_shortest_pulse_and_period():
    # 1 ns high, 1.2 ns low, then one short high of 0.7 ns and a low of 0.9 ns
    events = [(0.0, 1), (1.0e-9, 0), (2.2e-9, 1), (2.9e-9, 0), (3.8e-9, 1), (4.8e-9, 0), (6.0e-9, 1)]
    pulse, period = switch.shortest_pulses(events)
    assert pulse == pytest.approx(0.7e-9)
    assert period == pytest.approx(1.6e-9)
    # a short low pulse counts as well
    low = [(when, 1 - level) for when, level in events]
    assert switch.shortest_pulses(low)[0] == pytest.approx(0.7e-9)
    # only pulses from t_from on
    assert switch.shortest_pulses(events, t_from=3.0e-9)[0] == pytest.approx(1.0e-9)


def test_shortest_pulse_rejects_bad_events():
    with pytest.raises(ValueError):
        switch.shortest_pulses([(0.0, 1), (1e-9, 0)])
    with pytest.raises(ValueError):
        switch.shortest_pulses([(0.0, 1), (1e-9, 2), (2e-9, 1), (3e-9, 0)])
    with pytest.raises(ValueError):
        switch.shortest_pulses([(1e-9, 1), (0.0, 0), (2e-9, 1), (3e-9, 0)])


def test_worst_in_either_order():
    assert switch.worst({24: 9.0, 32: 12.0}) == (32, 12.0)
    assert switch.worst({32: 12.0, 24: 9.0}) == (32, 12.0)
    assert switch.worst({24: 0.9, 32: 0.7}, highest=False) == (32, 0.7)
    assert switch.worst({32: 0.7, 24: 0.9}, highest=False) == (32, 0.7)
    with pytest.raises(ValueError):
        switch.worst({})
    with pytest.raises(ValueError):
        switch.worst({24: None})


def test_spice_numbers():
    assert switch.spice_number("60") == 60.0
    assert switch.spice_number("9.91m") == pytest.approx(9.91e-3)
    assert switch.spice_number("10f") == pytest.approx(10e-15)
    assert switch.spice_number("1meg") == pytest.approx(1e6)
    assert switch.spice_number("3pF") == pytest.approx(3e-12)
    for bad in ("", "m", "1.2.3", "abc"):
        with pytest.raises(ValueError):
            switch.spice_number(bad)
