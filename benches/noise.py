#!/usr/bin/env python3
"""Phase-noise budget of the PLL at one corner, an estimate from simulated sensitivities and device noise.

ngspice has no periodic noise analysis and its devices are silent in transient,
so the ring's impulse sensitivity comes from charge kicks in one transient and
every source's noise from .noise at its bias points. The model bench calls
simulate() beside its fit and budget() with the fitted loop. Run as a script under signoff, it measures every loop value at
the corner itself and prints the figures.
"""

import json
import math
import os
import re
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from pllmeas import calibration, edges, switch  # noqa: E402
from pllmeas import phase_noise as pn  # noqa: E402

OFFSET_LOW = 1e4
OFFSET_HIGH = 8e6
OFFSETS_PER_DECADE = 20

BANDS = 8
STAGES = 5
SCAN_STEP = 25e-9
SCAN_WINDOW = 12e-9
# the chosen band over the control window in 1/24 of vdd steps, then a parabola through the three
# levels nearest the target
TUNE_LEVELS = [k / 24 for k in range(10, 19)]

# kicks: a trapezoid of 15 ps at 200 uA is 3 fC, about 2 % of the charge a stage moves in a cycle
KICKS = 30
KICK_CYCLES = 3
KICK_AMPLITUDE = 200e-6
KICK_EDGE = 5e-12
KICK_FLAT = 10e-12
KICK_CHARGE = KICK_AMPLITUDE * (KICK_FLAT + KICK_EDGE)
KICK_START = 50e-9
KICK_SKIP = 1
# edge times must resolve a fraction of a picosecond; the step and tolerances were checked against finer
# runs (doc/notes/noise.md)
KICK_TOLERANCES = "reltol=3e-4 abstol=1e-13 vntol=1e-6"

# the reset-pulse run steps by RESET_EDGE_STEP within RESET_EDGE_WINDOW of each clock edge and by at most
# RESET_MAX_STEP between them (doc/notes/noise.md gives the step check)
RESET_EDGE_STEP = 20e-12
RESET_EDGE_WINDOW = 2.05e-9
RESET_MAX_STEP = 100e-12
# the ring and regulator settle within about 35 ns of the start
FIT_START = 30e-9
STEPS_PER_CYCLE = 125
BIAS_POINTS = 12

# the ratios of a run with no fitted loop, each at its own lock point; the rest of the loop is measured
# at the corner
SCRIPT_RATIOS = (24, 28, 32)
SCRIPT_F_REF = 16e6
FILTER_LOW = 10.0
FILTER_HIGH = 100e6

# the crystal's arm starts near its steady current at tt, so the swing is there within a few cycles
CRYSTAL_KICK = 0.65e-3
CRYSTAL_RUN = 1.5e-6
CRYSTAL_SETTLE = 0.5e-6

# ngspice runs side by side (each on one thread) where one does not need another's result
WORKERS = 3

SOURCES = ("ring", "regulator", "pump", "filter_resistor", "reference")


def log(message):
    print(f"noise: {message}", file=sys.stderr, flush=True)


def offsets():
    decades = math.log10(OFFSET_HIGH / OFFSET_LOW)
    return np.geomspace(OFFSET_LOW, OFFSET_HIGH, int(round(decades * OFFSETS_PER_DECADE)) + 1)


def ngspice(deck, folder, name):
    path = Path(folder) / f"{name}.sp"
    path.write_text(deck)
    try:
        with open(Path(folder) / f"{name}.log", "w") as output:
            done = subprocess.run(["ngspice", "-b", str(path)], cwd=folder, stdout=output, stderr=subprocess.STDOUT)
    except OSError as error:
        raise RuntimeError(f"{name}: ngspice did not run ({error})") from None
    text = (Path(folder) / f"{name}.log").read_text(errors="replace")
    trouble = re.findall(r"(?im)^.*(?:\berror\b|timestep too small|singular matrix|aborted|not a valid).*$", text)
    if done.returncode != 0 or trouble:
        raise RuntimeError(f"{name}: ngspice exit {done.returncode}; " + "; ".join(trouble[:3]) + f" (see {path.with_suffix('.log')})")
    return text


def printed(text, name, deck):
    found = re.findall(rf"(?m)^{re.escape(name)}\s*=\s*(\S+)", text)
    if not found:
        raise RuntimeError(f"{deck}: {name} not found in its log")
    try:
        value = float(found[-1])
    except ValueError:
        raise RuntimeError(f"{deck}: {name} = {found[-1]} is not a number") from None
    if not math.isfinite(value):
        raise RuntimeError(f"{deck}: {name} is not finite")
    return value


def wrdata(folder, name):
    try:
        return edges.read_wrdata(Path(folder) / f"{name}.txt")
    except ValueError as error:
        raise RuntimeError(str(error)) from None


def spectrum(folder, name):
    try:
        return pn.read_spectrum(Path(folder) / f"{name}.txt")
    except ValueError as error:
        raise RuntimeError(str(error)) from None


def above(*blocks):
    """Includes for blocks built on kit cells, which the netlist holds only as leaves.

    Where the netlist holds the block too, ngspice keeps its first definition.
    """
    return "\n".join(f".include {ROOT}/spice/{block}.spice" for block in blocks)


def pwl(points):
    return " ".join(f"{when:.6e} {value:.6g}" for when, value in points)


def steps_pwl(steps, edge=50e-12):
    points = [(0.0, steps[0][1])]
    for when, value in steps[1:]:
        points += [(when, points[-1][1]), (when + edge, value)]
    return pwl(points)


def band_bits(code):
    return [(code >> bit) & 1 for bit in range(3)]


def control_middle(vdd):
    return 7 / 12 * vdd


def oscillator_deck(header, netlist, vdd, title, band_steps, vctrl_steps, extra, analysis):
    """Regulator-fed ring with the level shifter and div2 as load, as in the bands bench."""
    lines = []
    for bit in range(3):
        steps = [(when, vdd * band_bits(code)[bit]) for when, code in band_steps]
        lines.append(f"vband{bit} band_source{bit} 0 pwl({steps_pwl(steps)})")
        lines.append(f"xrband{bit} band_source{bit} band{bit} 0 sky130_fd_pr__res_high_po_0p35 l=1")
    bands = "\n".join(lines)
    return f"""{title}
.include {header}
.include {netlist}

* supply and bias
vsupply vdd 0 {vdd}
xbias ixo iota vdd 0 bias
* stands in for the crystal amplifier's diode
xmixo ixo ixo 0 0 sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

* control voltage through about 10 kohm of poly
vctrl vsrc 0 pwl({steps_pwl(vctrl_steps, 1e-9)})
xrctrl vsrc vctrl 0 sky130_fd_pr__res_high_po_0p35 l=10
cw_vctrl vctrl 0 20f

* digital inputs through 1 kohm
ven en_src 0 {vdd}
xren en_src reg_en 0 sky130_fd_pr__res_high_po_0p35 l=1
{bands}

* oscillator path, the ring's supply current through vmeter
xregulator vctrl vreg_out reg_en iota vdd 0 regulator
vmeter vreg_out vreg 0
xring vreg band0 band1 band2 tap_a tap_b vdd 0 ring
xlevel_shifter tap_a tap_b clk_vco vdd 0 level_shifter
xdiv2 clk_vco cnt_clk vdd 0 div2
cw_vreg vreg 0 15f
cw_tap_a tap_a 0 5f
cw_tap_b tap_b 0 5f
cw_clk_vco clk_vco 0 30f
cw_cnt_clk cnt_clk 0 15f
{extra}
.ic v(xring.n3)=0

.option method=trap
.control
set num_threads=1
{analysis}
.endc
.end
"""


def scan_analysis(name, steps):
    return f"""tran 10p {SCAN_STEP * steps:.4e} 0 10p
set wr_singlescale
set wr_vecnames
wrdata {name}.txt v(clk_vco)"""


def lock_point(header, netlist, folder, vdd, target):
    """(band, vctrl, gain per volt) for the target frequency at this corner."""
    middle = control_middle(vdd)
    times = [SCAN_STEP * k for k in range(BANDS)]
    deck = oscillator_deck(header, netlist, vdd, "noise budget: every band at mid-window",
                           list(zip(times, range(BANDS))), [(0.0, middle)], "", scan_analysis("scan", len(times)))
    ngspice(deck, folder, "scan")
    data = wrdata(folder, "scan")
    windows = [(when + SCAN_STEP - SCAN_WINDOW, when + SCAN_STEP - 0.1e-9) for when in times]
    try:
        mids = calibration.window_frequencies(data["time"], data["clk_vco"], vdd / 2, windows)
        band = calibration.nearest_band(mids, target)
    except ValueError as error:
        raise RuntimeError(f"band scan: {error}") from None
    log("mid-window frequencies " + " ".join(f"{f * 1e-6:.1f}" for f in mids) + f" MHz, band {band}")

    levels = [vdd * fraction for fraction in TUNE_LEVELS]
    times = [SCAN_STEP * k for k in range(len(levels))]
    deck = oscillator_deck(header, netlist, vdd, "noise budget: one band over the control voltage",
                           [(0.0, band)], list(zip(times, levels)), "", scan_analysis("tune", len(times)))
    ngspice(deck, folder, "tune")
    data = wrdata(folder, "tune")
    windows = [(when + SCAN_STEP - SCAN_WINDOW, when + SCAN_STEP - 0.1e-9) for when in times]
    # a level where the band runs too slowly for its window is left out, since the fit needs only
    # the three levels nearest the target
    found = []
    for level, window in zip(levels, windows):
        try:
            found.append((level, calibration.window_frequencies(data["time"], data["clk_vco"], vdd / 2, [window])[0]))
        except ValueError:
            log(f"band {band} at {level:.3f} V: too few edges in its window")
    try:
        if len(found) < 3:
            raise ValueError(f"{len(found)} levels with a frequency")
        levels_found, frequencies = (np.array(column) for column in zip(*found))
        nearest = np.sort(np.argsort(np.abs(np.log(frequencies / target)))[:3])
        vctrl, gain = calibration.lock_voltage(levels_found[nearest], frequencies[nearest], target)
    except ValueError as error:
        raise RuntimeError(f"control voltage fit: {error}") from None
    log(f"band {band}, {target * 1e-6:.0f} MHz at vctrl {vctrl:.4f} V, gain {gain:.3f} per volt")
    return band, vctrl, gain


def kick_run(header, netlist, folder, vdd, band, vctrl, target):
    """Impulse sensitivity of the ring from charge kicks into n5, and the bias of stage 5 over a cycle."""
    period = 1 / target
    spacing = (KICK_CYCLES + 1 / KICKS) * period
    kicks = KICK_START + spacing * np.arange(KICKS)
    points = [(0.0, 0.0)]
    for when in kicks:
        half = KICK_FLAT / 2
        points += [(when - half - KICK_EDGE, 0.0), (when - half, KICK_AMPLITUDE),
                   (when + half, KICK_AMPLITUDE), (when + half + KICK_EDGE, 0.0)]
    stop = kicks[-1] + 3 * spacing
    step = period / STEPS_PER_CYCLE
    extra = f"""
* charge kicks into the output of stage 5
ikick 0 xring.n5 pwl({pwl(points)})
"""
    analysis = f"""tran {step:.4e} {stop:.4e} 0 {step:.4e}
set wr_singlescale
set wr_vecnames
wrdata kicks.txt v(xring.n4) v(xring.n5) v(tap_a) v(vreg) i(vmeter)"""
    deck = oscillator_deck(header, netlist, vdd, "noise budget: charge kicks into the ring",
                           [(0.0, band)], [(0.0, vctrl)], extra, analysis)
    deck = deck.replace(".option method=trap", f".option method=trap {KICK_TOLERANCES}")
    ngspice(deck, folder, "kicks")
    data = wrdata(folder, "kicks")
    missing = [name for name in ("xring.n4", "xring.n5", "tap_a", "vreg", "i(vmeter)") if name not in data]
    if missing:
        raise RuntimeError("kick run: " + ", ".join(missing) + " missing from kicks.txt")
    t = data["time"]
    settled = (t > FIT_START) & (t < kicks[0] - period)
    level = 0.5 * float(np.mean(data["vreg"][settled]))
    try:
        observed = edges.crossings(t, data["tap_a"], level, "rise")
        kicked = edges.crossings(t, data["xring.n5"], level, "rise")
        observed = observed[observed > FIT_START]
        period_fit, steps, residual = pn.phase_steps(observed, kicks, KICK_SKIP)
        phases = pn.kick_phases(kicks, kicked, period_fit)
    except ValueError as error:
        raise RuntimeError(f"kick run: {error}") from None
    spread = float(np.sqrt(np.mean(steps ** 2)))
    if not residual < 0.1 * spread:
        raise RuntimeError(f"kick run: edges fit to {residual * 1e12:.3f} ps rms against steps of "
                           f"{spread * 1e12:.3f} ps rms, the ring has not settled")
    gamma = pn.isf_per_charge(steps, period_fit, KICK_CHARGE)

    current = float(np.mean(data["i(vmeter)"][settled]))
    q_max = current * period_fit / STAGES
    if not q_max > 0:
        raise RuntimeError("kick run: the ring draws no current from vreg")

    rises = kicked[(kicked > FIT_START) & (kicked < kicks[0] - 2 * period)]
    if rises.size < 2:
        raise RuntimeError("kick run: no settled cycle before the first kick")
    start = rises[-2]
    bias_phases = 2 * np.pi * np.arange(BIAS_POINTS) / BIAS_POINTS
    when = start + period_fit * np.arange(BIAS_POINTS) / BIAS_POINTS
    bias = {
        "vin": np.interp(when, t, data["xring.n4"]),
        "vout": np.interp(when, t, data["xring.n5"]),
        "vreg": np.interp(when, t, data["vreg"]),
    }
    rms, dc = pn.isf_stats(phases, gamma * q_max)
    log(f"kick steps {spread * 1e12:.2f} ps rms, fit residual {residual * 1e12:.3f} ps rms")
    log(f"ring at {1e-6 / period_fit:.1f} MHz draws {current * 1e3:.3f} mA from vreg, q_max {q_max * 1e15:.1f} fC "
        f"(supply charge per stage and cycle); Gamma rms {rms:.3f}, dc {dc:.3f} from {KICKS} kicks of "
        f"{KICK_CHARGE * 1e15:.1f} fC")
    return {"period": period_fit, "phases": phases, "gamma": gamma, "q_max": q_max, "current": current,
            "gamma_rms": rms, "gamma_dc": dc, "bias_phases": bias_phases, "bias": bias,
            "vreg": float(np.mean(data["vreg"][settled]))}


def noise_runs(points, command, output, source, name):
    """Control lines for one noise analysis a bias point, each spectrum written to NAME_K.txt."""
    lines = ["set wr_singlescale", "set wr_vecnames"]
    for k, alters in enumerate(points):
        lines += alters
        lines.append(f"noise {output} {source} {command}")
        lines.append(f"setplot noise{2 * k + 1}")
        lines.append(f"wrdata {name}_{k}.txt onoise_spectrum")
    return "\n".join(lines)


def ring_noise(header, netlist, folder, vdd, band, kick, f_vco):
    """Short-circuit noise current at a ring stage's output at each bias point of the cycle."""
    bits = "\n".join(f"vband{bit} band{bit} 0 {vdd if band_bits(band)[bit] else 0}" for bit in range(3))
    bias = kick["bias"]
    points = [[f"alter vvreg dc = {bias['vreg'][k]:.6f}", f"alter vin dc = {bias['vin'][k]:.6f}",
               f"alter vhold dc = {bias['vout'][k]:.6f}"] for k in range(BIAS_POINTS)]
    control = noise_runs(points, f"dec {OFFSETS_PER_DECADE} {OFFSET_LOW:g} {f_vco:.6e}", "v(sense)", "vin",
                         "stage")
    deck = f"""noise budget: ring stage noise at points of the cycle
.include {header}
.include {netlist}

* stage 5 frozen at one point of its cycle, its input and output held and the output's current
* sensed; the whole ring is placed because a drawn ring is extracted flat, with no stage of its own
vdd vdd 0 {vdd}
vvreg vreg 0 1
vin xring.n4 0 dc 0 ac 1
vhold xring.n5 0 0
hsense sense 0 vhold 1
{bits}
xring vreg band0 band1 band2 tap_a tap_b vdd 0 ring

.control
set num_threads=1
{control}
.endc
.end
"""
    ngspice(deck, folder, "stage")
    white, low = [], []
    for k in range(BIAS_POINTS):
        f, density = spectrum(folder, f"stage_{k}")
        white.append(density[-1] ** 2)
        low.append((f, density ** 2))
    grid = offsets()
    flicker = np.zeros((BIAS_POINTS, grid.size))
    for k, (f, s) in enumerate(low):
        # the excess over the lowest level of the sweep is taken as flicker
        floor = s.min()
        excess = np.maximum(s - floor, 0.0)
        flicker[k] = np.exp(np.interp(np.log(grid), np.log(f), np.log(np.maximum(excess, 1e-60))))
        flicker[k][flicker[k] < 1e-59] = 0.0
    return np.array(white), flicker


# the regulator's response is not one pole (it dips and peaks above 100 MHz), so the pole that
# the loop sees is taken from its phase lag a decade above the loop's crossover
POLE_PROBE = 10e6


def regulator_noise(header, netlist, folder, vdd, vctrl, kick, f_vco):
    """(output noise of vreg in V^2/Hz at the offsets, equivalent pole) with the ring as a load."""
    load_ohm = kick["vreg"] / kick["current"]
    load_f = kick["current"] / (kick["vreg"] * f_vco)
    control = f"""set wr_singlescale
set wr_vecnames
ac dec 40 1e5 1e10
let lag = -cph(v(vreg) / v(vctrl))
meas ac lag_probe find lag at={POLE_PROBE:g}
wrdata regulator_ac.txt lag
noise v(vreg) vctrl dec {OFFSETS_PER_DECADE} {OFFSET_LOW:g} {OFFSET_HIGH * 1.3:g}
setplot noise1
wrdata regulator_noise.txt onoise_spectrum"""
    deck = f"""noise budget: regulator output noise
.include {header}
.include {netlist}

vsupply vdd 0 {vdd}
xbias ixo iota vdd 0 bias
xmixo ixo ixo 0 0 sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
vctrl vctrl 0 dc {vctrl:.6f} ac 1
ven reg_en 0 {vdd}
xregulator vctrl vreg reg_en iota vdd 0 regulator

* the running ring as its mean current and the charge it moves a cycle, noiseless here
* because the ring's own noise is budgeted from its devices
rload vreg 0 {load_ohm:.6g} noisy=0
cload vreg 0 {load_f:.6g}
cw_vreg vreg 0 15f

.option sparse
.control
set num_threads=1
{control}
.endc
.end
"""
    text = ngspice(deck, folder, "regulator")
    lag = printed(text, "lag_probe", "regulator")
    if not 0 < lag < math.pi / 2:
        raise RuntimeError(f"regulator: phase lag {lag:.3f} rad at {POLE_PROBE:g} Hz is no single pole")
    pole = POLE_PROBE / math.tan(lag)
    f, density = spectrum(folder, "regulator_noise")
    return resample(f, density ** 2), pole


def reset_pulse(header, netlist, folder, vdd, vctrl, f_ref):
    """Mean width of UP and DN with the two clocks in phase, the pump's on-time in lock."""
    period = 1 / f_ref
    stop = 3 * period
    clock = f"pulse(0 {vdd} {period / 4:.4e} 100p 100p {period / 2 - 100e-12:.4e} {period:.4e})"
    clock_edges = [period / 4 + offset + k * period - 50e-12 for k in range(3) for offset in (0.0, period / 2)]
    grid = edges.step_grid(clock_edges, RESET_EDGE_WINDOW, RESET_EDGE_STEP, stop)
    grid_pwl = pwl([(0.0, 0.0)] + [(when, vdd * (k % 2 == 0)) for k, when in enumerate(grid)])
    deck = f"""noise budget: detector reset pulse in lock
.include {header}
.include {netlist}
{above("pfd", "charge_pump")}

vsupply vdd 0 {vdd}
vref ref_source 0 {clock}
vfb fb_source 0 {clock}
xbuf_ref ref_source 0 0 vdd vdd clk_ref sky130_fd_sc_hd__buf_2
xbuf_fb fb_source 0 0 vdd vdd fb_clk sky130_fd_sc_hd__buf_2
ven pump_en 0 {vdd}
* in lock, with the on-time limit on
xpfd clk_ref fb_clk pump_en pump_en up dn near vdd 0 pfd
xpump_ref iref vdd 0 pump_ref
xcharge_pump up dn iref vctrl vdd 0 charge_pump
vhold vctrl 0 {vctrl:.6f}
cw_up up 0 5f
cw_dn dn 0 5f

* time-step grid at the clock edges
vgrid grid 0 pwl({grid_pwl})
rgrid grid 0 1k

.control
set num_threads=1
tran {RESET_EDGE_STEP:.4e} {stop:.4e} 0 {RESET_MAX_STEP:.4e}
set wr_singlescale
set wr_vecnames
wrdata reset.txt v(up) v(dn)
.endc
.end
"""
    ngspice(deck, folder, "reset")
    data = wrdata(folder, "reset")
    widths = []
    for name in ("up", "dn"):
        try:
            high, _ = edges.pulses(data["time"], data[name], vdd / 2, period, stop)
        except ValueError as error:
            raise RuntimeError(f"reset pulse: {name}: {error}") from None
        widths.append(float(np.mean(high)))
    return checked_on_time(float(np.mean(widths)), f_ref)


def checked_on_time(on_time, f_ref):
    try:
        on_time = float(on_time)
    except (TypeError, ValueError):
        raise RuntimeError(f"reset pulse: {on_time!r} is not a number") from None
    if not 50e-12 < on_time < 0.25 / f_ref:
        raise RuntimeError(f"reset pulse: {on_time * 1e12:.0f} ps is no reset pulse")
    return on_time


def pump_noise(header, netlist, folder, vdd, vctrl):
    """Output noise current of the pump with UP and DN on, A^2/Hz at the offsets."""
    deck = f"""noise budget: pump noise with up and dn on
.include {header}
.include {netlist}
{above("charge_pump")}

vsupply vdd 0 {vdd}
vup up 0 dc {vdd} ac 1
vdn dn 0 {vdd}
xpump_ref iref vdd 0 pump_ref
xcharge_pump up dn iref out vdd 0 charge_pump
vhold out 0 {vctrl:.6f}
hsense sense 0 vhold 1

.option sparse
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
noise v(sense) vup dec {OFFSETS_PER_DECADE} {OFFSET_LOW:g} {OFFSET_HIGH * 1.3:g}
setplot noise1
wrdata pump_noise.txt onoise_spectrum
.endc
.end
"""
    ngspice(deck, folder, "pump")
    f, density = spectrum(folder, "pump_noise")
    return resample(f, density ** 2)


def filter_noise(header, netlist, folder, vdd, vctrl):
    """Open-circuit noise voltage of the loop filter at vctrl, V^2/Hz at the offsets."""
    deck = f"""noise budget: loop filter noise at vctrl
.include {header}
.include {netlist}
{above("loop_filter")}

vsupply vdd 0 {vdd}
vpreset preset 0 0
xloop_filter vctrl preset vdd 0 loop_filter
* a noiseless 1 gohm holds the dc level, its corner is near 1 hz
vlevel level 0 dc {vctrl:.6f} ac 1
rlevel level vctrl 1e9 noisy=0

.option sparse
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
noise v(vctrl) vlevel dec {OFFSETS_PER_DECADE} {OFFSET_LOW:g} {OFFSET_HIGH * 1.3:g}
setplot noise1
wrdata filter_noise.txt onoise_spectrum
.endc
.end
"""
    ngspice(deck, folder, "filter")
    f, density = spectrum(folder, "filter_noise")
    return resample(f, density ** 2)


def comparator_jitter(header, netlist, folder, vdd, f_ref):
    """(comparator alone, with the crystal amplifier) edge jitter of clk_ref, from the slope of xo at the
    crossings, and the steady swing at xo (peak to peak) that sets that slope."""
    stop = CRYSTAL_RUN
    deck = f"""noise budget: crystal swing at the comparator
.include {header}
.include {netlist}
.include {ROOT}/benches/crystal.spice

vsupply vdd 0 {vdd}
vboost boost 0 0
xxo_core xi xo boost ixo vdd 0 xo_core
xbias ixo iota vdd 0 bias
xcomparator xo clk_ref vdd 0 xo_comparator
xcrystal xi xo crystal ikick={CRYSTAL_KICK:g}
* the regulator's tail diode on the bias's second output
xmiota iota iota 0 0 sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
* wire, detector, multiplexer and logic inputs on clk_ref
cw_clk_ref clk_ref 0 60f

.option method=trap
.control
set num_threads=1
tran 0.1n {stop:.4e} 0 0.1n
set wr_singlescale
set wr_vecnames
wrdata swing.txt v(xo) v(xcomparator.y)
.endc
.end
"""
    ngspice(deck, folder, "swing")
    data = wrdata(folder, "swing")
    t = data["time"]
    try:
        crossing = edges.crossings(t, data["xcomparator.y"], vdd / 2, "both")
    except ValueError as error:
        raise RuntimeError(f"crystal swing: {error}") from None
    crossing = crossing[crossing > CRYSTAL_SETTLE]
    if crossing.size < 8:
        raise RuntimeError("crystal swing: fewer than eight comparator edges after settling")
    slope_xo = np.abs(np.gradient(data["xo"], t))
    slope_y = np.abs(np.gradient(data["xcomparator.y"], t))
    slope_in = float(np.mean(np.interp(crossing, t, slope_xo)))
    slope_out = float(np.mean(np.interp(crossing, t, slope_y)))
    swing = float(np.ptp(data["xo"][t > CRYSTAL_SETTLE]))

    sigma_alone, gain_alone, noise_alone = edge_noise(header, netlist, folder, vdd, f_ref, slope_in, False)
    sigma_reference, _, _ = edge_noise(header, netlist, folder, vdd, f_ref, slope_in, True)
    log(f"comparator: xo swing {swing:.3f} V pp, slope {slope_in * 1e-6:.1f} V/us at xo and "
        f"{slope_out * 1e-6:.1f} V/us at its first stage's output; alone {noise_alone * 1e3:.2f} mV rms there, "
        f"gain {gain_alone:.1f} from xo at {f_ref * 1e-6:.0f} MHz, edge jitter {sigma_alone * 1e12:.2f} ps rms; "
        f"with the crystal amplifier {sigma_reference * 1e12:.2f} ps rms")
    return sigma_alone, sigma_reference, swing


def edge_noise(header, netlist, folder, vdd, f_ref, slope_in, amplifier):
    """(edge jitter, gain from xo, rms noise) of the comparator's first stage at its operating point.

    The noise at its output (net y) is referred to xo by the gain at f_ref and
    divided by the slope of xo at the crossings. With amplifier, xo is driven by
    the crystal amplifier and the crystal's shunt capacitance, and its noise is
    included. The motional arm is left out, because it matters only within a few
    kHz of 16 MHz and would make the linearised oscillator resonate there.
    """
    name = "reference" if amplifier else "comparator"
    if amplifier:
        source = f"""vboost boost 0 0
xxo_core xi xo boost ixo vdd 0 xo_core
xbias ixo iota vdd 0 bias
xmiota iota iota 0 0 sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xshunt xi xo crystal_shunt
iprobe 0 xo dc 0 ac 1"""
        probe = "iprobe"
    else:
        source = f"vprobe xo 0 dc {vdd / 3:.4f} ac 1"
        probe = "vprobe"
    deck = f"""noise budget: {name} noise at the comparator's operating point
.include {header}
.include {netlist}
.include {ROOT}/benches/crystal.spice

vsupply vdd 0 {vdd}
{source}
xcomparator xo clk_ref vdd 0 xo_comparator
cw_clk_ref clk_ref 0 60f

.option sparse
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
op
print v(xo) v(xcomparator.x) v(xcomparator.y) v(xcomparator.vm)
noise v(xcomparator.y) {probe} dec 20 1e4 1e10
setplot noise1
wrdata {name}_out.txt onoise_spectrum
ac lin 1 {f_ref:g} {f_ref:g}
let stage_gain = mag(v(xcomparator.y) / v(xo))
print stage_gain
.endc
.end
"""
    text = ngspice(deck, folder, name)
    f, out_density = spectrum(folder, f"{name}_out")
    gain = printed(text, "stage_gain", name)
    if not gain > 0:
        raise RuntimeError(f"{name}: no gain from xo to the first stage's output")
    noise = math.sqrt(float(np.trapezoid(out_density ** 2, f)))
    return noise / (gain * slope_in), gain, noise


def resample(f, density2):
    grid = offsets()
    if f[0] > grid[0] * (1 + 1e-6) or f[-1] < grid[-1] * (1 - 1e-6):
        raise RuntimeError("noise spectrum does not span the offsets")
    return np.exp(np.interp(np.log(grid), np.log(f), np.log(np.maximum(density2, 1e-300))))


def pump_and_filter(header, netlist, folder, vdd, vctrl):
    """(Icp, R, C1, C2) at the lock point: the mean of the UP and DN currents, and the filter's admittance.

    With 1 A into vctrl, Y = 1 / v(vctrl). At FILTER_LOW it is j w (C1 + C2); at
    FILTER_HIGH, far above the zero, its real part is 1 / R and its imaginary
    part w C2 to within (w R C1)^-2, about 1e-5.
    """
    deck = f"""noise budget: pump current and filter values
.include {header}
.include {netlist}
{above("charge_pump", "loop_filter")}

vsupply vdd 0 {vdd}

* one pump with up on, one with dn on, outputs held at the lock point
vup_on up_on 0 {vdd}
vup_off up_off 0 0
xref_up iref_up vdd 0 pump_ref
xpump_up up_on up_off iref_up out_up vdd 0 charge_pump
vout_up out_up 0 {vctrl:.6f}
xref_dn iref_dn vdd 0 pump_ref
xpump_dn up_off up_on iref_dn out_dn vdd 0 charge_pump
vout_dn out_dn 0 {vctrl:.6f}

* filter, preset low, driven by 1 A of ac current
vpreset preset 0 0
xloop_filter fnode preset vdd 0 loop_filter
vlevel level 0 {vctrl:.6f}
rlevel level fnode 1e9 noisy=0
iac 0 fnode dc 0 ac 1

.option sparse
.control
set num_threads=1
op
let icp_up = i(vout_up)
let icp_dn = -i(vout_dn)
print icp_up icp_dn
ac dec 10 {FILTER_LOW:g} {FILTER_HIGH * 2:g}
let yre = real(1 / v(fnode))
let yim = imag(1 / v(fnode))
meas ac b_low find yim at={FILTER_LOW:g}
meas ac g_high find yre at={FILTER_HIGH:g}
meas ac b_high find yim at={FILTER_HIGH:g}
.endc
.end
"""
    text = ngspice(deck, folder, "loop_values")
    up, down = printed(text, "icp_up", "loop_values"), printed(text, "icp_dn", "loop_values")
    if not (up > 0 and down > 0):
        raise RuntimeError(f"loop_values: pump currents {up:.3g} and {down:.3g} A have the wrong sign")
    low = printed(text, "b_low", "loop_values") / (2 * math.pi * FILTER_LOW)
    r_ohm = 1 / printed(text, "g_high", "loop_values")
    c2 = printed(text, "b_high", "loop_values") / (2 * math.pi * FILTER_HIGH)
    if not (r_ohm > 0 and 0 < c2 < low):
        raise RuntimeError(f"loop_values: R {r_ohm:.4g} ohm, C2 {c2:.4g} F and C1 + C2 {low:.4g} F make no filter")
    return 0.5 * (up + down), r_ohm, low - c2, c2


def simulate(header, netlist, folder, vdd, target, f_ref, loop_values=False, lock=None, comparator=None,
             on_time=None):
    """Every run of the budget at one corner, for a ring at target; the pump's current and the filter too
    when loop_values. lock is the (band, vctrl, gain per volt) of target when the caller has measured the
    ring already; otherwise the runs find it themselves. comparator is what comparator_jitter() returned
    at this corner when the caller ran it already, since it does not depend on the ring. on_time is the
    detector's reset pulse in lock when the caller measured it at this corner; otherwise reset_pulse()
    runs."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    if on_time is not None:
        on_time = checked_on_time(on_time, f_ref)
        log(f"pump on {on_time * 1e12:.1f} ps a reference period (from the caller's detector run)")
    with ThreadPoolExecutor(max_workers=WORKERS) as pool:
        if comparator is None:
            comparator_job = pool.submit(comparator_jitter, header, netlist, folder, vdd, f_ref)
        if lock is None:
            band, vctrl, gain = lock_point(header, netlist, folder, vdd, target)
        else:
            band, vctrl, gain = lock
            log(f"band {band}, {target * 1e-6:.0f} MHz at vctrl {vctrl:.4f} V, gain {gain:.3f} per volt"
                " (from the caller's ring runs)")
        kick_job = pool.submit(kick_run, header, netlist, folder, vdd, band, vctrl, target)
        reset_job = None
        if on_time is None:
            reset_job = pool.submit(reset_pulse, header, netlist, folder, vdd, vctrl, f_ref)
        pump_job = pool.submit(pump_noise, header, netlist, folder, vdd, vctrl)
        filter_job = pool.submit(filter_noise, header, netlist, folder, vdd, vctrl)
        loop_job = pool.submit(pump_and_filter, header, netlist, folder, vdd, vctrl) if loop_values else None
        kick = kick_job.result()
        ring_job = pool.submit(ring_noise, header, netlist, folder, vdd, band, kick, target)
        regulator_job = pool.submit(regulator_noise, header, netlist, folder, vdd, vctrl, kick, target)
        white, flicker = ring_job.result()
        regulator_v2, pole = regulator_job.result()
        comparator_sigma, edge_sigma, swing = comparator_job.result() if comparator is None else comparator
        return {
            "target": target, "f_ref": f_ref, "band": band, "vctrl": vctrl, "gain": gain, "kick": kick,
            "white": white, "flicker": flicker, "regulator_v2": regulator_v2, "pole": pole,
            "on_time": on_time if reset_job is None else reset_job.result(), "pump_i2": pump_job.result(),
            "filter_v2": filter_job.result(),
            "comparator_sigma": comparator_sigma, "edge_sigma": edge_sigma, "crystal_swing_v": swing,
            "loop_values": loop_job.result() if loop_job is not None else None,
        }


def budget(header, netlist, folder, vdd, loop, runs=None, comparator=None):
    """Jitter by source from 10 kHz to 8 MHz at one corner.

    Values of loop that are None are filled from this run at the lock point:
    kvco_hz_per_v from the ring's gain, reg_pole_hz from the regulator's phase
    lag, icp_a, r_ohm, c1_f and c2_f from the pump's currents and the filter's
    admittance. The values used come back under "loop". runs is what simulate()
    returned for the same frequencies, when the runs were made beforehand; comparator is passed on to
    simulate() otherwise.
    """
    target = float(loop["f_vco_hz"])
    f_ref = float(loop["f_ref_hz"])
    log("estimate, not a noise simulation: ring impulse sensitivity from charge kicks in a transient, "
        "device noise from .noise at bias points, combined with the loop's transfer functions")
    own_values = any(loop.get(key) is None for key in ("icp_a", "r_ohm", "c1_f", "c2_f"))
    if runs is None:
        runs = simulate(header, netlist, folder, vdd, target, f_ref, own_values, comparator=comparator)
    if runs["target"] != target or runs["f_ref"] != f_ref or (own_values and runs["loop_values"] is None):
        raise RuntimeError("the budget's runs were made for another loop")
    band, vctrl, gain, kick = runs["band"], runs["vctrl"], runs["gain"], runs["kick"]
    white, flicker, regulator_v2, pole = runs["white"], runs["flicker"], runs["regulator_v2"], runs["pole"]
    on_time, pump_i2, filter_v2 = runs["on_time"], runs["pump_i2"], runs["filter_v2"]
    comparator_sigma, edge_sigma = runs["comparator_sigma"], runs["edge_sigma"]
    loop_values = runs["loop_values"] if own_values else None

    used = dict(loop)
    measured = {"kvco_hz_per_v": gain * target, "reg_pole_hz": pole}
    if loop_values is not None:
        measured.update(zip(("icp_a", "r_ohm", "c1_f", "c2_f"), loop_values))
    for key, value in measured.items():
        if used.get(key) is None:
            used[key] = value
    try:
        used = pn.check_loop(used)
    except ValueError as error:
        raise RuntimeError(str(error)) from None

    f = offsets()
    to_output, from_vco = pn.closed_loop(f, used)
    reference_gain = np.abs(to_output) ** 2
    vco_gain = np.abs(from_vco) ** 2
    regulator_path = np.abs(pn.regulator_response(f, used)) ** 2
    kvco = used["kvco_hz_per_v"]
    pump_to_phase = (2 * np.pi / used["icp_a"]) ** 2 * on_time * f_ref

    spectra = {
        "ring": vco_gain * pn.ring_phase_noise(f, kick["phases"], kick["gamma"], kick["bias_phases"], white,
                                               flicker, STAGES),
        "regulator": vco_gain * pn.vco_phase_from_voltage(f, regulator_v2, kvco),
        "pump": reference_gain * pump_to_phase * pump_i2,
        "filter_resistor": vco_gain * pn.vco_phase_from_voltage(f, filter_v2 * regulator_path, kvco),
        "reference": reference_gain * pn.edge_jitter_phase(edge_sigma, f_ref),
    }
    by_source = {name: 1e12 * pn.integrate_jitter(f, s, target, OFFSET_LOW, OFFSET_HIGH) for name, s in spectra.items()}
    total = math.sqrt(sum(value ** 2 for value in by_source.values()))
    for name in SOURCES:
        if not (math.isfinite(by_source[name]) and by_source[name] > 0):
            raise RuntimeError(f"{name}: no jitter figure")

    crossover = pn.crossover_hz(used)
    log(f"loop: Icp {used['icp_a'] * 1e6:.2f} uA, R {used['r_ohm']:.4g} ohm, C1 {used['c1_f'] * 1e12:.4g} pF, "
        f"C2 {used['c2_f'] * 1e12:.4g} pF, Kvco {kvco * 1e-6:.1f} MHz/V, N {used['n']:.0f}, regulator pole "
        f"{used['reg_pole_hz'] * 1e-6:.1f} MHz; crossover {crossover * 1e-6:.3f} MHz, phase margin "
        f"{pn.phase_margin_deg(used):.1f} deg")
    log(f"pump on {on_time * 1e12:.0f} ps a reference period; clk_ref edge jitter {edge_sigma * 1e12:.2f} ps, "
        f"{comparator_sigma * 1e12:.2f} ps of it from the comparator alone")
    log("jitter from 10 kHz to 8 MHz (ps rms): " + ", ".join(f"{name} {by_source[name]:.3f}" for name in SOURCES)
        + f"; total {total:.3f}, summed in power")
    return {
        "jitter_ps": total,
        "by_source": by_source,
        "offsets_hz": f,
        "psd_dbc_hz": {name: pn.dbc_hz(s) for name, s in spectra.items()},
        "loop": used,
        "band": band,
        "vctrl_v": vctrl,
        "ring_gain_per_v": gain,
        "gamma_rms": kick["gamma_rms"],
        "gamma_dc": kick["gamma_dc"],
        "q_max_c": kick["q_max"],
        "pump_on_s": on_time,
        "comparator_sigma_s": comparator_sigma,
        "reference_sigma_s": edge_sigma,
        "crystal_swing_v": runs["crystal_swing_v"],
        "regulator_pole_hz": pole,
    }


def save(result, path):
    plain = {}
    for key, value in result.items():
        if isinstance(value, np.ndarray):
            plain[key] = value.tolist()
        elif isinstance(value, dict):
            plain[key] = {name: (item.tolist() if isinstance(item, np.ndarray) else item) for name, item in value.items()}
        else:
            plain[key] = value
    Path(path).write_text(json.dumps(plain, indent=1))


def main():
    try:
        header = os.environ["SIGNOFF_HEADER"]
        netlist = os.environ["SIGNOFF_NETLIST"]
        folder = Path(os.environ["SIGNOFF_DIR"])
        vdd = float(os.environ["SIGNOFF_VDD"])
    except (KeyError, ValueError) as error:
        log(f"signoff settings missing or garbled: {error}")
        return 1
    results = {}
    try:
        folder.mkdir(parents=True, exist_ok=True)
        comparator = comparator_jitter(header, netlist, folder, vdd, SCRIPT_F_REF)
        for n in SCRIPT_RATIOS:
            loop = {"n": n, "f_ref_hz": SCRIPT_F_REF, "f_vco_hz": n * SCRIPT_F_REF}
            for key in ("icp_a", "r_ohm", "c1_f", "c2_f", "kvco_hz_per_v", "reg_pole_hz"):
                loop[key] = None
            log(f"N = {n}")
            results[n] = budget(header, netlist, folder / f"n{n}", vdd, loop, comparator=comparator)
        n_worst, _ = switch.worst({n: result["jitter_ps"] for n, result in results.items()})
    except (RuntimeError, ValueError) as error:
        log(str(error))
        return 1
    result = results[n_worst]
    log(f"worst N = {n_worst}: " + ", ".join(f"N = {n} {results[n]['jitter_ps']:.3f} ps" for n in SCRIPT_RATIOS))
    save(result, folder / "noise.json")
    print(f"jitter_ps = {result['jitter_ps']:.4g}")
    for name in SOURCES:
        print(f"jitter_{name}_ps = {result['by_source'][name]:.4g}")
    print(f"comparator_jitter_ps = {result['comparator_sigma_s'] * 1e12:.4g}")
    print(f"gamma_rms = {result['gamma_rms']:.4g}")
    print(f"gamma_dc = {result['gamma_dc']:.4g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
