"""Figures of the closed-loop run from its waveforms."""

import numpy as np

from pllmeas import edges

SIGNALS = ("clk_ref", "fb_clk", "pump_en", "locked", "sel_pll", "gate", "clk_fabric", "clk_vco")


def _first_rise(t, v, level, name):
    rises = edges.crossings(t, v, level, "rise", allow_empty=True)
    if rises.size == 0:
        raise ValueError(f"{name} never rises")
    return rises[0]


def measure(data, level, voltage, current, window_cycles=16):
    """Figures of the loop run as a dict (seconds, hertz, watts) with the phase errors.

    data holds "time" and the SIGNALS; voltage and current name the supply
    pin's voltage and the supply source's current. The lock window is the last
    window_cycles reference periods of the run, and the loop must have
    asserted locked and switched the fabric to the PLL before it starts.
    """
    missing = [name for name in ("time",) + SIGNALS + (voltage, current) if name not in data]
    if missing:
        raise ValueError("missing signals: " + ", ".join(missing))
    t = data["time"]

    ref = edges.crossings(t, data["clk_ref"], level, "rise")
    fb = edges.crossings(t, data["fb_clk"], level, "rise")
    if ref.size < window_cycles + 2:
        raise ValueError(f"only {ref.size} reference edges")
    ref_times, errors = edges.paired_phase_errors(ref, fb)

    pump_on = _first_rise(t, data["pump_en"], level, "pump_en")
    locked = _first_rise(t, data["locked"], level, "locked")
    switched = _first_rise(t, data["sel_pll"], level, "sel_pll")
    gate_open = _first_rise(t, data["gate"], level, "gate")
    if locked < pump_on:
        raise ValueError("locked rises before pump_en")

    # the detector is held reset until pump_en, so its first comparison is
    # between the first edges of each input after that, however far apart
    first_ref = ref[ref > pump_on]
    first_fb = fb[fb > pump_on]
    if first_ref.size == 0 or first_fb.size == 0:
        raise ValueError("no reference or feedback edge after pump_en")
    step = first_fb[0] - first_ref[0]

    # lock window
    window_start, window_end = ref[-window_cycles - 1], ref[-1]
    if switched > window_start:
        raise ValueError("sel_pll rises inside the lock window, run too short")
    if data["sel_pll"][-1] < level or data["locked"][-1] < level:
        raise ValueError("locked or sel_pll is low at the end of the run")
    in_window = ref[(ref >= window_start) & (ref <= window_end)]
    window_errors = errors[(ref_times >= window_start) & (ref_times <= window_end)]
    if window_errors.size != in_window.size:
        raise ValueError("a reference edge in the lock window has no feedback edge within half a period")

    high, low = edges.pulses(t, data["clk_fabric"], level, gate_open, t[-1])
    # the multiplexer has finished switching well within 200 ns of sel_pll
    fabric_period = edges.longest_period(t, data["clk_fabric"], level, switched + 200e-9, t[-1])

    return {
        "step": abs(step),
        "fabric_period": fabric_period,
        "step_signed": step,
        "phase_error": np.max(np.abs(window_errors)),
        "min_pulse": min(high.min(), low.min()),
        "power": edges.supply_power(t, data[voltage], data[current], window_start, window_end),
        "lock_time": locked - pump_on,
        "f_vco": edges.frequency(t, data["clk_vco"], level, window_start, window_end),
        "pump_on": pump_on,
        "locked_at": locked,
        "switched_at": switched,
        "ref_times": ref_times,
        "errors": errors,
    }


def figures(result):
    """The printed figures, in their units."""
    return {
        "step_ns": result["step"] * 1e9,
        "phase_error_ps": result["phase_error"] * 1e12,
        "min_pulse_ns": result["min_pulse"] * 1e9,
        "fabric_period_max_ns": result["fabric_period"] * 1e9,
        "power_mw": result["power"] * 1e3,
        "lock_us": result["lock_time"] * 1e6,
        "f_vco_mhz": result["f_vco"] * 1e-6,
    }


def switch_step(t, vctrl, clk_vco, level, ref_edges, t_switch, gain, before=8, skip=2, after=8):
    """Signed change in percent of the ring's frequency at a given control voltage across the switch.

    For each reference cycle the ring's mean frequency and the mean control
    voltage give r = ln f - gain * v, which the loop's own correction leaves
    unchanged. The step is the mean r of `after` cycles that start `skip`
    cycles past t_switch against the mean r of the last `before` cycles that
    end before it.
    """
    ref = np.asarray(ref_edges, dtype=float)
    if not np.isfinite(gain) or gain <= 0:
        raise ValueError("ring gain must be positive")
    starts, ends = ref[:-1], ref[1:]
    earlier = np.flatnonzero(ends <= t_switch)[-before:]
    later = np.flatnonzero(starts >= t_switch)[skip:skip + after]
    if earlier.size < before or later.size < after:
        raise ValueError("too few reference cycles around the switch")

    def residual(index):
        frequency = edges.frequency(t, clk_vco, level, starts[index], ends[index])
        voltage = edges.average(t, vctrl, starts[index], ends[index])
        return np.log(frequency) - gain * voltage

    shift = np.mean([residual(k) for k in later]) - np.mean([residual(k) for k in earlier])
    return 100 * (np.exp(shift) - 1)


def measure_short(data, level, voltage, current, cycles):
    """Figures of the ten-cycle run: every reference edge after pump_en, up to cycles of them, is judged."""
    names = ("time", "clk_ref", "fb_clk", "pump_en", "sel_pll", "gate", "clk_fabric", "clk_vco", voltage, current)
    missing = [name for name in names if name not in data]
    if missing:
        raise ValueError("missing signals: " + ", ".join(missing))
    t = data["time"]

    ref = edges.crossings(t, data["clk_ref"], level, "rise")
    fb = edges.crossings(t, data["fb_clk"], level, "rise")
    pump_on = _first_rise(t, data["pump_en"], level, "pump_en")
    switched = _first_rise(t, data["sel_pll"], level, "sel_pll")
    gate_open = _first_rise(t, data["gate"], level, "gate")
    judged = ref[ref > pump_on]
    if judged.size < cycles:
        raise ValueError(f"only {judged.size} reference edges after pump_en, {cycles} needed")
    judged = judged[:cycles]
    if switched < pump_on or switched > judged[-4]:
        raise ValueError("sel_pll does not rise between pump_en and the last four judged cycles")

    ref_times, errors = edges.paired_phase_errors(ref, fb)
    chosen = np.isin(ref_times, judged)
    if np.count_nonzero(chosen) != judged.size:
        raise ValueError("a judged reference edge has no feedback edge within half a period")

    high, low = edges.pulses(t, data["clk_fabric"], level, gate_open, t[-1])
    window_start, window_end = judged[-4], judged[-1]
    return {
        "fabric_period": edges.longest_period(t, data["clk_fabric"], level, switched + 200e-9, t[-1]),
        "phase_error": np.max(np.abs(errors[chosen])),
        "first_error": errors[chosen][0],
        "min_pulse": min(high.min(), low.min()),
        "power": edges.supply_power(t, data[voltage], data[current], window_start, window_end),
        "f_vco": edges.frequency(t, data["clk_vco"], level, window_start, window_end),
        "pump_on": pump_on,
        "switched_at": switched,
        "ref_times": ref_times,
        "errors": errors,
    }


def start_offset(t, vctrl, ref, pump_on, window_cycles=16):
    """Control voltage at pump_on less its mean over the last window_cycles reference periods."""
    t, vctrl, ref = (np.asarray(x, dtype=float) for x in (t, vctrl, ref))
    if t.size < 2 or t.size != vctrl.size:
        raise ValueError("control voltage trace garbled")
    if ref.size < window_cycles + 1:
        raise ValueError(f"only {ref.size} reference edges")
    if not t[0] <= pump_on <= t[-1]:
        raise ValueError("pump_en outside the data")
    start, end = ref[-window_cycles - 1], ref[-1]
    if start <= pump_on:
        raise ValueError("the lock window starts before pump_en")
    inside = (t >= start) & (t <= end)
    if np.count_nonzero(inside) < 2:
        raise ValueError("no control voltage samples in the lock window")
    times, values = t[inside], vctrl[inside]
    lock = np.sum(np.diff(times) * 0.5 * (values[1:] + values[:-1])) / (times[-1] - times[0])
    return float(np.interp(pump_on, t, vctrl)) - float(lock)


def measure_settling(data, level, window_cycles=16):
    """Start step, lock time and the largest phase error of the last window_cycles of a settling run."""
    names = ("time", "clk_ref", "fb_clk", "pump_en", "locked", "sel_pll")
    missing = [name for name in names if name not in data]
    if missing:
        raise ValueError("missing signals: " + ", ".join(missing))
    t = data["time"]
    ref = edges.crossings(t, data["clk_ref"], level, "rise")
    fb = edges.crossings(t, data["fb_clk"], level, "rise")
    if ref.size < window_cycles + 2:
        raise ValueError(f"only {ref.size} reference edges")
    pump_on = _first_rise(t, data["pump_en"], level, "pump_en")
    locked = _first_rise(t, data["locked"], level, "locked")
    switched = _first_rise(t, data["sel_pll"], level, "sel_pll")
    if locked < pump_on:
        raise ValueError("locked rises before pump_en")
    first_ref, first_fb = ref[ref > pump_on], fb[fb > pump_on]
    if first_ref.size == 0 or first_fb.size == 0:
        raise ValueError("no reference or feedback edge after pump_en")

    window_start, window_end = ref[-window_cycles - 1], ref[-1]
    if switched > window_start:
        raise ValueError("sel_pll rises inside the lock window, run too short")
    if data["sel_pll"][-1] < level or data["locked"][-1] < level:
        raise ValueError("locked or sel_pll is low at the end of the run")
    ref_times, errors = edges.paired_phase_errors(ref, fb)
    inside = (ref_times >= window_start) & (ref_times <= window_end)
    if np.count_nonzero(inside) != np.count_nonzero((ref >= window_start) & (ref <= window_end)):
        raise ValueError("a reference edge in the lock window has no feedback edge within half a period")
    step = first_fb[0] - first_ref[0]
    return {
        "step": abs(step),
        "step_signed": step,
        "phase_error": np.max(np.abs(errors[inside])),
        "lock_time": locked - pump_on,
        "pump_on": pump_on,
        "locked_at": locked,
        "switched_at": switched,
        "ref_times": ref_times,
        "errors": errors,
    }


def band_code(data, level, when):
    """Band code on band2..band0 at a time."""
    code = 0
    for bit in range(3):
        name = f"band{bit}"
        if name not in data:
            raise ValueError(f"missing signal {name}")
        if not data["time"][0] <= when <= data["time"][-1]:
            raise ValueError("time outside the data")
        code |= int(np.interp(when, data["time"], data[name]) > level) << bit
    return code


def grid_distance(period, step):
    """How far period / step lies from the nearest whole or half number (0 to 0.25)."""
    if not (period > 0 and step > 0 and np.isfinite(period) and np.isfinite(step)):
        raise ValueError("period and step must be positive")
    ratio = 2 * period / step
    return abs(ratio - round(ratio)) / 2
