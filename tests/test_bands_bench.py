import math
import re
import subprocess
from pathlib import Path

import pytest

DECK = Path(__file__).resolve().parents[1] / "benches" / "bands.sp"

VDD = 1.8
VOLTS = [5 * VDD / 12, 7 * VDD / 12 - 0.05, 7 * VDD / 12, 7 * VDD / 12 + 0.05, 9 * VDD / 12]
TARGETS = [384, 448, 512]

# ideal stand-ins for the blocks and kit devices of the bands bench: the regulator passes vctrl,
# band k runs at 200 MHz * 1.2^k * exp((1.5 + 0.1 k)/V * (vreg - 1.05 V)) * (1 - 0.001/C * (T - 27 C)),
# and every job starts 5 % fast, settling with `settle`. tap_b sits at a level that gives clk_vco a
# high time of `duty` of each period
TWIN = """
.param vdd=1.8 MC_MM_SWITCH={mismatch} tcyc={{2*3.14159265358979}} stall={stall}
.temp {temp}

.subckt sky130_fd_pr__nfet_01v8 d g s b w=1 l=1 ad=0 as=0 pd=0 ps=0
rds d s 10k
.ends
.subckt sky130_fd_pr__res_high_po_0p35 r0 r1 b l=1
rpoly r0 r1 {{1k*l}}
.ends
.subckt bias ixo iota vdd vss
rixo vdd ixo 100k
riota vdd iota 100k
.ends
.subckt regulator vctrl vreg reg_en iota vdd vss
epass vreg vss vctrl vss 1
.ends

.subckt ring vreg band0 band1 band2 tap_a tap_b vdd vss
rn3 n3 vss 1k
rn4 n4 vss 1k
rn5 n5 vss 1k
rplate1_0 xstage1_b0 vss 1k
rplate1_1 xstage1_b1 vss 1k
rplate1_2 xstage1_b2 vss 1k
rplate2_0 xstage2_b0 vss 1k
rplate2_1 xstage2_b1 vss 1k
rplate2_2 xstage2_b2 vss 1k
rplate3_0 xstage3_b0 vss 1k
rplate3_1 xstage3_b1 vss 1k
rplate3_2 xstage3_b2 vss 1k
rplate4_0 xstage4_b0 vss 1k
rplate4_1 xstage4_b1 vss 1k
rplate4_2 xstage4_b2 vss 1k
rplate5_0 xstage5_b0 vss 1k
rplate5_1 xstage5_b1 vss 1k
rplate5_2 xstage5_b2 vss 1k
bcode code vss v = (v(band0) > 0.9) + 2*(v(band1) > 0.9) + 4*(v(band2) > 0.9)
bfreq freq vss v = 200*pow(1.2, v(code))*exp((1.5 + 0.1*v(code))*(v(vreg) - 1.05))*(1 - 0.001*(temper - 27))*((v(code) < {stall} - 0.5) + (v(code) > {stall} + 0.5))
bphase phase vss v = 1e6*v(freq)*(time + 0.05*{settle}*(1 - exp(-time/{settle})))
btap_a tap_a vss v = 0.5*v(vreg)*(1 + sin(tcyc*v(phase)))
btap_b tap_b vss v = 0.5*v(vreg)*(1 + {level})
.ends

.subckt level_shifter tap_a tap_b clk_vco vdd vss
bclk clk_vco vss v = 0.5*v(vdd)*(1 + tanh((v(tap_a) - v(tap_b))/0.1))
.ends

.subckt div2 clk_vco cnt_clk vdd vss
{divider}
ry y vss 1k
rqb qb vss 1k
.ends
"""

# master-slave toggle: the master follows the inverted slave while clk_vco is below 30 % of vdd,
# the slave follows the master while it is above 70 %
TOGGLE = """bmaster vss master i = 1m*(v(vdd) - v(slave) - v(master))*(0.5 - 0.5*tanh((v(clk_vco) - 0.3*v(vdd))/0.02))
bslave vss slave i = 1m*(v(master) - v(slave))*(0.5 + 0.5*tanh((v(clk_vco) - 0.7*v(vdd))/0.02))
cmaster master vss 10f
cslave slave vss 10f
rmaster master vss 1e12
rslave slave vss 1e12
bout cnt_clk vss v = v(slave)"""

# a divider that passes clk_vco straight through, a ratio of one
FOLLOWER = "bcnt cnt_clk vss v = v(clk_vco)"


def freq(code, vctrl, temp=27):
    return 200 * 1.2 ** code * math.exp((1.5 + 0.1 * code) * (vctrl - 1.05)) * (1 - 0.001 * (temp - 27))


def trapezoid_duty(top):
    # level shifter from the deck's trapezoid taps, 216 degrees apart: fraction of a period
    # with tap_a above tap_b, on a fine grid
    def tap(x):
        x %= 1
        if x < 0.3:
            return x / 0.3
        if x < 0.5:
            return 1
        if x < 0.8:
            return (0.8 - x) / 0.3
        return 0
    steps = 200000
    high = sum(1 for i in range(steps) if tap(i / steps) > tap(i / steps - 0.6))
    return 100 * high / steps


def expected(duty, temp=27):
    other = 125 if temp <= 42.5 else -40
    f = [[freq(k, v, temp) for v in VOLTS] for k in range(8)]
    overlap = min(100 * (f[k][4] - f[k + 1][0]) / max(f[k][4] - f[k][0], f[k + 1][4] - f[k + 1][0])
                  for k in range(7))
    mids = [f[k][2] for k in range(8)]
    gains = [math.log(f[k][3] / f[k][1]) / 0.1 for k in range(8)]
    rooms = []
    for target in TARGETS:
        band = min(range(8), key=lambda k: abs(mids[k] - target))
        low, high = freq(band, VOLTS[0], other), freq(band, VOLTS[4], other)
        rooms.append(min(100 * (high / target - 1), 100 * (1 - low / target)))
    trapezoid = trapezoid_duty(VOLTS[4])
    return {
        "band_low_mhz": f[0][0],
        "band_high_mhz": f[7][4],
        "band_overlap_pct": overlap,
        "mid_fast_mhz": max(mids),
        "mid_slow_mhz": min(mids),
        "mid_span": max(mids) / min(mids),
        "mid_step_pct": max(100 * (mids[k + 1] / mids[k] - 1) for k in range(7)),
        "tune_min": min(f[k][4] / f[k][0] for k in range(8)),
        "gain_mid_min_per_v": min(gains),
        "gain_mid_max_per_v": max(gains),
        "duty_min_pct": min(duty, trapezoid),
        "duty_max_pct": max(duty, trapezoid),
        "div2_ok": 1,
        "drift_room_pct": min(rooms),
    }


def run_twin(tmp_path, duty=40, mismatch=0, temp=27, stall=-9, divider=TOGGLE, corner="tt", settle="3n"):
    level = math.sin(math.pi * (0.5 - duty / 100))
    lines = DECK.read_text().splitlines()
    twin = TWIN.format(mismatch=mismatch, temp=temp, stall=stall, level=level, divider=divider,
                       settle=settle)
    deck = tmp_path / "bands_twin.sp"
    deck.write_text("\n".join([f"* run at {corner}, 1.8 V, {temp} C", twin] + lines[1:]) + "\n")
    result = subprocess.run(["ngspice", "-b", deck.name], cwd=tmp_path, capture_output=True, text=True,
                            timeout=900)
    figures = {}
    for name, value in re.findall(r"^(\w+) = (\S+)$", result.stdout, re.MULTILINE):
        figures[name] = float(value)
    return result, figures


def test_settled_figures(tmp_path):
    result, figures = run_twin(tmp_path)
    assert result.returncode == 0, result.stdout + result.stderr
    want = expected(40)
    assert set(figures) == set(want)
    for name, value in want.items():
        if name.startswith("duty"):
            assert figures[name] == pytest.approx(value, abs=0.5), name
        elif name == "drift_room_pct" or name == "band_overlap_pct":
            assert figures[name] == pytest.approx(value, abs=0.02), name
        else:
            assert figures[name] == pytest.approx(value, rel=3e-4), name


def test_settled_figures_at_ss(tmp_path):
    result, figures = run_twin(tmp_path, temp=125, corner="ss", settle="5n")
    assert result.returncode == 0, result.stdout + result.stderr
    want = expected(40, temp=125)
    assert set(figures) == set(want)
    for name in ("band_low_mhz", "band_high_mhz", "mid_fast_mhz", "mid_slow_mhz", "tune_min"):
        assert figures[name] == pytest.approx(want[name], rel=3e-4), name
    assert figures["drift_room_pct"] == pytest.approx(want["drift_room_pct"], abs=0.02)


def test_window_opens_by_corner(tmp_path):
    # a 5 ns settling is under 0.01 % at 35 ns, the opening at an unknown corner, and 0.01 to
    # 0.06 % at 25 ns, the opening at tt
    want = expected(40)["mid_fast_mhz"]
    _, unknown = run_twin(tmp_path, corner="xx", settle="5n")
    assert unknown["mid_fast_mhz"] == pytest.approx(want, rel=1e-4)
    _, typical = run_twin(tmp_path, settle="5n")
    assert 1e-4 < typical["mid_fast_mhz"] / want - 1 < 6e-4


def test_largest_step_follows_the_next_band(tmp_path):
    result, _ = run_twin(tmp_path)
    assert result.returncode == 0, result.stdout + result.stderr
    steps = [(int(band), float(volts), float(step)) for band, volts, step in
             re.findall(r"^band (\d) at (\S+) v: largest step (\S+) ps$", result.stdout, re.MULTILINE)]
    assert len(steps) > 40
    points = steps[:40]
    assert [band for band, _, _ in points] == [band for band in range(7, -1, -1) for _ in VOLTS]
    for band, volts, step in points:
        want = 15 if band == 7 else min(60, max(15, 1e6 / (180 * freq(band + 1, volts))))
        assert step == pytest.approx(want, rel=1e-3), (band, volts)
    for band, volts, step in steps[40:]:
        bound = 2 * freq(band, volts)
        assert step == pytest.approx(min(60, max(15, 1e6 / (180 * bound))), rel=1e-3), (band, volts)


def test_sample_steps_and_overlap(tmp_path):
    result, figures = run_twin(tmp_path, mismatch=1)
    assert result.returncode == 0, result.stdout + result.stderr
    steps = [(int(band), float(volts), float(step)) for band, volts, step in
             re.findall(r"^band (\d) at (\S+) v: largest step (\S+) ps$", result.stdout, re.MULTILINE)]
    assert len(steps) == 16
    for band, volts, step in steps:
        want = 15 if band == 7 else min(60, max(15, 1e6 / (120 * freq(band + 1, volts))))
        assert step == pytest.approx(want, rel=1e-3), (band, volts)
    assert figures["band_overlap_pct"] == pytest.approx(expected(40)["band_overlap_pct"], abs=0.02)


def test_mismatch_sample_prints_overlap_only(tmp_path):
    result, figures = run_twin(tmp_path, mismatch=1)
    assert result.returncode == 0, result.stdout + result.stderr
    assert set(figures) == {"band_overlap_pct"}
    assert figures["band_overlap_pct"] == pytest.approx(expected(40)["band_overlap_pct"], abs=0.02)


def test_temperature_point_prints_drift_only(tmp_path):
    result, figures = run_twin(tmp_path, temp=-40)
    assert result.returncode == 0, result.stdout + result.stderr
    assert set(figures) == {"drift_room_pct"}
    mids = [freq(k, VOLTS[2], -40) for k in range(8)]
    rooms = []
    for target in TARGETS:
        band = min(range(8), key=lambda k: abs(mids[k] - target))
        low, high = freq(band, VOLTS[0], 125), freq(band, VOLTS[4], 125)
        rooms.append(min(100 * (high / target - 1), 100 * (1 - low / target)))
    assert figures["drift_room_pct"] == pytest.approx(min(rooms), abs=0.02)


def test_wrong_divider_ratio_fails(tmp_path):
    result, figures = run_twin(tmp_path, divider=FOLLOWER)
    assert result.returncode == 0, result.stdout + result.stderr
    assert figures["div2_ok"] == 0
    assert "divider off its ratio" in result.stdout


def test_stalled_band_gives_no_figures(tmp_path):
    result, figures = run_twin(tmp_path, stall=3)
    assert result.returncode != 0
    assert figures == {}
    assert "band 3 at 1.05 v gave no clock" in result.stdout


def test_operating_point_holds():
    outputs = {1: "ring_a", 2: "ring_b", 3: "xring.n3", 4: "xring.n4", 5: "xring.n5"}
    holds = {}
    for line in DECK.read_text().splitlines():
        match = re.match(r"^b\w+ (\S+) (\S+) i = 1u \* (.+) \* max\(0, 1 - time / 1p\)$", line)
        if match:
            assert match.group(1) not in holds, line
            holds[match.group(1)] = (match.group(2), match.group(3))
    for stage, output in outputs.items():
        for bit in range(3):
            plate = f"xring.xstage{stage}_b{bit}"
            assert holds.pop(plate) == (output, f"(v({plate}) - v({output}))"), plate
    assert holds.pop("xdiv2.y") == ("0", "v(xdiv2.y)")
    assert holds.pop("xdiv2.qb") == ("vdd", "(v(xdiv2.qb) - v(vdd))")
    assert holds == {}
