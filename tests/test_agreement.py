import numpy as np
import pytest

from pllmeas.agreement import agree_pct

F_REF = 16e6
T_REF = 1 / F_REF

# design values at tt
ICP = 30.1e-6
R = 6.96e3
C1 = 109e-12
C2 = 1.46e-12
GAIN = 1.48


def second_order(step, icp=ICP, r=R, c1=C1, c2=C2, gain=GAIN, cycles=None, offset=0.0):
    """Phase error at each reference edge of the averaged charge-pump loop after a phase step.

    The pump's mean current is Icp e f_ref for an error e (seconds, feedback late), and the
    feedback's period shortens by g dv of a reference period, so de/dt = -g dv. offset starts
    both filter nodes that far above the lock voltage, a frequency step.
    """
    if cycles is None:
        cycles = int(np.ceil(4 * R * C1 / T_REF))
    substeps = 64
    h = T_REF / substeps

    def slope(state):
        error, v_ctrl, v_zero = state
        current = icp * error * F_REF
        return np.array([-gain * v_ctrl, (current - (v_ctrl - v_zero) / r) / c2, (v_ctrl - v_zero) / (r * c1)])

    state = np.array([step, offset, offset])
    times, errors = [], []
    for k in range(cycles):
        times.append(k * T_REF)
        errors.append(state[0])
        for _ in range(substeps):
            k1 = slope(state)
            k2 = slope(state + 0.5 * h * k1)
            k3 = slope(state + 0.5 * h * k2)
            k4 = slope(state + h * k3)
            state = state + h / 6 * (k1 + 2 * k2 + 2 * k3 + k4)
    return np.array(times), np.array(errors)


STEP = 2e-9
WINDOW = 3 * R * C1


def test_itself_agrees_exactly():
    t, e = second_order(STEP)
    assert agree_pct(t, e, t, e, STEP, 0.0, WINDOW) == 0.0


def test_known_difference_and_both_orders():
    t = np.arange(20) * T_REF
    a = np.zeros(20)
    b = np.zeros(20)
    b[7] = 0.3e-9
    assert agree_pct(t, a, t, b, 1e-9, 0.0, t[-1]) == pytest.approx(30.0)
    assert agree_pct(t, b, t, a, 1e-9, 0.0, t[-1]) == pytest.approx(30.0)
    assert agree_pct(t, a, t, b, -2e-9, 0.0, t[-1]) == pytest.approx(15.0)


def test_edges_matched_within_a_tenth_of_a_period():
    t = np.arange(20) * T_REF
    shifted = t + 2e-9
    a = np.linspace(1e-9, 0, 20)
    assert agree_pct(t, a, shifted, a, 1e-9, 0.0, t[-1]) == pytest.approx(0.0)


def test_outside_window_ignored():
    t = np.arange(40) * T_REF
    a = np.zeros(40)
    b = np.zeros(40)
    b[35] = 5e-9
    assert agree_pct(t, a, t, b, 1e-9, 0.0, 20 * T_REF) == 0.0


# The averaged loop moves by 12.1 % (C1 halved) and 9.3 % (Icp*R up a quarter) of the step, under the
# 20 % agreement bound, so these cases stay as known misses.
@pytest.mark.xfail(strict=True, reason="known miss: the 20 % agreement bound does not separate these loops")
@pytest.mark.parametrize("scale", [{"c1": C1 / 2}, {"icp": ICP * 1.25}])
def test_wrong_filter_or_gain_fails_twenty_percent(scale):
    t, nominal = second_order(STEP)
    t_wrong, wrong = second_order(STEP, **scale)
    assert agree_pct(t, nominal, t_wrong, wrong, STEP, 0.0, WINDOW, min_window_s=WINDOW) > 20
    assert agree_pct(t_wrong, wrong, t, nominal, STEP, 0.0, WINDOW, min_window_s=WINDOW) > 20


@pytest.mark.parametrize("offset", [0.01, -0.01])
@pytest.mark.parametrize("scale", [{"c1": C1 / 2}, {"icp": ICP * 1.25}])
def test_wrong_loop_after_a_frequency_step_fails_twenty_percent(scale, offset):
    t, nominal = second_order(STEP, offset=offset)
    t_wrong, wrong = second_order(STEP, offset=offset, **scale)
    assert agree_pct(t, nominal, t_wrong, wrong, STEP, 0.0, WINDOW, min_window_s=WINDOW) > 20
    assert agree_pct(t_wrong, wrong, t, nominal, STEP, 0.0, WINDOW, min_window_s=WINDOW) > 20


def test_short_window_raises():
    t, e = second_order(STEP)
    with pytest.raises(ValueError):
        agree_pct(t, e, t, e, STEP, 0.0, 10 * T_REF, min_window_s=WINDOW)


@pytest.mark.parametrize("case", ["empty", "lengths", "nan", "backwards", "shifted", "missing", "step",
                                  "window", "spacing", "uncovered"])
def test_garbled_inputs_raise(case):
    t = np.arange(30) * T_REF
    e = np.linspace(1e-9, 0, 30)
    args = [t, e, t.copy(), e.copy(), 1e-9, 0.0, t[-1]]
    if case == "empty":
        args[0], args[1] = np.array([]), np.array([])
    elif case == "lengths":
        args[1] = e[:-1]
    elif case == "nan":
        args[3] = e.copy()
        args[3][4] = np.nan
    elif case == "backwards":
        args[2] = t[::-1].copy()
    elif case == "shifted":
        args[2] = t + 0.3 * T_REF
    elif case == "missing":
        keep = np.ones(30, dtype=bool)
        keep[10] = False
        args[2], args[3] = t[keep], e[keep]
    elif case == "step":
        args[4] = 0.0
    elif case == "window":
        args[5], args[6] = t[-1], 0.0
    elif case == "spacing":
        args[2] = np.arange(30) * 2 * T_REF
    elif case == "uncovered":
        args[0], args[1] = t[:10], e[:10]
        args[2], args[3] = t[:10], e[:10]
    with pytest.raises(ValueError):
        agree_pct(*args)
