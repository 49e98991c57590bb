#!/usr/bin/env python3
"""Closed-loop run of the whole PLL on transistors at one corner, N = 32.

Run by signoff from the project root with SIGNOFF_HEADER, SIGNOFF_NETLIST,
SIGNOFF_DIR, SIGNOFF_CORNER and SIGNOFF_VDD set. Figures go to stdout as
`name = number`; everything else goes to stderr or into SIGNOFF_DIR.
"""

import argparse
import math
import os
import re
import resource
import subprocess
import sys
from concurrent.futures import FIRST_COMPLETED, Future, ThreadPoolExecutor, wait
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

sys.path.insert(0, str(ROOT / "benches"))

import model  # noqa: E402
from pllmeas import agreement, calibration, edges, loop  # noqa: E402

F_REF = 16e6
T_REF = 1 / F_REF
N = 32
RATIO = 15
F_TARGET = N * F_REF

# open-loop calibration inside the run, while the logic holds the pump off
CAL_FIRST_SETTLE = 40e-9
# the band override reaches the ring through the register synchronisers a few cycles after reg_en
BAND_WAIT = 4 * T_REF
CAL_SETTLE = 20e-9
CAL_WINDOW = 25e-9
# ring periods a calibration point counts: about one reference period at 512 MHz
CAL_PERIODS = 32
# each point's window: room for CAL_PERIODS periods with the ring 20 % below 512 MHz
CAL_SPAN = 1.25 * T_REF
CAL_OFFSETS = (-0.04, 0.0, 0.04)
FORCE_OHM = 10.0

# the filter starts this far from the lock voltage, a frequency step besides the counter's phase step,
# so that the comparison with the model sees the integral path (a pure phase step hides a wrong C1);
# below it, because the ring then runs slow and the counter's late first edge only grows
START_OFFSET = -0.010

# after the switch to the PLL: 16 reference cycles that start 1 us after it, and one cycle of margin.
# the switch moves the ring by 0.003 to 0.025 % depending on the time step and corner, whose tail of about
# 0.35 us still differs by 40 ps between two steps 0.5 us after the switch and by under 10 ps at 1 us
AFTER_SWITCH = 1e-6 + 16 * T_REF + T_REF
LONGEST_RUN = 10.5e-6
# the make target loop-long runs the whole transistor deck to this time at any corner
LONG_RUN = 10e-6

# the whole run on transistors is the sign-off run where it takes 30 cpu minutes or less on an idle
# machine; the corners that take longer use the two-run form (doc/notes/loop.md gives the times). at
# 45.2096 steps a ring period every corner takes longer, so the whole run is left to make loop-steps
# and make loop-whole
WHOLE_RUN_CORNERS = ()
# largest step of the model's ring phase integral in the comparison
MODEL_STEP = 100e-12

# largest steps a ring period in lock; make loop-steps repeats the tt run at about two thirds of the step
STEPS_PER_VCO_CYCLE = 45.2096
# trapezoidal steps make a ring run slow by an amount that grows with the step squared, so the
# step is held at its maximum rather than cut by the fabric edges once sel_pll rises
TRUNCATION_TOLERANCE = 50
# with every step at its largest, a step that divides the ring's period lands on the same ring phase
# each cycle and holds the ring's phase to the time grid, so the ring's period in lock and the
# reference period must each lie this far from a whole or half number of steps
GRID_CLEARANCE = 0.2
SUPPLY_OHM = 0.1
FABRIC_LOAD = 0.5e-12
POR_CYCLES = 1.5
CRYSTAL_KICK = 0.65e-3

# the ten-cycle run of the two-run form
SHORT_CYCLES = 10
SHORT_SWITCH_CYCLES = 3
# (offset held, cycles before the phase is read) of each pass that pulls the feedback phase onto the reference
ALIGNMENT = ((2, 1.5), (1, 1.0), (1, 1.0))
SETTLING_STEP = T_REF / 312.27
SETTLING_SIGNALS = ["clk_ref", "fb_clk", "pump_en", "locked", "sel_pll", "preset", "vctrl", "lag", "up", "dn", "near",
                    "x", "y"]
SHORT_SIGNALS = ["clk_ref", "fb_clk", "pump_en", "sel_pll", "gate", "clk_fabric", "xpll.clk_vco", "xpll.vctrl",
                 "near", "vdd"]

SIGNALS = ["clk_ref", "fb_clk", "pump_en", "locked", "sel_pll", "gate", "reg_en", "preset", "clk_fabric", "band0",
           "band1", "band2",
           "xpll.clk_vco", "xpll.vctrl", "xpll.up", "xpll.dn", "near", "vdd"]

# parked states: regulator, ring, preset and pump off, band and ratio held at their last codes
PARKED_BAND = 4
PARKED_CONTROLS = (("boost", 0), ("reg_en", 0), ("preset", 0), ("pump_en", 0), ("locked", 0), ("gate", 1),
                   ("sel_pll", 0))
# the ring is stopped, so only the reference period must clear the time grid. the largest step holds
# about 50 steps a crystal cycle, and trtol 2 resolves the multiplexer's synchroniser flops, which at
# the default tolerance dropped fabric edges and scattered the power of single cycles by 2 %
PARKED_STEP = T_REF / 50.25
# the parked decks use the default solver. with the ring unpowered its taps float at the same few
# microvolts into the level shifter's high-gain comparators, and klu's rounding there failed newton
# on most steps (30 iterations a point, 74 s for 200 ns at tt against 1.3 s for 40 ns without it)
PARKED_TRTOL = 2
# every block's supply current is steady after the first reference period at tt; the fabric follows
# clk_ref from its second falling edge on
PARKED_SETTLE_CYCLES = 3
PARKED_WINDOW_CYCLES = 2
PARKED_TOLERANCE = 0.01
PARKED_SIGNALS = ["clk_ref", "clk_fabric", "xo", "xpll.clk_vco", "xpll.vreg", "vdd"]


def log(message):
    print(message, file=sys.stderr, flush=True)


def fail(message):
    log(f"loop: {message}")
    sys.exit(1)


def setting(name):
    value = os.environ.get(f"SIGNOFF_{name}")
    if not value:
        fail(f"SIGNOFF_{name} is not set")
    return value


def ngspice(deck, folder, name):
    path = folder / f"{name}.sp"
    path.write_text(deck)
    before = resource.getrusage(resource.RUSAGE_CHILDREN)
    with open(folder / f"{name}.log", "w") as output:
        done = subprocess.run(["stdbuf", "-oL", "ngspice", "-b", str(path)], cwd=folder, stdout=output,
                              stderr=subprocess.STDOUT)
    after = resource.getrusage(resource.RUSAGE_CHILDREN)
    cpu = (after.ru_utime - before.ru_utime) + (after.ru_stime - before.ru_stime)
    text = (folder / f"{name}.log").read_text(errors="replace")
    trouble = re.findall(r"(?im)^.*(?:\berror\b|timestep too small|interrupted due to error|aborted|failed!).*$", text)
    if done.returncode != 0 or trouble:
        fail(f"{name}: ngspice exit {done.returncode}; " + "; ".join(trouble[:3]) + f" (see {folder / name}.log)")
    return text, cpu


def largest_step(step):
    """The step as the deck writes it, once both periods clear the time grid."""
    step = float(f"{step:.6e}")
    for name, period in (("ring", 1 / F_TARGET), ("reference", T_REF)):
        clearance = loop.grid_distance(period, step)
        if clearance < GRID_CLEARANCE:
            fail(f"a largest step of {step * 1e12:.3f} ps puts the {name} period {period / step:.3f} steps long, "
                 f"{clearance:.3f} from a whole or half number")
    return step


def bits(code, width):
    return [(code >> bit) & 1 for bit in range(width)]


def resume():
    """A resume that runs only while the analysis is paused short of its end."""
    return (f"let tnow = time[length(time)-1]\nif tnow < {LONGEST_RUN * 0.9999:.6e}\n  resume\nelse\n"
            "  echo analysis ended before its stop condition\nend\nlet tnow = time[length(time)-1]")


def calibration_control(vdd, voltages, delay=0.0):
    """Control lines that step the forced vctrl, measure the ring and leave the force at the lock voltage.

    Each point counts CAL_PERIODS ring periods from a quarter reference period after a clk_ref edge, so
    every window holds the same two clk_ref edges (a rise and a fall) well inside it and reads the
    ring's frequency averaged over a reference period, as the loop sees it."""
    half = vdd / 2
    lines = [
        f"let t_b = time[length(time)-1] + {delay + CAL_FIRST_SETTLE - CAL_SETTLE:.4e}",
        f"alter vforce dc = {voltages[0]:.5f}",
        # the reference phase: the next clk_ref rise; its edges then fall every half period
        "delete all",
        f"stop when v(clk_ref) < {half:.4f}",
        resume(),
        "delete all",
        f"stop when v(clk_ref) > {half:.4f}",
        resume(),
        "let t_ref0 = tnow",
    ]
    for k, voltage in enumerate(voltages, start=1):
        if k > 1:
            lines.append(f"alter vforce dc = {voltage:.5f}")
        lines += [
            "delete all",
            f"let t_min = t_b + {CAL_SETTLE:.4e}",
            "if t_min < tnow",
            "  let t_min = tnow",
            "end",
            f"let quarters = ceil((t_min - t_ref0 - {T_REF / 4:.6e}) / {T_REF / 2:.6e})",
            f"let t_a = t_ref0 + {T_REF / 4:.6e} + quarters * {T_REF / 2:.6e}",
            f"let t_b = t_a + {CAL_SPAN:.4e}",
            "stop when time > $&t_b",
            resume(),
            f"meas tran span{k} trig v(xpll.clk_vco) val={half:.4f} td=$&t_a rise=1"
            f" targ v(xpll.clk_vco) val={half:.4f} td=$&t_a rise={CAL_PERIODS + 1}",
            f"meas tran vc{k} avg v(xpll.vctrl) from=$&t_a to=$&t_b",
            f"let f{k} = {CAL_PERIODS} / span{k}",
            f"let y{k} = ln(f{k})",
            f"echo calibration point $&vc{k} $&f{k}",
        ]
    # inverse quadratic through the three points, the same arithmetic as calibration.inverse_lock_voltage
    lines += [
        f"let ys = ln({F_TARGET:.6e})",
        "let vlock = vc1*(ys-y2)*(ys-y3)/((y1-y2)*(y1-y3)) + vc2*(ys-y1)*(ys-y3)/((y2-y1)*(y2-y3))"
        " + vc3*(ys-y1)*(ys-y2)/((y3-y1)*(y3-y2))",
        "echo calibration lock $&vlock",
        "alter vforce dc = vlock",
        "delete all",
        f"let t_a = t_b + {CAL_SETTLE:.4e}",
        f"let t_b = t_a + {CAL_WINDOW:.4e}",
        "stop when time > $&t_b",
        resume(),
        # the preset divider pulls against the force, so correct the force once by what it left
        "meas tran vheld avg v(xpll.vctrl) from=$&t_a to=$&t_b",
        "let vforced = vlock + vlock - vheld",
        "alter vforce dc = vforced",
        "echo calibration held $&vheld forced $&vforced done $&t_b",
    ]
    return "\n".join(lines)


def controller(folder, vdd, band):
    """pll_ctrl co-simulated with its band override set to band (no search), as deck lines."""
    ctrl = (ROOT / "benches" / "ctrl_pll.spice").read_text().replace("$ROOT", str(ROOT))
    (folder / "ctrl_pll.spice").write_text(ctrl)
    t_por = POR_CYCLES * T_REF
    presets = "\n".join(f"vband_p{bit} band_source{bit} 0 {vdd * level}\nrband_p{bit} band_source{bit} band_p{bit} 1k"
                        for bit, level in enumerate(bits(band, 3)))
    return f"""* co-simulated logic, band override written after reset
.include {folder}/ctrl_pll.spice
vpor por_source 0 pwl(0 0 {t_por:.6e} 0 {t_por + 100e-12:.6e} {{vdd}})
rpor por_source por_n 1k
{presets}
xctrl por_n clk_ref near fb_clk cnt_clk band_p0 band_p1 band_p2
+ boost reg_en preset pump_en band0 band1 band2 ratio0 ratio1 ratio2 ratio3 sel_pll gate locked ref_lost vdd 0
+ ctrl_pll vhigh={{vdd}}"""


def whole_deck(header, netlist, folder, vdd, band, voltages, steps, stop=None):
    max_step = largest_step(1 / F_TARGET / steps)
    half = vdd / 2
    signals = " ".join(f"v({name})" for name in SIGNALS)
    return f"""closed loop at N = 32, every block on transistors, calibrated in the same run
.include {header}
.include {netlist}
.include {ROOT}/spice/pll_top.spice
.include {ROOT}/benches/crystal.spice

* supply
vsupply vdd_source 0 {{vdd}}
rsupply vdd_source vdd {SUPPLY_OHM}

{controller(folder, vdd, band)}
xpll xi xo boost reg_en preset pump_en band0 band1 band2 ratio0 ratio1 ratio2 ratio3
+ sel_pll gate locked clk_ref cnt_clk fb_clk near clk_fabric vdd 0 pll_top
xcrystal xi xo crystal ikick={CRYSTAL_KICK}
cfabric clk_fabric 0 {FABRIC_LOAD}

* calibration force on both filter nodes, released when the logic enables the pump
vforce force 0 dc {voltages[0]:.5f}
sforce force xpll.vctrl vdd pump_en force_switch
sforce_zero force xpll.xloop_filter.zero vdd pump_en force_switch
.model force_switch sw vt={half:.4f} vh=0.1 ron={FORCE_OHM} roff=1e12
.ic v(xpll.vctrl)={voltages[0]:.4f} v(xpll.xloop_filter.zero)={voltages[0]:.4f}

* only the written vectors are kept; every stop and measure reads one of them
.save {signals} i(vsupply)

.option method=trap klu trtol={TRUNCATION_TOLERANCE}
.control
set num_threads=1
* the bridges and d_cosim would cut trtol to 1 for the whole circuit
set xtrtol={TRUNCATION_TOLERANCE}

* calibration while the regulator runs and the pump is held off
stop when v(reg_en) > {half:.4f}
tran {max_step:.6e} {LONGEST_RUN:.4e} 0 {max_step:.6e}
let tnow = time[length(time)-1]
echo calibration start $&tnow
{calibration_control(vdd, voltages, BAND_WAIT)}
alter vforce dc = vforced + {START_OFFSET:.4f}

* closed loop until the switch to the pll, then the lock window
delete all
stop when v(sel_pll) > {half:.4f}
{resume()}
let tnow = time[length(time)-1]
let t_end = {f"{stop:.4e}" if stop else f"tnow + {AFTER_SWITCH:.4e}"}
echo switch at $&tnow
delete all
stop when time > $&t_end
{resume()}
set wr_singlescale
set wr_vecnames
wrdata {folder}/loop.txt {signals} i(vsupply)
.endc
.end
"""


def parse_calibration(text):
    points = [(float(v), float(f)) for v, f in re.findall(r"(?m)^calibration point (\S+) (\S+)$", text)]
    lock = re.findall(r"(?m)^calibration lock (\S+)$", text)
    held = re.findall(r"(?m)^calibration held (\S+) forced (\S+) done (\S+)$", text)
    if len(points) != len(CAL_OFFSETS) or len(lock) != 1 or len(held) != 1:
        raise ValueError("calibration lines missing from the run's log")
    return points, float(lock[0]), [float(x) for x in held[0]]


def whole_run(header, netlist, folder, vdd, corner, band, voltages, steps, long_run=False):

    deck = whole_deck(header, netlist, folder, vdd, band, voltages, steps, LONG_RUN if long_run else None)
    text, cpu = ngspice(deck, folder, "loop")
    if "analysis ended before its stop condition" in text:
        fail(f"the run reached {LONGEST_RUN * 1e6:.1f} us before the switch to the pll and its lock window")
    log(f"loop: ngspice cpu time of the whole run {cpu:.0f} s")

    try:
        points, v_lock, (v_held, v_forced, t_done) = parse_calibration(text)
        voltages, frequencies = zip(*points)
        check, gain = calibration.lock_voltage(voltages, frequencies, F_TARGET)
        inverse = calibration.inverse_lock_voltage(voltages, frequencies, F_TARGET)
        if abs(inverse - v_lock) > 1e-4:
            raise ValueError(f"run's lock voltage {v_lock:.4f} V differs from {inverse:.4f} V")
        log("loop: calibration " + ", ".join(f"{v:.4f} V {f * 1e-6:.2f} MHz" for v, f in points)
            + f"; 512 MHz at {v_lock:.4f} V (parabola {check:.4f} V), gain {gain:.3f} /V;"
            f" held {v_held:.4f} V, forced {v_forced:.4f} V, done {t_done * 1e9:.1f} ns")

        data = edges.read_wrdata(folder / "loop.txt")
        data["clk_vco"] = data["xpll.clk_vco"]
        calibrated = loop.band_code(data, vdd / 2, t_done - CAL_WINDOW)
        if calibrated != band:
            raise ValueError(f"the ring ran in band {calibrated}, not {band}, during the calibration")
        result = loop.measure(data, vdd / 2, "vdd", "i(vsupply)")
        if result["pump_on"] < t_done:
            raise ValueError(f"pump enabled at {result['pump_on'] * 1e9:.1f} ns, before the calibration ended")
        after = data["time"][-1] - result["switched_at"]
        if after < AFTER_SWITCH - T_REF:
            raise ValueError(f"run ends {after * 1e6:.3f} us after the switch")
        ref = edges.crossings(data["time"], data["clk_ref"], vdd / 2, "rise")
        step = loop.switch_step(data["time"], data["xpll.vctrl"], data["clk_vco"], vdd / 2, ref,
                                result["switched_at"], gain)
        result["start_offset"] = loop.start_offset(data["time"], data["xpll.vctrl"], ref, result["pump_on"])
    except (ValueError, KeyError) as error:
        fail(f"measurement: {error}")

    log(f"loop: switch step {step:+.4f} % (positive: the ring runs faster after the switch)")
    log(f"loop: vctrl at pump_en {result['start_offset'] * 1e3:+.2f} mV from its mean in the lock window")
    log(f"loop: corner {corner}, band {band}; first comparison "
        f"{result['step_signed'] * 1e9:+.3f} ns (positive: feedback late), pump_en {result['pump_on'] * 1e6:.3f} us, "
        f"locked {result['locked_at'] * 1e6:.3f} us, sel_pll {result['switched_at'] * 1e6:.3f} us")
    figures = loop.figures(result)
    figures["switch_step_pct"] = abs(step)
    figures["band_code"] = band
    figures["lock_vctrl_v"] = v_lock
    figures["ring_gain_per_v"] = gain
    figures["cpu_min"] = cpu / 60
    return figures, result


def short_deck(header, netlist, folder, vdd, band, voltages, steps):
    """Ten reference cycles on transistors alone, started in lock by the calibration in the same deck."""
    max_step = largest_step(1 / F_TARGET / steps)
    half = vdd / 2
    lines = []
    for bit, level in enumerate(bits(band, 3)):
        lines.append(f"vband{bit} band_source{bit} 0 {vdd * level}")
        lines.append(f"xbuf_band{bit} band_source{bit} 0 0 vdd vdd band{bit} sky130_fd_sc_hd__buf_2")
    for bit, level in enumerate(bits(RATIO, 4)):
        lines.append(f"vratio{bit} ratio_source{bit} 0 {vdd * level}")
        lines.append(f"xbuf_ratio{bit} ratio_source{bit} 0 0 vdd vdd ratio{bit} sky130_fd_sc_hd__buf_2")
    for control, level in (("boost", 0), ("preset", vdd), ("pump_en", 0), ("sel_pll", 0)):
        lines.append(f"v{control} {control}_source 0 dc {level}")
        lines.append(f"xbuf_{control} {control}_source 0 0 vdd vdd {control} sky130_fd_sc_hd__buf_2")
    for control in ("reg_en", "gate"):
        lines.append(f"v{control} {control}_source 0 pwl(0 0 2e-9 0 2.05e-9 {vdd})")
        lines.append(f"xbuf_{control} {control}_source 0 0 vdd vdd {control} sky130_fd_sc_hd__buf_2")
    controls = "\n".join(lines)

    align = []
    for number, (hold, pause) in enumerate(ALIGNMENT, start=1):
        align += [
            "delete all",
            f"let t_m = tnow + {pause * T_REF:.6e}",
            "stop when time > $&t_m",
            resume(),
            "meas tran tf when v(fb_clk)=" + f"{half:.4f}" + " rise=last",
            "meas tran tr when v(clk_ref)=" + f"{half:.4f}" + " rise=last",
            "let phi = tf - tr",
            f"let dv = ln(1 + phi / {hold * T_REF:.6e}) / gain",
            f"echo alignment {number} $&phi $&dv",
            "alter vforce dc = vforced + dv",
            "delete all",
            f"let t_m = tnow + {hold * T_REF:.6e}",
            "stop when time > $&t_m",
            resume(),
            "alter vforce dc = vforced",
        ]
    align = "\n".join(align)
    signals = " ".join(f"v({name})" for name in SHORT_SIGNALS)
    return f"""ten reference cycles at N = 32 on transistors, started in lock by a calibration in the same run
.include {header}
.include {netlist}
.include {ROOT}/spice/pll_top.spice
.include {ROOT}/benches/crystal.spice

* supply
vsupply vdd_source 0 {{vdd}}
rsupply vdd_source vdd {SUPPLY_OHM}

* controls through kit buffers, stepped by the control script
{controls}
* the run starts in lock, so the detector's on-time limit follows the pump enable
xpll xi xo boost reg_en preset pump_en band0 band1 band2 ratio0 ratio1 ratio2 ratio3
+ sel_pll gate pump_en clk_ref cnt_clk fb_clk near clk_fabric vdd 0 pll_top
xcrystal xi xo crystal ikick={CRYSTAL_KICK}
cfabric clk_fabric 0 {FABRIC_LOAD}

* calibration force on both filter nodes, released with the pump enable
vforce force 0 dc {voltages[0]:.5f}
sforce force xpll.vctrl vdd pump_en force_switch
sforce_zero force xpll.xloop_filter.zero vdd pump_en force_switch
.model force_switch sw vt={half:.4f} vh=0.1 ron={FORCE_OHM} roff=1e12
.ic v(xpll.vctrl)={voltages[0]:.4f} v(xpll.xloop_filter.zero)={voltages[0]:.4f}

* only the written vectors are kept; every stop and measure reads one of them
.save {signals} i(vsupply)

.option method=trap klu trtol={TRUNCATION_TOLERANCE}
.control
set num_threads=1

* calibration with the counter held by preset
stop when time > 2e-9
tran {max_step:.6e} {LONGEST_RUN:.4e} 0 {max_step:.6e}
let tnow = time[length(time)-1]
echo calibration start $&tnow
{calibration_control(vdd, voltages)}
let dvdy = vc1*((ys-y2)+(ys-y3))/((y1-y2)*(y1-y3)) + vc2*((ys-y1)+(ys-y3))/((y2-y1)*(y2-y3)) + vc3*((ys-y1)+(ys-y2))/((y3-y1)*(y3-y2))
let gain = 1 / dvdy

* counter released on a reference edge
delete all
stop when v(clk_ref) < {half:.4f}
{resume()}
delete all
stop when v(clk_ref) > {half:.4f}
{resume()}
alter vpreset dc = 0
let tnow = time[length(time)-1]
echo release $&tnow

* feedback phase pulled onto the reference by two short frequency offsets
{align}

* pump on half a cycle after a reference edge, fabric to the pll three cycles later
delete all
let t_m = tnow + {T_REF:.6e}
stop when time > $&t_m
{resume()}
meas tran tf when v(fb_clk)={half:.4f} rise=last
meas tran tr when v(clk_ref)={half:.4f} rise=last
let phi = tf - tr
alter vpump_en dc = {vdd}
echo pump on $&tnow phase $&phi
delete all
let t_m = tnow + {SHORT_SWITCH_CYCLES * T_REF:.6e}
stop when time > $&t_m
{resume()}
alter vsel_pll dc = {vdd}
echo switch at $&tnow
delete all
let t_m = tnow + {(SHORT_CYCLES - SHORT_SWITCH_CYCLES + 0.1) * T_REF:.6e}
stop when time > $&t_m
{resume()}
set wr_singlescale
set wr_vecnames
wrdata {folder}/short.txt {signals} i(vsupply)
.endc
.end
"""


def short_run(header, netlist, folder, vdd, corner, band, voltages, steps):
    deck = short_deck(header, netlist, folder, vdd, band, voltages, steps)
    text, cpu = ngspice(deck, folder, "short")
    if "analysis ended before its stop condition" in text:
        fail(f"the ten-cycle run reached {LONGEST_RUN * 1e6:.1f} us before its end")
    try:
        points, v_lock, (v_held, v_forced, t_done) = parse_calibration(text)
        voltages, frequencies = zip(*points)
        _, gain = calibration.lock_voltage(voltages, frequencies, F_TARGET)
        aligned = re.findall(r"(?m)^alignment (\d) (\S+) (\S+)$", text)
        pump = re.findall(r"(?m)^pump on (\S+) phase (\S+)$", text)
        switch = re.findall(r"(?m)^switch at (\S+)$", text)
        if len(aligned) != len(ALIGNMENT) or len(pump) != 1 or len(switch) != 1:
            raise ValueError("alignment, pump or switch lines missing from the run's log")
        log("loop: ten-cycle run, calibration " + ", ".join(f"{v:.4f} V {f * 1e-6:.2f} MHz" for v, f in points)
            + f"; 512 MHz at {v_lock:.4f} V, gain {gain:.3f} /V; alignment "
            + ", ".join(f"{float(phi) * 1e9:+.3f} ns ({float(dv) * 1e3:+.2f} mV)" for _, phi, dv in aligned)
            + f", left {float(pump[0][1]) * 1e12:+.0f} ps when the pump starts")
        data = edges.read_wrdata(folder / "short.txt")
        data["clk_vco"] = data["xpll.clk_vco"]
        result = loop.measure_short(data, vdd / 2, "vdd", "i(vsupply)", SHORT_CYCLES)
        step = loop.switch_step(data["time"], data["xpll.vctrl"], data["clk_vco"], vdd / 2,
                                edges.crossings(data["time"], data["clk_ref"], vdd / 2, "rise"),
                                result["switched_at"], gain, before=3, skip=1, after=5)
    except (ValueError, KeyError) as error:
        fail(f"ten-cycle run: {error}")
    return result, step, gain, v_lock, points, cpu


def settling_deck(header, netlist, folder, vdd, band, log_fit, reg_pole_hz, v_lock):
    """Settling run: crystal, detector, pump, filter and logic on transistors, the regulated ring and the
    dividers behavioural, with ln f a quadratic in the control voltage fitted at this corner."""
    half = vdd / 2
    settling_step = largest_step(SETTLING_STEP)
    a, b, c = log_fit
    omega = f"2*pi*exp({a:.8e}*v(lag)*v(lag) + {b:.8e}*v(lag) + {c:.8e})/{N}"
    lag_r, lag_c = 1e3, 1 / (2 * math.pi * 1e3 * reg_pole_hz)
    # the first feedback edge comes one reference period and two counter clocks after the load
    latency = 4 / F_TARGET
    theta = -2 * math.pi * latency / T_REF
    gate_at = 0.75 * T_REF * 1e6
    signals = " ".join(f"v({name})" for name in SETTLING_SIGNALS)
    return f"""settling at N = 32 with the oscillator and dividers behavioural
.include {header}
.include {netlist}
.include {ROOT}/spice/pll_top.spice
.include {ROOT}/benches/crystal.spice

* supply
vsupply vdd_source 0 {{vdd}}
rsupply vdd_source vdd {SUPPLY_OHM}

{controller(folder, vdd, band)}

* reference, detector, pump and filter on transistors, wired as in pll_top
xxo_core xi xo boost ixo vdd 0 xo_core
xcomparator xo clk_ref vdd 0 xo_comparator
xbias ixo iota vdd 0 bias
xmiota iota iota 0 0 sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xpump_ref iref vdd 0 pump_ref
xpfd clk_ref fb_clk pump_en locked up dn near vdd 0 pfd
xcharge_pump up dn iref vctrl vdd 0 charge_pump
xloop_filter vctrl preset vdd 0 loop_filter
xcrystal xi xo crystal ikick={CRYSTAL_KICK}
* no counter clock: the band override leaves the search out
vcnt_clk cnt_clk 0 0
cw_ixo ixo 0 30f
cw_clk_ref clk_ref 0 40f
cw_up up 0 5f
cw_dn dn 0 5f
cw_near near 0 10f
cw_vctrl vctrl 0 20f
cw_fb_clk fb_clk 0 25f

* regulator as its pole, the ring at its fitted frequency, and the divide by N as a quadrature pair
* at f/N, held at its load phase while preset is high
bbuffer buffered 0 v=v(vctrl)
rlag buffered lag {lag_r:.4g}
clag lag 0 {lag_c:.6e}
cx x 0 1n
cy y 0 1n
* the amplitude term holds the pair on the unit circle and leaves its phase alone
bx 0 x i=1n*({omega}*(-v(y)) + {omega}*0.1*v(x)*(1-v(x)*v(x)-v(y)*v(y)))
by 0 y i=1n*({omega}*v(x) + {omega}*0.1*v(y)*(1-v(x)*v(x)-v(y)*v(y)))
vx_load x_load 0 {math.cos(theta):.9f}
vy_load y_load 0 {math.sin(theta):.9f}
sx_load x x_load preset 0 load_switch
sy_load y y_load preset 0 load_switch
.model load_switch sw vt={half:.4f} vh=0.1 ron=1 roff=1e12
* time since the load in microseconds masks the first half period
cage age 0 1p
bage 0 age i=1p*1e6
sage age 0 preset 0 load_switch
bfb fb_clk 0 v={vdd}*0.25*(1+tanh(v(y)/0.02))*(1+tanh((v(age)-{gate_at:.6f})/0.002))
.ic v(x)={math.cos(theta):.9f} v(y)={math.sin(theta):.9f} v(lag)={v_lock:.5f} v(age)=0

* start force on both filter nodes, released when the logic enables the pump
vforce force 0 dc {v_lock:.5f}
sforce force vctrl vdd pump_en force_switch
sforce_zero force xloop_filter.zero vdd pump_en force_switch
.model force_switch sw vt={half:.4f} vh=0.1 ron={FORCE_OHM} roff=1e12
.ic v(vctrl)={v_lock:.5f} v(xloop_filter.zero)={v_lock:.5f}

* no ring on transistors here; the detector's reset pulse needs a tight truncation tolerance, because
* with the default one its flops resolve the pulse in two or three steps and can set again after it
.option method=trap klu trtol=1
.control
set num_threads=1
set xtrtol=1

* the preset divider pulls against the force, so correct the force once by what it left
stop when v(preset) > {half:.4f}
tran {settling_step:.6e} {LONGEST_RUN:.4e} 0 {settling_step:.6e}
let t_a = time[length(time)-1] + {CAL_SETTLE:.4e}
let t_b = t_a + {CAL_WINDOW:.4e}
delete all
stop when time > $&t_b
{resume()}
meas tran vheld avg v(vctrl) from=$&t_a to=$&t_b
let vforced = {v_lock:.6f} + {v_lock:.6f} - vheld
alter vforce dc = vforced + {START_OFFSET:.4f}
echo settling held $&vheld forced $&vforced

* closed loop until the switch to the pll, then the lock window
delete all
stop when v(sel_pll) > {half:.4f}
{resume()}
let t_end = tnow + {AFTER_SWITCH:.4e}
echo switch at $&tnow
delete all
stop when time > $&t_end
{resume()}
set wr_singlescale
set wr_vecnames
wrdata {folder}/settling.txt {signals}
.endc
.end
"""


def settling_run(header, netlist, folder, vdd, band, points, reg_pole_hz, v_lock):
    voltages, frequencies = zip(*points)
    log_fit = np.polyfit(voltages, np.log(frequencies), 2)
    deck = settling_deck(header, netlist, folder, vdd, band, log_fit, reg_pole_hz, v_lock)
    text, cpu = ngspice(deck, folder, "settling")
    if "analysis ended before its stop condition" in text:
        fail(f"the settling run reached {LONGEST_RUN * 1e6:.1f} us before the switch to the pll and its lock window")
    try:
        data = edges.read_wrdata(folder / "settling.txt")
        result = loop.measure_settling(data, vdd / 2)
        after = data["time"][-1] - result["switched_at"]
        if after < AFTER_SWITCH - T_REF:
            raise ValueError(f"settling run ends {after * 1e6:.3f} us after the switch")
    except (ValueError, KeyError) as error:
        fail(f"settling run: {error}")
    return result, cpu


def two_run(header, netlist, folder, vdd, corner, band, voltages, reg_pole_hz, steps):
    short, step, gain, v_lock, points, cpu_short = short_run(header, netlist, folder, vdd, corner, band, voltages,
                                                             steps)
    settling, cpu_settling = settling_run(header, netlist, folder, vdd, band, points, reg_pole_hz, v_lock)
    log(f"loop: corner {corner}, two-run form; settling run (behavioural ring and dividers): first comparison "
        f"{settling['step_signed'] * 1e9:+.3f} ns, locked {settling['locked_at'] * 1e6:.3f} us, "
        f"sel_pll {settling['switched_at'] * 1e6:.3f} us, {cpu_settling / 60:.1f} cpu minutes; ten-cycle run "
        f"(transistors): {short['phase_error'] * 1e12:.0f} ps, {cpu_short / 60:.1f} cpu minutes")
    # the settling run judges the lock window; the ten cycles on transistors judge the phase error too
    return {
        "step_ns": settling["step"] * 1e9,
        "phase_error_ps": [settling["phase_error"] * 1e12, short["phase_error"] * 1e12],
        "min_pulse_ns": short["min_pulse"] * 1e9,
        "fabric_period_max_ns": short["fabric_period"] * 1e9,
        "power_mw": short["power"] * 1e3,
        "lock_us": settling["lock_time"] * 1e6,
        "f_vco_mhz": short["f_vco"] * 1e-6,
        "switch_step_pct": abs(step),
        "band_code": band,
        "lock_vctrl_v": v_lock,
        "ring_gain_per_v": gain,
        "cpu_min": (cpu_short + cpu_settling) / 60,
    }, settling


def model_agreement(fit, folder, band, result):
    """Model against the run over the whole settling: (agree_pct, window in seconds)."""
    times, errors = result["ref_times"], result["errors"]
    after = times > result["pump_on"]
    times, errors = times[after] - times[after][0], errors[after]
    if abs(errors[0] - result["step_signed"]) > 1e-12:
        raise ValueError("the first comparison after pump_en is not paired within half a period")
    settle = 3 * fit.r_ohm * fit.c1_f
    # the model starts as far from its own lock voltage as the run was from the one it locked at; the
    # run's calibration can read the ring off by a clk_ref edge's disturbance in its window
    v_start = fit.lock_voltage(band, F_TARGET) + result.get("start_offset", START_OFFSET)
    model_times, model_errors = model.step_response(fit, folder / "agreement", band, N, v_start, errors[0],
                                                    times[-1] + T_REF, MODEL_STEP)
    pct = agreement.agree_pct(times, errors, model_times, model_errors, errors[0], 0.0, times[-1],
                              min_window_s=settle)
    return pct, times[-1]


def ring_choice(v_mid, curves):
    """Band nearest 512 MHz at mid-window and its voltage for 512 MHz, from the fit's ring curves."""
    band, v, _ = model.curve_lock_point(v_mid, curves, F_TARGET)
    return band, v


def split_top(folder):
    """pll_top as spice/pll_top.spice holds it, with a supply pin of its own for every block.

    Returns the block names; the subcircuit pll_top_split goes to folder/pll_top_split.spice, with the
    block supplies as pins vdd_BLOCK after pll_top's own."""
    text = (ROOT / "spice" / "pll_top.spice").read_text()
    start, end = text.index(".subckt pll_top "), text.index(".ends pll_top")
    lines = text[start:end].splitlines()
    header = [lines.pop(0).replace("pll_top", "pll_top_split", 1)]
    while lines and lines[0].startswith("+"):
        header.append(lines.pop(0))
    blocks, body = [], []
    for line in lines:
        code, mark, comment = line.partition("$")
        words = code.split()
        if words and words[0].startswith("x") and "vdd" in words:
            blocks.append(words[0])
            code = " ".join(f"vdd_{words[0]}" if word == "vdd" else word for word in words) + " "
        body.append(code + mark + comment)
    if not blocks:
        raise ValueError("no block on vdd in spice/pll_top.spice")
    includes = [f".include {ROOT / 'spice' / name}" for name in re.findall(r"(?m)^\.include (\S+)", text[:start])]
    header.append("+ " + " ".join(f"vdd_{block}" for block in blocks))
    (folder / "pll_top_split.spice").write_text("\n".join(includes + header + body) + "\n.ends pll_top_split\n")
    return blocks


def parked_deck(header, netlist, folder, vdd, name, running, blocks):
    # half a cycle of margin keeps 2 * PARKED_WINDOW_CYCLES + 1 clk_ref rises after the settling time
    # with a crystal up to 10 % slower than 16 MHz
    stop = (PARKED_SETTLE_CYCLES + 2 * PARKED_WINDOW_CYCLES + 1.5) * T_REF
    levels = list(PARKED_CONTROLS)
    levels += [(f"band{bit}", level) for bit, level in enumerate(bits(PARKED_BAND, 3))]
    levels += [(f"ratio{bit}", level) for bit, level in enumerate(bits(RATIO, 4))]
    controls = []
    for control, level in levels:
        if control == "gate":
            # gate starts low to clear the multiplexer's synchronisers, which the operating point leaves
            # in any state; the fabric then follows clk_ref after two of its falling edges, as in bypass
            controls.append(f"vgate gate 0 pwl(0 0 2e-9 0 2.05e-9 {vdd * level})")
        else:
            controls.append(f"v{control} {control} 0 {vdd * level}")
    controls = "\n".join(controls)
    if running:
        crystal = f"xcrystal xi xo crystal ikick={CRYSTAL_KICK}"
    else:
        # a stopped crystal is an open motional arm; with the arm in place the bias point is the
        # oscillator's unstable equilibrium, which a transient holds only by accident
        crystal = "xcrystal_pins xi xo crystal_shunt"
    supplies = "\n".join(f"vsupply_{block} vdd vdd_{block} 0" for block in blocks)
    pins = " ".join(f"vdd_{block}" for block in blocks)
    signals = " ".join([f"v({signal})" for signal in PARKED_SIGNALS] + ["i(vsupply)"]
                       + [f"i(vsupply_{block})" for block in blocks])
    return f"""pll_top parked after {"cal_fail, crystal running" if running else "a stopped crystal"}
.include {header}
.include {netlist}
.include {folder}/pll_top_split.spice
.include {ROOT}/benches/crystal.spice

* supply, and a zero-volt source into each block
vsupply vdd_source 0 {{vdd}}
rsupply vdd_source vdd {SUPPLY_OHM}
{supplies}

* controls held by the logic
{controls}

xpll xi xo boost reg_en preset pump_en band0 band1 band2 ratio0 ratio1 ratio2 ratio3
+ sel_pll gate locked clk_ref cnt_clk fb_clk near clk_fabric vdd 0
+ {pins} pll_top_split
{crystal}
cfabric clk_fabric 0 {FABRIC_LOAD}

.save {signals}
.option method=trap trtol={PARKED_TRTOL}
.control
set num_threads=1
tran {PARKED_STEP:.6e} {stop:.6e} 0 {PARKED_STEP:.6e}
rusage time
set wr_singlescale
set wr_vecnames
wrdata {folder}/{name}.txt {signals}
.endc
.end
"""


def settled_power(t, voltage, current, bounds, cycles, tolerance=PARKED_TOLERANCE):
    """(last, before): mean supply power over the last `cycles` periods between bounds and over the
    `cycles` periods before them, in watts; fails unless the two agree within tolerance."""
    bounds = np.asarray(bounds, dtype=float)
    if cycles < 1 or bounds.ndim != 1 or bounds.size < 2 * cycles + 1:
        raise ValueError(f"{bounds.size} period bounds, two windows of {cycles} periods need {2 * cycles + 1}")
    if np.any(np.diff(bounds) <= 0):
        raise ValueError("period bounds must be strictly increasing")
    last = edges.supply_power(t, voltage, current, bounds[-cycles - 1], bounds[-1])
    before = edges.supply_power(t, voltage, current, bounds[-2 * cycles - 1], bounds[-cycles - 1])
    if not (last > 0 and before > 0):
        raise ValueError(f"the supply delivers {before * 1e3:.4f} mW, then {last * 1e3:.4f} mW")
    if not abs(last - before) <= tolerance * last:
        raise ValueError(f"power not settled: {before * 1e3:.4f} mW, then {last * 1e3:.4f} mW over "
                         f"{cycles} periods from {bounds[-cycles - 1] * 1e6:.3f} us")
    return last, before


def parked_bounds(data, level, running, settle, cycles=PARKED_WINDOW_CYCLES):
    """The last 2 * cycles + 1 bounds of whole reference periods after settle.

    With the crystal running the periods run from clk_ref rise to rise and clk_fabric must rise once in
    each; with it stopped they are nominal reference periods ending at the run's end, and clk_ref and
    clk_fabric must stand still. The ring must stand still in both."""
    missing = [name for name in ("time", "vdd", "i(vsupply)", "clk_ref", "clk_fabric", "xpll.clk_vco")
               if name not in data]
    if missing:
        raise ValueError("missing vectors: " + ", ".join(missing))
    t = data["time"]
    if not t[0] < settle < t[-1]:
        raise ValueError(f"settling time {settle * 1e6:.3f} us lies outside the run")

    def rises(signal):
        times = edges.crossings(t, data[signal], level, "rise", allow_empty=True)
        return times[times > settle]

    if rises("xpll.clk_vco").size:
        raise ValueError("the ring runs in a parked state")
    ref, fabric = rises("clk_ref"), rises("clk_fabric")
    if running:
        if ref.size < 2 * cycles + 1:
            raise ValueError(f"{ref.size} clk_ref rises after the settling time, {2 * cycles + 1} needed")
        bounds = ref[-2 * cycles - 1:]
        followed = fabric[(fabric > bounds[0]) & (fabric <= bounds[-1])]
        if followed.size != 2 * cycles:
            raise ValueError(f"clk_fabric rose {followed.size} times in {2 * cycles} reference periods")
        return bounds
    if ref.size or fabric.size:
        raise ValueError(f"clk_ref rose {ref.size} and clk_fabric {fabric.size} times with the crystal stopped")
    bounds = t[-1] - T_REF * np.arange(2 * cycles, -1, -1)
    if bounds[0] < settle:
        raise ValueError(f"the run ends {(t[-1] - settle) * 1e6:.3f} us after the settling time, "
                         f"{2 * cycles * T_REF * 1e6:.3f} us needed")
    return bounds


def parked_run(header, netlist, folder, vdd):
    blocks = split_top(folder)
    figures = {}
    for name, running in (("parked", True), ("parked_stopped", False)):
        # one deck at a time, so that each reads its own cpu time when nothing else runs beside it
        text, cpu = ngspice(parked_deck(header, netlist, folder, vdd, name, running, blocks), folder, name)
        try:
            analysis = re.findall(r"(?m)^Total analysis time \(seconds\) = (\S+)", text)
            if len(analysis) != 1:
                raise ValueError("no analysis time in the log")
            data = edges.read_wrdata(folder / f"{name}.txt")
            bounds = parked_bounds(data, vdd / 2, running, PARKED_SETTLE_CYCLES * T_REF)
            last, previous = settled_power(data["time"], data["vdd"], data["i(vsupply)"], bounds,
                                           PARKED_WINDOW_CYCLES)
            shares = {block: edges.average(data["time"], data["vdd"] * data[f"i(vsupply_{block})"],
                                           bounds[-PARKED_WINDOW_CYCLES - 1], bounds[-1])
                      for block in blocks}
        except (ValueError, KeyError) as error:
            fail(f"{name} run: {error}")
        if abs(sum(shares.values()) - last) > 0.01 * last:
            fail(f"{name} run: the blocks draw {sum(shares.values()) * 1e3:.4f} mW of {last * 1e3:.4f} mW")
        log(f"loop: {name} {previous * 1e3:.4f} mW, then {last * 1e3:.4f} mW over {PARKED_WINDOW_CYCLES} "
            f"reference periods each, after {PARKED_SETTLE_CYCLES}; {float(analysis[0]):.1f} s of ngspice "
            f"analysis, {cpu:.1f} s of cpu with that of any other run of the bench that ended meanwhile")
        log(f"loop: {name} by block: " + ", ".join(f"{block[1:]} {power * 1e3:.4f} mW"
                                                   for block, power in shares.items() if power > 0.005 * last))
        figures[f"{name}_power_mw"] = last * 1e3
    return figures


def main():
    parser = argparse.ArgumentParser(description="closed-loop run at N = 32 at the corner signoff sets")
    runs = parser.add_mutually_exclusive_group()
    runs.add_argument("--long", action="store_true", help=f"the whole transistor deck to {LONG_RUN * 1e6:g} us")
    runs.add_argument("--whole", action="store_true", help="the whole transistor deck at any corner, to the "
                      "sign-off run's stop")
    runs.add_argument("--parked", action="store_true", help="the parked states' power runs alone")
    parser.add_argument("--steps", type=float, default=STEPS_PER_VCO_CYCLE,
                        help="largest steps a ring period in lock on transistors")
    arguments = parser.parse_args()
    long_run, steps = arguments.long, arguments.steps
    largest_step(1 / F_TARGET / steps)
    largest_step(SETTLING_STEP)
    header = setting("HEADER")
    netlist = setting("NETLIST")
    folder = Path(setting("DIR")).resolve()
    corner = setting("CORNER")
    vdd = float(setting("VDD"))
    folder.mkdir(parents=True, exist_ok=True)

    if arguments.parked:
        for name, value in parked_run(header, netlist, folder, vdd).items():
            print(f"{name} = {value:.4g}")
        return
    parked = ThreadPoolExecutor(max_workers=1)
    parked_job = parked.submit(parked_run, header, netlist, folder, vdd)

    # the model bench's fit at this corner, for N = 32 alone with the band set, chooses the band and
    # centres the calibration; the whole run needs only the ring's curves, so it starts while the pump
    # and regulator fits go on
    ring = Future()

    def ring_ready(v_mid, curves):
        ring.set_result(ring_choice(v_mid, curves))

    errors = (model.BenchError, ValueError, RuntimeError)
    with ThreadPoolExecutor(max_workers=1) as side:
        fit_job = side.submit(model.fit, header, netlist, folder / "fit", vdd, ring_ready, ratios=(N,),
                              bands_per_ratio=1)
        wait([ring, fit_job], return_when=FIRST_COMPLETED)
        if not ring.done():
            try:
                fit_job.result()
            except errors as error:
                fail(f"model fit: {error}")
            fail("model fit: no ring curves")
        band, v_guess = ring.result()
        voltages = [v_guess + offset for offset in CAL_OFFSETS]
        log(f"loop: model fit puts 512 MHz in band {band} at {v_guess:.4f} V")

        whole = long_run or arguments.whole or corner in WHOLE_RUN_CORNERS
        if whole:
            figures, result = whole_run(header, netlist, folder, vdd, corner, band, voltages, steps, long_run)
            compared = "the whole run"
        try:
            fit = fit_job.result()
        except errors as error:
            fail(f"model fit: {error}")
    if not whole:
        figures, result = two_run(header, netlist, folder, vdd, corner, band, voltages, fit.reg_pole_hz, steps)
        compared = "the settling run"
    try:
        pct, window = model_agreement(fit, folder, band, result)
    except (model.BenchError, ValueError, RuntimeError) as error:
        fail(f"agreement: {error}")
    log(f"loop: model against {compared}: {pct:.1f} % of the step over {window * 1e6:.2f} us")
    figures["agree_pct"] = pct
    figures.update(parked_job.result())
    parked.shutdown()
    for name, value in figures.items():
        for one in value if isinstance(value, list) else [value]:
            print(f"{name} = {one:.4g}")


if __name__ == "__main__":
    main()
