import math
import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "benches"))

import model  # noqa: E402

HOT_LOG = "Doing analysis at TEMP = 125.000000 and TNOM = 27.000000\n"
SWEEP = np.round(np.arange(0.7, 1.4001, 0.025), 6)


def settling(tau, start=10e-9, stop=1.6e-6, v_start=0.75, v_final=1.05, fast=0.0):
    """A preset wave: held until start, then an exponential towards v_final, with an optional fast part."""
    t = np.concatenate([np.linspace(0, start, 11), start + np.geomspace(1e-12, stop - start, 400)])
    dt = np.clip(t - start, 0, None)
    offset = v_start - v_final
    v = v_final + offset * ((1 - fast) * np.exp(-dt / tau) + fast * np.exp(-dt / 2e-9))
    return t, v


@pytest.mark.parametrize("tau, stop", [(60e-9, 1.6e-6), (120e-9, 1.6e-6), (240e-9, 3.2e-6)])
def test_settling_tau_of_an_exponential(tau, stop):
    t, v = settling(tau, stop=stop)
    assert model.settling_tau(t, v, 10e-9) == pytest.approx(tau, rel=0.005)
    # falling from the top of the window as well
    t, v = settling(tau, stop=stop, v_start=1.35)
    assert model.settling_tau(t, v, 10e-9) == pytest.approx(tau, rel=0.005)


def test_settling_tau_fits_the_tail_past_a_fast_step():
    t, v = settling(120e-9, fast=0.2)
    assert model.settling_tau(t, v, 10e-9) == pytest.approx(120e-9, rel=0.01)


def test_settling_tau_rejects_a_run_that_ends_too_soon():
    t, v = settling(400e-9)
    with pytest.raises(model.BenchError):
        model.settling_tau(t, v, 10e-9)


@pytest.mark.parametrize("case", ["flat", "nan", "backwards", "late_start", "ramp", "short"])
def test_settling_tau_rejects_a_garbled_wave(case):
    t, v = settling(120e-9)
    if case == "flat":
        v = np.full_like(v, 1.05)
    elif case == "nan":
        v[200] = np.nan
    elif case == "backwards":
        t = t[::-1]
    elif case == "late_start":
        t, v = t[20:], v[20:]
    elif case == "ramp":
        v = np.where(t < 10e-9, 0.75, np.clip(0.75 + (t - 10e-9) * 1e6, None, 1.05))
    elif case == "short":
        t, v = t[:5], v[:5]
    with pytest.raises(model.BenchError):
        model.settling_tau(t, v, 10e-9)


def write_preset(folder, tau_low, tau_top):
    t, low = settling(tau_low)
    _, top = settling(tau_top, v_start=1.35)
    rows = [" ".join(f"{x:.9e}" for x in row) for row in zip(t, low, low, top, top)]
    header = "time v(low) v(xfilter_low.zero) v(top) v(xfilter_top.zero)"
    (folder / "preset.txt").write_text("\n".join([header] + rows) + "\n")


def test_preset_settling_reads_both_window_ends(tmp_path):
    write_preset(tmp_path, 130e-9, 105e-9)
    taus = model.preset_settling(tmp_path)
    assert taus["low"] == pytest.approx(130e-9, rel=0.005)
    assert taus["top"] == pytest.approx(105e-9, rel=0.005)


def test_preset_settling_needs_its_file(tmp_path):
    with pytest.raises(ValueError):
        model.preset_settling(tmp_path)


def write_hold(folder, sweep=SWEEP, filter_na=-0.2, pump_na=0.01, regulator_na=0.0, rows=None):
    lines = ["v-sweep filter_a pump_a regulator_a"]
    for v in sweep:
        # the filter's share grows with the control voltage
        lines.append(f"{v:.8e} {filter_na * 1e-9 * v:.8e} {pump_na * 1e-9:.8e} {regulator_na * 1e-9:.8e}")
    if rows is not None:
        lines = rows
    (folder / "hold.txt").write_text("\n".join(lines) + "\n")


def test_hold_leakage_adds_the_parts_with_their_signs(tmp_path):
    write_hold(tmp_path, regulator_na=0.003)
    total, parts = model.hold_leakage(tmp_path, HOT_LOG, SWEEP)
    assert total[0] == pytest.approx((-0.2 * 0.7 + 0.01 + 0.003) * 1e-9)
    assert total[-1] == pytest.approx((-0.2 * 1.4 + 0.01 + 0.003) * 1e-9)
    assert parts["pump_a"][3] == pytest.approx(0.01e-9)


@pytest.mark.parametrize("case", ["missing", "no_hot_line", "cold_line", "garbled", "short_sweep", "other_sweep",
                                  "columns"])
def test_hold_leakage_rejects_a_missing_or_garbled_run(tmp_path, case):
    text = HOT_LOG
    if case == "missing":
        pass
    elif case == "garbled":
        write_hold(tmp_path)
        lines = (tmp_path / "hold.txt").read_text().splitlines()
        lines[5] = lines[5].replace("e-", "x-", 1)
        (tmp_path / "hold.txt").write_text("\n".join(lines) + "\n")
    elif case == "short_sweep":
        write_hold(tmp_path, sweep=SWEEP[:-1])
    elif case == "other_sweep":
        write_hold(tmp_path, sweep=SWEEP + 0.01)
    elif case == "columns":
        write_hold(tmp_path, rows=["v-sweep filter_a pump_a"] + [f"{v} -1e-10 1e-11" for v in SWEEP])
    else:
        write_hold(tmp_path)
        text = "" if case == "no_hot_line" else "Doing analysis at TEMP = 27.000000 and TNOM = 27.000000\n"
    with pytest.raises(model.BenchError):
        model.hold_leakage(tmp_path, text, SWEEP)


def fitted(hot_leak_a=None, preset_tau_s=None):
    return model.Fit(corner="tt", vdd=1.8, v_mid=1.05, f_mid_hz=[500e6] * 8, gain_per_v=[2.0] * 8,
                     curvature_per_v2=[0.0] * 8, ring_points={}, sweep_v=list(SWEEP), up_a=[18e-6] * len(SWEEP),
                     dn_a=[18e-6] * len(SWEEP), leak_a=[0.0] * len(SWEEP), locked_v=[1.05], locked_charge_c=[0.0],
                     pfd_reset_s=420e-12, near_delay_s=2.1e-9, limit_s=2.9e-9, r_ohm=7e3, c1_f=109e-12,
                     c2_f=1.46e-12, reg_pole_hz=120e6, hot_leak_a=hot_leak_a, preset_tau_s=preset_tau_s)


def test_hold_leak_interpolates_the_sweep():
    fit = fitted(hot_leak_a=list(-1e-10 * SWEEP))
    assert fit.hold_leak(1.05) == pytest.approx(-1.05e-10)
    assert fit.hold_leak(1.0625) == pytest.approx(-1.0625e-10)
    with pytest.raises(model.BenchError):
        fitted().hold_leak(1.05)
    with pytest.raises(model.BenchError):
        fitted(hot_leak_a=[-1e-10, -2e-10]).hold_leak(1.05)


def test_preset_tau_reaches_the_model():
    assert fitted(preset_tau_s=129e-9).parameters(1.05)["PRESET_TAU_S"] == 129e-9
    # a fit made by hand without it keeps the model's default
    assert "PRESET_TAU_S" not in fitted().parameters(1.05)


def test_drift_of_a_known_leakage():
    # -0.15 nA on 110.46 pF is 1.358 mV/ms, and with a ring gain of 2 per volt 0.2716 %/ms
    fit = fitted(hot_leak_a=[-0.15e-9] * len(SWEEP))
    drift, leak, gain = model.hold_drift(fit, 5, 1.1)
    assert (leak, gain) == (pytest.approx(-0.15e-9), pytest.approx(2.0))
    assert drift == pytest.approx(0.2716, rel=1e-3)
    # a leakage of the other sign drifts the other way at the same rate
    assert model.hold_drift(fitted(hot_leak_a=[0.15e-9] * len(SWEEP)), 5, 1.1)[0] == pytest.approx(drift)


# stand-ins for the hold and preset decks: the filter draws 2 pA/V at 27 C, doubling every 10 C, the
# idle pump feeds 10 pA, the regulator's input (vdd - v)/0.2 TOhm; with preset high the r-c1 node
# settles through 1.5 kOhm from below the preset level and 1 kOhm from above, on 100 pF
STAND_INS = """
.subckt loop_filter vctrl preset vdd vss
bleak vctrl vss i = 2e-12*v(vctrl)*exp((temper - 27)*0.0693147)
rr vctrl zero 1e12
c1 zero vss 100p
c2 vctrl vss 1p
bz zero vss i = min(max(v(preset)/v(vdd), 0), 1)*(v(zero) - 7/12*v(vdd))/(v(zero) > 7/12*v(vdd) ? 1k : 1.5k)
bv vctrl vss i = min(max(v(preset)/v(vdd), 0), 1)*(v(vctrl) - 7/12*v(vdd))/1k
.ends
.subckt charge_pump up dn iref vctrl vdd vss
ifeed vdd vctrl 10p
.ends
.subckt pump_ref iref vdd vss
rl iref vss 10k
.ends
.subckt regulator vctrl vreg reg_en iota vdd vss
rin vctrl vdd 0.2e12
rout vreg vss 1k
rbias iota vss 1k
.ends
"""


def stand_in_files(folder):
    header, netlist = folder / "header.spice", folder / "netlist.spice"
    header.write_text("* no models\n")
    netlist.write_text(STAND_INS)
    return str(header), str(netlist)


def test_hold_deck_gives_each_part_with_its_sign(tmp_path):
    header, netlist = stand_in_files(tmp_path)
    text = model.ngspice(model.hold_deck(header, netlist, tmp_path, 1.8), tmp_path, "hold")
    low, high = model.pump_sweep(1.8)
    sweep = np.round(np.arange(low, high + model.SWEEP_STEP / 2, model.SWEEP_STEP), 4)
    total, parts = model.hold_leakage(tmp_path, text, sweep)
    hot = math.exp((125 - 27) * 0.0693147)
    assert parts["filter_a"] == pytest.approx(-2e-12 * hot * sweep, rel=1e-4)
    assert parts["pump_a"] == pytest.approx(np.full_like(sweep, 10e-12), rel=1e-4)
    assert parts["regulator_a"] == pytest.approx((1.8 - sweep) / 0.2e12, rel=1e-4)
    assert total == pytest.approx(parts["filter_a"] + parts["pump_a"] + parts["regulator_a"], rel=1e-9)


def test_preset_deck_settles_from_both_window_ends(tmp_path):
    header, netlist = stand_in_files(tmp_path)
    model.ngspice(model.preset_deck(header, netlist, tmp_path, 1.8), tmp_path, "preset")
    taus = model.preset_settling(tmp_path)
    assert taus["low"] == pytest.approx(150e-9, rel=0.01)
    assert taus["top"] == pytest.approx(100e-9, rel=0.01)
