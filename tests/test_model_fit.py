import math
import re
import sys
from pathlib import Path

import numpy as np
import pytest

from pllmeas import fit, loopgain

V_MID = 1.05


def test_ring_curve_recovers_a_parabola_in_either_order():
    voltages = np.array([0.97, 1.05, 1.13, 1.20])
    frequencies = 500e6 * np.exp(1.5 * (voltages - V_MID) - 0.5 * 4.0 * (voltages - V_MID) ** 2)
    for order in (slice(None), slice(None, None, -1)):
        f_mid, gain, curvature = fit.ring_curve(voltages[order], frequencies[order], V_MID)
        assert f_mid == pytest.approx(500e6, rel=1e-9)
        assert gain == pytest.approx(1.5, rel=1e-9)
        assert curvature == pytest.approx(-4.0, rel=1e-9)


def test_ring_curve_two_points_is_a_line():
    f_mid, gain, curvature = fit.ring_curve([1.0, 1.1], [400e6, 400e6 * math.exp(0.2)], V_MID)
    assert gain == pytest.approx(2.0)
    assert curvature == 0.0
    assert f_mid == pytest.approx(400e6 * math.exp(0.1))


@pytest.mark.parametrize("voltages, frequencies", [
    ([1.0, 1.1, 1.2], [500e6, 450e6, 400e6]),
    ([1.0], [500e6]),
    ([1.0, 1.0, 1.1], [400e6, 410e6, 420e6]),
    ([1.0, 1.1], [400e6]),
    ([1.0, float("nan")], [400e6, 420e6]),
    ([1.0, 1.1], [-1.0, 420e6]),
    ([], []),
])
def test_ring_curve_rejects_bad_points(voltages, frequencies):
    with pytest.raises(ValueError):
        fit.ring_curve(voltages, frequencies, V_MID)


def test_curve_voltage_and_gain_invert_the_curve():
    curve = (494e6, 1.48, -4.45)
    v = fit.curve_voltage(curve, 512e6, V_MID)
    assert fit.curve_frequency(curve, v, V_MID) == pytest.approx(512e6, rel=1e-12)
    assert v > V_MID
    assert fit.curve_gain(curve, v, V_MID) == pytest.approx(1.48 - 4.45 * (v - V_MID))
    below = fit.curve_voltage(curve, 450e6, V_MID)
    assert below < V_MID
    with pytest.raises(ValueError):
        fit.curve_voltage(curve, 5e9, V_MID)
    with pytest.raises(ValueError):
        fit.curve_voltage((494e6, -1.0, 0.0), 512e6, V_MID)


def test_loop_filter_recovers_its_elements():
    r, c1, c2 = 6.96e3, 109e-12, 2.92e-12
    frequencies = np.array([1e3, 1.3e6, 2e8])
    impedances = fit.filter_impedance(frequencies, r, c1, c2)
    found = fit.loop_filter(frequencies, impedances)
    assert found[0] == pytest.approx(r, rel=2e-3)
    assert found[1] == pytest.approx(c1, rel=2e-3)
    assert found[2] == pytest.approx(c2, rel=2e-3)


@pytest.mark.parametrize("case", ["inductive", "lengths", "order", "nan", "short"])
def test_loop_filter_rejects_garbled_impedance(case):
    frequencies = np.array([1e3, 1.3e6, 2e8])
    impedances = fit.filter_impedance(frequencies, 6.96e3, 109e-12, 2.92e-12)
    if case == "inductive":
        impedances = np.conj(impedances)
    elif case == "lengths":
        impedances = impedances[:2]
    elif case == "order":
        frequencies = frequencies[::-1]
    elif case == "nan":
        impedances[1] = np.nan
    elif case == "short":
        frequencies, impedances = frequencies[:2], impedances[:2]
    with pytest.raises(ValueError):
        fit.loop_filter(frequencies, impedances)


def test_equivalent_pole_of_a_single_pole():
    pole = 121e6
    response = 1 / (1 + 1j * 10e6 / pole)
    assert fit.equivalent_pole(10e6, response) == pytest.approx(pole)
    with pytest.raises(ValueError):
        fit.equivalent_pole(10e6, np.conj(response))
    with pytest.raises(ValueError):
        fit.equivalent_pole(10e6, 0)
    with pytest.raises(ValueError):
        fit.equivalent_pole(-1.0, response)


def test_crossover_of_a_plain_loop():
    # with C2 tiny, no delay worth speaking of and a far regulator pole, |L| = 1 solves by hand
    icp, r, c1, gain, f_ref = 30e-6, 7e3, 100e-12, 1.5e-3, 16e9
    f_unity, margin = loopgain.crossover(icp, r, c1, 1e-18, gain, f_ref, 1e15)
    omega = 2 * math.pi * f_unity
    magnitude = icp * gain * f_ref / omega * math.hypot(r, 1 / (omega * c1))
    assert magnitude == pytest.approx(1, rel=1e-6)
    assert margin == pytest.approx(math.degrees(math.atan(omega * r * c1)), abs=0.05)


def test_crossover_follows_gain_and_margin_takes_every_lag():
    base = dict(icp=30.1e-6, r=6.96e3, c1=109e-12, c2=2.92e-12, f_ref=16e6, reg_pole_hz=121e6)
    low = loopgain.crossover(gain_per_v=1.0, **base)
    high = loopgain.crossover(gain_per_v=2.0, **base)
    assert 1.7 < high[0] / low[0] < 2.2
    f_unity, margin = loopgain.crossover(gain_per_v=1.48, **base)
    omega = 2 * math.pi * f_unity
    c_series = 109e-12 * 2.92e-12 / (109e-12 + 2.92e-12)
    lags = math.degrees(math.atan(omega * 6.96e3 * 109e-12) - math.atan(omega * 6.96e3 * c_series)
                        - omega * 0.5 / 16e6 - math.atan(f_unity / 121e6))
    assert margin == pytest.approx(lags, abs=1e-6)
    with pytest.raises(ValueError):
        loopgain.crossover(gain_per_v=-1.0, **base)


def test_spur_from_a_known_charge():
    r, c1, c2, gain, f_vco, f_ref, pole = 6.96e3, 109e-12, 2.92e-12, 1.5, 512e6, 16e6, 121e6
    charge = 1e-15
    ripple = 2 * charge * f_ref * abs(fit.filter_impedance(f_ref, r, c1, c2)) / math.hypot(1, f_ref / pole)
    expected = 20 * math.log10(gain * f_vco * ripple / f_ref / 2)
    assert loopgain.reference_spur_dbc(charge, r, c1, c2, gain, f_vco, f_ref, pole) == pytest.approx(expected)
    assert loopgain.reference_spur_dbc(-charge, r, c1, c2, gain, f_vco, f_ref, pole) == pytest.approx(expected)
    doubled = loopgain.reference_spur_dbc(2 * charge, r, c1, c2, gain, f_vco, f_ref, pole)
    assert doubled - expected == pytest.approx(20 * math.log10(2))
    with pytest.raises(ValueError):
        loopgain.reference_spur_dbc(0.0, r, c1, c2, gain, f_vco, f_ref, pole)
    with pytest.raises(ValueError):
        loopgain.reference_spur_dbc(float("nan"), r, c1, c2, gain, f_vco, f_ref, pole)


def near_case(threshold, comeback=False):
    """Reference clock, an UP pulse a cycle growing 0.25 ns each cycle, and near as the detector would set it."""
    sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "benches"))
    import model

    period = 62.5e-9
    t = np.arange(0, 20 * period, 10e-12)
    phase = np.mod(t - 10e-9, period)
    clk_ref = np.where((t >= 10e-9) & (phase < period / 2), 1.8, 0.0)
    cycle = np.floor((t - 10e-9) / period).astype(int)
    lags = np.concatenate([[0.4e-9] * model.NEAR_LEAD_CYCLES, model.NEAR_LAGS, [4.5e-9] * 20])
    width = lags[np.clip(cycle, 0, None)]
    up = np.where((t >= 10e-9) & (phase < width), 1.8, 0.0)
    short = width < threshold
    if comeback:
        short = short | (cycle == 14)
    # near follows the last pulse from the falling reference edge of its cycle
    near = np.where((t >= 10e-9) & (phase >= period / 2) & short, 1.8, 0.0)
    near = np.where((t >= 10e-9) & (phase < period / 2) & np.roll(short, int(period / 2 / 10e-12)), 1.8, near)
    return model, t, clk_ref, up, np.zeros_like(t), near


def test_near_threshold_between_the_bracketing_pulses():
    model, t, clk_ref, up, dn, near = near_case(2.1e-9)
    assert model.near_threshold(t, clk_ref, up, dn, near, 0.9) == pytest.approx(2.125e-9, abs=20e-12)
    # the same with the pulse on dn
    assert model.near_threshold(t, clk_ref, dn, up, near, 0.9) == pytest.approx(2.125e-9, abs=20e-12)


@pytest.mark.parametrize("threshold, comeback", [(0.1e-9, False), (10e-9, False), (2.1e-9, True)])
def test_near_threshold_rejects_a_wrong_near(threshold, comeback):
    model, t, clk_ref, up, dn, near = near_case(threshold, comeback)
    with pytest.raises(model.BenchError):
        model.near_threshold(t, clk_ref, up, dn, near, 0.9)


def limit_case(up_width, dn_width=0.4e-9):
    sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "benches"))
    import model

    period = 62.5e-9
    t = np.arange(0, 8 * period, 10e-12)
    phase = np.mod(t - model.CLOCK_DELAY, period)
    running = t >= model.CLOCK_DELAY
    up = np.where(running & (phase < up_width), 1.8, 0.0)
    dn = np.where(running & (phase >= model.LIMIT_LAG) & (phase < model.LIMIT_LAG + dn_width), 1.8, 0.0)
    return model, t, up, dn


def test_limit_width_reads_the_cut_pulse():
    model, t, up, dn = limit_case(2.3e-9)
    assert model.limit_width(t, up, dn, 0.9) == pytest.approx(2.3e-9, abs=20e-12)
    model, t, up, dn = limit_case(1.2e-9)
    assert model.limit_width(t, up, dn, 0.9) == pytest.approx(1.2e-9, abs=20e-12)
    # DN cut before it starts
    assert model.limit_width(t, up, np.zeros_like(t), 0.9) == pytest.approx(1.2e-9, abs=20e-12)


@pytest.mark.parametrize("up_width, dn_width", [(8e-9, 0.4e-9), (2.3e-9, 7.5e-9)])
def test_limit_width_rejects_an_uncut_pulse(up_width, dn_width):
    model, t, up, dn = limit_case(up_width, dn_width)
    with pytest.raises(model.BenchError):
        model.limit_width(t, up, dn, 0.9)


def test_limit_width_needs_pulses():
    model, t, up, dn = limit_case(2.3e-9)
    with pytest.raises(model.BenchError):
        model.limit_width(t, np.zeros_like(t), dn, 0.9)


def test_limit_deck_runs_long_enough_for_the_median():
    model, t, up, dn = limit_case(2.3e-9)
    deck = model.pump_limit_deck("header.spice", "netlist.spice", Path("run"), 1.8)
    stop = float(re.search(r"(?m)^tran 0\.1n (\S+) 0 0\.5n$", deck).group(1))
    inside = t <= stop
    high, _ = model.edges.pulses(t[inside], up[inside], 0.9, model.CLOCK_DELAY + 0.5 * model.T_REF)
    assert high.size == model.LIMIT_CYCLES >= 3
    assert model.limit_width(t[inside], up[inside], dn[inside], 0.9) == pytest.approx(2.3e-9, abs=20e-12)
    # each case in its own deck, the near deck without the limit's detector
    assert "xpfd_l" in deck and "xpfd_n" not in deck
    near = model.pump_near_deck("header.spice", "netlist.spice", Path("run"), 1.8)
    assert "xpfd_n" in near and "xpfd_l" not in near


def bench():
    sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "benches"))
    import model
    return model


def locked_waves(model, up_width, dn_width, up_current=20e-6, dn_current=20e-6):
    """Two reference cycles with an UP and a DN pulse each, and the pump current they steer."""
    t = np.arange(0.0, model.LOCKED_STOP, 1e-12)
    phase = np.mod(t - 10e-9, model.T_REF)
    up = np.where((t >= 10e-9) & (phase < up_width), 1.8, 0.0)
    dn = np.where((t >= 10e-9) & (phase < dn_width), 1.8, 0.0)
    current = up / 1.8 * up_current - dn / 1.8 * dn_current
    return t, up, dn, current


def test_locked_case_charge_and_widths():
    model = bench()
    t, up, dn, current = locked_waves(model, 400e-12, 430e-12)
    charge, widths = model.locked_case(t, up, dn, current, 0.9)
    assert charge == pytest.approx(-20e-6 * 30e-12, rel=0.01)
    assert widths == pytest.approx([400e-12, 430e-12], abs=2e-12)

    # UP and DN swapped: the charge and the widths follow
    charge, widths = model.locked_case(t, dn, up, -current, 0.9)
    assert charge == pytest.approx(20e-6 * 30e-12, rel=0.01)
    assert widths == pytest.approx([430e-12, 400e-12], abs=2e-12)

    # a steady leakage adds its charge over exactly one reference period
    charge, _ = model.locked_case(t, up, dn, current + 1e-9, 0.9)
    assert charge == pytest.approx(-20e-6 * 30e-12 + 1e-9 * model.T_REF, rel=0.01)


def test_locked_case_rejects_a_short_run_or_a_missing_pulse():
    model = bench()
    t, up, dn, current = locked_waves(model, 400e-12, 430e-12)
    short = t < model.LOCKED_FROM + 0.5 * model.T_REF
    with pytest.raises(model.BenchError):
        model.locked_case(t[short], up[short], dn[short], current[short], 0.9)
    with pytest.raises(model.BenchError):
        model.locked_case(t, np.zeros_like(up), dn, current, 0.9)
    late = t >= model.LOCKED_FROM + 1e-9
    with pytest.raises(model.BenchError):
        model.locked_case(t[late], up[late], dn[late], current[late], 0.9)


MIDS = np.array([253, 283, 321, 371, 431, 518, 617, 733]) * 1e6


def test_lock_candidates_per_ratio():
    model = bench()
    assert model.lock_candidates(MIDS, (24, 28, 32), 2) == [3, 4, 5]
    assert model.lock_candidates(MIDS, (32,), 1) == [5]
    assert model.lock_candidates(MIDS, (32,), 2) == [4, 5]
    assert model.lock_candidates(MIDS, (24,), 1) == [3]


def test_every_curve_fills_the_other_bands_from_the_nearest_fitted():
    model = bench()
    curves = model.every_curve({5: (517e6, 2.3, -5.7)}, MIDS)
    assert len(curves) == model.BANDS
    assert curves[5] == (517e6, 2.3, -5.7)
    assert curves[0] == (253e6, 2.3, -5.7)
    assert curves[7] == (733e6, 2.3, -5.7)
    mixed = model.every_curve({3: (370e6, 2.4, -3.9), 5: (517e6, 2.3, -5.7)}, MIDS)
    assert mixed[2][1:] == (2.4, -3.9)
    assert mixed[7][1:] == (2.3, -5.7)
    with pytest.raises(model.BenchError):
        model.every_curve({}, MIDS)


def test_edge_grid_holds_the_step_at_every_clock_edge():
    model = bench()
    values = np.array(model.edge_grid(1.8).split(), dtype=float)
    times = values[0::2]
    assert np.all(np.diff(times) > 0) and times[-1] < model.LOCKED_STOP
    for edge in (10e-9, 41.25e-9, 72.5e-9, 103.75e-9):
        near = times[(times >= edge) & (times <= edge + 1.2e-9)]
        assert near.size > 0.9 * 1.2e-9 / model.LOCKED_EDGE_STEP
        assert np.max(np.diff(near)) == pytest.approx(model.LOCKED_EDGE_STEP, rel=1e-6)
    # nothing between the windows
    assert not np.any((times > 13e-9) & (times < 41e-9))


def test_locked_deck_loads_the_clocks_with_every_detector():
    model = bench()
    deck = model.pump_locked_deck("h", "n", Path("/tmp"), 1.8, [1.05], "pump_locked")
    assert deck.count(" pfd\n") == model.LOCKED_LOADS
    assert deck.count(" charge_pump\n") == 1
    assert "i(vc_z0)" in deck and "vc_z1 " not in deck
    with pytest.raises(model.BenchError):
        model.run_locked("h", "n", Path("/tmp"), 1.8, [1.0] * (model.LOCKED_LOADS + 1), "pump_locked")
