#!/usr/bin/env python3
"""Loop model fitted from short block runs at one corner, and the controller run around it.

Run by signoff from the project root with SIGNOFF_HEADER, SIGNOFF_NETLIST,
SIGNOFF_DIR, SIGNOFF_CORNER and SIGNOFF_VDD set. Figures go to stdout as
`name = number`; everything else goes to stderr or into SIGNOFF_DIR.
"""

import dataclasses
import math
import os
import re
import resource
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor, as_completed
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from pllmeas import edges, fit as fitting, loopgain, switch  # noqa: E402

F_REF = 16e6
T_REF = 1 / F_REF
BANDS = 8
RATIOS = (24, 28, 32)
WINDOW = (5 / 12, 7 / 12, 9 / 12)

# ring scan: every band at three control voltages about mid-window
RING_OFFSETS = (-0.08, 0.0, 0.08)
RING_START = 30e-9
RING_BAND_SETTLE = 25e-9
RING_STEP_SETTLE = 10e-9
RING_WINDOW = 15e-9
FORCE_OHM = 10.0
SUPPLY_OHM = 0.1
# block runs of the fit that need nothing from each other run side by side, at most this many
FIT_WORKERS = 3
# the loop bench's time-step settings, so that the fit sees the ring as the loop run does
STEPS_PER_VCO_CYCLE = 30
TRUNCATION_TOLERANCE = 50

# pump and detector
SWEEP_STEP = 0.025
CLOCK_DELAY = 10e-9
CLOCK_EDGE = 50e-12
CLOCK_HIGH = 31.2e-9
LOCKED_FROM = 67.5e-9
LOCKED_STOP = LOCKED_FROM + T_REF + 1e-9
# the locked case steps by LOCKED_EDGE_STEP within LOCKED_EDGE_WINDOW of each clock edge and by at
# most LOCKED_MAX_STEP between them (doc/notes/model.md gives the step check)
LOCKED_EDGE_STEP = 20e-12
LOCKED_EDGE_WINDOW = 2.05e-9
LOCKED_MAX_STEP = 100e-12
LOCKED_LOADS = len(RATIOS)
NEAR_LAGS = np.arange(0.5e-9, 4.01e-9, 0.25e-9)
NEAR_LEAD_CYCLES = 2
# a lag well past the near delay (1.5 to 3 ns), so that the on-time limit cuts every UP pulse
LIMIT_LAG = 8e-9
# the limit case runs in a deck of its own: beside the near case their edges interleave, and the
# one deck took three times the cpu of the two (doc/notes/model.md)
LIMIT_CYCLES = 5
FILTER_POINTS = (1e3, 1.3e6, 2e8)

# hold: the control's leakage at the hottest temperature of the range
HOLD_TEMP = 125
# preset: the filter held at a window end, preset raised at PRESET_AT, the tail fitted from
# PRESET_FIT_FROM to PRESET_FIT_TO of the start offset. The settling is not quite one exponential
# (about 110 ns to 1/e and 130 ns in the tail at tt), and the tail is where the search counts the ring.
PRESET_AT = 10e-9
PRESET_STOP = 1.6e-6
PRESET_MAX_STEP = 5e-9
PRESET_FIT_FROM = 0.5
PRESET_FIT_TO = 0.02

# regulator: the ring's mean current and charge a cycle, then its phase lag near the loop's crossover
RING_LOAD_SETTLE = 30e-9
RING_LOAD_WINDOW = 30e-9
POLE_PROBE = 10e6

# controller runs
LOCK_LIMIT = 100e-6
AFTER_LOCK = 2e-6
RUN_LIMIT = 3e-3
# one missing reference edge 3 us after lock and one extra edge 9 us after, each followed by 6 us
# for the loop to settle (its crossover is about 0.8 MHz), with clk_vco's duty at the bottom of the
# duty rows (48 %), where the fabric's high pulse is shortest
MISSING_AFTER = 3e-6
EXTRA_AFTER = 9e-6
DISTURB_END = 15e-6
DISTURB_DUTY = 0.48


def log(message):
    print(message, file=sys.stderr, flush=True)


class BenchError(RuntimeError):
    pass


def setting(name):
    value = os.environ.get(f"SIGNOFF_{name}")
    if not value:
        raise BenchError(f"SIGNOFF_{name} is not set")
    return value


def child_cpu():
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    return usage.ru_utime + usage.ru_stime


def ngspice(deck, folder, name):
    """Run one deck in batch mode; return its log text."""
    path = folder / f"{name}.sp"
    path.write_text(deck)
    with open(folder / f"{name}.log", "w") as output:
        done = subprocess.run(["ngspice", "-b", str(path)], cwd=folder, stdout=output, stderr=subprocess.STDOUT)
    text = (folder / f"{name}.log").read_text(errors="replace")
    trouble = re.findall(r"(?im)^.*(?:\berror\b|timestep too small|interrupted due to error|aborted|failed!).*$", text)
    if done.returncode != 0 or trouble:
        raise BenchError(f"{name}: ngspice exit {done.returncode}; " + "; ".join(trouble[:3])
                         + f" (see {folder / name}.log)")
    return text


# the operating point of a deck with the whole ring, as optran lines (Newton first, gmin steps,
# source steps, transient op step, its length, ramp), each tried in turn: straight to source
# stepping, because the first plain Newton solve and gmin stepping overflow the res_xhigh_po model
# of xo_core's gate filter at ss (an error message, though ngspice goes on); then gmin stepping,
# which ff needs under signoff's own .spiceinit; then ngspice's own sequence. The first two leave
# out the transient operating point, which ran for over ten minutes on a ring deck at ff.
OP_STARTS = ("optran 0 0 1 0 1e-5 0", "optran 0 1 1 0 1e-5 0", "")


def ngspice_op(deck, folder, name):
    """ngspice on a deck holding OP_START, trying each operating-point start in turn."""
    if deck.count("OP_START") != 1:
        raise BenchError(f"{name}: the deck has no single OP_START")
    failures = []
    for k, start in enumerate(OP_STARTS):
        try:
            return ngspice(deck.replace("OP_START", start), folder, name)
        except BenchError as error:
            failures.append(str(error))
            if k + 1 < len(OP_STARTS):
                (folder / f"{name}.log").replace(folder / f"{name}_op{k}.log")
                # ngspice's own words stay in the kept log: signoff voids a run whose output repeats them
                log(f"model: {name}: no operating point with '{start}' (see {name}_op{k}.log); "
                    f"again with '{OP_STARTS[k + 1]}'")
    raise BenchError("; ".join(failures))


def read_table(path):
    """Columns of a wrdata file (singlescale, with names) as a dict of arrays."""
    path = Path(path)
    if not path.is_file():
        raise BenchError(f"{path}: missing")
    lines = [line.split() for line in path.read_text().splitlines() if line.strip()]
    if len(lines) < 3:
        raise BenchError(f"{path}: fewer than two rows")
    header = lines[0]
    try:
        table = np.array(lines[1:], dtype=float)
    except ValueError:
        raise BenchError(f"{path}: non-numeric rows") from None
    if table.ndim != 2 or table.shape[1] != len(header) or not np.all(np.isfinite(table)):
        raise BenchError(f"{path}: garbled table")
    return {name: table[:, k] for k, name in enumerate(header)}


def bits(code, width):
    return [(code >> bit) & 1 for bit in range(width)]


def pwl(points):
    return " ".join(f"{when:.6e} {value:.6g}" for when, value in points)


def steps_pwl(steps, edge=50e-12):
    """PWL points that hold each (time, value) from its time on."""
    points = [(0.0, steps[0][1])]
    for when, value in steps[1:]:
        points += [(when, points[-1][1]), (when + edge, value)]
    return pwl(points)


def nearest_band(f_mid, frequency):
    """The band whose mid-window frequency is nearest frequency, on a log scale."""
    return int(np.argmin(np.abs(np.log(np.asarray(f_mid) / frequency))))


def curve_lock_point(v_mid, curves, frequency):
    """(band, control voltage, gain per volt) of frequency in the band nearest it at mid-window."""
    band = nearest_band([curve[0] for curve in curves], frequency)
    v = fitting.curve_voltage(curves[band], frequency, v_mid)
    return band, v, float(fitting.curve_gain(curves[band], v, v_mid))


@dataclasses.dataclass
class Fit:
    """Every quantity of the loop model fitted at one corner (SI units)."""

    corner: str
    vdd: float
    v_mid: float
    f_mid_hz: list          # clk_vco at mid-window, band 0 to 7
    gain_per_v: list        # d(ln f)/dv at mid-window
    curvature_per_v2: list  # d2(ln f)/dv2
    ring_points: dict       # band: [(vctrl, f)]
    sweep_v: list           # pump sweep voltages
    up_a: list              # UP current into vctrl at each sweep voltage
    dn_a: list              # DN current out of vctrl
    leak_a: list            # disabled pump's current into vctrl
    locked_v: list          # control voltages of the locked-case runs
    locked_charge_c: list   # net charge into vctrl a cycle at zero phase error
    pfd_reset_s: float
    near_delay_s: float
    limit_s: float          # UP or DN on-time with the limit on (in lock)
    r_ohm: float
    c1_f: float
    c2_f: float
    reg_pole_hz: float
    crystal: dict = None    # crystal_values(): the comparator's threshold and the growth constants
    hot_leak_a: list = None     # current into vctrl in hold at HOLD_TEMP, at each sweep voltage
    preset_tau_s: float = None  # the filter's settling with preset high

    def curve(self, band):
        return self.f_mid_hz[band], self.gain_per_v[band], self.curvature_per_v2[band]

    def nearest_band(self, frequency):
        return nearest_band(self.f_mid_hz, frequency)

    def lock_voltage(self, band, frequency):
        return fitting.curve_voltage(self.curve(band), frequency, self.v_mid)

    def ring_gain(self, band, v):
        return float(fitting.curve_gain(self.curve(band), v, self.v_mid))

    def pump(self, v):
        """(UP, DN, leakage, static charge a cycle) at control voltage v, interpolated."""
        up = float(np.interp(v, self.sweep_v, self.up_a))
        dn = float(np.interp(v, self.sweep_v, self.dn_a))
        leak = float(np.interp(v, self.sweep_v, self.leak_a))
        charge = float(np.interp(v, self.locked_v, self.locked_charge_c))
        return up, dn, leak, charge

    def hold_leak(self, v):
        """Current into vctrl at control voltage v in hold (filter, idle pump, regulator input) at HOLD_TEMP."""
        if self.hot_leak_a is None or len(self.hot_leak_a) != len(self.sweep_v):
            raise BenchError("the fit holds no hold leakage over the pump sweep")
        return float(np.interp(v, self.sweep_v, self.hot_leak_a))

    def parameters(self, v_lock):
        """pll_model parameters for a run that locks near v_lock."""
        up, dn, leak, charge = self.pump(v_lock)
        icp = 0.5 * (up + dn)
        mismatch = (up - dn) / icp
        # the locked-case charge holds the reset pulse's mismatch share, a cycle's leakage and the switches' own
        kick = charge - mismatch * icp * self.pfd_reset_s - leak * T_REF
        values = {
            "VDD_V": self.vdd,
            "PFD_RESET_S": self.pfd_reset_s,
            "NEAR_DELAY_S": self.near_delay_s,
            "PUMP_LIMIT_S": self.limit_s,
            "ICP_A": icp,
            "PUMP_MISMATCH": mismatch,
            "PUMP_KICK_C": kick,
            "PUMP_LEAK_A": leak,
            "R_OHM": self.r_ohm,
            "C1_F": self.c1_f,
            "C2_F": self.c2_f,
            "REG_POLE_HZ": self.reg_pole_hz,
        }
        if self.preset_tau_s is not None:
            values["PRESET_TAU_S"] = self.preset_tau_s
        if self.crystal is not None:
            values["COMP_THRESHOLD_V"] = self.crystal["threshold_pp_v"]
            values["XO_TAU_BOOST_S"] = self.crystal["tau_boost_s"]
            values["XO_TAU_STEADY_S"] = self.crystal["tau_steady_s"]
        for band in range(BANDS):
            values[f"F_MID_{band}"] = self.f_mid_hz[band]
            values[f"GAIN_{band}"] = self.gain_per_v[band]
            values[f"CURV_{band}"] = self.curvature_per_v2[band]
        return values


# ring, open loop with the loads pll_top puts on it

def ring_schedule(v_mid, plan):
    """(band steps, vctrl steps, measurement windows as (band, start, end), stop) for [(band, offsets)]."""
    band_steps, vctrl_steps, windows = [], [], []
    t = 0.0
    for number, (band, offsets) in enumerate(plan):
        band_steps.append((t, band))
        settle = RING_START + RING_BAND_SETTLE if number == 0 else RING_BAND_SETTLE
        for k, offset in enumerate(offsets):
            vctrl_steps.append((t, v_mid + offset))
            start = t + (settle if k == 0 else RING_STEP_SETTLE)
            windows.append((band, start, start + RING_WINDOW))
            t = start + RING_WINDOW
    return band_steps, vctrl_steps, windows, t


def ring_deck(header, netlist, folder, vdd, band_steps, vctrl_steps, stop, name):
    max_step = 1 / (32 * F_REF) / STEPS_PER_VCO_CYCLE
    lines = []
    for bit in range(3):
        steps = [(when, vdd * bits(code, 3)[bit]) for when, code in band_steps]
        lines.append(f"vband{bit} band_source{bit} 0 pwl({steps_pwl(steps)})")
        lines.append(f"xbuf_band{bit} band_source{bit} 0 0 vdd vdd band{bit} sky130_fd_sc_hd__buf_2")
    lines.append(f"vreg_en reg_en_source 0 pwl(0 0 2e-9 0 2.05e-9 {vdd})")
    lines.append("xbuf_reg_en reg_en_source 0 0 vdd vdd reg_en sky130_fd_sc_hd__buf_2")
    controls = "\n".join(lines)
    first = vctrl_steps[0][1]
    return f"""model fit: regulated ring with pll_top's loads, every band about mid-window
.include {header}
.include {netlist}

vsupply vdd_source 0 {vdd}
rsupply vdd_source vdd {SUPPLY_OHM}

{controls}

* oscillator as wired in pll_top, with its wire loads
xbias ixo iota vdd 0 bias
* stands in for the crystal amplifier's diode
xmixo ixo ixo 0 0 sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xregulator vctrl vreg reg_en iota vdd 0 regulator
xring vreg band0 band1 band2 tap_a tap_b vdd 0 ring
xlevel_shifter tap_a tap_b clk_vco vdd 0 level_shifter
xdiv2 clk_vco cnt_clk vdd 0 div2
cw_ixo ixo 0 30f
cw_iota iota 0 25f
cw_vctrl vctrl 0 20f
cw_vreg vreg 0 15f
cw_tap_a tap_a 0 5f
cw_tap_b tap_b 0 5f
cw_clk_vco clk_vco 0 25f
cw_cnt_clk cnt_clk 0 10f

* the cells of bypass_mux and prog_counter that the clocks drive, held in reset or
* loaded as in those blocks; the rest of both blocks is left out
xv1 clk_vco 0 0 0 0 vdd vdd qv1 sky130_fd_sc_hd__dfrtn_1
xv2 clk_vco qv1 0 0 0 vdd vdd qv2 sky130_fd_sc_hd__dfrtn_1
xcv1 clk_vco 0 0 vdd vdd cv_n sky130_fd_sc_hd__inv_1
xcv2 cv_n 0 0 vdd vdd cv sky130_fd_sc_hd__inv_2
cw_cv_n cv_n 0 1f
* one nand input and its wire
cw_cv cv 0 5f
xck1 cnt_clk 0 0 vdd vdd ckn sky130_fd_sc_hd__clkinv_2
cw_ckn ckn 0 1f
xck2 ckn 0 0 vdd vdd ck sky130_fd_sc_hd__clkinv_4
* eight flop clock pins of about 2 fF and the 6 fF wire
cw_ck ck 0 22f

* control voltage forced onto the regulator's input
vforce force 0 pwl({steps_pwl(vctrl_steps)})
rforce force vctrl {FORCE_OHM}
.ic v(vctrl)={first:.4f}

* 1 Gohm from every node to ground (under 2 nA a node), so that source stepping has a dc path at
* zero supply
.option method=trap klu trtol={TRUNCATION_TOLERANCE} rshunt=1e9
.control
set num_threads=1
OP_START
tran {max_step:.4e} {stop:.6e} 0 {max_step:.4e}
set wr_singlescale
set wr_vecnames
wrdata {folder}/{name}.txt v(clk_vco) v(vctrl)
.endc
.end
"""


def ring_points(header, netlist, folder, vdd, plan, name):
    """{band: [(vctrl, f)]} from one open-loop run of the loaded ring through the plan."""
    v_mid = WINDOW[1] * vdd
    band_steps, vctrl_steps, windows, stop = ring_schedule(v_mid, plan)
    ngspice_op(ring_deck(header, netlist, folder, vdd, band_steps, vctrl_steps, stop + 2e-9, name), folder, name)
    data = edges.read_wrdata(folder / f"{name}.txt")
    points = {}
    for band, start, end in windows:
        f = edges.frequency(data["time"], data["clk_vco"], vdd / 2, start, end)
        v = edges.average(data["time"], data["vctrl"], start, end)
        points.setdefault(band, []).append((v, f))
    return points


def halves(plan):
    """A run plan cut in two, for two decks side by side; a single entry stays whole."""
    middle = (len(plan) + 1) // 2
    return [part for part in (plan[:middle], plan[middle:]) if part]


def ring_points_split(header, netlist, folder, vdd, plan, name, pool):
    """ring_points of the plan's two halves, each in its own deck, run side by side."""
    jobs = [pool.submit(ring_points, header, netlist, folder, vdd, part, f"{name}_{k}")
            for k, part in enumerate(halves(plan))]
    points = {}
    for job in jobs:
        for band, found in job.result().items():
            points.setdefault(band, []).extend(found)
    return points


def scan_mid(header, netlist, folder, vdd, pool):
    """(v_mid, mid-window frequency of every band, points) from the mid-window scan."""
    v_mid = WINDOW[1] * vdd
    points = ring_points_split(header, netlist, folder, vdd, [(band, (0.0,)) for band in range(BANDS)],
                               "ring_mid", pool)
    missing = [band for band in range(BANDS) if band not in points]
    if missing:
        raise BenchError(f"ring_mid: no points for bands {missing}")
    return v_mid, np.array([points[band][0][1] for band in range(BANDS)]), points


def lock_candidates(mids, ratios, bands_per_ratio):
    """The bands nearest each ratio's frequency at mid-window, bands_per_ratio of them a ratio."""
    order = [np.argsort(np.abs(np.log(np.asarray(mids) / (n * F_REF))))[:bands_per_ratio] for n in ratios]
    return sorted({int(band) for near in order for band in near})


def lock_curves(header, netlist, folder, vdd, pool, candidates, points, v_mid):
    """Yield (band, curve) for each candidate as soon as its deck of 80 mV steps either side is done."""
    sides = tuple(offset for offset in RING_OFFSETS if offset != 0.0)
    jobs = [pool.submit(ring_points, header, netlist, folder, vdd, part, f"ring_lock_{k}")
            for k, part in enumerate(halves([(band, sides) for band in candidates]))]
    for job in as_completed(jobs):
        for band, found in sorted(job.result().items()):
            points[band] += found
            voltages, frequencies = zip(*points[band])
            curve = fitting.ring_curve(voltages, frequencies, v_mid)
            log(f"model: band {band}: " + ", ".join(f"{v:.4f} V {f * 1e-6:.2f} MHz" for v, f in sorted(points[band]))
                + f"; {curve[0] * 1e-6:.2f} MHz at mid-window, gain {curve[1]:.3f} /V,"
                f" curvature {curve[2]:.2f} /V2")
            yield band, curve


def every_curve(curves, mids):
    """A curve for every band: a band that no ratio can lock in keeps its own mid-window frequency and
    the shape of the nearest fitted band."""
    fitted = sorted(curves)
    if not fitted:
        raise BenchError("no band has a fitted curve")
    full = []
    for band in range(BANDS):
        if band in curves:
            full.append(curves[band])
            continue
        nearest = min(fitted, key=lambda other: abs(other - band))
        _, gain, curvature = curves[nearest]
        full.append((float(mids[band]), gain, curvature))
        log(f"model: band {band}: {mids[band] * 1e-6:.2f} MHz at mid-window, shape of band {nearest}")
    return full


# pump, detector and filter

def pump_sweep(vdd):
    return WINDOW[0] * vdd - 0.05, WINDOW[2] * vdd + 0.05


def pump_dc_deck(header, netlist, folder, vdd):
    low, high = pump_sweep(vdd)
    v_mid = WINDOW[1] * vdd
    filter_lines = "\n".join(
        f"meas ac zre{k} find zre at={f:g}\nmeas ac zim{k} find zim at={f:g}\n"
        f"echo \"filter_{k} {f:g} $&zre{k} $&zim{k}\"" for k, f in enumerate(FILTER_POINTS))
    return f"""model fit: pump currents over the window and the filter's impedance
.include {header}
.include {netlist}
.include {ROOT}/spice/pll_top.spice

vdd vdd 0 {vdd}

* one pump with up held, one with dn held, one with both off
vwin vwin 0 {v_mid:.5f}
vup_on up_on 0 {vdd}
vup_off up_off 0 0
xref_u iref_u vdd 0 pump_ref
xcp_u up_on up_off iref_u out_u vdd 0 charge_pump
vmu vwin out_u 0
xref_d iref_d vdd 0 pump_ref
xcp_d up_off up_on iref_d out_d vdd 0 charge_pump
vmd vwin out_d 0
xref_l iref_l vdd 0 pump_ref
xcp_l up_off up_off iref_l out_l vdd 0 charge_pump
vml vwin out_l 0

* filter, preset low, 1 A of ac current into vctrl
vpreset preset 0 0
xloop_filter fnode preset vdd 0 loop_filter
vlevel level 0 {v_mid:.5f}
rlevel level fnode 1e9
iac 0 fnode dc 0 ac 1

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
dc vwin {low:.4f} {high:.4f} {SWEEP_STEP}
let up_a = -i(vmu)
let dn_a = i(vmd)
let leak_a = -i(vml)
wrdata {folder}/pump_dc.txt up_a dn_a leak_a
ac dec 40 500 1e9
let zre = real(v(fnode))
let zim = imag(v(fnode))
{filter_lines}
.endc
.end
"""


def hold_deck(header, netlist, folder, vdd):
    low, high = pump_sweep(vdd)
    return f"""model fit: what hangs on the control in hold, at {HOLD_TEMP} C
.include {header}
.include {netlist}
.include {ROOT}/spice/pll_top.spice

vdd vdd 0 {vdd}

* filter with preset low, idle pump and the regulator's input, each behind its own probe
vhold hold 0 {WINDOW[1] * vdd:.5f}
vmf hold hold_f 0
xloop_filter hold_f 0 vdd 0 loop_filter
vmp hold hold_p 0
xref iref vdd 0 pump_ref
xcharge_pump 0 0 iref hold_p vdd 0 charge_pump
vmr hold hold_r 0
xregulator hold_r vreg vdd iota vdd 0 regulator
* the bias cell's 10 uA, and about the ring's current
iiota vdd iota 10u
rload vreg 0 1k

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
option temp={HOLD_TEMP}
dc vhold {low:.4f} {high:.4f} {SWEEP_STEP}
let filter_a = -i(vmf)
let pump_a = -i(vmp)
let regulator_a = -i(vmr)
wrdata {folder}/hold.txt filter_a pump_a regulator_a
.endc
.end
"""


def hold_leakage(folder, text, sweep_v):
    """Current into vctrl in hold at HOLD_TEMP at each sweep voltage, and the parts that make it up."""
    if not re.search(rf"(?m)^Doing analysis at TEMP = {HOLD_TEMP:f}\b", text):
        raise BenchError(f"hold: the log shows no analysis at {HOLD_TEMP} C")
    table = read_table(Path(folder) / "hold.txt")
    if set(table) != {"v-sweep", "filter_a", "pump_a", "regulator_a"}:
        raise BenchError(f"hold: columns {sorted(table)}")
    sweep = table["v-sweep"]
    if sweep.shape != np.shape(sweep_v) or not np.allclose(sweep, sweep_v, rtol=0, atol=1e-6):
        raise BenchError("hold: the sweep is not the pump sweep's")
    parts = {name: table[name] for name in ("filter_a", "pump_a", "regulator_a")}
    return parts["filter_a"] + parts["pump_a"] + parts["regulator_a"], parts


def preset_deck(header, netlist, folder, vdd):
    low, top = WINDOW[0] * vdd, WINDOW[2] * vdd
    return f"""model fit: the loop filter's preset from both window ends
.include {header}
.include {netlist}
.include {ROOT}/spice/pll_top.spice

vdd vdd 0 {vdd}
vpreset preset_src 0 pwl(0 0 {PRESET_AT:.4e} 0 {PRESET_AT + CLOCK_EDGE:.4e} {vdd})
rpreset preset_src preset 100
xfilter_low low preset vdd 0 loop_filter
xfilter_top top preset vdd 0 loop_filter
.ic v(low)={low:.5f} v(xfilter_low.zero)={low:.5f} v(top)={top:.5f} v(xfilter_top.zero)={top:.5f}

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
tran 1n {PRESET_STOP:.4e} 0 {PRESET_MAX_STEP:.4e}
wrdata {folder}/preset.txt v(low) v(xfilter_low.zero) v(top) v(xfilter_top.zero)
.endc
.end
"""


def exponential_fit(t, v):
    """(a, b, tau) of v = a + b exp(-(t - t[0]) / tau), least squares on a uniform grid."""
    grid = np.linspace(t[0], t[-1], 400)
    wave = np.interp(grid, t, v)
    x = grid - grid[0]
    span = x[-1]

    def solve(tau):
        basis = np.column_stack([np.ones_like(x), np.exp(-x / tau)])
        coefficients, _, _, _ = np.linalg.lstsq(basis, wave, rcond=None)
        return float(np.sum((basis @ coefficients - wave) ** 2)), coefficients

    # coarse scan in log tau, then golden section about the best point
    taus = np.geomspace(span / 100, span * 10, 61)
    errors = [solve(tau)[0] for tau in taus]
    best = int(np.argmin(errors))
    if best in (0, len(taus) - 1):
        raise BenchError(f"settling: no time constant between {taus[0]:.3g} and {taus[-1]:.3g} s")
    low, high = np.log(taus[best - 1]), np.log(taus[best + 1])
    ratio = (math.sqrt(5) - 1) / 2
    for _ in range(60):
        left, right = high - ratio * (high - low), low + ratio * (high - low)
        if solve(math.exp(left))[0] < solve(math.exp(right))[0]:
            high = right
        else:
            low = left
    tau = math.exp(0.5 * (low + high))
    error, (a, b) = solve(tau)
    if math.sqrt(error / x.size) > 0.01 * abs(b):
        raise BenchError(f"settling: not one exponential (rms error {math.sqrt(error / x.size):.3g} V"
                         f" on a {abs(b):.3g} V step)")
    return float(a), float(b), tau


def settling_tau(t, v, start):
    """Time constant of v settling after start, fitted from PRESET_FIT_FROM to PRESET_FIT_TO of its start offset."""
    t, v = np.asarray(t, dtype=float), np.asarray(v, dtype=float)
    if t.ndim != 1 or t.shape != v.shape or t.size < 10 or not np.all(np.isfinite(t) & np.isfinite(v)):
        raise BenchError("settling: garbled wave")
    if np.any(np.diff(t) <= 0) or t[0] > start or t[-1] <= start:
        raise BenchError("settling: the run does not cover the start")
    final = v[-1]
    offset = np.interp(start, t, v) - final
    if abs(offset) < 1e-3:
        raise BenchError(f"settling: a start offset of {offset:.3g} V leaves nothing to fit")
    left = np.abs(v - final) / abs(offset)
    after = t >= start
    begin = np.flatnonzero(after & (left <= PRESET_FIT_FROM))
    if begin.size == 0:
        raise BenchError("settling: never moves")
    end = np.flatnonzero((t > t[begin[0]]) & (left <= PRESET_FIT_TO))
    # the run must go on at least as long again, so that its last value stands for the final one
    if end.size == 0 or t[end[0]] - start > 0.5 * (t[-1] - start):
        raise BenchError("settling: the run ends before the wave has settled")
    inside = slice(begin[0], end[0] + 1)
    a, b, tau = exponential_fit(t[inside], v[inside])
    if b * offset <= 0 or abs(a - final) > 0.05 * abs(offset):
        raise BenchError(f"settling: the fit settles to {a:.4g} V, the run to {final:.4g} V")
    return tau


def preset_settling(folder):
    """Time constant of the R-C1 node with preset high, from each window end."""
    data = edges.read_wrdata(Path(folder) / "preset.txt")
    return {name: settling_tau(data["time"], data[f"xfilter_{name}.zero"], PRESET_AT) for name in ("low", "top")}


def pump_tran_deck(header, netlist, vdd, cases, analysis):
    return f"""model fit: locked-case charge and detector delays
.include {header}
.include {netlist}
.include {ROOT}/spice/pll_top.spice

vdd vdd 0 {vdd}

* reference and feedback through kit buffers
vref ref_src 0 pulse(0 {vdd} {CLOCK_DELAY:.4e} {CLOCK_EDGE:.4e} {CLOCK_EDGE:.4e} {CLOCK_HIGH:.4e} {T_REF:.4e})
rref ref_src ref_in 50
xbref ref_in 0 0 vdd vdd clk_ref sky130_fd_sc_hd__buf_2
vfbz fbz_src 0 pulse(0 {vdd} {CLOCK_DELAY:.4e} {CLOCK_EDGE:.4e} {CLOCK_EDGE:.4e} {CLOCK_HIGH:.4e} {T_REF:.4e})
rfbz fbz_src fbz_in 50
xbfbz fbz_in 0 0 vdd vdd fb_zero sky130_fd_sc_hd__buf_2
ven en_src 0 {vdd}
ren en_src en 100

{cases}

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
{analysis}
.endc
.end
"""


def edge_grid(vdd):
    """PWL points of a source whose breakpoints, every LOCKED_EDGE_STEP within each clock edge's window,
    hold the time step there; between the windows the step is left to the truncation error."""
    clock_edges = [edge + cycle * T_REF - 50e-12 for cycle in range(int(LOCKED_STOP / T_REF) + 1)
                   for edge in (CLOCK_DELAY, CLOCK_DELAY + CLOCK_EDGE + CLOCK_HIGH)]
    times = edges.step_grid(clock_edges, LOCKED_EDGE_WINDOW, LOCKED_EDGE_STEP, LOCKED_STOP)
    return pwl([(0.0, 0.0)] + [(when, vdd * (k % 2 == 0)) for k, when in enumerate(times)])


def pump_locked_deck(header, netlist, folder, vdd, voltages, name):
    copies = []
    for k in range(LOCKED_LOADS):
        copies.append(f"xpfd_z{k} clk_ref fb_zero en en up_z{k} dn_z{k} near_z{k} vdd 0 pfd")
        if k < len(voltages):
            copies.append(f"""xref_z{k} iref_z{k} vdd 0 pump_ref
xcp_z{k} up_z{k} dn_z{k} iref_z{k} vc_z{k} vdd 0 charge_pump
vc_z{k} vc_z{k} 0 {voltages[k]:.5f}""")
    probes = " ".join(f"v(up_z{k}) v(dn_z{k}) i(vc_z{k})" for k in range(len(voltages)))
    cases = f"""* locked case at each lock voltage, the on-time limit on as in lock; the clock buffers drive
* {LOCKED_LOADS} detectors whatever the number of voltages, because the charge follows their edge rate
* (-0.09 fC with one, -0.53 fC with three at tt)
{chr(10).join(copies)}

* time-step grid at the clock edges
vgrid grid 0 pwl({edge_grid(vdd)})
rgrid grid 0 1k"""
    analysis = (f"tran {LOCKED_EDGE_STEP:.4e} {LOCKED_STOP:.4e} 0 {LOCKED_MAX_STEP:.4e}\n"
                f"wrdata {folder}/{name}.txt {probes}")
    return pump_tran_deck(header, netlist, vdd, cases, analysis)


def pump_near_deck(header, netlist, folder, vdd):
    edges_fb = []
    for k, lag in enumerate([0.0] * NEAR_LEAD_CYCLES + list(NEAR_LAGS)):
        rise = 10e-9 + k * T_REF + lag
        edges_fb += [(rise, 0.0), (rise + 50e-12, vdd), (rise + 0.5 * T_REF - 0.1e-9, vdd),
                     (rise + 0.5 * T_REF - 0.05e-9, 0.0)]
    near_stop = 10e-9 + (NEAR_LEAD_CYCLES + len(NEAR_LAGS)) * T_REF
    cases = f"""* near case, the feedback lagging by more each cycle, the on-time limit off
vfbn fbn_src 0 pwl({pwl([(0.0, 0.0)] + edges_fb)})
rfbn fbn_src fbn_in 50
xbfbn fbn_in 0 0 vdd vdd fb_near sky130_fd_sc_hd__buf_2
xpfd_n clk_ref fb_near en 0 up_n dn_n near_n vdd 0 pfd
xlu up_n 0 0 vdd vdd up_nb sky130_fd_sc_hd__inv_1
xld dn_n 0 0 vdd vdd dn_nb sky130_fd_sc_hd__inv_1"""
    # the pulse widths need the truncation error to set the step, as in the pump bench
    analysis = (f"option trtol=0.5\ntran 0.1n {near_stop:.4e} 0 0.5n\n"
                f"wrdata {folder}/pump_near.txt v(clk_ref) v(up_n) v(dn_n) v(near_n)")
    return pump_tran_deck(header, netlist, vdd, cases, analysis)


def pump_limit_deck(header, netlist, folder, vdd):
    stop = CLOCK_DELAY + (LIMIT_CYCLES + 0.5) * T_REF
    cases = f"""* limit case: the feedback {LIMIT_LAG * 1e9:g} ns late every cycle with the on-time limit on
vfbl fbl_src 0 pulse(0 {vdd} {CLOCK_DELAY + LIMIT_LAG:.4e} {CLOCK_EDGE:.4e} {CLOCK_EDGE:.4e} {CLOCK_HIGH:.4e} {T_REF:.4e})
rfbl fbl_src fbl_in 50
xbfbl fbl_in 0 0 vdd vdd fb_limit sky130_fd_sc_hd__buf_2
xpfd_l clk_ref fb_limit en en up_l dn_l near_l vdd 0 pfd
xlul up_l 0 0 vdd vdd up_lb sky130_fd_sc_hd__inv_1
xldl dn_l 0 0 vdd vdd dn_lb sky130_fd_sc_hd__inv_1"""
    analysis = (f"option trtol=0.5\ntran 0.1n {stop:.4e} 0 0.5n\n"
                f"wrdata {folder}/pump_limit.txt v(up_l) v(dn_l)")
    return pump_tran_deck(header, netlist, vdd, cases, analysis)


def locked_case(t, up, dn, current, level):
    """(net charge into vctrl over the reference period from LOCKED_FROM, [UP width, DN width])."""
    inside = (t >= LOCKED_FROM) & (t <= LOCKED_FROM + T_REF)
    if t[0] > LOCKED_FROM or t[-1] < LOCKED_FROM + T_REF or np.count_nonzero(inside) < 2:
        raise BenchError("locked case: the run does not cover the measured reference period")
    charge = float(np.sum(np.diff(t[inside]) * 0.5 * (current[inside][1:] + current[inside][:-1])))
    widths = []
    for name, wave in (("up", up), ("dn", dn)):
        rises = edges.crossings(t, wave, level, "rise", allow_empty=True)
        falls = edges.crossings(t, wave, level, "fall", allow_empty=True)
        rises = rises[rises > LOCKED_FROM]
        if rises.size == 0 or not np.any(falls > rises[0]):
            raise BenchError(f"locked case: no {name} pulse")
        widths.append(float(falls[falls > rises[0]][0] - rises[0]))
    return charge, widths


def run_locked(header, netlist, folder, vdd, voltages, name):
    """The locked case at each control voltage: {v: (charge a cycle, [UP width, DN width])}."""
    if not 0 < len(voltages) <= LOCKED_LOADS:
        raise BenchError(f"{len(voltages)} locked-case voltages, at most {LOCKED_LOADS}")
    ngspice(pump_locked_deck(header, netlist, folder, vdd, voltages, name), folder, name)
    data = edges.read_wrdata(folder / f"{name}.txt")
    return {v: locked_case(data["time"], data[f"up_z{k}"], data[f"dn_z{k}"], data[f"i(vc_z{k})"], vdd / 2)
            for k, v in enumerate(voltages)}


def near_threshold(t, clk_ref, up, dn, near, level):
    """Pulse width at which near falls: between the last short pulse that left it high and the first that did not."""
    ref = edges.crossings(t, clk_ref, level, "rise")
    falls = edges.crossings(t, clk_ref, level, "fall")
    pulse = np.maximum(up, dn)
    rises = edges.crossings(t, pulse, level, "rise")
    ends = edges.crossings(t, pulse, level, "fall")
    widths, states = [], []
    for k in range(NEAR_LEAD_CYCLES, len(ref)):
        start = rises[(rises >= ref[k] - 1e-12) & (rises < ref[k] + 0.5 * T_REF)]
        if start.size == 0:
            continue
        stop = ends[ends > start[0]]
        after = falls[falls > ref[k]]
        if stop.size == 0 or after.size == 0:
            continue
        sample = np.interp(after[0] + 2e-9, t, near)
        widths.append(stop[0] - start[0])
        states.append(sample > level)
    if len(widths) < 3:
        raise BenchError("near case: too few cycles measured")
    widths = np.array(widths)
    states = np.array(states)
    if not states[0] or states[-1]:
        raise BenchError("near case: near is not high for the shortest pulse and low for the longest")
    first_low = int(np.argmin(states))
    if np.any(states[first_low:]):
        raise BenchError("near case: near comes back for a longer pulse")
    return 0.5 * (widths[first_low - 1] + widths[first_low])


def limit_width(t, up, dn, level):
    """UP's width with the on-time limit on and the feedback LIMIT_LAG late: the median of the cycles after
    the first, which must all lie under the lag. The limit resets the detector, so the late feedback edge
    may give a DN pulse of its own, which must be cut as well."""
    start = CLOCK_DELAY + 0.5 * T_REF
    try:
        up_high, _ = edges.pulses(t, up, level, start)
    except ValueError as error:
        raise BenchError(f"limit case: {error}") from None
    rises = edges.crossings(t, dn, level, "rise", allow_empty=True)
    falls = edges.crossings(t, dn, level, "fall", allow_empty=True)
    dn_high = [float(falls[falls > rise][0] - rise) if np.any(falls > rise) else math.inf
               for rise in rises[rises >= start]]
    if up_high.size < 3:
        raise BenchError("limit case: fewer than three UP pulses")
    width = float(np.median(up_high))
    if not (np.all(up_high < LIMIT_LAG - 1e-9) and all(high < LIMIT_LAG - 1e-9 for high in dn_high)):
        raise BenchError(f"limit case: UP pulses {up_high.min() * 1e9:.2f} to {up_high.max() * 1e9:.2f} ns and DN"
                         f" up to {max(dn_high, default=0.0) * 1e9:.2f} ns are not cut by the on-time limit")
    return width


def fit_pump(folder, vdd, dc_text, locked, hold_text):
    """The pump's dc sweep and filter, the near run, the locked cases {v: (charge, widths)}, the hold
    leakage and the preset's settling."""
    dc = read_table(folder / "pump_dc.txt")
    sweep = next(iter(dc.values()))
    up, dn, leak = dc["up_a"], dc["dn_a"], dc["leak_a"]
    if not (np.all(up > 0) and np.all(dn > 0)):
        raise BenchError("pump: UP or DN current has the wrong sign")

    voltages = sorted(locked)
    charges = [locked[v][0] for v in voltages]
    reset = float(np.mean([width for v in voltages for width in locked[v][1]]))

    near = edges.read_wrdata(folder / "pump_near.txt")
    near_delay = near_threshold(near["time"], near["clk_ref"], near["up_n"], near["dn_n"], near["near_n"], vdd / 2)
    limit_run = edges.read_wrdata(folder / "pump_limit.txt")
    limit = limit_width(limit_run["time"], limit_run["up_l"], limit_run["dn_l"], vdd / 2)

    frequencies, impedances = [], []
    for k in range(len(FILTER_POINTS)):
        found = re.findall(rf"(?m)^filter_{k} (\S+) (\S+) (\S+)$", dc_text)
        if len(found) != 1:
            raise BenchError(f"filter point {k} missing from the log")
        f, re_z, im_z = (float(x) for x in found[0])
        frequencies.append(f)
        impedances.append(complex(re_z, im_z))
    r, c1, c2 = fitting.loop_filter(frequencies, impedances)

    hot, parts = hold_leakage(folder, hold_text, sweep)
    # the r-c1 node, not vctrl: vctrl moves about a fifth of the way within a few ns through the small
    # c2 and then follows the r-c1 node's tail, and once preset falls it returns to the charge-weighted
    # mean, 99 % the r-c1 node. The slower start is kept, so the model never settles before the circuit.
    taus = preset_settling(folder)
    _, tau = switch.worst(taus)

    log(f"model: hold at {HOLD_TEMP} C: " + ", ".join(
        f"{sweep[k]:.3f} V {hot[k] * 1e9:+.4f} nA (filter {parts['filter_a'][k] * 1e9:+.4f},"
        f" pump {parts['pump_a'][k] * 1e9:+.4f}, regulator {parts['regulator_a'][k] * 1e9:+.4f})"
        for k in (0, len(sweep) // 2, len(sweep) - 1)))
    log(f"model: preset settles the r-c1 node with {taus['low'] * 1e9:.1f} ns from the window bottom and"
        f" {taus['top'] * 1e9:.1f} ns from the top")
    log(f"model: pump at {', '.join(f'{v:.3f}' for v in voltages)} V: locked-case charge "
        + ", ".join(f"{q * 1e15:.3f}" for q in charges) + f" fC; reset pulse {reset * 1e12:.0f} ps;"
        f" near delay {near_delay * 1e9:.2f} ns; UP limited to {limit * 1e9:.2f} ns in lock; filter R {r:.4g} ohm, C1 {c1 * 1e12:.4g} pF, C2 {c2 * 1e12:.4g} pF")
    return {"sweep_v": sweep.tolist(), "up_a": up.tolist(), "dn_a": dn.tolist(), "leak_a": leak.tolist(),
            "locked_v": voltages, "locked_charge_c": charges, "pfd_reset_s": reset, "near_delay_s": near_delay,
            "limit_s": limit, "r_ohm": r, "c1_f": c1, "c2_f": c2, "hot_leak_a": hot.tolist(), "preset_tau_s": tau}


def fit_regulator(header, netlist, folder, vdd, band, v):
    """Equivalent pole of the regulator loaded by the running ring in band at control voltage v."""
    max_step = 1 / (32 * F_REF) / STEPS_PER_VCO_CYCLE
    codes = "\n".join(f"vband{bit} band{bit} 0 {vdd * level}" for bit, level in enumerate(bits(band, 3)))
    stop = RING_LOAD_SETTLE + RING_LOAD_WINDOW
    deck = f"""model fit: ring current on the regulator
.include {header}
.include {netlist}
.include {ROOT}/spice/pll_top.spice

vsupply vdd 0 {vdd}
xbias ixo iota vdd 0 bias
xmixo ixo ixo 0 0 sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
vctrl vctrl 0 {v:.5f}
ven reg_en 0 {vdd}
{codes}
xregulator vctrl vreg reg_en iota vdd 0 regulator
vprobe vreg ring_supply 0
xring ring_supply band0 band1 band2 tap_a tap_b vdd 0 ring
xlevel_shifter tap_a tap_b clk_vco vdd 0 level_shifter
xdiv2 clk_vco cnt_clk vdd 0 div2
cw_vreg vreg 0 15f
cw_clk_vco clk_vco 0 25f

* 1 Gohm from every node to ground (under 2 nA a node), so that source stepping has a dc path at
* zero supply through xo_core's gate filter, a node with no dc current
.option method=trap klu trtol={TRUNCATION_TOLERANCE} rshunt=1e9
.control
set num_threads=1
OP_START
tran {max_step:.4e} {stop:.4e} 0 {max_step:.4e}
set wr_singlescale
set wr_vecnames
wrdata {folder}/ring_load.txt v(vreg) i(vprobe) v(clk_vco)
.endc
.end
"""
    ngspice_op(deck, folder, "ring_load")
    data = edges.read_wrdata(folder / "ring_load.txt")
    start, end = RING_LOAD_SETTLE, stop
    current = edges.average(data["time"], data["i(vprobe)"], start, end)
    level = edges.average(data["time"], data["vreg"], start, end)
    f_vco = edges.frequency(data["time"], data["clk_vco"], vdd / 2, start, end)
    if not (current > 0 and level > 0):
        raise BenchError(f"ring load: {current:g} A at {level:g} V")

    # the running ring as its mean current and the charge it moves a cycle
    deck = f"""model fit: regulator with the ring's load
.include {header}
.include {netlist}
.include {ROOT}/spice/pll_top.spice

vsupply vdd 0 {vdd}
xbias ixo iota vdd 0 bias
xmixo ixo ixo 0 0 sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
vctrl vctrl 0 dc {v:.5f} ac 1
ven reg_en 0 {vdd}
xregulator vctrl vreg reg_en iota vdd 0 regulator
rload vreg 0 {level / current:.6g}
cload vreg 0 {current / (level * f_vco):.6g}
cw_vreg vreg 0 15f

.control
set num_threads=1
ac dec 20 1e5 1e9
let gre = real(v(vreg) / v(vctrl))
let gim = imag(v(vreg) / v(vctrl))
meas ac pole_re find gre at={POLE_PROBE:g}
meas ac pole_im find gim at={POLE_PROBE:g}
echo "regulator_probe $&pole_re $&pole_im"
.endc
.end
"""
    text = ngspice(deck, folder, "regulator")
    found = re.findall(r"(?m)^regulator_probe (\S+) (\S+)$", text)
    if len(found) != 1:
        raise BenchError("regulator response missing from the log")
    response = complex(float(found[0][0]), float(found[0][1]))
    pole = fitting.equivalent_pole(POLE_PROBE, response)
    log(f"model: ring in band {band} at {v:.4f} V draws {current * 1e3:.3f} mA at {level:.4f} V,"
        f" {f_vco * 1e-6:.1f} MHz; regulator pole {pole * 1e-6:.1f} MHz (phase lag at {POLE_PROBE * 1e-6:g} MHz)")
    return pole


def fit(header, netlist, folder, vdd, on_ring=None, ratios=RATIOS, bands_per_ratio=2):
    """Fit the loop model at the corner of header for the given ratios; block runs go into folder.

    bands_per_ratio is the number of bands nearest each ratio that get a curve of their own: two for
    the controller's band search, one for a run with the band set. The pump's locked case runs at
    each ratio's lock voltage, and the regulator at the highest ratio's. on_ring(v_mid, curves) is
    called as soon as the ring's curves are known, while the pump and regulator runs go on.
    """
    if bands_per_ratio < 1 or not ratios:
        raise ValueError(f"fit needs a ratio and a band for it, not {ratios} and {bands_per_ratio}")
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    top = max(ratios)
    with ThreadPoolExecutor(max_workers=FIT_WORKERS) as pool:
        # the pump, hold and preset runs need nothing from the ring, so they take one worker beside the scan
        pump_job = pool.submit(lambda: (ngspice(pump_dc_deck(header, netlist, folder, vdd), folder, "pump_dc"),
                                        ngspice(pump_near_deck(header, netlist, folder, vdd), folder, "pump_near"),
                                        ngspice(pump_limit_deck(header, netlist, folder, vdd), folder, "pump_limit"),
                                        ngspice(hold_deck(header, netlist, folder, vdd), folder, "hold"),
                                        ngspice(preset_deck(header, netlist, folder, vdd), folder, "preset")))
        v_mid, mids, points = scan_mid(header, netlist, folder, vdd, pool)

        # the locked case starts once every ratio's lock band has its curve, the regulator once the top one has
        lock_band = {n: nearest_band(mids, n * F_REF) for n in ratios}
        curves, locked_v, locked_job, pole_job = {}, {}, None, None
        candidates = lock_candidates(mids, ratios, bands_per_ratio)
        for band, curve in lock_curves(header, netlist, folder, vdd, pool, candidates, points, v_mid):
            curves[band] = curve
            for n in ratios:
                if lock_band[n] == band:
                    locked_v[n] = fitting.curve_voltage(curve, n * F_REF, v_mid)
            if locked_job is None and len(locked_v) == len(ratios):
                locked_job = pool.submit(run_locked, header, netlist, folder, vdd, sorted(locked_v.values()),
                                         "pump_locked")
            if lock_band[top] == band:
                pole_job = pool.submit(fit_regulator, header, netlist, folder, vdd, band, locked_v[top])
        curves = every_curve(curves, mids)
        if on_ring is not None:
            on_ring(v_mid, curves)

        locked = locked_job.result()
        dc_text, _, _, hold_text, _ = pump_job.result()
        pump = fit_pump(folder, vdd, dc_text, locked, hold_text)
        pole = pole_job.result()

    return Fit(corner=os.environ.get("SIGNOFF_CORNER", ""), vdd=vdd, v_mid=v_mid, f_mid_hz=[c[0] for c in curves],
               gain_per_v=[c[1] for c in curves], curvature_per_v2=[c[2] for c in curves],
               ring_points=points, reg_pole_hz=pole, **pump)


# crystal: the comparator's threshold and the amplifier's growth constants at the corner, for the
# swing when the fabric switches to the ring

# a staircase of swings at xo as in the comparator bench, 20 to 150 mV peak to peak in 10 mV steps
# of 8 cycles, each judged on its last 6; the comparator bench's thresholds lie at 59 to 117 mV over
# the corners and crossings. Steps of 1 ns count the edges as its 0.25 ns do (doc/notes/xo.md).
THRESHOLD_LEVELS = tuple(0.02 + 0.01 * k for k in range(14))
THRESHOLD_SETTLE = 1e-6
THRESHOLD_CYCLES = 8
THRESHOLD_JUDGED = 6
THRESHOLD_STEP = 1e-9
# the source is raised by |1 + j w R C| of 1 kohm into the 5 pF at xo, as in the comparator bench
THRESHOLD_DRIVE = 1.119


def crystal_arm():
    """(Rm, Lm) of the motional arm in benches/crystal.spice."""
    text = (ROOT / "benches" / "crystal.spice").read_text()
    values = {}
    for name in ("rm", "lm"):
        found = re.findall(rf"(?im)^{name}\s+\S+\s+\S+\s+(\S+)\s*$", text)
        if len(found) != 1:
            raise BenchError(f"benches/crystal.spice: no single {name} line")
        try:
            values[name] = switch.spice_number(found[0])
        except ValueError as error:
            raise BenchError(f"benches/crystal.spice: {error}") from None
    return values["rm"], values["lm"]


def threshold_deck(header, netlist, folder, vdd):
    period = 1 / F_REF
    step = THRESHOLD_CYCLES * period
    points = [(0.0, THRESHOLD_LEVELS[0])]
    for k, level in enumerate(THRESHOLD_LEVELS[1:], start=1):
        when = THRESHOLD_SETTLE + k * step
        points += [(when, THRESHOLD_LEVELS[k - 1]), (when + 1e-12, level)]
    stop = THRESHOLD_SETTLE + len(THRESHOLD_LEVELS) * step
    return f"""model: comparator threshold, a staircase of swings at xo
.include {header}
.include {netlist}
.include {ROOT}/benches/clk_ref_load.spice

* supply ramp, so the latch starts in one of its states
vdd vdd 0 pwl(0 0 50n {vdd})

* swing at xo, peak to peak, stepped on zeros of the sine after 1 us of settling
vamp amp 0 pwl({pwl(points)})
bsig sig 0 v = 0.7 + v(amp) * {THRESHOLD_DRIVE} / 2 * sin(2 * pi * {F_REF:g} * time)
rsig sig xo 1k
xcxo xo 0 sky130_fd_pr__cap_mim_m3_1 w=49 l=49
xdut xo clk_ref vdd 0 xo_comparator
xload clk_ref vdd 0 clk_ref_load

.option method=trap
.control
set num_threads=1
tran 0.1n {stop:.6e} 0 {THRESHOLD_STEP:.3e}
set wr_singlescale
set wr_vecnames
wrdata {folder}/threshold.txt v(xo) v(clk_ref)
.endc
.end
"""


def comparator_threshold(header, netlist, folder, vdd):
    """The comparator's threshold at xo, volts peak to peak."""
    ngspice(threshold_deck(header, netlist, folder, vdd), folder, "threshold")
    data = edges.read_wrdata(folder / "threshold.txt")
    period = 1 / F_REF
    skip = THRESHOLD_CYCLES - THRESHOLD_JUDGED
    # each window starts a quarter cycle early, so that the rise near each cycle's start falls inside
    windows = [(THRESHOLD_SETTLE + (k * THRESHOLD_CYCLES + skip - 0.25) * period,
                THRESHOLD_SETTLE + ((k + 1) * THRESHOLD_CYCLES - 0.25) * period)
               for k in range(len(THRESHOLD_LEVELS))]
    try:
        return switch.comparator_threshold(data["time"], data["xo"], data["clk_ref"], vdd, windows,
                                           THRESHOLD_JUDGED)
    except ValueError as error:
        raise BenchError(f"threshold: {error}") from None


def amplifier_deck(header, netlist, vdd):
    return f"""model: negative resistance of the crystal amplifier at 16 MHz, steady and boosted
.include {header}
.include {netlist}
.include {ROOT}/benches/crystal.spice

vdd vdd 0 {vdd}
.param boosted=0
vboost bsrc 0 {{{vdd}*boosted}}
rboost bsrc boost 100
xbias ixo iota vdd 0 bias
xiota iota iota 0 0 sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xdut xi xo boost ixo vdd 0 xo_core
xcomp xo clk_ref vdd 0 xo_comparator
xsh xi xo crystal_shunt
* 1 A into xi out of xo, so v(xi) - v(xo) is the impedance
iprobe xo xi dc 0 ac 1

.option method=trap
.control
set num_threads=1
op
ac lin 1 {F_REF:g} {F_REF:g}
let rn_steady = -real(v(xi) - v(xo))
echo "rn_steady = $&rn_steady"
alterparam boosted=1
reset
op
ac lin 1 {F_REF:g} {F_REF:g}
let rn_boost = -real(v(xi) - v(xo))
echo "rn_boost = $&rn_boost"
.endc
.end
"""


def crystal_values(header, netlist, folder, vdd):
    """{threshold_pp_v, tau_steady_s, tau_boost_s, rn_steady, rn_boost} at the corner."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    rm, lm = crystal_arm()
    text = ngspice(amplifier_deck(header, netlist, vdd), folder, "amplifier")
    rn = {}
    for name in ("rn_steady", "rn_boost"):
        found = re.findall(rf"(?m)^{name} = (\S+)$", text)
        if len(found) != 1:
            raise BenchError(f"amplifier: {name} missing from the log")
        rn[name] = float(found[0])
    try:
        tau_steady = switch.growth_constant(rn["rn_steady"], rm, lm)
        tau_boost = switch.growth_constant(rn["rn_boost"], rm, lm)
    except ValueError as error:
        raise BenchError(f"amplifier: {error}") from None
    threshold = comparator_threshold(header, netlist, folder, vdd)
    log(f"model: crystal: Rn {rn['rn_steady']:.0f} ohm steady, {rn['rn_boost']:.0f} ohm boosted against Rm"
        f" {rm:g} ohm: growth constants {tau_steady * 1e6:.1f} and {tau_boost * 1e6:.1f} us; comparator"
        f" threshold {threshold * 1e3:.1f} mV peak to peak at xo")
    return {"threshold_pp_v": threshold, "tau_steady_s": tau_steady, "tau_boost_s": tau_boost, **rn}


# pll_model in icarus

def parameter_module(name, top, instance, values):
    lines = [f"module {name};"]
    lines += [f"    defparam {top}.{instance}.{key} = {value:.12e};" for key, value in values.items()]
    lines.append("endmodule")
    return "\n".join(lines) + "\n"


def icarus(folder, name, top, sources, parameters, overrides):
    """Compile and run one testbench; return its output lines."""
    (folder / f"{name}_values.sv").write_text(parameter_module(f"{name}_values", top, "plant", parameters))
    image = folder / f"{name}.vvp"
    command = ["iverilog", "-g2012", "-o", str(image), "-s", top, "-s", f"{name}_values"]
    command += [f"-P{top}.{key}={value}" for key, value in overrides.items()]
    command += [str(path) for path in sources] + [str(folder / f"{name}_values.sv")]
    compiled = subprocess.run(command, capture_output=True, text=True)
    if compiled.returncode != 0:
        raise BenchError(f"{name}: iverilog failed\n{compiled.stderr}")
    ran = subprocess.run(["vvp", "-n", str(image)], capture_output=True, text=True, cwd=folder)
    (folder / f"{name}.out").write_text(ran.stdout + ran.stderr)
    if ran.returncode != 0:
        raise BenchError(f"{name}: vvp exit {ran.returncode}")
    return ran.stdout.splitlines()


def step_response(fit, folder, band, n, v_start, step_s, t_stop, dt, limit=False):
    """(times, phase errors) of pll_model after a phase step, at each reference edge.

    The filter and regulator start at v_start with the ring in band, ratio n, and the
    pump is enabled just before the first comparison, whose error is step_s (positive:
    feedback late). dt is the model's largest step of the ring's phase integral. Times
    count from the reference edge of the first comparison. limit holds the detector's
    on-time limit on, as in lock.
    """
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    if n % 2 or not 8 <= n <= 32:
        raise ValueError(f"ratio {n} is not an even number from 8 to 32")
    if not abs(step_s) < 0.5 * T_REF - 5e-9:
        raise ValueError(f"step {step_s:g} s leaves no room to enable the pump")
    sources = [ROOT / "model" / "step_tb.sv", ROOT / "model" / "pll_model.sv"]
    values = fit.parameters(v_start)
    values.update({"INIT_VCTRL_V": v_start, "XO_START_V": 0.6, "XO_FULL_V": 0.6, "PHASE_STEP_S": dt})
    base = {"BAND": band, "RATIO_M1": n // 2 - 1, "LIMIT": int(limit)}

    # free run first: the ring and counter do not depend on the crystal while the pump is off
    free = icarus(folder, "step_free", "step_tb", sources, values, {**base, "T_STOP_S": 1e-6})
    ref = np.array([float(line.split()[1]) for line in free if line.startswith("ref ")])
    fb = np.array([float(line.split()[1]) for line in free if line.startswith("fb ")])
    chosen = fb[fb > 0.3e-6]
    if chosen.size == 0 or ref.size < 2:
        raise ValueError("free run gave no feedback or reference edges")
    t_fb = chosen[0]

    # the first pulse moves the ring before the later edge of the pair, so correct the crystal's delay
    # until the first comparison itself equals the step
    wanted = step_s
    for _ in range(4):
        target = t_fb - wanted
        delay = (target - ref[0]) % T_REF
        t_ref = ref[0] + delay + T_REF * np.floor((target - ref[0] - delay) / T_REF + 0.5)
        t_on = min(t_ref, t_fb) - 2e-9
        values["XO_DELAY_S"] = delay
        lines = icarus(folder, "step", "step_tb", sources, values,
                       {**base, "PUMP_ON_S": t_on, "T_STOP_S": t_on + t_stop})
        ref_step = np.array([float(line.split()[1]) for line in lines if line.startswith("ref ")])
        fb_step = np.array([float(line.split()[1]) for line in lines if line.startswith("fb ")])
        times, errors = edges.paired_phase_errors(ref_step[ref_step > t_on], fb_step[fb_step > t_on - 0.5 * T_REF])
        if abs(times[0] - t_ref) > 5e-12:
            raise ValueError(f"first comparison at {times[0]:g} s, wanted at {t_ref:g} s")
        if abs(errors[0] - step_s) <= 1e-3 * abs(step_s) + 0.2e-12:
            break
        wanted += step_s - errors[0]
    else:
        raise ValueError(f"first comparison {errors[0]:g} s, wanted {step_s:g} s")
    return times - times[0], errors


def controller_run(fit, folder, n, disturb=True):
    """pll_ctrl around pll_model from power-up at ratio n.

    Returns the lock time from release, the band and vctrl 2 us after lock, the crystal's swing
    (peak to peak) when the fabric switches to the ring and, with disturb, the fabric's shortest pulse
    and period from one missing and one extra reference edge on, with clk_vco at DISTURB_DUTY.
    """
    sources = [ROOT / "model" / "model_tb.sv", ROOT / "model" / "pll_model.sv"] + sorted((ROOT / "rtl").glob("*.sv"))
    band = fit.nearest_band(n * F_REF)
    values = fit.parameters(fit.lock_voltage(band, n * F_REF))
    overrides = {"RATIO_M1": n // 2 - 1, "T_STOP_S": RUN_LIMIT, "LOCK_LIMIT_S": LOCK_LIMIT, "AFTER_LOCK_S": AFTER_LOCK}
    if disturb:
        values["VCO_DUTY"] = DISTURB_DUTY
        overrides.update({"MISSING_AFTER_S": MISSING_AFTER, "EXTRA_AFTER_S": EXTRA_AFTER, "END_AFTER_S": DISTURB_END})
    lines = icarus(folder, f"ctrl_n{n}", "model_tb", sources, values, overrides)
    release = [float(line.split()[1]) for line in lines if line.startswith("release ")]
    locked = [line.split() for line in lines if line.startswith("locked ")]
    held = [line.split() for line in lines if line.startswith("held ")]
    switched = [line.split() for line in lines if line.startswith("switch ")]
    states = " ".join(line.split()[1] for line in lines if line.startswith("state "))
    log(f"model: N = {n}: states {states}")
    failed = {"lock_s": None, "band": None, "vctrl": None, "locked": False, "switch_pp_v": None, "pulse_s": None,
              "period_s": None}
    if not release:
        failures = [line for line in lines if line.startswith(("xo_fail", "cal_fail", "timeout"))]
        log(f"model: N = {n}: no detune release ({'; '.join(failures) or 'run ended'})")
        return failed
    if not locked or not held:
        timeout = [line for line in lines if line.startswith("timeout ")]
        log(f"model: N = {n}: no lock within {LOCK_LIMIT * 1e6:.0f} us of release ({'; '.join(timeout)})")
        return {**failed, "lock_s": LOCK_LIMIT}
    t_locked, band, vctrl = float(locked[0][1]), int(locked[0][3]), float(locked[0][5])
    held_band, held_vctrl = int(held[0][2]), float(held[0][4])
    log(f"model: N = {n}: release {release[0] * 1e6:.2f} us, locked {t_locked * 1e6:.2f} us in band {band}"
        f" at {vctrl:.4f} V; {AFTER_LOCK * 1e6:.1f} us later band {held_band}, {held_vctrl:.4f} V, {held[0][5:]}")
    result = {"lock_s": t_locked - release[0], "band": held_band, "vctrl": held_vctrl, "locked": True,
              "switch_pp_v": None, "pulse_s": None, "period_s": None}
    if not switched:
        log(f"model: N = {n}: the fabric never switched to the ring")
        return result
    if len(switched) > 1:
        log(f"model: N = {n}: the fabric switched to the ring {len(switched)} times, so lock was lost and found"
            " again on the way")
    t_switch, amplitude = float(switched[0][1]), float(switched[0][3])
    result["switch_pp_v"] = 2 * amplitude
    log(f"model: N = {n}: fabric on the ring {(t_switch - release[0]) * 1e6:.2f} us after release, crystal swing"
        f" {2 * amplitude * 1e3:.1f} mV peak to peak there (model)")
    if not disturb:
        return result
    missing = [float(line.split()[1]) for line in lines if line.startswith("missing ")]
    extra = [float(line.split()[1]) for line in lines if line.startswith("extra ")]
    ended = [line.split() for line in lines if line.startswith("end ")]
    events = [(float(line.split()[1]), int(line.split()[2])) for line in lines if line.startswith("fab ")]
    if len(missing) != 1 or len(extra) != 1 or len(ended) != 1:
        raise BenchError(f"ctrl_n{n}: the disturbed run did not run to its end (see ctrl_n{n}.out)")
    try:
        before = switch.shortest_pulses([event for event in events if event[0] < missing[0]], t_switch)
        pulse, period = switch.shortest_pulses(events, missing[0] - T_REF)
    except ValueError as error:
        raise BenchError(f"ctrl_n{n}: fabric pulses: {error}") from None
    log(f"model: N = {n}: clk_vco at {DISTURB_DUTY * 100:.0f} % duty; fabric's shortest pulse {before[0] * 1e9:.3f} ns"
        f" and period {before[1] * 1e9:.3f} ns in lock; {pulse * 1e9:.3f} and {period * 1e9:.3f} ns from the missing"
        f" edge at {missing[0] * 1e6:.3f} us and the extra edge at {extra[0] * 1e6:.3f} us on; at the end"
        f" {' '.join(ended[0][2:])}")
    result.update({"pulse_s": pulse, "period_s": period})
    return result


def loop_figures(fit, n, band, v_lock):
    """(bandwidth, phase margin, spur, gain) at the lock point with the fitted values."""
    up, dn, leak, charge = fit.pump(v_lock)
    icp = 0.5 * (up + dn)
    gain = fit.ring_gain(band, v_lock)
    f_unity, margin = loopgain.crossover(icp, fit.r_ohm, fit.c1_f, fit.c2_f, gain, F_REF, fit.reg_pole_hz)
    spur = loopgain.reference_spur_dbc(charge, fit.r_ohm, fit.c1_f, fit.c2_f, gain, n * F_REF, F_REF,
                                       fit.reg_pole_hz)
    return f_unity, margin, spur, gain, icp


def hold_drift(fit, band, v):
    """(the ring's drift in % a millisecond, leakage, ring gain) in hold at control voltage v in band."""
    gain = fit.ring_gain(band, v)
    leak = fit.hold_leak(v)
    return 100 * gain * abs(leak) / (fit.c1_f + fit.c2_f) * 1e-3, leak, gain


def noise_module():
    """benches/noise.py, or None when it is not there."""
    if not (ROOT / "benches" / "noise.py").is_file():
        return None
    sys.path.insert(0, str(ROOT / "benches"))
    import noise  # noqa: E402
    return noise


def noise_budget(noise, runs, header, netlist, folder, vdd, fit, n, v_lock, band):
    """The noise budget at one lock point, from the runs that noise.simulate made for N = n."""
    up, dn, _, _ = fit.pump(v_lock)
    loop = {"icp_a": 0.5 * (up + dn), "r_ohm": fit.r_ohm, "c1_f": fit.c1_f, "c2_f": fit.c2_f,
            "kvco_hz_per_v": fit.ring_gain(band, v_lock) * n * F_REF, "n": n, "f_ref_hz": F_REF,
            "reg_pole_hz": None, "f_vco_hz": n * F_REF}
    return noise.budget(header, netlist, Path(folder) / "noise", vdd, loop, runs)


def main():
    header = setting("HEADER")
    netlist = setting("NETLIST")
    folder = Path(setting("DIR")).resolve()
    vdd = float(setting("VDD"))
    folder.mkdir(parents=True, exist_ok=True)
    start = child_cpu()
    noise = noise_module()

    # the crystal's runs and the noise budget's comparator run need nothing from the ring, so they go
    # on beside the fit
    with ThreadPoolExecutor(max_workers=1) as side:
        crystal_job = side.submit(crystal_values, header, netlist, folder / "crystal", vdd)
        comparator_job = None
        if noise is not None:
            (folder / "noise").mkdir(parents=True, exist_ok=True)
            comparator_job = side.submit(noise.comparator_jitter, header, netlist, folder / "noise", vdd, F_REF)
        result = fit(header, netlist, folder, vdd)
        result.crystal = crystal_job.result()
        comparator = comparator_job.result() if comparator_job is not None else None
    log(f"model: fit and crystal runs took {child_cpu() - start:.0f} s of ngspice cpu")

    with ThreadPoolExecutor(max_workers=FIT_WORKERS) as pool:
        runs = dict(zip(RATIOS, pool.map(lambda n: controller_run(result, folder, n), RATIOS)))

    figures = []
    if any(run["lock_s"] is None for run in runs.values()):
        log("model: no lock_us, since the controller never released the crystal at some N")
    else:
        figures.append(("lock_us", max(run["lock_s"] for run in runs.values()) * 1e6))
    lock_points = {}
    for n in RATIOS:
        run = runs[n]
        band = run["band"] if run["locked"] else result.nearest_band(n * F_REF)
        v_lock = run["vctrl"] if run["locked"] else result.lock_voltage(band, n * F_REF)
        lock_points[n] = (band, v_lock)
        f_unity, margin, spur, gain, icp = loop_figures(result, n, band, v_lock)
        log(f"model: N = {n}: band {band}, {v_lock:.4f} V, gain {gain:.3f} /V, Icp {icp * 1e6:.2f} uA,"
            f" Icp*R {icp * result.r_ohm:.4f} V: crossover {f_unity * 1e-6:.3f} MHz, margin {margin:.1f} deg,"
            f" spur {spur:.1f} dBc")
        figures += [("bw_mhz", f_unity * 1e-6), ("pm_deg", margin), ("spur_dbc", spur)]

    # the ring's drift in hold at HOLD_TEMP, from the leakage at each lock point
    drift = {}
    for n in RATIOS:
        band, v_lock = lock_points[n]
        drift[n], leak, gain = hold_drift(result, band, v_lock)
        toward = "vdd (the ring speeds up)" if leak > 0 else "vss (the ring slows down)" if leak < 0 else "neither rail"
        log(f"model: N = {n}: hold leakage {leak * 1e9:+.4f} nA at {v_lock:.4f} V and {HOLD_TEMP} C, the control"
            f" drifts towards {toward}, the ring by {drift[n]:.4f} %/ms (gain {gain:.3f} /V)")
    n_drift, worst_drift = switch.worst(drift)
    log(f"model: hold drift {worst_drift:.4f} %/ms at N = {n_drift}")
    figures.append(("hold_drift_pct_ms", worst_drift))

    # the fabric's shortest pulse and highest frequency with one missing and one extra reference edge
    pulses = {n: run["pulse_s"] for n, run in runs.items()}
    if any(value is None for value in pulses.values()):
        log("model: no disturbed_pulse_ns, since the fabric did not reach the ring at some N")
    else:
        n_pulse, pulse = switch.worst(pulses, highest=False)
        _, period = switch.worst({n: run["period_s"] for n, run in runs.items()}, highest=False)
        log(f"model: fabric's shortest pulse with a disturbed reference {pulse * 1e9:.3f} ns at N = {n_pulse}")
        figures += [("disturbed_pulse_ns", pulse * 1e9), ("disturbed_fmax_mhz", 1e-6 / period)]

    # jitter at every N, each at its own lock point, and again at the crystal's swing when the fabric switches
    if noise is None:
        log("model: benches/noise.py is missing, so no jitter figure is printed")
    else:
        jitter, at_switch = {}, {}
        for n in RATIOS:
            band, v_lock = lock_points[n]
            lock = (band, v_lock, result.ring_gain(band, v_lock))
            log(f"model: noise runs for N = {n}")
            # the fit's locked case already measured the detector's reset pulse at this corner
            runs_n = noise.simulate(header, netlist, folder / "noise" / f"n{n}", vdd, n * F_REF, F_REF, lock=lock,
                                    comparator=comparator, on_time=result.pfd_reset_s)
            budget = noise_budget(noise, runs_n, header, netlist, folder, vdd, result, n, v_lock, band)
            jitter[n] = float(budget["jitter_ps"])
            swing = runs[n]["switch_pp_v"]
            if swing is not None:
                at_switch[n] = switch.jitter_at_swing(budget["by_source"], budget["crystal_swing_v"], swing)
                log(f"model: N = {n}: {jitter[n]:.3f} ps with the crystal at its steady"
                    f" {budget['crystal_swing_v'] * 1e3:.0f} mV, {at_switch[n]:.3f} ps at"
                    f" {swing * 1e3:.0f} mV when the fabric switches")
        n_worst, worst_jitter = switch.worst(jitter)
        log("model: jitter " + ", ".join(f"{jitter[n]:.3f} ps at N = {n}" for n in RATIOS) + f": worst N = {n_worst}")
        figures.append(("jitter_ps", worst_jitter))
        if len(at_switch) != len(RATIOS):
            log("model: no jitter_switch_ps, since the fabric did not reach the ring at some N")
        else:
            figures.append(("jitter_switch_ps", switch.worst(at_switch)[1]))
    log(f"model: ngspice cpu {(child_cpu() - start):.0f} s in all")
    for name, value in figures:
        print(f"{name} = {value:.4g}")


if __name__ == "__main__":
    try:
        main()
    except (BenchError, ValueError, RuntimeError) as error:
        log(f"model: {error}")
        sys.exit(1)
