import importlib.util
import math
import shutil
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))

import model  # noqa: E402
from pllmeas.agreement import agree_pct  # noqa: E402

SOURCES = [ROOT / "model" / "step_tb.sv", ROOT / "model" / "pll_model.sv"]
T_REF = 1 / 16e6

# ring curves of a bands bench run at tt
CURVES = [(222.5e6, 1.742, -4.15), (245.9e6, 1.734, -4.16), (274.3e6, 1.727, -4.17), (309.9e6, 1.706, -4.19),
          (354.7e6, 1.693, -4.24), (414.6e6, 1.627, -4.36), (494.1e6, 1.479, -4.45), (592.6e6, 1.233, -4.06)]


@pytest.fixture(autouse=True)
def tools():
    for name in ("iverilog", "vvp"):
        if shutil.which(name) is None:
            pytest.fail(f"{name} not found on PATH")


def design_fit(c1=109e-12, icp=30.1e-6):
    return model.Fit(corner="tt", vdd=1.8, v_mid=1.05, f_mid_hz=[c[0] for c in CURVES],
                     gain_per_v=[c[1] for c in CURVES], curvature_per_v2=[c[2] for c in CURVES], ring_points={},
                     sweep_v=[0.7, 1.4], up_a=[icp, icp], dn_a=[icp, icp], leak_a=[0.0, 0.0],
                     locked_v=[0.7, 1.4], locked_charge_c=[0.0, 0.0], pfd_reset_s=422e-12,
                     near_delay_s=2.14e-9, limit_s=2.2e-9, r_ohm=6.96e3, c1_f=c1, c2_f=1.46e-12, reg_pole_hz=121e6)


def edges_of(lines, kind):
    return np.array([float(line.split()[1]) for line in lines if line.startswith(kind + " ")])


def run(tmp_path, name, parameters, overrides):
    return model.icarus(tmp_path, name, "step_tb", SOURCES, parameters, overrides)


@pytest.mark.parametrize("v, ratio_m1", [(1.05, 15), (1.15, 15), (0.95, 11)])
def test_free_running_feedback_period(tmp_path, v, ratio_m1):
    lines = run(tmp_path, "free", {"INIT_VCTRL_V": v, "XO_START_V": 0.6, "F_MID_6": 494.1e6, "GAIN_6": 1.479,
                                   "CURV_6": -4.45},
                {"BAND": 6, "RATIO_M1": ratio_m1, "T_STOP_S": 2e-6})
    fb = edges_of(lines, "fb")
    x = v - 1.05
    f = 494.1e6 * math.exp(1.479 * x - 0.5 * 4.45 * x * x)
    period = np.median(np.diff(fb[fb > 0.5e-6]))
    assert period == pytest.approx(2 * (ratio_m1 + 1) / f, rel=1e-4)


def test_reference_and_crystal_removal(tmp_path):
    lines = run(tmp_path, "crystal", {"XO_START_V": 0.6}, {"T_STOP_S": 3e-6, "CRYSTAL_OFF_S": 1e-6})
    ref = edges_of(lines, "ref")
    assert np.median(np.diff(ref)) == pytest.approx(T_REF, rel=1e-9)
    assert ref[-1] < 1e-6 + 2e-9


@pytest.mark.parametrize("boost, tau", [(0, 54.6e-6), (1, 28.8e-6)])
def test_crystal_growth_to_the_comparator(tmp_path, boost, tau):
    lines = run(tmp_path, "growth", {"XO_START_V": 1e-3}, {"T_STOP_S": 4.5 * tau, "BOOST": boost})
    ref = edges_of(lines, "ref")
    assert ref.size > 0
    assert ref[0] == pytest.approx(tau * math.log(0.035 / 1e-3), rel=0.01)


@pytest.mark.parametrize("step", [2e-9, -3e-9])
def test_step_is_corrected_towards_zero(tmp_path, step):
    fit = design_fit()
    v = fit.lock_voltage(6, 512e6)
    times, errors = model.step_response(fit, tmp_path, 6, 32, v, step, 4e-6, 100e-12)
    assert errors[0] == pytest.approx(step, rel=0.02)
    assert 0 < errors[1] / step < 0.9
    assert abs(errors[-1]) < 5e-12
    assert times[0] == 0 and np.allclose(np.diff(times), T_REF, rtol=1e-6)


def test_near_follows_the_phase_error(tmp_path):
    fit = design_fit()
    v = fit.lock_voltage(6, 512e6)
    model.step_response(fit, tmp_path, 6, 32, v, 8e-9, 4e-6, 100e-12)
    lines = (tmp_path / "step.out").read_text().splitlines()
    pump_on = edges_of(lines, "pump")[0]
    near = [(float(line.split()[1]), int(line.split()[2])) for line in lines if line.startswith("ref ")]
    early = [state for when, state in near if pump_on < when < pump_on + 2 * T_REF]
    late = [state for when, state in near if when > pump_on + 3e-6]
    assert early and not any(early)
    assert late and all(late)


@pytest.mark.parametrize("step, corrected", [(3e-9, True), (8e-9, False)])
def test_on_time_limit(tmp_path, step, corrected):
    # limit 2.2 ns: a 3 ns error gives one cut UP pulse a cycle, the feedback edge falling while the
    # detector is held; an 8 ns error gives an UP and a DN pulse of the same length, so no correction
    fit = design_fit()
    v = fit.lock_voltage(6, 512e6)
    free = model.step_response(fit, tmp_path / "free", 6, 32, v, step, 2e-6, 100e-12)[1]
    held = model.step_response(fit, tmp_path / "held", 6, 32, v, step, 2e-6, 100e-12, limit=True)[1]
    assert free[1] / step < 0.8
    if corrected:
        assert abs(held[-1] / step) < 0.5
        assert held[1] / step > free[1] / step + 0.05
    else:
        assert abs(held[-1] / step - 1) < 0.05


def test_model_agrees_with_itself(tmp_path):
    fit = design_fit()
    v = fit.lock_voltage(6, 512e6)
    a = model.step_response(fit, tmp_path / "a", 6, 32, v, 2e-9, 3e-6, 100e-12)
    b = model.step_response(fit, tmp_path / "b", 6, 32, v, 2e-9, 3e-6, 100e-12)
    assert agree_pct(*a, *b, 2e-9, 0.0, 3 * 6.96e3 * 109e-12) == 0.0


# Halving C1 or raising Icp*R by a quarter moves the phase-step response of this loop by less than
# 20 % of the step (13.5 and 10.8 % with the design values at tt), so the 20 % agreement row cannot tell
# such a model apart.
@pytest.mark.xfail(strict=True, reason="known miss: the 20 % agreement bound does not separate these models")
@pytest.mark.parametrize("wrong", [{"c1": 109e-12 / 2}, {"icp": 30.1e-6 * 1.25}])
def test_wrong_model_differs_by_twenty_percent(tmp_path, wrong):
    nominal = design_fit()
    v = nominal.lock_voltage(6, 512e6)
    window = 3 * 6.96e3 * 109e-12
    a = model.step_response(nominal, tmp_path / "a", 6, 32, v, 2e-9, window + 0.2e-6, 100e-12)
    b = model.step_response(design_fit(**wrong), tmp_path / "b", 6, 32, v, 2e-9, window + 0.2e-6, 100e-12)
    assert agree_pct(*a, *b, 2e-9, 0.0, window, min_window_s=window) > 20


# With the filter started 10 mV off the lock voltage as well, the step holds a frequency step too, and
# the same wrong models move the response by 50 and 26 % of the phase step.
@pytest.mark.parametrize("wrong", [{"c1": 109e-12 / 2}, {"icp": 30.1e-6 * 1.25}])
def test_wrong_model_differs_after_a_frequency_step(tmp_path, wrong):
    nominal = design_fit()
    v = nominal.lock_voltage(6, 512e6) + 0.01
    window = 3 * 6.96e3 * 109e-12
    a = model.step_response(nominal, tmp_path / "a", 6, 32, v, 2e-9, window + 0.2e-6, 100e-12)
    b = model.step_response(design_fit(**wrong), tmp_path / "b", 6, 32, v, 2e-9, window + 0.2e-6, 100e-12)
    assert agree_pct(*a, *b, 2e-9, 0.0, window, min_window_s=window) > 20
    assert agree_pct(*b, *a, 2e-9, 0.0, window, min_window_s=window) > 20


def test_controller_locks_around_the_model(tmp_path):
    fit = design_fit()
    run = model.controller_run(fit, tmp_path, 32)
    assert run["locked"]
    assert run["band"] == fit.nearest_band(512e6)
    assert 2e-6 < run["lock_s"] < 30e-6
    assert run["vctrl"] == pytest.approx(fit.lock_voltage(run["band"], 512e6), abs=5e-3)


@pytest.mark.parametrize("n, step", [(33, 1e-9), (32, 30e-9), (6, 1e-9)])
def test_step_response_rejects_bad_requests(tmp_path, n, step):
    with pytest.raises(ValueError):
        model.step_response(design_fit(), tmp_path, 6, n, 1.07, step, 1e-6, 100e-12)


def test_broken_source_fails(tmp_path):
    broken = tmp_path / "broken.sv"
    broken.write_text("module step_tb; initial begin $display(\"x\") end endmodule\n")
    with pytest.raises(model.BenchError):
        model.icarus(tmp_path, "broken", "step_tb", [broken], {}, {})


def fake_ngspice(results):
    """A stand-in for model.ngspice that fails or succeeds in the given order, and records the decks."""
    decks = []

    def run(deck, folder, name):
        decks.append(deck)
        (folder / f"{name}.log").write_text(deck)
        if not results[len(decks) - 1]:
            raise model.BenchError(f"{name}: failed")
        return "ok"
    return run, decks


def test_ngspice_op_keeps_the_first_start_when_it_runs(tmp_path, monkeypatch):
    run, decks = fake_ngspice([True, True])
    monkeypatch.setattr(model, "ngspice", run)
    assert model.ngspice_op(".option a OP_START\n", tmp_path, "deck") == "ok"
    assert decks == [f".option a {model.OP_STARTS[0]}\n"]


def test_ngspice_op_tries_the_next_start_after_a_failure(tmp_path, monkeypatch):
    run, decks = fake_ngspice([False, True])
    monkeypatch.setattr(model, "ngspice", run)
    assert model.ngspice_op(".option a OP_START\n", tmp_path, "deck") == "ok"
    assert decks == [f".option a {start}\n" for start in model.OP_STARTS[:2]]
    assert len(set(model.OP_STARTS)) == len(model.OP_STARTS)
    assert (tmp_path / "deck_op0.log").read_text() == f".option a {model.OP_STARTS[0]}\n"


def test_ngspice_op_fails_when_every_start_fails(tmp_path, monkeypatch):
    run, decks = fake_ngspice([False] * len(model.OP_STARTS))
    monkeypatch.setattr(model, "ngspice", run)
    with pytest.raises(model.BenchError, match="failed; deck: failed"):
        model.ngspice_op(".option a OP_START\n", tmp_path, "deck")
    assert len(decks) == len(model.OP_STARTS) == 3


def test_ngspice_op_needs_one_placeholder(tmp_path, monkeypatch):
    run, decks = fake_ngspice([True])
    monkeypatch.setattr(model, "ngspice", run)
    with pytest.raises(model.BenchError, match="OP_START"):
        model.ngspice_op(".option a\n", tmp_path, "deck")
    assert decks == []


def test_nearest_band_is_nearest_on_a_log_scale():
    # 300 MHz is 0.41 in ln from 200 MHz and 0.29 from 400 MHz
    assert model.nearest_band([100e6, 200e6, 400e6], 300e6) == 2
    assert model.nearest_band([400e6, 200e6, 100e6], 300e6) == 0
    assert model.nearest_band([100e6, 200e6, 400e6], 270e6) == 1
    assert model.nearest_band([100e6, 200e6, 400e6], 50e6) == 0


def test_loop_bench_starts_from_the_ring_curves():
    spec = importlib.util.spec_from_file_location("loop_bench", ROOT / "benches" / "loop.py")
    bench = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(bench)
    # straight lines in ln f, gain 2 per volt: 512 MHz lies ln(512/480)/2 = 32.3 mV above mid-window in band 1
    curves = [(300e6, 2.0, 0.0), (480e6, 2.0, 0.0), (700e6, 2.0, 0.0)]
    band, v = bench.ring_choice(1.05, curves)
    assert band == 1
    assert v == pytest.approx(1.05 + math.log(512 / 480) / 2, abs=1e-9)
    band, v = bench.ring_choice(1.05, curves[::-1])
    assert band == 1
    with pytest.raises(ValueError):
        bench.ring_choice(1.05, [(480e6, -2.0, 0.0)])


def test_ngspice_op_prints_no_ngspice_error_text_on_a_retry(tmp_path, monkeypatch, capsys):
    def run(deck, folder, name):
        (folder / f"{name}.log").write_text(deck)
        if model.OP_STARTS[0] in deck:
            raise model.BenchError(f"{name}: ngspice exit 1; Error: no convergence; tran simulation(s) aborted")
        return "ok"
    monkeypatch.setattr(model, "ngspice", run)
    assert model.ngspice_op(".option a OP_START\n", tmp_path, "deck") == "ok"
    printed = capsys.readouterr()
    text = printed.out + printed.err
    assert "deck_op0.log" in text
    assert "Error" not in text and "aborted" not in text
