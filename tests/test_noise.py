import importlib.util
import json
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parent.parent


def load(path, name):
    spec = importlib.util.spec_from_file_location(name, ROOT / path)
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


noise = load("benches/noise.py", "noise_budget")
plot = load("scripts/plot_phase_noise.py", "plot_phase_noise")


def test_offsets_span_the_jitter_band():
    f = noise.offsets()
    assert f[0] == pytest.approx(1e4)
    assert f[-1] == pytest.approx(8e6)
    assert np.all(np.diff(f) > 0)


def test_printed_figure():
    assert noise.printed("lag_probe = 1.5e-02\n", "lag_probe", "deck") == pytest.approx(0.015)
    for text in ("", "lag_probe = nan\n", "lag_probe = abc\n", "lag_probe_other = 1\n"):
        with pytest.raises(RuntimeError):
            noise.printed(text, "lag_probe", "deck")


def test_noise_runs_read_the_spectrum_plot_of_each_run():
    lines = noise.noise_runs([["alter a"], ["alter b"]], "dec 10 1e4 1e6", "v(x)", "vin", "s").splitlines()
    assert lines.index("setplot noise1") < lines.index("alter b") < lines.index("setplot noise3")
    assert "wrdata s_1.txt onoise_spectrum" in lines


def test_missing_or_garbled_outputs_raise(tmp_path):
    with pytest.raises(RuntimeError):
        noise.wrdata(tmp_path, "absent")
    with pytest.raises(RuntimeError):
        noise.spectrum(tmp_path, "absent")
    (tmp_path / "cut.txt").write_text(" frequency onoise_spectrum\n 1e4 2e-9\n 1e5\n")
    with pytest.raises(RuntimeError):
        noise.spectrum(tmp_path, "cut")


def test_short_spectrum_raises():
    f = np.geomspace(1e4, 1e6, 21)
    with pytest.raises(RuntimeError):
        noise.resample(f, np.ones(f.size))
    f = np.geomspace(1e4, 1.04e7, 31)
    assert noise.resample(f, np.full(f.size, 4.0)) == pytest.approx(np.full(noise.offsets().size, 4.0))


@pytest.mark.parametrize("line", ["r1 a", "x1 a b nocell"])
def test_failed_simulation_raises(tmp_path, line):
    with pytest.raises(RuntimeError):
        noise.ngspice(f"broken deck\n{line}\n.control\nrun\n.endc\n.end\n", tmp_path, "broken")


def test_budget_without_a_corner_raises(tmp_path):
    header = tmp_path / "header.spice"
    header.write_text("* no corner\n")
    loop = dict(n=32, f_ref_hz=noise.SCRIPT_F_REF, icp_a=None, r_ohm=None, c1_f=None, c2_f=None, kvco_hz_per_v=None,
                reg_pole_hz=None, f_vco_hz=512e6)
    with pytest.raises(RuntimeError):
        noise.budget(header, tmp_path / "cells.spice", tmp_path / "run", 1.8, loop)


def result_file(tmp_path, **changes):
    f = noise.offsets()
    result = {
        "jitter_ps": 3.0,
        "by_source": {name: 1.0 for name in plot.SOURCES},
        "offsets_hz": f.tolist(),
        "psd_dbc_hz": {name: (-100 - 10 * np.log10(f / 1e4)).tolist() for name in plot.SOURCES},
        "loop": {"icp_a": 30e-6, "r_ohm": 6.95e3, "c1_f": 109e-12, "c2_f": 1.46e-12, "kvco_hz_per_v": 7e8,
                 "reg_pole_hz": 1.2e8, "n": 32},
    }
    result.update(changes)
    path = tmp_path / "noise.json"
    path.write_text(json.dumps(result))
    return path


def test_plot_reads_a_result(tmp_path):
    result, offsets, curves = plot.read_result(result_file(tmp_path))
    assert offsets[0] == pytest.approx(1e4)
    assert curves["ring"][0] == pytest.approx(-100)
    assert "700 MHz/V" in plot.title(result)


def test_plot_rejects_a_garbled_result(tmp_path):
    with pytest.raises(ValueError):
        plot.read_result(result_file(tmp_path, psd_dbc_hz={"ring": [0.0]}))
    with pytest.raises(ValueError):
        plot.read_result(result_file(tmp_path, by_source={}))
    path = tmp_path / "noise.json"
    path.write_text("{\"jitter_ps\": ")
    with pytest.raises(ValueError):
        plot.read_result(path)
    with pytest.raises(ValueError):
        plot.read_result(tmp_path / "absent.json")


def test_noise_config_takes_the_loop_bench_cells():
    text = ('include = "signoff/pll.limits.toml"\n[library]\ncells = ["ring"]\n'
            '[[bench]]\nname = "loop"\ncommand = "x"\ncell = ["ring", "sky130_fd_sc_hd__inv_1"]\n'
            '[[bench]]\nname = "bands"\ndeck = "b.sp"\n')
    config = plot.noise_config(text)
    assert 'name = "loop"' not in config and 'name = "bands"' not in config
    assert 'cell = ["ring", "sky130_fd_sc_hd__inv_1"]' in config
    with pytest.raises(ValueError):
        plot.noise_config(text.replace('name = "loop"', 'name = "other"'))


def reset_waves(path, width_up, width_dn, period=62.5e-9):
    t = np.linspace(0.0, 3 * period, 37501)
    phase = np.mod(t - period / 4 - 0.5e-9, period)
    up = np.where((t > period / 4) & (phase < width_up), 1.8, 0.0)
    dn = np.where((t > period / 4) & (phase < width_dn), 1.8, 0.0)
    rows = "\n".join(f"{a:.6e} {b:.4f} {c:.4f}" for a, b, c in zip(t, up, dn))
    path.write_text("time v(up) v(dn)\n" + rows + "\n")


def test_reset_pulse_holds_the_step_at_the_clock_edges_and_reads_the_widths(tmp_path, monkeypatch):
    decks = []

    def fake(deck, folder, name):
        decks.append(deck)
        reset_waves(Path(folder) / "reset.txt", 400e-12, 420e-12)
        return ""

    monkeypatch.setattr(noise, "ngspice", fake)
    on_time = noise.reset_pulse("h", "n", tmp_path, 1.8, 1.05, 16e6)
    assert on_time == pytest.approx(410e-12, abs=5e-12)
    deck = decks[0]
    assert f"tran {noise.RESET_EDGE_STEP:.4e} 1.8750e-07 0 {noise.RESET_MAX_STEP:.4e}" in deck
    grid = np.array(deck.split("vgrid grid 0 pwl(")[1].split(")")[0].split(), dtype=float)[0::2]
    for edge in (62.5e-9 / 4 + k * 31.25e-9 for k in range(6)):
        inside = grid[(grid >= edge) & (grid <= edge + 1e-9)]
        assert np.max(np.diff(inside)) == pytest.approx(noise.RESET_EDGE_STEP, rel=1e-6)


def test_reset_pulse_without_pulses_raises(tmp_path, monkeypatch):
    def fake(deck, folder, name):
        reset_waves(Path(folder) / "reset.txt", 0.0, 0.0)
        return ""

    monkeypatch.setattr(noise, "ngspice", fake)
    with pytest.raises(RuntimeError):
        noise.reset_pulse("h", "n", tmp_path, 1.8, 1.05, 16e6)


def fake_runs(monkeypatch, calls):
    kick = {"vreg": 1.2, "current": 5e-4}

    def record(name, value):
        def run(*args):
            calls.append(name)
            return value
        return run

    monkeypatch.setattr(noise, "kick_run", record("kicks", kick))
    monkeypatch.setattr(noise, "reset_pulse", record("reset", 407e-12))
    monkeypatch.setattr(noise, "pump_noise", record("pump", np.ones(3)))
    monkeypatch.setattr(noise, "filter_noise", record("filter", np.ones(3)))
    monkeypatch.setattr(noise, "ring_noise", record("stage", (np.ones(3), np.ones((3, 3)))))
    monkeypatch.setattr(noise, "regulator_noise", record("regulator", (np.ones(3), 1.2e8)))


def test_simulate_takes_the_callers_reset_pulse(tmp_path, monkeypatch):
    calls = []
    fake_runs(monkeypatch, calls)
    runs = noise.simulate("h", "n", tmp_path, 1.8, 512e6, 16e6, lock=(5, 1.05, 2.3), comparator=(5e-12, 6e-12, 0.85),
                          on_time=417e-12)
    assert runs["on_time"] == pytest.approx(417e-12)
    assert "reset" not in calls and "kicks" in calls


def test_simulate_runs_the_reset_pulse_without_one(tmp_path, monkeypatch):
    calls = []
    fake_runs(monkeypatch, calls)
    runs = noise.simulate("h", "n", tmp_path, 1.8, 512e6, 16e6, lock=(5, 1.05, 2.3), comparator=(5e-12, 6e-12, 0.85))
    assert runs["on_time"] == pytest.approx(407e-12)
    assert "reset" in calls


@pytest.mark.parametrize("on_time", [float("nan"), "abc", 0.0, -417e-12, 20e-9, 417.0])
def test_garbled_reset_pulse_from_the_caller_raises(tmp_path, monkeypatch, on_time):
    calls = []
    fake_runs(monkeypatch, calls)
    with pytest.raises(RuntimeError):
        noise.simulate("h", "n", tmp_path, 1.8, 512e6, 16e6, lock=(5, 1.05, 2.3), comparator=(5e-12, 6e-12, 0.85),
                       on_time=on_time)
    assert not calls


def kick_waves(deck, path, period, amplitude, dc, current=0.47e-3, vreg=1.2, columns=None):
    """Ring waves whose edges step at each kick by a known impulse sensitivity A cos(phase) + dc."""
    ramp = [float(x) for x in deck.split("ikick 0 xring.n5 pwl(")[1].split(")")[0].split()]
    times = np.array(ramp[0::2])
    kicks = 0.5 * (times[2::4] + times[3::4])
    stop = float(deck.split("\ntran ")[1].split()[1])
    t = np.arange(0.0, stop, period / 100)
    q_max = current * period / noise.STAGES
    phase = 2 * np.pi * t / period
    for kick in kicks:
        at = np.mod(np.interp(kick, t, phase), 2 * np.pi)
        shift = (amplitude * np.cos(at) + dc) / q_max * noise.KICK_CHARGE
        phase = np.where(t > kick, phase + shift, phase)
    wave = 0.5 * vreg * (1 + np.sin(phase))
    table = {"v(xring.n4)": vreg - wave, "v(xring.n5)": wave, "v(tap_a)": wave, "v(vreg)": np.full(t.size, vreg),
             "i(vmeter)": np.full(t.size, current)}
    names = columns or list(table)
    rows = "\n".join(" ".join(f"{value:.9e}" for value in row)
                     for row in zip(t, *(table[name] for name in names)))
    path.write_text("time " + " ".join(names) + "\n" + rows + "\n")
    return kicks


@pytest.mark.parametrize("amplitude, dc", [(0.9, 0.12), (0.9, -0.12), (0.45, 0.06)])
def test_kick_run_reads_a_known_sensitivity(tmp_path, monkeypatch, amplitude, dc):
    # the ring runs a little off its target, as in the bench, so that no kick falls on an edge
    period = 1 / 513.3e6
    decks, spacing = [], []

    def fake(deck, folder, name):
        decks.append(deck)
        spacing.extend(np.diff(kick_waves(deck, Path(folder) / "kicks.txt", period, amplitude, dc)))
        return ""

    monkeypatch.setattr(noise, "ngspice", fake)
    kick = noise.kick_run("h", "n", tmp_path, 1.8, 5, 1.05, 512e6)
    assert kick["period"] == pytest.approx(period, rel=1e-4)
    assert kick["gamma_rms"] == pytest.approx(np.sqrt(amplitude ** 2 / 2 + dc ** 2), rel=0.03)
    assert kick["gamma_dc"] == pytest.approx(dc, abs=0.01)
    assert np.array(spacing) == pytest.approx((noise.KICK_CYCLES + 1 / noise.KICKS) / 512e6, rel=1e-6)
    assert f".option method=trap {noise.KICK_TOLERANCES}" in decks[0]


def test_kick_run_without_its_waves_raises(tmp_path, monkeypatch):
    def missing_tap(deck, folder, name):
        kick_waves(deck, Path(folder) / "kicks.txt", 1 / 512e6, 0.9, 0.12,
                   columns=["v(xring.n4)", "v(xring.n5)", "v(vreg)", "i(vmeter)"])
        return ""

    def cut(deck, folder, name):
        path = Path(folder) / "kicks.txt"
        kick_waves(deck, path, 1 / 512e6, 0.9, 0.12)
        lines = path.read_text().splitlines()
        path.write_text("\n".join(lines[:5000] + [lines[5000].rsplit(" ", 1)[0]] + lines[5001:]) + "\n")
        return ""

    for k, fake in enumerate((missing_tap, cut, lambda deck, folder, name: "")):
        (tmp_path / str(k)).mkdir()
        monkeypatch.setattr(noise, "ngspice", fake)
        with pytest.raises(RuntimeError):
            noise.kick_run("h", "n", tmp_path / str(k), 1.8, 5, 1.05, 512e6)
