import numpy as np
import pytest

from pllmeas import post_mux

VDD = 1.8
STEP = 5e-12
VCO_PERIOD = 2e-9
SWITCHES = [(100e-9, 300e-9), (400e-9, 600e-9)]
BURSTS = [(110e-9, 140e-9), (410e-9, 440e-9)]
REF_PULSES = [(20e-9, 51.25e-9), (200e-9, 231.25e-9), (500e-9, 531.25e-9), (650e-9, 681.25e-9)]

# escapes after 700 ns with clk_ref every 62.5 ns, first with clk_vco stopped high, then low;
# the fabric follows clk_ref by 0.5 ns and the clear by 1 ns
END = 2050e-9
REF_PERIOD = 62.5e-9
REF_RISES = 700e-9 + REF_PERIOD * np.arange(22)
REF_DELAY = 0.5e-9
CLEAR_DELAY = 1e-9
VCO_RESTART = 1250e-9
HIGH_VCO = np.arange(801e-9, 880e-9, VCO_PERIOD)
LOW_VCO = np.arange(1461e-9, 1496e-9, VCO_PERIOD)
HIGH_BURST = HIGH_VCO[HIGH_VCO > 860e-9]
LOW_BURST = LOW_VCO[LOW_VCO > 1484e-9]
SEL = [(764.5e-9, 1077e-9), (1389.5e-9, 1701.5e-9)]
GATE = [(10e-9, 1076.5e-9), (1201.5e-9, 1702e-9), (1827e-9, np.inf)]


def clock(t, rises, falls, rise_edge, fall_edge):
    # linear edges centred on the given half-supply crossings; a fall past the end holds the level high
    times, levels = [t[0]], [0.0]
    for rise, fall in zip(rises, falls):
        times += [rise - rise_edge / 2, rise + rise_edge / 2]
        levels += [0.0, VDD]
        if fall < t[-1]:
            times += [fall - fall_edge / 2, fall + fall_edge / 2]
            levels += [VDD, 0.0]
    times.append(t[-1])
    levels.append(levels[-1])
    return np.interp(t, times, levels)


def ref_pulses_at(indices):
    return [(REF_RISES[index] + REF_DELAY, REF_RISES[index] + REF_PERIOD / 2 + REF_DELAY) for index in indices]


def run(rise_delay=0.40e-9, fall_delay=0.43e-9, rise_edge=100e-12, fall_edge=140e-12,
        short_high=None, short_in_last=False, bursts=BURSTS, ref_pulses=REF_PULSES, vco_windows=None,
        after_high=(10, 11, 12), after_low=(20, 21), stuck_high=False, cut_first_low=False,
        glitch=None, late_vco=None, sel_low_fall=SEL[1][1]):
    t = np.arange(0.0, END, STEP)
    vco_rises = np.arange(1e-9, 699e-9, VCO_PERIOD)
    vco_falls = vco_rises + VCO_PERIOD / 2
    running = np.ones(vco_rises.size, dtype=bool)
    if vco_windows is not None:
        running[:] = False
        for start, stop in vco_windows:
            running |= (vco_rises > start) & (vco_falls < stop)
    vco_rises, vco_falls = vco_rises[running], vco_falls[running]

    rises = [rise for rise, _ in ref_pulses]
    falls = [fall for _, fall in ref_pulses]
    for number, (start, stop) in enumerate(bursts):
        inside = np.flatnonzero((vco_rises > start) & (vco_rises < stop))
        burst_rises = list(vco_rises[inside] + rise_delay)
        burst_falls = list(vco_falls[inside] + fall_delay)
        if short_high is not None:
            last = number == len(bursts) - 1
            if short_in_last and last:
                burst_falls[-1] = burst_rises[-1] + short_high
            elif not short_in_last and number == 0:
                burst_falls[0] = burst_rises[0] + short_high
        rises += burst_rises
        falls += burst_falls

    # clk_vco stopped high holds its last rise until the restart
    high_falls = HIGH_VCO + VCO_PERIOD / 2
    high_falls[-1] = VCO_RESTART
    extra = [] if late_vco is None else [late_vco]
    all_rises = np.concatenate((vco_rises, HIGH_VCO, LOW_VCO, extra))
    all_falls = np.concatenate((vco_falls, high_falls, LOW_VCO + VCO_PERIOD / 2, np.add(extra, VCO_PERIOD / 2)))
    order = np.argsort(all_rises)
    clk_vco = clock(t, all_rises[order], all_falls[order], 100e-12, 100e-12)

    # fabric through the escapes
    pulses = ref_pulses_at([0, 1, 2])
    if stuck_high:
        # gate leaves the PLL side set, so the fabric follows clk_vco on into the next window
        burst = np.concatenate((HIGH_BURST, LOW_VCO))
        burst_falls = np.concatenate((high_falls[-HIGH_BURST.size:], LOW_VCO + VCO_PERIOD / 2)) + fall_delay
        after_high = ()
    else:
        burst = np.concatenate((HIGH_BURST, LOW_BURST))
        burst_falls = np.concatenate((HIGH_BURST + VCO_PERIOD / 2, LOW_BURST + VCO_PERIOD / 2)) + fall_delay
        burst_falls[HIGH_BURST.size - 1] = GATE[0][1] + CLEAR_DELAY
    rises += list(burst + rise_delay)
    falls += list(burst_falls)
    pulses += ref_pulses_at(after_high) + ref_pulses_at(after_low)
    if cut_first_low:
        first = len(pulses) - len(after_low)
        pulses[first] = (pulses[first][0], pulses[first][0] + 10e-9)
    if glitch is not None:
        pulses.append((glitch, glitch + 0.3e-9))
    rises += [rise for rise, _ in pulses]
    falls += [fall for _, fall in pulses]
    order = np.argsort(rises)
    clk_fabric = clock(t, np.array(rises)[order], np.array(falls)[order], rise_edge, fall_edge)

    ref_rises = [rise - REF_DELAY for rise, _ in REF_PULSES] + list(REF_RISES)
    clk_ref = clock(t, ref_rises, [rise + REF_PERIOD / 2 for rise in ref_rises], 100e-12, 100e-12)
    switches = SWITCHES + [SEL[0], (SEL[1][0], sel_low_fall)]
    sel = clock(t, [on for on, _ in switches], [off for _, off in switches], 50e-12, 50e-12)
    gate = clock(t, [on for on, _ in GATE], [off for _, off in GATE], 50e-12, 50e-12)
    return {"time": t, "clk_vco": clk_vco, "clk_fabric": clk_fabric, "clk_ref": clk_ref, "sel_pll": sel,
            "gate": gate, "vdd": np.full_like(t, VDD)}


def test_known_figures():
    figures = post_mux.measure(run())
    # longest pulse is high (1 ns + 30 ps), shortest low (1 ns - 30 ps)
    assert figures["min_pulse_ns"] == pytest.approx(0.97, abs=2e-3)
    assert figures["edge_ps"] == pytest.approx(112, abs=1)
    assert figures["skew_ps"] == pytest.approx(30, abs=1)


def test_swapped_edges_and_delays():
    figures = post_mux.measure(run(rise_delay=0.43e-9, fall_delay=0.40e-9, rise_edge=140e-12, fall_edge=100e-12))
    assert figures["min_pulse_ns"] == pytest.approx(0.97, abs=2e-3)
    assert figures["edge_ps"] == pytest.approx(112, abs=1)
    assert figures["skew_ps"] == pytest.approx(30, abs=1)


@pytest.mark.parametrize("short_in_last", [False, True])
def test_short_pulse_first_or_last(short_in_last):
    figures = post_mux.measure(run(short_high=0.45e-9, short_in_last=short_in_last))
    assert figures["min_pulse_ns"] == pytest.approx(0.45, abs=2e-3)
    assert figures["skew_ps"] == pytest.approx(30, abs=1)


def test_half_width_pulse_is_caught():
    figures = post_mux.measure(run(short_high=0.9e-9))
    halved = post_mux.measure(run(short_high=0.45e-9))
    assert halved["min_pulse_ns"] == pytest.approx(figures["min_pulse_ns"] / 2, rel=0.01)


def test_missing_burst_fails():
    with pytest.raises(ValueError, match="bursts"):
        post_mux.measure(run(bursts=BURSTS[:1]))


def test_pll_clock_in_windows_about_the_bursts():
    # the PLL clock stopped away from the switches leaves every figure as it is
    windows = [(start - 10e-9, stop + 10e-9) for start, stop in BURSTS]
    assert post_mux.measure(run(vco_windows=windows)) == post_mux.measure(run())


@pytest.mark.parametrize("windows", [
    [(100e-9, 150e-9), (400e-9, 430e-9)],
    [(100e-9, 150e-9), (412e-9, 450e-9)],
    [(100e-9, 150e-9), (406e-9, 450e-9)],
    [(100e-9, 150e-9), (400e-9, 442e-9)],
])
def test_pll_clock_stopped_near_a_burst_fails(windows):
    # the second window ends inside its burst, starts inside it, starts two periods
    # ahead of it, or ends one period past it
    with pytest.raises(ValueError, match="PLL clock not running"):
        post_mux.measure(run(vco_windows=windows))


def test_flat_pll_clock_fails():
    data = run()
    data["clk_vco"] = np.zeros_like(data["time"])
    with pytest.raises(ValueError, match="PLL clock has fewer"):
        post_mux.measure(data)


def test_missing_column_fails():
    data = run()
    del data["clk_vco"]
    with pytest.raises(ValueError, match="clk_vco"):
        post_mux.measure(data)


def test_longest_period_between_edges():
    # the reference pulse at 200 ns to the second burst's first edge (411 ns plus the rise delay)
    figures = post_mux.measure(run())
    assert figures["period_max_ns"] == pytest.approx(211.4, abs=0.01)


def test_gap_in_the_fabric_clock_reads_whole():
    # no reference pulses after the second burst: its last edge (439 ns plus the rise delay) to the next
    # reference pulse at 700.5 ns
    figures = post_mux.measure(run(ref_pulses=REF_PULSES[:2]))
    assert figures["period_max_ns"] == pytest.approx(261.1, abs=0.01)


# reference pulses that bring the longest period ahead of the escapes down to 80 ns (500 to 580 ns)
DENSE_REF = sorted(REF_PULSES + [(start, start + 31.25e-9) for start in (65e-9, 260e-9, 300e-9, 360e-9, 580e-9)])


def test_period_leaves_the_escapes_out():
    # the stopped stretches (879.4 to 1325.5 ns and 1495.4 to 1950.5 ns) are judged by escape_ns alone
    figures = post_mux.measure(run(ref_pulses=DENSE_REF))
    assert figures["period_max_ns"] == pytest.approx(80, abs=0.01)


def test_period_between_the_escapes():
    # one reference pulse after the first escape, then the PLL burst of the second at 1485.4 ns
    figures = post_mux.measure(run(ref_pulses=DENSE_REF, after_high=(10,)))
    assert figures["period_max_ns"] == pytest.approx(159.9, abs=0.01)


def test_stopped_clock_reads_to_the_end_of_the_data():
    # the first full pulse after the last escape (1950.5 ns) is the last one, open to 2050 ns
    figures = post_mux.measure(run(ref_pulses=DENSE_REF, after_low=(20,)))
    assert figures["period_max_ns"] == pytest.approx(99.5, abs=0.01)


def test_escape_figures():
    # gate falls at 1076.5 and 1702 ns; the first full pulses end at 1325 and 1950 ns plus half a
    # reference period and the 0.5 ns delay
    figures = post_mux.measure(run())
    assert figures["escape_high_ns"] == pytest.approx(280.25, abs=0.01)
    assert figures["escape_low_ns"] == pytest.approx(279.75, abs=0.01)
    assert figures["escape_ns"] == pytest.approx(280.25, abs=0.01)
    assert figures["escape_high_stopped_v"] == pytest.approx(VDD)
    assert figures["escape_low_stopped_v"] == pytest.approx(0)
    assert figures["escape_high_held_v"] == pytest.approx(0)
    assert figures["escape_low_held_v"] == pytest.approx(0)
    assert figures["escape_high_edges"] == 1
    assert figures["escape_low_edges"] == 0


def test_cut_first_pulse_waits_for_the_next():
    # the pulse at 1950.5 ns ends after 10 ns, so the full one ends a reference period later
    figures = post_mux.measure(run(cut_first_low=True))
    assert figures["escape_low_ns"] == pytest.approx(342.25, abs=0.01)
    assert figures["escape_low_edges"] == 2


def test_glitch_while_gate_is_low():
    figures = post_mux.measure(run(glitch=1750e-9))
    assert figures["min_pulse_ns"] == pytest.approx(0.3, abs=2e-3)
    assert figures["escape_low_held_v"] == pytest.approx(VDD)
    assert figures["escape_low_edges"] == 2
    assert figures["escape_low_ns"] == pytest.approx(279.75, abs=0.01)


@pytest.mark.parametrize("case", [{"stuck_high": True}, {"after_low": ()}])
def test_fabric_left_on_the_stopped_ring_fails(case):
    with pytest.raises(ValueError, match="never leaves the stopped ring"):
        post_mux.measure(run(**case))


def test_pll_clock_not_stopped_long_enough_fails():
    # a clk_vco pulse 102 ns before the second escape
    with pytest.raises(ValueError, match="stopped only"):
        post_mux.measure(run(late_vco=1600e-9))


def test_sel_pll_not_falling_with_gate_fails():
    with pytest.raises(ValueError, match="sel_pll does not fall with gate"):
        post_mux.measure(run(sel_low_fall=1720e-9))


@pytest.mark.parametrize("name", ["gate", "clk_ref"])
def test_missing_escape_column_fails(name):
    data = run()
    del data[name]
    with pytest.raises(ValueError, match=name):
        post_mux.measure(data)


def test_missing_escape_fails():
    data = run()
    data["gate"] = np.where(data["time"] > 1500e-9, VDD, data["gate"])
    with pytest.raises(ValueError, match="no escape with the PLL clock stopped low"):
        post_mux.measure(data)


def test_garbled_gate_fails():
    data = run()
    data["gate"][200000] = np.nan
    with pytest.raises(ValueError, match="nan"):
        post_mux.measure(data)


# a mismatch sample: the switches alone, cut before the first escape
def switches_only(data, end=690e-9):
    kept = data["time"] < end
    return {name: values[kept] for name, values in data.items()}


def test_run_without_escapes():
    figures = post_mux.measure(switches_only(run()), escape_count=0)
    assert figures["min_pulse_ns"] == pytest.approx(0.97, abs=2e-3)
    assert figures["edge_ps"] == pytest.approx(112, abs=1)
    assert figures["skew_ps"] == pytest.approx(30, abs=1)
    assert figures["period_max_ns"] == pytest.approx(211.4, abs=0.01)
    assert not [name for name in figures if name.startswith("escape")]


def test_run_without_escapes_keeps_a_short_pulse():
    figures = post_mux.measure(switches_only(run(short_high=0.45e-9, short_in_last=True)), escape_count=0)
    assert figures["min_pulse_ns"] == pytest.approx(0.45, abs=2e-3)


def test_escapes_missing_from_a_full_run_fail():
    with pytest.raises(ValueError, match="no escape with the PLL clock stopped high"):
        post_mux.measure(switches_only(run()), escape_count=2)


def test_gate_falling_in_a_run_without_escapes_fails():
    with pytest.raises(ValueError, match="gate falls at 1076.5"):
        post_mux.measure(run(), escape_count=0)


def test_odd_escape_count_fails():
    with pytest.raises(ValueError, match="1 escapes"):
        post_mux.measure(run(), escape_count=1)


@pytest.mark.parametrize("text, count", [("escapes 0\n", 0), ("escapes 2\n", 2)])
def test_read_escapes(tmp_path, text, count):
    path = tmp_path / post_mux.ESCAPES_FILE
    path.write_text(text)
    assert post_mux.read_escapes(str(path)) == count


@pytest.mark.parametrize("text", ["", "escapes\n", "escapes 1\n", "escapes two\n", "escapes 2 2\n", "runs 2\n"])
def test_garbled_escapes_file_fails(tmp_path, text):
    path = tmp_path / post_mux.ESCAPES_FILE
    path.write_text(text)
    with pytest.raises(ValueError, match="expected"):
        post_mux.read_escapes(str(path))


def test_missing_escapes_file_fails(tmp_path):
    with pytest.raises(ValueError, match="no such file"):
        post_mux.read_escapes(str(tmp_path / post_mux.ESCAPES_FILE))


@pytest.fixture(scope="module")
def run_folder(tmp_path_factory):
    folder = tmp_path_factory.mktemp("mux")
    data = run()
    names = ["clk_vco", "clk_fabric", "clk_ref", "sel_pll", "gate", "vdd"]
    table = np.column_stack([data["time"]] + [data[name] for name in names])
    header = " ".join(["time"] + [f"v({name})" for name in names])
    np.savetxt(folder / post_mux.DATA_FILE, table, fmt="%.12g", header=header, comments="")
    return folder


def test_main_reads_the_escape_count(run_folder, monkeypatch, capsys):
    monkeypatch.setenv("SIGNOFF_DIR", str(run_folder))
    (run_folder / post_mux.ESCAPES_FILE).write_text("escapes 2\n")
    assert post_mux.main() == 0
    assert "escape_ns = 280.25" in capsys.readouterr().out

    (run_folder / post_mux.ESCAPES_FILE).write_text("escapes 0\n")
    assert post_mux.main() != 0
    assert "gate falls" in capsys.readouterr().err

    (run_folder / post_mux.ESCAPES_FILE).unlink()
    assert post_mux.main() != 0
    assert post_mux.ESCAPES_FILE in capsys.readouterr().err
