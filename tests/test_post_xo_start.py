import numpy as np
import pytest

from pllmeas import post_xo_start

PERIOD = 62.5e-9
RELEASE = 150e-6
STEP = 0.5e-9


def square(t, rises, falls, edge=0.2e-9, high_level=1.8):
    # piecewise-linear clock through the given 50 % crossing times
    times, levels = [t[0]], [0.0]
    for rise, fall in zip(rises, falls):
        times += [rise - edge / 2, rise + edge / 2, fall - edge / 2, fall + edge / 2]
        levels += [0.0, high_level, high_level, 0.0]
    times.append(t[-1])
    levels.append(0.0)
    return np.interp(t, times, levels)


def clock_edges(release, end, long_period, short_high, short_low):
    # clk_ref from the release until end; period 8 is stretched, pulses of 20
    # and 30 may be cut
    rises, falls = [], []
    start = release + 10e-9
    count = -1
    while start < end:
        count += 1
        high = PERIOD / 2
        if count == 20 and short_high is not None:
            high = short_high
        rise = start
        fall = rise + high
        if count == 30 and short_low is not None:
            start = fall + short_low
        elif count == 8:
            start = rise + long_period
        else:
            start = rise + PERIOD
        rises.append(rise)
        falls.append(fall)
    return rises, falls


def time_grid(step, edge_times, edge_step=20e-12, span=0.3e-9):
    # uniform steps, finer across each clock edge as the simulator takes them
    uniform = np.arange(0.0, 200e-6, step)
    fine = np.arange(-span, span + edge_step / 2, edge_step)
    near = (np.asarray(edge_times)[:, None] + fine[None, :]).ravel()
    near = near[(near > 0) & (near < uniform[-1])]
    return np.unique(np.concatenate((uniform, near)))


def run(tau=15e-6, long_period=90e-9, short_high=None, short_low=None, release=RELEASE, stop=None, dip=None, step=STEP):
    last = np.arange(0.0, 200e-6, step)[-1]
    end = last - PERIOD / 2 if stop is None else stop
    rises, falls = clock_edges(release, end, long_period, short_high, short_low)
    t = time_grid(step, rises + falls)

    # a start-up transient ahead of the growth that peaks above the fit window,
    # as the supply ramp leaves one
    transient = 0.1 * (t / 2e-6) * np.exp(1 - t / 2e-6)
    swing = np.minimum(0.3 * np.exp((t - release) / tau), 0.6) + transient
    if dip is not None:
        # after the release, down from 0.6 to 0.3 V at dip and back by twice dip
        after = t - release
        sag = np.clip(1 - np.abs(after - dip) / dip, 0, 1)
        swing = np.where(after >= 0, 0.6 - 0.3 * sag, swing)
    xo = 0.7 + swing / 2 * np.sin(2 * np.pi * t / PERIOD)
    boost = np.where(t < release, 1.8, 0.0)
    clk_ref = square(t, rises, falls)
    return {"time": t, "xo": xo, "clk_ref": clk_ref, "boost": boost, "vdd": np.full_like(t, 1.8)}


def test_known_run():
    figures = post_xo_start.measure(run(short_high=12e-9))
    assert figures["release_us"] == pytest.approx(150.0, abs=0.01)
    assert figures["tau_us"] == pytest.approx(15.0, rel=0.03)
    assert figures["clk_ref_period_max_ns"] == pytest.approx(90.0, abs=0.05)
    assert figures["clk_ref_pulse_min_ns"] == pytest.approx(12.0, abs=0.05)


@pytest.mark.parametrize("tau", [15e-6, 30e-6])
def test_tau_follows_growth(tau):
    assert post_xo_start.measure(run(tau=tau))["tau_us"] == pytest.approx(tau * 1e6, rel=0.03)


@pytest.mark.parametrize("short_high, short_low, expected", [(12e-9, 25e-9, 12.0), (25e-9, 14e-9, 14.0)])
def test_shortest_pulse_of_either_level(short_high, short_low, expected):
    figures = post_xo_start.measure(run(short_high=short_high, short_low=short_low))
    assert figures["clk_ref_pulse_min_ns"] == pytest.approx(expected, abs=0.05)


def test_open_interval_after_release_counts():
    # the first rise comes 10 ns after the release, and in a second run 70 ns
    assert post_xo_start.measure(run(long_period=PERIOD))["clk_ref_period_max_ns"] == pytest.approx(62.5, abs=0.05)
    data = run(long_period=PERIOD)
    data["boost"] = np.where(data["time"] < RELEASE - 60e-9, 1.8, 0.0)
    assert post_xo_start.measure(data)["clk_ref_period_max_ns"] == pytest.approx(70.0, abs=0.3)


@pytest.mark.parametrize("stop", [RELEASE + 5e-6, 199.5e-6])
def test_clock_that_stops_after_release_fails_the_row(stop):
    # the row holds the longest period to 70 ns
    longest = post_xo_start.measure(run(long_period=PERIOD, stop=stop))["clk_ref_period_max_ns"]
    assert longest == pytest.approx((200e-6 - STEP - stop) * 1e9, abs=70.0)
    assert longest > 70.0


@pytest.mark.parametrize("dip", [10.3e-6, 20.3e-6])
def test_swing_dip_after_release(dip):
    # read to the 1 us block that holds it
    assert post_xo_start.measure(run(dip=dip))["swing_dip_us"] == pytest.approx(dip * 1e6, abs=1.0)


def test_dip_above_the_swing_at_release_counts():
    # the swing first rises from 0.3 V at the release, then sags to 0.35 V at 20 us
    data = run(dip=20.3e-6)
    after = data["time"] - RELEASE
    first = np.clip(1 - after / 4e-6, 0, 1) * (after >= 0)
    swing = 0.6 - 0.3 * first - 0.25 * np.clip(1 - np.abs(after - 20.3e-6) / 10e-6, 0, 1)
    data["xo"] = np.where(after >= 0, 0.7 + swing / 2 * np.sin(2 * np.pi * data["time"] / PERIOD), data["xo"])
    assert post_xo_start.measure(data)["swing_dip_us"] == pytest.approx(20.3, abs=1.0)


def test_swing_without_dip():
    assert post_xo_start.measure(run())["swing_dip_us"] < 1.0


def test_dip_late_in_the_tail_fails():
    # a tail of 50 us holds a dip up to 33 us
    with pytest.raises(ValueError, match="too late"):
        post_xo_start.measure(run(dip=36e-6))


def test_swing_still_falling_at_the_end_fails():
    data = run()
    after = data["time"] > RELEASE
    data["xo"] = np.where(after, 0.7 + (data["xo"] - 0.7) * np.exp(-(data["time"] - RELEASE) / 20e-6), data["xo"])
    with pytest.raises(ValueError, match="too late"):
        post_xo_start.measure(data)


def test_no_release_fails():
    data = run()
    data["boost"] = np.full_like(data["time"], 1.8)
    with pytest.raises(ValueError):
        post_xo_start.measure(data)


def test_missing_column_fails():
    data = run()
    del data["clk_ref"]
    with pytest.raises(ValueError):
        post_xo_start.measure(data)


def test_file_round_trip(tmp_path, monkeypatch, capsys):
    data = run(short_high=12e-9)
    names = ["time", "v(xo)", "v(clk_ref)", "v(boost)", "v(vdd)"]
    table = np.column_stack([data["time"], data["xo"], data["clk_ref"], data["boost"], data["vdd"]])
    np.savetxt(tmp_path / "xo_start.txt", table[::2], header=" ".join(names), comments="", fmt="%.9e")
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert post_xo_start.main() == 0
    lines = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines())
    assert set(lines) == {"release_us", "tau_us", "swing_dip_us", "clk_ref_period_max_ns", "clk_ref_pulse_min_ns"}
    assert float(lines["release_us"]) == pytest.approx(150.0, abs=0.01)


def test_coarse_steps_after_release_fail():
    # 2 ns steps lengthen the crystal's period by about 0.2 ns
    with pytest.raises(ValueError, match="root mean square"):
        post_xo_start.measure(run(step=2e-9))


def test_steps_at_the_limit_pass():
    assert post_xo_start.measure(run(step=1.2e-9))["clk_ref_period_max_ns"] == pytest.approx(90.0, abs=0.05)


def test_edge_crossed_in_one_long_step_fails():
    data = run()
    t = data["time"]
    rise = post_xo_start.edges.crossings(t, data["clk_ref"], 0.9, "rise")[40]
    keep = np.abs(t - rise) > 0.4e-9
    data = {name: values[keep] for name, values in data.items()}
    with pytest.raises(ValueError, match="one step of 1.000 ns"):
        post_xo_start.measure(data)


def test_edges_before_release_are_not_judged():
    data = run()
    t = data["time"]
    early = (t > 100e-6) & (t < 100e-6 + 31.25e-9)
    data["clk_ref"] = np.where(early, 1.8, data["clk_ref"])
    assert post_xo_start.measure(data)["clk_ref_pulse_min_ns"] == pytest.approx(31.25, abs=0.05)


def test_step_limits():
    # 0.5 ns steps with 20 ps across each edge
    data = run()
    t, clk_ref = data["time"], data["clk_ref"]
    post_xo_start.check_steps(t, clk_ref, 0.9, RELEASE, tail_step=0.6e-9, edge_step=30e-12)
    with pytest.raises(ValueError, match="root mean square"):
        post_xo_start.check_steps(t, clk_ref, 0.9, RELEASE, tail_step=0.4e-9, edge_step=30e-12)
    with pytest.raises(ValueError, match="one step"):
        post_xo_start.check_steps(t, clk_ref, 0.9, RELEASE, tail_step=0.6e-9, edge_step=10e-12)


def test_no_samples_after_release_fail():
    data = run()
    with pytest.raises(ValueError, match="no samples"):
        post_xo_start.check_steps(data["time"], data["clk_ref"], 0.9, 300e-6)
