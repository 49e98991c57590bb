#!/usr/bin/env python3
"""Closed-loop run of the whole PLL on transistors at one corner, N = 32.

Run by signoff from the project root with SIGNOFF_HEADER, SIGNOFF_NETLIST,
SIGNOFF_DIR, SIGNOFF_CORNER and SIGNOFF_VDD set. Figures go to stdout as
`name = number`; everything else goes to stderr or into SIGNOFF_DIR.
"""

import os
import re
import resource
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from pllmeas import calibration, edges, loop  # noqa: E402

F_REF = 16e6
T_REF = 1 / F_REF
N = 32
RATIO = 15
F_TARGET = N * F_REF
BANDS = 8
PRESET_CYCLES = 2  # as pll_ctrl_loop holds preset

# control window, absolute, and the steps of the open-loop calibration
WINDOW_MIDDLE = 1.05
CAL_OFFSETS = (-0.08, 0.0, 0.08)
CAL_SETTLE_BAND = 15e-9
CAL_SETTLE_VCTRL = 30e-9
CAL_WINDOW = 30e-9
CAL_START = 60e-9
PRESET_PROBES = (0.95, 1.15)

# crystal arm current at the start, peak; the run starts at the current's peak
ARM_CURRENT = 0.25e-3
RM = 60.0

STOP_CYCLES = 70
STEPS_PER_VCO_CYCLE = 30
# trapezoidal steps make a ring run slow by an amount that grows with the step squared, so the
# step is held at its maximum rather than cut by the fabric edges once sel_pll rises
TRUNCATION_TOLERANCE = 50
SUPPLY_OHM = 0.1
FORCE_OHM = 10.0
PROGRESS_STEP = 0.5e-6
FABRIC_LOAD = 0.5e-12
POR_CYCLES = 1.5

SIGNALS = ["clk_ref", "fb_clk", "pump_en", "locked", "sel_pll", "gate", "clk_fabric", "xpll.clk_vco",
           "xpll.vctrl", "xpll.up", "xpll.dn", "near", "preset", "reg_en", "vdd"]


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
        done = subprocess.run(["stdbuf", "-oL", "ngspice", "-b", str(path)], cwd=folder, stdout=output, stderr=subprocess.STDOUT)
    after = resource.getrusage(resource.RUSAGE_CHILDREN)
    cpu = (after.ru_utime - before.ru_utime) + (after.ru_stime - before.ru_stime)
    text = (folder / f"{name}.log").read_text(errors="replace")
    trouble = re.findall(r"(?im)^.*(?:\berror\b|timestep too small|interrupted due to error|aborted).*$", text)
    trouble = [line for line in trouble if "measure" not in line.lower()]
    if done.returncode != 0 or trouble:
        fail(f"{name}: ngspice exit {done.returncode}; " + "; ".join(trouble[:3]) + f" (see {folder / name}.log)")
    return text, cpu


def crystal_bias(header, netlist, folder):
    """Operating point of xi and xo with the crystal in place, boost off."""
    deck = f"""crystal amplifier operating point
.include {header}
.include {netlist}
.include {ROOT}/benches/crystal.spice
vsupply vdd 0 {{vdd}}
vboost boost 0 0
xxo_core xi xo boost ixo vdd 0 xo_core
xbias ixo iota vdd 0 bias
xcomparator xo clk_ref vdd 0 xo_comparator
xcrystal xi xo crystal
riota iota 0 50k
.control
set num_threads=1
op
print v(xi) v(xo)
.endc
.end
"""
    text, _ = ngspice(deck, folder, "crystal_bias")
    found = {name: float(value) for name, value in re.findall(r"(?m)^v\((xi|xo)\)\s*=\s*(\S+)", text)}
    if set(found) != {"xi", "xo"}:
        fail("crystal operating point not found in crystal_bias.log")
    return found["xi"], found["xo"]


def pwl(steps, edge=50e-12):
    """PWL points that hold each (time, value) step from its time on."""
    points = [(0.0, steps[0][1])]
    for when, value in steps[1:]:
        points += [(when, points[-1][1]), (when + edge, value)]
    return " ".join(f"{when:.6e} {value:.6g}" for when, value in points)


def bits(code, width):
    return [(code >> bit) & 1 for bit in range(width)]


def ring_deck(header, netlist, folder, vdd, name, title, band_steps, vctrl_steps, stop):
    """pll_top open loop: regulator on, pump off, band and vctrl stepped from the bench."""
    t_vco = 1 / F_TARGET
    max_step = t_vco / STEPS_PER_VCO_CYCLE
    lines = []
    for bit in range(3):
        steps = [(when, vdd * bits(code, 3)[bit]) for when, code in band_steps]
        lines.append(f"vband{bit} band_source{bit} 0 pwl({pwl(steps)})")
        lines.append(f"xbuf_band{bit} band_source{bit} 0 0 vdd vdd band{bit} sky130_fd_sc_hd__buf_2")
    for bit, level in enumerate(bits(RATIO, 4)):
        lines.append(f"vratio{bit} ratio_source{bit} 0 {vdd * level}")
        lines.append(f"xbuf_ratio{bit} ratio_source{bit} 0 0 vdd vdd ratio{bit} sky130_fd_sc_hd__buf_2")
    for control in ("boost", "preset", "pump_en", "sel_pll"):
        lines.append(f"v{control} {control}_source 0 0")
        lines.append(f"xbuf_{control} {control}_source 0 0 vdd vdd {control} sky130_fd_sc_hd__buf_2")
    for control in ("reg_en", "gate"):
        lines.append(f"v{control} {control}_source 0 pwl(0 0 2e-9 0 2.05e-9 {vdd})")
        lines.append(f"xbuf_{control} {control}_source 0 0 vdd vdd {control} sky130_fd_sc_hd__buf_2")
    controls = "\n".join(lines)
    v_first = vctrl_steps[0][1]
    return f"""{title}
.include {header}
.include {netlist}
.include {ROOT}/spice/pll_top.spice

* supply
vsupply vdd_source 0 {{vdd}}
rsupply vdd_source vdd {SUPPLY_OHM}

* controls through kit buffers, the crystal left out
{controls}
xpll xi xo boost reg_en preset pump_en band0 band1 band2 ratio0 ratio1 ratio2 ratio3
+ sel_pll gate clk_ref cnt_clk fb_clk near clk_fabric vdd 0 pll_top
cfabric clk_fabric 0 {FABRIC_LOAD}

* control voltage forced onto the filter node, pump off
vforce force_source 0 pwl({pwl(vctrl_steps, 1e-9)})
rforce force_source xpll.vctrl {FORCE_OHM}
.ic v(xpll.vctrl)={v_first:.4f} v(xpll.xloop_filter.zero)={v_first:.4f}

.option method=trap klu trtol={TRUNCATION_TOLERANCE}
.control
set num_threads=1
tran {max_step:.4e} {stop:.6e} 0 {max_step:.4e}
set wr_singlescale
set wr_vecnames
wrdata {folder}/{name}.txt v(xpll.clk_vco) v(xpll.vctrl)
.endc
.end
"""


def step_windows(count, settle):
    """(step times, measurement windows, stop time) of count calibration steps."""
    length = settle + CAL_WINDOW
    times = [CAL_START + k * length for k in range(count)]
    windows = [(when + settle, when + length) for when in times]
    return times, windows, times[-1] + length + 2e-9


def scan_bands(header, netlist, folder, vdd):
    """Mid-window frequency of every band, and the band nearest 512 MHz."""
    times, windows, stop = step_windows(BANDS, CAL_SETTLE_BAND)
    band_steps = [(0.0, 0)] + [(when, code) for code, when in enumerate(times)][1:]
    deck = ring_deck(header, netlist, folder, vdd, "bandscan", "open loop, every band at mid-window",
                     band_steps, [(0.0, WINDOW_MIDDLE)], stop)
    _, cpu = ngspice(deck, folder, "bandscan")
    data = edges.read_wrdata(folder / "bandscan.txt")
    mids = calibration.window_frequencies(data["time"], data["xpll.clk_vco"], vdd / 2, windows)
    band = calibration.nearest_band(mids, F_TARGET)
    log("loop: mid-window frequencies " + " ".join(f"{f * 1e-6:.1f}" for f in mids) + f" MHz, band {band}")
    return band, mids[band], cpu


def scan_lock(header, netlist, folder, vdd, band):
    """Control voltage that gives 512 MHz in the band, and the ring gain there."""
    voltages = [WINDOW_MIDDLE + offset for offset in CAL_OFFSETS]
    times, windows, stop = step_windows(len(voltages), CAL_SETTLE_VCTRL)
    vctrl_steps = [(0.0, voltages[0])] + list(zip(times[1:], voltages[1:]))
    deck = ring_deck(header, netlist, folder, vdd, "lockscan", f"open loop, band {band} at {len(voltages)} control voltages",
                     [(0.0, band)], vctrl_steps, stop)
    _, cpu = ngspice(deck, folder, "lockscan")
    data = edges.read_wrdata(folder / "lockscan.txt")
    frequencies = calibration.window_frequencies(data["time"], data["xpll.clk_vco"], vdd / 2, windows)
    measured = calibration.window_averages(data["time"], data["xpll.vctrl"], windows)
    v_lock, gain = calibration.lock_voltage(measured, frequencies, F_TARGET)
    log(f"loop: band {band} at " + ", ".join(f"{v:.4f} V {f * 1e-6:.2f} MHz" for v, f in zip(measured, frequencies))
        + f"; 512 MHz at {v_lock:.4f} V, gain {gain:.3f} /V")
    return v_lock, gain, cpu


def calibrate_preset(header, netlist, folder, vdd, v_lock):
    """Filter start voltage that the preset pulse of the logic leaves at v_lock."""
    rise = 10e-9
    fall = rise + PRESET_CYCLES * T_REF
    probe = fall + 200e-9
    filters = "\n".join(f"xfilter{k} vctrl{k} preset vdd 0 loop_filter" for k in range(len(PRESET_PROBES)))
    starts = " ".join(f"v(vctrl{k})={v:.4f} v(xfilter{k}.zero)={v:.4f}" for k, v in enumerate(PRESET_PROBES))
    measures = "\n".join(f"meas tran end{k} find v(vctrl{k}) at={probe:.6e}\necho vctrl{k} = $&end{k}"
                         for k in range(len(PRESET_PROBES)))
    deck = f"""preset filter from two start voltages through one preset pulse
.include {header}
.include {netlist}
vsupply vdd 0 {{vdd}}
vpreset preset_source 0 pwl(0 0 {rise:.6e} 0 {rise + 50e-12:.6e} {{vdd}} {fall:.6e} {{vdd}} {fall + 50e-12:.6e} 0)
xbuf_preset preset_source 0 0 vdd vdd preset sky130_fd_sc_hd__buf_2
{filters}
.ic {starts}
.option method=trap
.control
set num_threads=1
tran 0.1n {probe:.6e} 0 0.5n
{measures}
.endc
.end
"""
    text, cpu = ngspice(deck, folder, "preset")
    found = {name: float(value) for name, value in re.findall(r"(?m)^(vctrl\d) = (\S+)$", text)}
    if len(found) != len(PRESET_PROBES):
        fail("preset run: end voltages not found in preset.log")
    ends = [found[f"vctrl{k}"] for k in range(len(PRESET_PROBES))]
    try:
        v_start = calibration.preset_start(PRESET_PROBES, ends, v_lock)
    except ValueError as error:
        fail(f"preset run: {error}")
    if not 0 < v_start < vdd:
        fail(f"preset run: the filter would have to start at {v_start:.3f} V to reach {v_lock:.3f} V")
    log("loop: preset takes " + ", ".join(f"{a:.3f} V to {b:.4f} V" for a, b in zip(PRESET_PROBES, ends))
        + f"; filter starts at {v_start:.4f} V")
    return v_start, cpu


def loop_deck(header, netlist, folder, vdd, band, v_start, v_xi):
    ctrl = (ROOT / "benches" / "ctrl_loop.spice").read_text().replace("$ROOT", str(ROOT))
    (folder / "ctrl_loop.spice").write_text(ctrl)

    t_vco = 1 / F_TARGET
    max_step = t_vco / STEPS_PER_VCO_CYCLE
    stop = STOP_CYCLES * T_REF
    t_por = POR_CYCLES * T_REF
    bands = bits(band, 3)
    ratios = bits(RATIO, 4)
    presets = "\n".join(
        [f"vband_p{bit} band_source{bit} 0 {vdd * level}\nrband_p{bit} band_source{bit} band_p{bit} 1k"
         for bit, level in enumerate(bands)]
        + [f"vratio_p{bit} ratio_source{bit} 0 {vdd * level}\nrratio_p{bit} ratio_source{bit} ratio_p{bit} 1k"
           for bit, level in enumerate(ratios)])

    # the arm current is set through the operating point: holding xi and the far
    # end of lm apart by rm times the current makes it flow through lm at t = 0
    v_arm = v_xi - RM * ARM_CURRENT
    signals = " ".join(f"v({name})" for name in SIGNALS)
    return f"""closed loop at N = 32, every block on transistors
.include {header}
.include {netlist}
.include {ROOT}/spice/pll_top.spice
.include {ROOT}/benches/crystal.spice
.include {folder}/ctrl_loop.spice

* supply
vsupply vdd_source 0 {{vdd}}
rsupply vdd_source vdd {SUPPLY_OHM}

* power-on reset and presets through source resistance
vpor por_source 0 pwl(0 0 {t_por:.6e} 0 {t_por + 100e-12:.6e} {{vdd}})
rpor por_source por_n 1k
{presets}

xctrl por_n clk_ref near fb_clk band_p0 band_p1 band_p2 ratio_p0 ratio_p1 ratio_p2 ratio_p3
+ boost reg_en preset pump_en band0 band1 band2 ratio0 ratio1 ratio2 ratio3 sel_pll gate locked vdd 0
+ ctrl_loop vhigh={{vdd}}
xpll xi xo boost reg_en preset pump_en band0 band1 band2 ratio0 ratio1 ratio2 ratio3
+ sel_pll gate clk_ref cnt_clk fb_clk near clk_fabric vdd 0 pll_top
xcrystal xi xo crystal
cfabric clk_fabric 0 {FABRIC_LOAD}

* start: crystal at its arm current peak, filter beyond the calibrated lock voltage of
* band {band} by what the preset pulse takes off before the pump is enabled
.ic v(xi)={v_xi:.6f} v(xcrystal.mb)={v_arm:.6f}
.ic v(xpll.vctrl)={v_start:.4f} v(xpll.xloop_filter.zero)={v_start:.4f}

.option method=trap klu trtol={TRUNCATION_TOLERANCE}
.control
set num_threads=1
* the bridges and d_cosim would cut trtol to 1 for the whole circuit
set xtrtol={TRUNCATION_TOLERANCE}
stop when time > {PROGRESS_STEP:.3e}
tran {max_step:.4e} {stop:.6e} 0 {max_step:.4e}
let mark = {PROGRESS_STEP:.3e}
while mark < {stop - PROGRESS_STEP:.6e}
  echo progress $&mark
  let mark = mark + {PROGRESS_STEP:.3e}
  delete all
  stop when time > $&mark
  resume
end
delete all
resume
set wr_singlescale
set wr_vecnames
wrdata {folder}/loop.txt {signals} i(vsupply)
.endc
.end
"""


def main():
    header = setting("HEADER")
    netlist = setting("NETLIST")
    folder = Path(setting("DIR")).resolve()
    corner = setting("CORNER")
    vdd = float(setting("VDD"))
    folder.mkdir(parents=True, exist_ok=True)

    try:
        band, f_mid, cpu_bands = scan_bands(header, netlist, folder, vdd)
        v_lock, gain, cpu_lock = scan_lock(header, netlist, folder, vdd, band)
    except (ValueError, KeyError) as error:
        fail(f"ring calibration: {error}")
    v_start, cpu_preset = calibrate_preset(header, netlist, folder, vdd, v_lock)
    log(f"loop: corner {corner}, band {band} ({f_mid * 1e-6:.1f} MHz at mid-window), lock at {v_lock:.4f} V, "
        f"filter starts at {v_start:.4f} V")

    v_xi, v_xo = crystal_bias(header, netlist, folder)
    log(f"loop: crystal bias xi {v_xi:.3f} V, xo {v_xo:.3f} V")

    deck = loop_deck(header, netlist, folder, vdd, band, v_start, v_xi)
    _, cpu_loop = ngspice(deck, folder, "loop")
    cpu = cpu_bands + cpu_lock + cpu_preset + cpu_loop
    log(f"loop: ngspice cpu time {cpu_loop:.0f} s closed loop, {cpu:.0f} s with the calibration")

    try:
        data = edges.read_wrdata(folder / "loop.txt")
        if data["time"][-1] < STOP_CYCLES * T_REF * 0.999:
            raise ValueError(f"run stops at {data['time'][-1]:.4e} s")
        data["clk_vco"] = data["xpll.clk_vco"]
        result = loop.measure(data, vdd / 2, "vdd", "i(vsupply)")
    except (ValueError, KeyError) as error:
        fail(f"measurement: {error}")

    log(f"loop: first comparison {result['step_signed'] * 1e9:+.3f} ns (positive: feedback late), "
        f"pump_en {result['pump_on'] * 1e6:.3f} us, locked {result['locked_at'] * 1e6:.3f} us, "
        f"sel_pll {result['switched_at'] * 1e6:.3f} us")
    figures = loop.figures(result)
    figures["band_code"] = band
    figures["lock_vctrl_v"] = v_lock
    figures["ring_gain_per_v"] = gain
    figures["cpu_min"] = cpu / 60
    for name, value in figures.items():
        print(f"{name} = {value:.4g}")


if __name__ == "__main__":
    main()
