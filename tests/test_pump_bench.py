import math
import re
import subprocess
from pathlib import Path

import pytest

DECK = Path(__file__).resolve().parents[1] / "benches" / "pump.sp"

# ideal stand-ins for every block and kit cell of the pump bench, so that each figure has a
# known answer: up 22 uA (10 %/V about mid-window), dn 20 uA, filter resistor 7 kOhm, up pulse
# lag + 0.4 ns, dn pulse 0.5 ns (each 1.5 ps longer from the output poles), near set when the up
# pulse is shorter than tnear; in hold the filter (110 pF) draws 1 pA/V out of vctrl at 27 C, doubling
# every 10 C, and the regulator's input feeds (vdd - v)/0.2 TOhm into it
TWIN = """
.param vdd=1.8 MC_MM_SWITCH={mismatch} tnear={tnear} upgain={upgain} nearsense={nearsense}
.func ramp(x) {{min(max((x - 0.45)/0.9, 0), 1)}}
.func sharp(x) {{min(max((x - 0.89)/0.02, 0), 1)}}

.subckt sky130_fd_sc_hd__buf_2 a vgnd vnb vpb vpwr x
ex x vgnd a vgnd 1
.ends
.subckt sky130_fd_sc_hd__inv_1 a vgnd vnb vpb vpwr y
ey y vgnd vpwr a 1
.ends
.subckt sky130_fd_pr__res_high_po_1p41 r0 r1 b l=1
r1 r0 r1 7k
.ends

* rc delay to the half-supply crossing, squared up, with a 2 ps output pole for the step control
.subckt delay in out td=1n
rd in mid {{td/0.693147/1p}}
cd mid 0 1p
bo sq 0 v = {{vdd}}*sharp(v(mid))
ro sq out 100
co out 0 20f
.ends

.subckt pump_ref iref vdd vss
rl iref vss 10k
.ends

.subckt loop_filter vctrl preset vdd vss
bleak vctrl vss i = {filterleak}*v(vctrl)*exp((temper - 27)*0.0693147)
cfilter vctrl vss {filtercap}
.ends

.subckt regulator vctrl vreg reg_en iota vdd vss
rin vctrl vdd 0.2e12
rout vreg vss 1k
rbias iota vss 1k
.ends

.subckt charge_pump up dn iref vctrl vdd vss
bup vdd vctrl i = 22u*(1 + 0.1*(v(vctrl) - 1.05))*ramp(v(up))
bdn vctrl vss i = 20u*ramp(v(dn))
rleak vctrl vss 1e12
bdummy dummy vss v = v(vctrl) - 2m*v(vctrl)/1.05*ramp(v(up)) + 1m*ramp(v(dn))
.ends

.subckt pfd clk_ref fb_clk pump_en limit up dn near vdd vss
xup fb_clk upend delay td=0.4n
xdn fb_clk dnend delay td=0.5n
bup upx vss v = {{upgain*vdd}}*ramp(v(pump_en))*ramp(v(clk_ref))*(1 - ramp(v(upend)))
rup upx up 100
cup up vss 20f
bdn dnx vss v = {{vdd}}*ramp(v(pump_en))*ramp(v(fb_clk))*(1 - ramp(v(dnend)))
rdn dnx dn 100
cdn dn vss 20f
* far is set when up is still high tnear after the clk_ref edge, and cleared at the edge
xopen clk_ref open delay td={{tnear}}
bfar vss far i = 0.1*(sharp(v(open))*sharp(v(up))*({{vdd}} - v(far)) - sharp(v(clk_ref))*(1 - sharp(v(open)))*v(far))
cfar far vss 100f
rfar far vss 1e12
bnear near vss v = {{vdd*nearsense}}*(1 - ramp(v(far))) + {{vdd*(1 - nearsense)}}*ramp(v(far))
.ends
"""


def run_twin(tmp_path, tnear=2.13e-9, upgain=1, nearsense=1, mismatch=0, filterleak=1e-12, filtercap=110e-12):
    lines = DECK.read_text().splitlines()
    body = [line for line in lines[1:] if not line.lower().startswith(".include")]
    twin = TWIN.format(tnear=tnear, upgain=upgain, nearsense=nearsense, mismatch=mismatch, filterleak=filterleak,
                       filtercap=filtercap)
    deck = tmp_path / "pump_twin.sp"
    deck.write_text("\n".join([lines[0], twin] + body) + "\n")
    result = subprocess.run(["ngspice", "-b", deck.name], cwd=tmp_path, capture_output=True, text=True,
                            timeout=600)
    assert result.returncode == 0, result.stdout + result.stderr
    assert "Error" not in result.stdout, result.stdout
    # a failed measure is the deck's own business, any other error is a broken control block
    errors = [line for line in result.stderr.splitlines() if "Error" in line and "Error: measure" not in line]
    assert not errors, result.stderr
    figures = {}
    for name, value in re.findall(r"^(\w+) = (\S+)$", result.stdout, re.MULTILINE):
        figures[name] = float(value)
    return figures, result.stdout


def test_known_figures(tmp_path):
    figures, _ = run_twin(tmp_path)
    assert figures["icp_ua"] == pytest.approx(21.0, rel=1e-4)
    assert figures["mismatch_pct"] == pytest.approx(200 * 2.66 / 42.66, rel=1e-3)
    assert figures["icpr_v"] == pytest.approx(0.147, rel=1e-4)
    assert figures["icpr_error_pct"] == pytest.approx(100 * (0.147 / (1.8 / 14) - 1), abs=1e-3)
    assert figures["leak_na"] == pytest.approx(1.05e-3, rel=1e-3)
    assert figures["pfd_reset_ps"] == pytest.approx(452, abs=3)
    assert figures["spur_charge_fc"] == pytest.approx(22 * 0.4 - 20 * 0.5, abs=0.05)
    assert figures["dummy_offset_mv"] == pytest.approx(2 * 1.35 / 1.05, rel=1e-3)
    assert figures["near_delay_ns"] == pytest.approx(2.15, abs=0.005)


@pytest.mark.parametrize("tnear, expected", [(2.25e-9, 2.25), (2.36e-9, 2.35), (1.22e-9, 1.25), (3.27e-9, 3.25)])
def test_near_delay_from_the_second_run(tmp_path, tnear, expected):
    figures, _ = run_twin(tmp_path, tnear=tnear)
    assert figures["near_delay_ns"] == pytest.approx(expected, abs=0.005)


@pytest.mark.parametrize("tnear", [1.0e-9, 4.0e-9])
def test_near_delay_outside_the_sweep_fails(tmp_path, tnear):
    figures, log = run_twin(tmp_path, tnear=tnear)
    assert "near_delay_ns" not in figures
    assert "near threshold not found" in log


def test_near_set_for_long_pulses_fails(tmp_path):
    figures, log = run_twin(tmp_path, nearsense=0)
    assert "near_delay_ns" not in figures
    assert "near again after a long pulse" in log


def test_missing_up_pulse_fails(tmp_path):
    figures, log = run_twin(tmp_path, upgain=0)
    assert "pfd_reset_ps" not in figures
    assert "near_delay_ns" not in figures
    assert "locked case not measured" in log
    assert "near case: run 1 cycle 1 not measured" in log


def hold_current(v, temp, filterleak=1e-12):
    """Current into vctrl of the stand-ins in hold: filter, regulator input and idle pump."""
    return -filterleak * v * math.exp((temp - 27) * 0.0693147) + (1.8 - v) / 0.2e12 - v / 1e12


def test_hold_leakage_keeps_the_sign_of_the_worst_point(tmp_path):
    figures, log = run_twin(tmp_path)
    window = [1.8 * 5 / 12, 1.8 * 7 / 12, 1.8 * 9 / 12]
    # at 27 C the regulator's feed wins at the window bottom, at 125 C the filter at the top
    corner = max((hold_current(v, 27) for v in window), key=abs)
    hot = max((hold_current(v, 125) for v in window), key=abs)
    assert corner > 0 and hot < 0
    assert figures["hold_leak_na"] == pytest.approx(corner * 1e9, rel=1e-3)
    assert figures["hold_leak_hot_na"] == pytest.approx(hot * 1e9, rel=1e-3)
    assert figures["hold_drift_mv_ms"] == pytest.approx(abs(hot) / 110e-12, rel=1e-3)
    assert "Doing analysis at TEMP = 125" in log


def test_hold_leakage_with_an_ideal_filter(tmp_path):
    figures, _ = run_twin(tmp_path, filterleak=0, filtercap=55e-12)
    assert figures["hold_leak_na"] == pytest.approx(hold_current(0.75, 27, 0) * 1e9, rel=1e-3)
    assert figures["hold_leak_hot_na"] == pytest.approx(figures["hold_leak_na"], rel=1e-6)
    assert figures["hold_drift_mv_ms"] == pytest.approx(hold_current(0.75, 125, 0) / 55e-12, rel=1e-3)


def test_hold_drift_needs_the_filter_capacitance(tmp_path):
    figures, log = run_twin(tmp_path, filtercap=0)
    assert "hold_leak_hot_na" in figures
    assert "hold_drift_mv_ms" not in figures
    assert "no drift without a filter capacitance" in log


def test_mismatch_sample_gives_the_dc_figures_only(tmp_path):
    figures, _ = run_twin(tmp_path, mismatch=1)
    assert figures["icpr_error_pct"] == pytest.approx(100 * (0.147 / (1.8 / 14) - 1), abs=1e-3)
    assert set(figures) == {"icp_ua", "mismatch_pct", "icpr_v", "icpr_error_pct", "leak_na"}
