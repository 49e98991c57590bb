#!/usr/bin/env python3
"""Closed-loop run of the whole PLL on transistors at one corner, N = 32.

Run by signoff from the project root with SIGNOFF_HEADER, SIGNOFF_NETLIST,
SIGNOFF_DIR, SIGNOFF_CORNER and SIGNOFF_VDD set. Figures go to stdout as
`name = number`; everything else goes to stderr or into SIGNOFF_DIR.
"""

import math
import os
import re
import resource
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from pllmeas import edges, loop  # noqa: E402

F_REF = 16e6
T_REF = 1 / F_REF
N = 32
RATIO = 15
F_TARGET = N * F_REF

# mid-window frequency of each band (code 0 to 7) in MHz, and the ring gain
# near 512 MHz in natural log of frequency per volt; regulator, ring, level
# shifter and div2 at vctrl 1.0, 1.05 and 1.1 V (schematic)
BAND_MID_MHZ = {
    "tt": [224.9, 248.7, 277.7, 314.2, 360.2, 421.6, 503.2, 604.1],
    "ss": [179.2, 199.1, 223.7, 254.2, 296.7, 348.2, 417.0, 486.1],
    "ff": [305.7, 335.8, 372.4, 417.2, 474.3, 546.9, 643.1, 766.0],
}
RING_GAIN_PER_V = {"tt": 1.48, "ss": 1.19, "ff": 1.49}
WINDOW_MIDDLE = 1.05

# the ring runs 1.7 % slower in the loop than in the bands bench (heavier clk_vco
# load), and the preset leaves 0.56 of the filter's start offset from its target (7/12 of
# vdd) when the pump is enabled; both from the loop run at tt (schematic)
LOOP_SLOWDOWN = 0.983
PRESET_REMAINS = 0.56
PRESET_FRACTION = 7 / 12

# crystal arm current at the start, peak; the run starts at the current's peak
ARM_CURRENT = 0.25e-3
RM = 60.0

STOP_CYCLES = 72
STEPS_PER_VCO_CYCLE = 20
SUPPLY_OHM = 0.1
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


def choose_band(corner, vdd):
    if corner not in BAND_MID_MHZ:
        fail(f"no band table for corner {corner}")
    mids = BAND_MID_MHZ[corner]
    band = min(range(len(mids)), key=lambda code: abs(mids[code] * 1e6 - F_TARGET))
    gain = RING_GAIN_PER_V[corner]
    v_lock = WINDOW_MIDDLE + math.log(F_TARGET / (mids[band] * 1e6 * LOOP_SLOWDOWN)) / gain
    v_preset = PRESET_FRACTION * vdd
    v_start = v_preset + (v_lock - v_preset) / PRESET_REMAINS
    return band, mids[band], v_lock, v_start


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


def loop_deck(header, netlist, folder, vdd, band, v_start, v_xi):
    ctrl = (ROOT / "benches" / "ctrl_loop.spice").read_text().replace("$ROOT", str(ROOT))
    (folder / "ctrl_loop.spice").write_text(ctrl)

    t_vco = 1 / F_TARGET
    max_step = t_vco / STEPS_PER_VCO_CYCLE
    stop = STOP_CYCLES * T_REF
    t_por = POR_CYCLES * T_REF
    bands = [(band >> bit) & 1 for bit in range(3)]
    ratios = [(RATIO >> bit) & 1 for bit in range(4)]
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

* start: crystal at its arm current peak, filter above the lock voltage of band {band}
* by what the preset takes off before the pump is enabled
.ic v(xi)={v_xi:.6f} v(xcrystal.mb)={v_arm:.6f}
.ic v(xpll.vctrl)={v_start:.4f} v(xpll.xloop_filter.zero)={v_start:.4f}

.option method=trap klu
.control
set num_threads=1
* the bridges and d_cosim would cut trtol to 1 for the whole circuit, which halves the
* time step with no gain in accuracy at this maximum step
set xtrtol=7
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

    band, f_mid, v_lock, v_start = choose_band(corner, vdd)
    log(f"loop: corner {corner}, band {band} ({f_mid} MHz at mid-window), lock near {v_lock:.3f} V, "
        f"filter starts at {v_start:.3f} V")

    v_xi, v_xo = crystal_bias(header, netlist, folder)
    log(f"loop: crystal bias xi {v_xi:.3f} V, xo {v_xo:.3f} V")

    deck = loop_deck(header, netlist, folder, vdd, band, v_start, v_xi)
    _, cpu = ngspice(deck, folder, "loop")
    log(f"loop: ngspice cpu time {cpu:.0f} s")
    (folder / "cpu_seconds.txt").write_text(f"{cpu:.1f}\n")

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
    for name, value in loop.figures(result).items():
        print(f"{name} = {value:.4g}")


if __name__ == "__main__":
    main()
