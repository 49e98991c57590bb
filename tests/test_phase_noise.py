import math

import numpy as np
import pytest

from pllmeas import phase_noise as pn


def simple_loop(**changes):
    # C1 huge and C2, the regulator and the sampling delay negligible: G = Icp R Kvco / (N s)
    loop = {"icp_a": 10e-6, "r_ohm": 10e3, "c1_f": 1.0, "c2_f": 1e-21, "kvco_hz_per_v": 100e6, "n": 10,
            "f_ref_hz": 1e15, "reg_pole_hz": 1e15, "f_vco_hz": 1e9}
    loop.update(changes)
    return loop


def design_loop():
    return {"icp_a": 30e-6, "r_ohm": 6.95e3, "c1_f": 109e-12, "c2_f": 1.46e-12, "kvco_hz_per_v": 1.5 * 16e6 * 32,
            "n": 32, "f_ref_hz": 16e6, "reg_pole_hz": 100e6, "f_vco_hz": 512e6}


def test_crossover_of_a_known_loop():
    expected = 10e-6 * 10e3 * 100e6 / (2 * math.pi * 10)
    assert pn.crossover_hz(simple_loop()) == pytest.approx(expected, rel=1e-3)


def test_half_period_delay_lowers_the_margin():
    assert pn.phase_margin_deg(simple_loop()) == pytest.approx(90, abs=0.1)
    crossover = pn.crossover_hz(simple_loop())
    delayed = simple_loop(f_ref_hz=16e6)
    assert pn.phase_margin_deg(delayed) == pytest.approx(90 - 180 * crossover / 16e6, abs=0.1)


def test_regulator_pole_lowers_the_margin():
    gain = 10e-6 * 10e3 * 100e6 / 10
    pole = 1e6
    crossover = pole * math.sqrt((-1 + math.sqrt(1 + 4 * gain ** 2 / (2 * math.pi * pole) ** 2)) / 2)
    slow = simple_loop(reg_pole_hz=pole)
    assert pn.crossover_hz(slow) == pytest.approx(crossover, rel=1e-3)
    assert pn.phase_margin_deg(slow) == pytest.approx(90 - math.degrees(math.atan(crossover / pole)), abs=0.1)


def test_closed_loop_limits():
    loop = design_loop()
    to_output, from_vco = pn.closed_loop([1e3, 1e10], loop)
    assert abs(to_output[0]) == pytest.approx(32, rel=1e-3)
    assert abs(from_vco[0]) < 1e-3
    assert abs(to_output[1]) < 1e-3
    assert abs(from_vco[1]) == pytest.approx(1, rel=1e-3)


def test_design_loop_crossover_follows_the_hand_formula():
    loop = design_loop()
    hand = 30e-6 * 6.95e3 * 1.5 * 16e6 / (2 * math.pi)
    assert pn.crossover_hz(loop) == pytest.approx(hand, rel=0.05)


def test_missing_loop_value_raises():
    loop = design_loop()
    del loop["kvco_hz_per_v"]
    with pytest.raises(ValueError):
        pn.open_loop(1e6, loop)
    with pytest.raises(ValueError):
        pn.open_loop(1e6, dict(design_loop(), n=0))


def test_flat_spectrum_integrates_to_known_jitter():
    f = np.geomspace(1e4, 8e6, 50)
    level = 1e-12
    expected = math.sqrt(level * (8e6 - 1e4)) / (2 * math.pi * 512e6)
    assert pn.integrate_jitter(f, np.full(f.size, level), 512e6, 1e4, 8e6) == pytest.approx(expected, rel=1e-3)


def test_falling_spectrum_integrates_to_known_jitter():
    f = np.geomspace(1e4, 8e6, 50)
    spectrum = 1e-2 / f ** 2
    expected = math.sqrt(1e-2 * (1 / 1e4 - 1 / 8e6)) / (2 * math.pi * 512e6)
    assert pn.integrate_jitter(f, spectrum, 512e6, 1e4, 8e6) == pytest.approx(expected, rel=1e-3)


def test_integration_outside_the_spectrum_raises():
    f = np.geomspace(1e5, 8e6, 20)
    with pytest.raises(ValueError):
        pn.integrate_jitter(f, np.ones(f.size), 512e6, 1e4, 8e6)
    with pytest.raises(ValueError):
        pn.integrate_jitter(f, -np.ones(f.size), 512e6, 1e5, 8e6)


def test_edge_jitter_spreads_over_half_the_reference():
    sigma = 2e-12
    level = pn.edge_jitter_phase(sigma, 16e6)
    assert level * 8e6 == pytest.approx((2 * math.pi * 16e6 * sigma) ** 2, rel=1e-9)


def test_dbc_is_half_the_phase_spectrum():
    assert pn.dbc_hz(2e-10) == pytest.approx(-100, abs=1e-9)


def synthetic_edges(gamma, charge=3e-15, q_max=150e-15, count=40, cycles=6, drift=True):
    period = 2e-9
    kicks = 50e-9 + (cycles + 1 / count) * period * np.arange(count)
    rises = np.arange(400) * period + 0.3e-9
    phases = 2 * np.pi * np.mod((kicks - 0.3e-9) / period, 1.0)
    steps = -gamma(phases) * charge / q_max * period / (2 * np.pi)
    n = np.arange(rises.size)
    edges = rises + 0.7e-9
    if drift:
        edges = edges + 2e-12 * (n / n.size) ** 2
    for when, step in zip(kicks, steps):
        edges = edges + np.where(edges > when, step, 0.0)
    return edges, kicks, rises, period, charge, q_max


def test_isf_from_a_synthetic_phase_shift_table():
    edges, kicks, rises, period, charge, q_max = synthetic_edges(lambda phase: np.cos(phase) + 0.2)
    fitted, steps, residual = pn.phase_steps(edges, kicks)
    assert fitted == pytest.approx(period, rel=1e-6)
    assert residual < 1e-15
    phases = pn.kick_phases(kicks, rises, fitted)
    gamma = pn.isf_per_charge(steps, fitted, charge) * q_max
    rms, dc = pn.isf_stats(phases, gamma)
    assert dc == pytest.approx(0.2, abs=0.01)
    assert rms == pytest.approx(math.sqrt(0.5 + 0.04), rel=0.01)
    assert np.interp(0.0, phases, gamma, period=2 * math.pi) == pytest.approx(1.2, abs=0.02)


def test_isf_sign_follows_the_edge_delay():
    edges, kicks, rises, period, charge, q_max = synthetic_edges(lambda phase: np.full(phase.size, -0.5))
    fitted, steps, _ = pn.phase_steps(edges, kicks)
    assert np.all(steps > 0)
    _, dc = pn.isf_stats(pn.kick_phases(kicks, rises, fitted), pn.isf_per_charge(steps, fitted, charge) * q_max)
    assert dc == pytest.approx(-0.5, abs=0.01)


def test_drift_beyond_the_fit_shows_in_the_residual():
    edges, kicks, *_ = synthetic_edges(lambda phase: np.cos(phase))
    n = np.arange(edges.size)
    _, _, residual = pn.phase_steps(edges + 5e-12 * np.sin(12 * np.pi * n / n.size), kicks)
    assert residual > 0.5e-12


def test_kicks_too_close_raise():
    edges, kicks, *_ = synthetic_edges(lambda phase: np.cos(phase), cycles=3)
    with pytest.raises(ValueError):
        pn.phase_steps(edges, kicks)
    with pytest.raises(ValueError):
        pn.phase_steps(edges, kicks[::-1])


def test_ring_noise_white_and_flicker_terms():
    f = np.array([1e4, 1e6])
    phases = np.linspace(0, 2 * np.pi, 32, endpoint=False)
    bias = np.linspace(0, 2 * np.pi, 8, endpoint=False)
    g = 2e12
    white = np.full(bias.size, 1e-22)
    flicker = np.tile(np.array([1e-20, 1e-24]), (bias.size, 1))
    flat = pn.ring_phase_noise(f, phases, np.full(phases.size, g), bias, white, flicker, 5)
    expected = 2 * 5 * g ** 2 * (white[0] + flicker[0]) / (8 * math.pi ** 2 * f ** 2)
    assert flat == pytest.approx(expected, rel=1e-6)
    # a zero-mean sensitivity keeps only half the white term and none of the flicker
    wave = pn.ring_phase_noise(f, phases, g * np.cos(phases), bias, white, flicker, 5)
    assert wave == pytest.approx(2 * 5 * 0.5 * g ** 2 * white[0] / (8 * math.pi ** 2 * f ** 2), rel=0.02)


def test_read_spectrum(tmp_path):
    good = tmp_path / "good.txt"
    good.write_text(" frequency onoise_spectrum\n 1.0e4 2.0e-9\n 1.0e5 1.0e-9\n")
    f, density = pn.read_spectrum(good)
    assert list(f) == [1e4, 1e5]
    assert list(density) == [2e-9, 1e-9]


@pytest.mark.parametrize("text", ["", "frequency onoise\n1e4 2e-9\n", "1e4 2e-9\n1e5 abc\n", "1e4 2e-9\n1e5 1e-9 3\n",
                                  "1e5 2e-9\n1e4 1e-9\n", "1e4 nan\n1e5 1e-9\n"])
def test_garbled_spectrum_raises(tmp_path, text):
    bad = tmp_path / "bad.txt"
    bad.write_text(text)
    with pytest.raises(ValueError):
        pn.read_spectrum(bad)


def test_missing_spectrum_raises(tmp_path):
    with pytest.raises(ValueError):
        pn.read_spectrum(tmp_path / "absent.txt")
