import numpy as np
import pytest

from pllmeas import loop

VDD = 1.8
TREF = 62.5e-9
CYCLES = 40
EDGE = 40e-12


def corners(rises, falls):
    # breakpoints of a clean 0/VDD wave, 50 % points at the given times
    times, values = [0.0], [0.0]
    for when, high in sorted([(r, True) for r in rises] + [(f, False) for f in falls]):
        times += [when - EDGE / 2, when + EDGE / 2]
        values += [0.0, VDD] if high else [VDD, 0.0]
    return np.array(times), np.array(values)


def step_wave(at):
    return corners([at], [])


def clock_wave(rises, width):
    rises = np.asarray(rises)
    return corners(rises, rises + width)


def run(window_errors=None, first_error=3e-9, drop=None):
    ref = np.arange(1, CYCLES + 1) * TREF
    errors = np.full(CYCLES, 30e-12)
    errors[:4] = first_error
    errors[4:10] = np.linspace(first_error, 0.5e-9, 6)
    errors[-18] = 0.6e-9
    if window_errors is not None:
        errors[-17:] = window_errors
    fb = ref + errors
    if drop is not None:
        fb = np.delete(fb, drop)

    end = (CYCLES + 0.5) * TREF
    switch = 22.2 * TREF
    vco = np.arange(0.3e-9, end - 2e-9, 1 / 512e6)
    fabric_ref = ref[ref < switch - TREF / 2 - 5e-9]
    fabric_vco = vco[vco > switch + 2e-9]
    fabric = corners(list(fabric_ref) + [switch] + list(fabric_vco),
                     list(fabric_ref + TREF / 2) + [switch + 0.85e-9] + list(fabric_vco + 1 / 1024e6))

    waves = {
        "clk_ref": clock_wave(ref, TREF / 2),
        "fb_clk": clock_wave(fb, 10e-9),
        "pump_en": step_wave(3.2 * TREF),
        "locked": step_wave(20.4 * TREF),
        "sel_pll": step_wave(switch),
        "gate": step_wave(0.5 * TREF),
        "clk_fabric": fabric,
        "clk_vco": clock_wave(vco, 1 / 1024e6),
    }
    grid = np.unique(np.concatenate([w[0] for w in waves.values()] + [[end]]))
    data = {"time": grid}
    for name, (times, values) in waves.items():
        data[name] = np.interp(grid, times, values)
    data["vdd"] = np.full_like(grid, VDD)
    data["i(vsupply)"] = np.where(grid < 23.2 * TREF, -20e-3, -10e-3)
    return data


def test_figures_of_a_known_run():
    result = loop.measure(run(), VDD / 2, "vdd", "i(vsupply)")
    figures = loop.figures(result)
    assert figures["step_ns"] == pytest.approx(3.0, abs=1e-3)
    assert result["step_signed"] > 0
    assert figures["phase_error_ps"] == pytest.approx(30.0, abs=0.5)
    assert figures["min_pulse_ns"] == pytest.approx(0.85, abs=1e-3)
    assert figures["power_mw"] == pytest.approx(18.0, rel=1e-6)
    assert figures["lock_us"] == pytest.approx(17.2 * TREF * 1e6, rel=1e-6)
    assert figures["f_vco_mhz"] == pytest.approx(512.0, rel=1e-6)


def test_step_is_the_first_pair_after_pump_en():
    # feedback 40 ns ahead: the detector pairs it with the next reference edge
    data = run(first_error=-40e-9)
    result = loop.measure(data, VDD / 2, "vdd", "i(vsupply)")
    assert result["step_signed"] == pytest.approx(-40e-9, abs=1e-12)


def test_step_sign_when_feedback_early():
    result = loop.measure(run(first_error=-4e-9), VDD / 2, "vdd", "i(vsupply)")
    assert result["step"] == pytest.approx(4e-9, abs=1e-12)
    assert result["step_signed"] < 0


@pytest.mark.parametrize("first, last", [(-180e-12, 90e-12), (90e-12, -180e-12)])
def test_worst_phase_error_first_or_last(first, last):
    window = np.full(17, 20e-12)
    window[0], window[-1] = first, last
    result = loop.measure(run(window), VDD / 2, "vdd", "i(vsupply)")
    assert result["phase_error"] == pytest.approx(180e-12, abs=1e-15)


def test_missing_signal_fails():
    data = run()
    del data["locked"]
    with pytest.raises(ValueError):
        loop.measure(data, VDD / 2, "vdd", "i(vsupply)")


def test_lock_never_asserted_fails():
    data = run()
    data["locked"] = np.zeros_like(data["time"])
    with pytest.raises(ValueError):
        loop.measure(data, VDD / 2, "vdd", "i(vsupply)")


def test_missing_feedback_edge_in_window_fails():
    with pytest.raises(ValueError):
        loop.measure(run(drop=CYCLES - 5), VDD / 2, "vdd", "i(vsupply)")


def ring_with_step(step, gain=1.4, t_switch=1.0e-6, stop=2.0e-6):
    # control voltage drifting down, ring frequency exp(gain*v) times (1 + step) after the switch
    dt = 0.25e-9
    t = np.arange(0.0, stop, dt)
    vctrl = 1.05 - 0.02 * t / stop + 0.002 * np.sin(2 * np.pi * t / TREF)
    frequency = 500e6 * np.exp(gain * (vctrl - 1.05)) * np.where(t >= t_switch, 1 + step, 1.0)
    phase = np.concatenate(([0.0], np.cumsum(0.5 * (frequency[1:] + frequency[:-1]) * dt)))
    rises = np.interp(np.arange(1, int(phase[-1])), phase, t)
    clock_t, clock_v = clock_wave(rises, 0.5 / 500e6)
    ref = np.arange(1, int(stop / TREF)) * TREF
    return t, vctrl, clock_t, clock_v, ref, t_switch


def measured_step(step, gain=1.4):
    t, vctrl, clock_t, clock_v, ref, t_switch = ring_with_step(step)
    grid = np.union1d(t, clock_t)
    return loop.switch_step(grid, np.interp(grid, t, vctrl), np.interp(grid, clock_t, clock_v), VDD / 2,
                            ref, t_switch, gain)


def test_switch_step_known_answer_and_sign():
    assert measured_step(0.003) == pytest.approx(0.3, abs=0.02)
    assert measured_step(-0.005) == pytest.approx(-0.5, abs=0.02)
    assert abs(measured_step(0.0)) < 0.02


def test_switch_step_needs_the_right_gain():
    # with half the gain the control drift shows up as a false step
    assert abs(measured_step(0.0, gain=0.7)) > 0.05


def test_switch_step_rejects_short_runs_and_bad_gain():
    t, vctrl, clock_t, clock_v, ref, t_switch = ring_with_step(0.001)
    grid = np.union1d(t, clock_t)
    v = np.interp(grid, t, vctrl)
    clock = np.interp(grid, clock_t, clock_v)
    with pytest.raises(ValueError):
        loop.switch_step(grid, v, clock, VDD / 2, ref, ref[-3], 1.4)
    with pytest.raises(ValueError):
        loop.switch_step(grid, v, clock, VDD / 2, ref, t_switch, -1.0)


def short(errors):
    # ten judged cycles after pump_en at 3.5 cycles, switch at 6.5 cycles
    data = run()
    ref = np.arange(1, CYCLES + 1) * TREF
    fb = ref + 1e-12
    fb[3:3 + len(errors)] = ref[3:3 + len(errors)] + np.asarray(errors)
    waves = {"fb_clk": clock_wave(fb, 10e-9), "pump_en": step_wave(3.5 * TREF), "sel_pll": step_wave(6.5 * TREF)}
    grid = np.unique(np.concatenate([data["time"]] + [times for times, _ in waves.values()]))
    for name in list(data):
        if name != "time":
            data[name] = np.interp(grid, data["time"], data[name])
    for name, (times, values) in waves.items():
        data[name] = np.interp(grid, times, values)
    data["time"] = grid
    return data


@pytest.mark.parametrize("worst", [0, 9])
def test_short_run_judges_every_cycle_after_pump_en(worst):
    errors = np.full(10, 15e-12)
    errors[worst] = -140e-12 if worst == 0 else 120e-12
    result = loop.measure_short(short(errors), VDD / 2, "vdd", "i(vsupply)", 10)
    assert result["phase_error"] == pytest.approx(abs(errors[worst]), abs=1e-15)
    assert result["first_error"] == pytest.approx(errors[0], abs=1e-15)


def test_short_run_ignores_cycles_before_pump_en_and_after_the_tenth():
    errors = np.full(12, 10e-12)
    errors[10] = 2e-9
    data = short(errors)
    result = loop.measure_short(data, VDD / 2, "vdd", "i(vsupply)", 10)
    assert result["phase_error"] == pytest.approx(10e-12, abs=1e-15)
    result = loop.measure_short(data, VDD / 2, "vdd", "i(vsupply)", 11)
    assert result["phase_error"] == pytest.approx(2e-9, abs=1e-15)


def test_short_run_fails_without_sel_pll_or_feedback():
    data = short(np.full(10, 10e-12))
    del data["sel_pll"]
    with pytest.raises(ValueError):
        loop.measure_short(data, VDD / 2, "vdd", "i(vsupply)", 10)
    data = short(np.full(10, 40e-9))
    with pytest.raises(ValueError):
        loop.measure_short(data, VDD / 2, "vdd", "i(vsupply)", 10)


def test_settling_figures_match_the_whole_run():
    data = run()
    whole = loop.measure(data, VDD / 2, "vdd", "i(vsupply)")
    settling = loop.measure_settling(data, VDD / 2)
    for name in ("step", "step_signed", "phase_error", "lock_time"):
        assert settling[name] == pytest.approx(whole[name], abs=1e-15)


@pytest.mark.parametrize("first, last", [(-180e-12, 90e-12), (90e-12, -180e-12)])
def test_settling_worst_first_or_last(first, last):
    window = np.full(17, 20e-12)
    window[0], window[-1] = first, last
    assert loop.measure_settling(run(window), VDD / 2)["phase_error"] == pytest.approx(180e-12, abs=1e-15)


def test_settling_fails_on_missing_edges_or_signals():
    with pytest.raises(ValueError):
        loop.measure_settling(run(drop=CYCLES - 5), VDD / 2)
    data = run()
    del data["pump_en"]
    with pytest.raises(ValueError):
        loop.measure_settling(data, VDD / 2)


def test_band_code_reads_each_bit_in_place():
    data = {"time": np.array([0.0, 1.0, 2.0]), "band0": np.array([0.0, 0.0, 1.8]),
            "band1": np.array([1.8, 1.8, 0.0]), "band2": np.array([0.0, 1.8, 1.8])}
    assert loop.band_code(data, 0.9, 0.0) == 2
    assert loop.band_code(data, 0.9, 2.0) == 5
    with pytest.raises(ValueError):
        loop.band_code(data, 0.9, 3.0)
    del data["band2"]
    with pytest.raises(ValueError):
        loop.band_code(data, 0.9, 1.0)


def test_fabric_that_stops_after_the_switch_reads_long():
    data = run()
    # running: the longest gap is the tail after the last edge, which the test waves leave at 3.6 ns
    running = loop.figures(loop.measure(data, VDD / 2, "vdd", "i(vsupply)"))["fabric_period_max_ns"]
    assert 1e3 / 512 < running < 4
    stopped = data["time"] > 30 * TREF
    data["clk_fabric"] = np.where(stopped, 0.0, data["clk_fabric"])
    result = loop.measure(data, VDD / 2, "vdd", "i(vsupply)")
    assert result["fabric_period"] > 10 * TREF


def start_trace(v_start, v_lock, pump_on=1e-6, stop=4e-6):
    t = np.linspace(0.0, stop, 40001)
    v = np.where(t < pump_on, v_start, v_lock + (v_start - v_lock) * np.exp(-(t - pump_on) / 0.3e-6))
    ref = np.arange(20e-9, stop, TREF)
    return t, v, ref


def test_start_offset_is_the_start_less_the_lock_window_mean():
    t, v, ref = start_trace(1.000, 1.010)
    assert loop.start_offset(t, v, ref, 1e-6) == pytest.approx(-0.010, abs=2e-5)
    t, v, ref = start_trace(1.013, 1.010)
    assert loop.start_offset(t, v, ref, 1e-6) == pytest.approx(0.003, abs=2e-5)


def test_start_offset_refuses_short_or_garbled_runs():
    t, v, ref = start_trace(1.000, 1.010)
    with pytest.raises(ValueError):
        loop.start_offset(t, v, ref[:10], 1e-6)
    with pytest.raises(ValueError):
        loop.start_offset(t, v[:-1], ref, 1e-6)
    with pytest.raises(ValueError):
        loop.start_offset(t, v, ref, 5e-6)
    with pytest.raises(ValueError):
        loop.start_offset(t, v, ref, 3.5e-6)


def test_grid_distance_whole_half_and_between():
    ring = 1 / 512e6
    assert loop.grid_distance(ring, ring / 30) == pytest.approx(0, abs=1e-9)
    assert loop.grid_distance(ring, ring / 30.5) == pytest.approx(0, abs=1e-9)
    assert loop.grid_distance(ring, ring / 30.25) == pytest.approx(0.25)
    assert loop.grid_distance(ring, ring / 30.37) == pytest.approx(0.13)
    assert loop.grid_distance(ring, ring / 29.8) == pytest.approx(0.2)
    # the period over the step, not the step over the period
    assert loop.grid_distance(ring / 30.37, ring) == pytest.approx(0.0329, abs=1e-4)


def test_grid_distance_of_the_sign_off_steps():
    ring, reference = 1 / 512e6, 62.5e-9
    for steps in (45.2096, 68.2096):
        assert loop.grid_distance(ring, ring / steps) >= 0.2
        assert loop.grid_distance(reference, ring / steps) >= 0.2
    # the step of the staircase: a thirtieth of the ring, a 960th of the reference
    assert loop.grid_distance(reference, 65.104166e-12) < 0.01


@pytest.mark.parametrize("period, step", [(0, 1e-12), (1e-9, 0), (-1e-9, 1e-12), (float("nan"), 1e-12)])
def test_grid_distance_bad_input(period, step):
    with pytest.raises(ValueError):
        loop.grid_distance(period, step)
