import numpy as np
import pytest

from pllmeas import edges


def clock(period, high, delay, cycles, edge=100e-12, step=10e-12, low_level=0.0, high_level=1.8):
    # trapezoid clock: rise starts at delay + k*period, high for `high` between 50 % points
    t = np.arange(0.0, delay + cycles * period + period, step)
    phase = np.mod(t - delay, period)
    v = np.interp(phase, [0, edge, high, high + edge, period], [low_level, high_level, high_level, low_level, low_level])
    v[t < delay] = low_level
    return t, v


def write(path, text):
    path.write_text(text)
    return str(path)


# crossings
def test_crossings_rise_and_fall_times():
    t, v = clock(10e-9, 3e-9, 2e-9, 4)
    rises = edges.crossings(t, v, 0.9, "rise")
    falls = edges.crossings(t, v, 0.9, "fall")
    assert rises[:3] == pytest.approx([2.05e-9, 12.05e-9, 22.05e-9], abs=1e-13)
    assert falls[:3] == pytest.approx([5.05e-9, 15.05e-9, 25.05e-9], abs=1e-13)
    both = edges.crossings(t, v, 0.9, "both")
    assert both[:4] == pytest.approx([2.05e-9, 5.05e-9, 12.05e-9, 15.05e-9], abs=1e-13)


def test_crossings_interpolate_between_samples():
    t = np.array([0.0, 1.0, 2.0])
    v = np.array([0.0, 0.4, 2.0])
    assert edges.crossings(t, v, 1.2)[0] == pytest.approx(1.5)


def test_crossings_reject_bad_edge_and_flat_signal():
    t, v = clock(10e-9, 3e-9, 2e-9, 2)
    with pytest.raises(ValueError):
        edges.crossings(t, v, 0.9, "up")
    with pytest.raises(ValueError):
        edges.crossings(t, np.zeros_like(t), 0.9)
    assert edges.crossings(t, np.zeros_like(t), 0.9, allow_empty=True).size == 0


# periods, pulses, frequency
def test_periods_and_frequency():
    t, v = clock(8e-9, 2e-9, 1e-9, 6)
    assert edges.periods(t, v, 0.9) == pytest.approx(np.full(6, 8e-9), abs=1e-13)
    assert edges.frequency(t, v, 0.9, 0.0, t[-1]) == pytest.approx(125e6, rel=1e-6)


def test_frequency_window_limits_edges():
    t, v = clock(8e-9, 2e-9, 1e-9, 6)
    with pytest.raises(ValueError):
        edges.frequency(t, v, 0.9, 10e-9, 15e-9)
    with pytest.raises(ValueError):
        edges.periods(t, v, 0.9, 20e-9, 10e-9)
    with pytest.raises(ValueError):
        edges.periods(t, v, 0.9, -1e-9, 10e-9)


def test_longest_period_of_running_clock():
    t, v = clock(8e-9, 2e-9, 1e-9, 6)
    assert edges.longest_period(t, v, 0.9) == pytest.approx(8e-9, abs=1e-13)
    assert edges.longest_period(t, v, 0.9, 0.0, 20e-9) == pytest.approx(8e-9, abs=1e-13)


def test_longest_period_counts_open_ends():
    t, v = clock(8e-9, 2e-9, 1e-9, 6)
    # rises at 1.05 + 8k ns: the lead-in is longest in the first window, the tail in the second
    assert edges.longest_period(t, v, 0.9, 5.0e-9, 12.0e-9) == pytest.approx(4.05e-9, abs=1e-13)
    assert edges.longest_period(t, v, 0.9, 15.0e-9, 24.0e-9) == pytest.approx(6.95e-9, abs=1e-13)
    assert edges.longest_period(t, np.zeros_like(t), 0.9, 10e-9, 30e-9) == pytest.approx(20e-9)


@pytest.mark.parametrize("stretched", [1, 4])
def test_longest_period_finds_stretch_in_either_place(stretched):
    t = np.arange(0.0, 80e-9, 10e-12)
    rises = [5e-9, 15e-9, 25e-9, 35e-9, 45e-9, 55e-9]
    rises = [rise + (3e-9 if number >= stretched else 0.0) for number, rise in enumerate(rises)]
    v = np.zeros_like(t)
    for rise in rises:
        v[(t >= rise) & (t < rise + 4e-9)] = 1.8
    assert edges.longest_period(t, v, 0.9, 2e-9, 62e-9) == pytest.approx(13e-9, abs=2e-11)


def test_clock_that_stops_reads_long():
    t, v = clock(62.5e-9, 31.25e-9, 10e-9, 40)
    running = edges.longest_period(t, v, 0.9, 100e-9, t[-1])
    v[t > 1.2e-6] = 0.0
    stopped = edges.longest_period(t, v, 0.9, 100e-9, t[-1])
    assert running == pytest.approx(62.5e-9, abs=1e-12)
    assert stopped == pytest.approx(t[-1] - 1.19755e-6, abs=1e-11)
    assert stopped > 10 * running
    assert edges.periods(t, v, 0.9, 100e-9, t[-1]).max() == pytest.approx(62.5e-9, abs=1e-12)


def fabric(switch, stop, end, step=5e-12):
    # 16 MHz bypass clock, 512 MHz after the switch, held low from stop on
    t = np.arange(0.0, end, step)
    bypass = np.mod(t, 62.5e-9) < 31.25e-9
    pll = np.mod(t - switch, 1.953125e-9) < 0.9765625e-9
    high = np.where(t < switch, bypass & (t < switch - 31.25e-9), pll)
    high &= t < stop
    return t, np.where(high, 1.8, 0.0)


def test_fabric_clock_that_stops_after_switch_reads_long():
    t, v = fabric(switch=250e-9, stop=1e-6, end=1.5e-6)
    assert edges.longest_period(t, v, 0.9, 300e-9, t[-1]) == pytest.approx(500e-9, abs=2e-9)
    t, v = fabric(switch=250e-9, stop=2e-6, end=1.5e-6)
    assert edges.longest_period(t, v, 0.9, 300e-9, t[-1]) == pytest.approx(1.953125e-9, abs=2e-11)


def test_longest_period_rejects_bad_window():
    t, v = clock(8e-9, 2e-9, 1e-9, 6)
    with pytest.raises(ValueError):
        edges.longest_period(t, v, 0.9, 20e-9, 10e-9)
    with pytest.raises(ValueError):
        edges.longest_period(t, v, 0.9, -1e-9, 10e-9)
    with pytest.raises(ValueError):
        edges.longest_period(t[:1], v[:1], 0.9)
    with pytest.raises(ValueError):
        edges.longest_period(t, np.full_like(t, np.nan), 0.9)


def test_pulses_high_and_low_not_swapped():
    t, v = clock(10e-9, 3e-9, 2e-9, 4)
    high, low = edges.pulses(t, v, 0.9)
    assert high == pytest.approx(np.full(high.size, 3e-9), abs=1e-13)
    assert low == pytest.approx(np.full(low.size, 7e-9), abs=1e-13)
    assert high.size == 5 and low.size == 4


def test_pulses_keep_complete_pulses_only():
    t, v = clock(10e-9, 3e-9, 2e-9, 4)
    high, low = edges.pulses(t, v, 0.9, 4e-9, 23e-9)
    assert high == pytest.approx([3e-9], abs=1e-13)
    assert low == pytest.approx([7e-9, 7e-9], abs=1e-13)


def test_pulses_find_short_pulse_in_either_place():
    t = np.arange(0.0, 60e-9, 10e-12)
    for short_first in (True, False):
        widths = [0.5e-9, 4e-9] if short_first else [4e-9, 0.5e-9]
        starts = [10e-9, 30e-9]
        v = np.zeros_like(t)
        for start, width in zip(starts, widths):
            v[(t >= start) & (t < start + width)] = 1.8
        high, low = edges.pulses(t, v, 0.9)
        assert min(high) == pytest.approx(0.5e-9, abs=2e-11)
        assert max(high) == pytest.approx(4e-9, abs=2e-11)


def test_pulses_without_complete_low_fail():
    t = np.linspace(0, 10e-9, 1001)
    v = np.where((t > 2e-9) & (t < 5e-9), 1.8, 0.0)
    with pytest.raises(ValueError):
        edges.pulses(t, v, 0.9)


# phase errors
def test_phase_errors_sign_and_pairing():
    ref = np.arange(10) * 62.5e-9
    offsets = np.array([3e-9, -1e-9, 0.2e-9, 0.0, -0.1e-9, 0.05e-9, 0.1e-9, -0.3e-9, 1e-9, -2e-9])
    fb = ref + offsets
    assert edges.phase_errors(ref, fb) == pytest.approx(offsets, abs=1e-15)
    times, errors = edges.paired_phase_errors(ref, fb)
    assert times == pytest.approx(ref)


def test_phase_errors_skip_far_feedback():
    ref = np.arange(6) * 62.5e-9
    fb = np.array([1e-9, 62.5e-9 + 40e-9, 3 * 62.5e-9 - 2e-9])
    times, errors = edges.paired_phase_errors(ref, fb)
    assert times == pytest.approx([0.0, 2 * 62.5e-9, 3 * 62.5e-9])
    assert errors == pytest.approx([1e-9, -22.5e-9, -2e-9], abs=1e-15)


def test_phase_errors_need_edges():
    with pytest.raises(ValueError):
        edges.phase_errors([0.0], [0.0])
    with pytest.raises(ValueError):
        edges.phase_errors([0.0, 62.5e-9], [])
    with pytest.raises(ValueError):
        edges.phase_errors([0.0, 62.5e-9], [200e-9])


# averages and power
def test_supply_power_sign_and_window():
    t = np.linspace(0, 10e-9, 101)
    current = np.where(t < 5e-9, -1e-3, -3e-3)
    voltage = np.full_like(t, 1.8)
    assert edges.supply_power(t, voltage, current, 6e-9, 10e-9) == pytest.approx(5.4e-3, rel=1e-9)
    assert edges.supply_power(t, voltage, current, 0.0, 4e-9) == pytest.approx(1.8e-3, rel=1e-9)
    assert edges.average(t, t, 2e-9, 4e-9) == pytest.approx(3e-9)


# wrdata files
def test_read_wrdata(tmp_path):
    path = write(tmp_path / "run.txt",
                 " time            v(clk_ref)      i(vsupply)\n"
                 " 0.0e+00  0.0e+00 -1.0e-03\n"
                 " 1.0e-09  1.8e+00 -2.0e-03\n")
    data = edges.read_wrdata(path)
    assert data["time"] == pytest.approx([0.0, 1e-9])
    assert data["clk_ref"] == pytest.approx([0.0, 1.8])
    assert data["v(clk_ref)"] is data["clk_ref"]
    assert data["i(vsupply)"] == pytest.approx([-1e-3, -2e-3])


@pytest.mark.parametrize("text", [
    "",
    " v(a) v(b)\n 0 1\n 1 2\n",
    " time v(a)\n 0 0\n 1e-9\n",
    " time v(a)\n 0 0\n 1e-9 zz\n",
    " time v(a)\n 0 0\n 1e-9 nan\n",
    " time v(a)\n 1e-9 0\n 0 1\n",
    " time v(a)\n 0 0\n",
])
def test_read_wrdata_rejects_garbled(tmp_path, text):
    with pytest.raises(ValueError):
        edges.read_wrdata(write(tmp_path / "bad.txt", text))


def test_read_wrdata_rejects_missing_file(tmp_path):
    with pytest.raises(ValueError):
        edges.read_wrdata(str(tmp_path / "absent.txt"))


def test_step_grid_covers_each_window_at_the_step():
    times = edges.step_grid([5e-9, 1e-9], 1e-9, 0.25e-9, 10e-9)
    assert times == pytest.approx(np.array([1.0, 1.25, 1.5, 1.75, 5.0, 5.25, 5.5, 5.75]) * 1e-9)
    # the stop time cuts the last window, and an edge after it is left out
    times = edges.step_grid([1e-9, 9.6e-9, 12e-9], 1e-9, 0.25e-9, 10e-9)
    assert times[-1] == pytest.approx(9.85e-9) and times.size == 6


@pytest.mark.parametrize("edge_list, window, step", [([1e-9, 1.5e-9], 1e-9, 0.25e-9), ([1e-9], 1e-9, 0.0),
                                                     ([1e-9], 0.1e-9, 0.25e-9), ([20e-9], 1e-9, 0.25e-9), ([], 1e-9, 0.25e-9)])
def test_step_grid_rejects_overlap_bad_steps_and_no_edges(edge_list, window, step):
    with pytest.raises(ValueError):
        edges.step_grid(edge_list, window, step, 10e-9)
