import numpy as np
import pytest

from pllmeas import calibration

VDD = 1.8


def clock(segments, step=5e-12):
    # square wave whose frequency holds over each (end time, frequency) segment
    t = np.arange(0.0, segments[-1][0], step)
    phase = np.zeros_like(t)
    start, base = 0.0, 0.0
    for end, frequency in segments:
        inside = (t >= start) & (t < end)
        phase[inside] = base + (t[inside] - start) * frequency
        base += (end - start) * frequency
        start = end
    return t, np.where((phase % 1.0) < 0.5, VDD, 0.0)


def test_window_frequencies_follow_each_window():
    t, v = clock([(100e-9, 400e6), (200e-9, 500e6)])
    windows = [(20e-9, 90e-9), (120e-9, 195e-9)]
    found = calibration.window_frequencies(t, v, VDD / 2, windows)
    assert found == pytest.approx([400e6, 500e6], rel=1e-3)
    swapped = calibration.window_frequencies(t, v, VDD / 2, windows[::-1])
    assert swapped == pytest.approx([500e6, 400e6], rel=1e-3)


def test_window_averages_of_a_step():
    t = np.array([0.0, 1e-6, 1e-6 + 1e-12, 2e-6])
    y = np.array([1.0, 1.0, 1.2, 1.2])
    found = calibration.window_averages(t, y, [(1.5e-6, 2e-6), (0.0, 0.5e-6)])
    assert found == pytest.approx([1.2, 1.0], abs=1e-9)


def test_window_outside_the_data_fails():
    t, v = clock([(100e-9, 400e6)])
    with pytest.raises(ValueError):
        calibration.window_frequencies(t, v, VDD / 2, [(50e-9, 150e-9)])


def test_nearest_band_on_a_log_scale():
    mids = [300e6, 420e6, 500e6, 610e6]
    assert calibration.nearest_band(mids, 512e6) == 2
    assert calibration.nearest_band(mids[::-1], 512e6) == 1
    # 256 MHz is nearer 512 MHz on a linear scale, 1000 MHz on a log scale
    assert calibration.nearest_band([256e6, 1000e6], 512e6) == 1
    assert calibration.nearest_band([1000e6, 256e6], 512e6) == 0


@pytest.mark.parametrize("mids", [[], [400e6, float("nan")], [400e6, -1.0], [[400e6, 500e6]]])
def test_nearest_band_refuses_garbled_input(mids):
    with pytest.raises(ValueError):
        calibration.nearest_band(mids, 512e6)


def ring(v):
    # ln f = ln 500 MHz + 1.5 (v - 1.05) + 0.5 (v - 1.05)^2
    x = np.asarray(v) - 1.05
    return 500e6 * np.exp(1.5 * x + 0.5 * x * x)


def test_lock_voltage_of_a_known_ring():
    voltages = np.array([0.97, 1.05, 1.13])
    target = 512e6
    x = (-1.5 + np.sqrt(1.5 ** 2 + 4 * 0.5 * np.log(target / 500e6))) / (2 * 0.5)
    voltage, gain = calibration.lock_voltage(voltages, ring(voltages), target)
    assert voltage == pytest.approx(1.05 + x, abs=1e-6)
    assert gain == pytest.approx(1.5 + 2 * 0.5 * x, rel=1e-6)
    assert voltage == pytest.approx(1.0658, abs=1e-3)


def test_lock_voltage_in_any_order():
    voltages = np.array([1.13, 0.97, 1.05])
    forward, _ = calibration.lock_voltage(np.sort(voltages), ring(np.sort(voltages)), 480e6)
    shuffled, _ = calibration.lock_voltage(voltages, ring(voltages), 480e6)
    assert shuffled == pytest.approx(forward, abs=1e-9)
    assert forward < 1.05


def test_lock_voltage_of_a_line():
    voltages = np.array([1.0, 1.1])
    frequencies = 500e6 * np.exp(1.2 * (voltages - 1.0))
    voltage, gain = calibration.lock_voltage(voltages, frequencies, 500e6 * np.exp(0.06))
    assert voltage == pytest.approx(1.05, abs=1e-9)
    assert gain == pytest.approx(1.2, rel=1e-9)


def test_lock_voltage_out_of_reach_fails():
    voltages = np.array([0.97, 1.05, 1.13])
    with pytest.raises(ValueError, match="not reached"):
        calibration.lock_voltage(voltages, ring(voltages), 900e6)


def test_lock_voltage_needs_a_rising_ring():
    voltages = np.array([0.97, 1.05, 1.13])
    with pytest.raises(ValueError, match="does not rise"):
        calibration.lock_voltage(voltages, ring(voltages)[::-1], 512e6)


@pytest.mark.parametrize("voltages, frequencies", [
    ([1.0], [500e6]),
    ([1.0, 1.1], [500e6]),
    ([1.0, 1.0], [500e6, 510e6]),
    ([1.0, float("nan")], [500e6, 510e6]),
    ([1.0, 1.1], [500e6, 0.0]),
])
def test_lock_voltage_refuses_garbled_input(voltages, frequencies):
    with pytest.raises(ValueError):
        calibration.lock_voltage(voltages, frequencies, 505e6)


def test_inverse_lock_voltage_known_exponential():
    # ln f linear in v: the quadratic is exact
    volts = [0.99, 1.05, 1.11]
    freqs = [480e6 * np.exp(1.4 * (v - 1.05)) for v in volts]
    v = calibration.inverse_lock_voltage(volts, freqs, 512e6)
    assert v == pytest.approx(1.05 + np.log(512 / 480) / 1.4, abs=1e-9)


def test_inverse_lock_voltage_order_free_and_sign():
    volts = [1.11, 0.99, 1.05]
    freqs = [480e6 * np.exp(1.4 * (v - 1.05)) for v in volts]
    assert calibration.inverse_lock_voltage(volts, freqs, 450e6) < 1.05


def test_inverse_lock_voltage_rejects_bad_input():
    with pytest.raises(ValueError):
        calibration.inverse_lock_voltage([1.0, 1.1], [5e8, 5.2e8], 512e6)
    with pytest.raises(ValueError):
        calibration.inverse_lock_voltage([1.0, 1.1, 1.2], [5e8, 5e8, 5.2e8], 512e6)
    with pytest.raises(ValueError):
        calibration.inverse_lock_voltage([1.0, 1.1, float("nan")], [5e8, 5.1e8, 5.2e8], 512e6)
