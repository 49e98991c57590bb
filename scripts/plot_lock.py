#!/usr/bin/env python3
"""Makes doc/plots/lock_tt.png from the wrdata of the loop run at tt.

    python3 scripts/plot_lock.py build/signoff/pll.sim.loop/.../loop.txt [output.png]
"""

import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from pllmeas import edges  # noqa: E402


def main():
    if len(sys.argv) not in (2, 3):
        sys.exit("usage: plot_lock.py LOOP_WRDATA [PNG]")
    output = Path(sys.argv[2]) if len(sys.argv) == 3 else ROOT / "doc" / "plots" / "lock_tt.png"

    data = edges.read_wrdata(sys.argv[1])
    t = data["time"]
    level = data["vdd"].mean() / 2
    ref = edges.crossings(t, data["clk_ref"], level, "rise")
    fb = edges.crossings(t, data["fb_clk"], level, "rise")
    ref_times, errors = edges.paired_phase_errors(ref, fb)
    marks = {name: edges.crossings(t, data[name], level, "rise", allow_empty=True)
             for name in ("pump_en", "locked", "sel_pll")}

    figure, (top, bottom) = plt.subplots(2, 1, sharex=True, figsize=(6, 4), dpi=100)
    top.plot(t * 1e6, data["xpll.vctrl"], linewidth=0.8)
    top.set_ylabel("vctrl (V)")
    bottom.plot(ref_times * 1e6, errors * 1e9, ".-", markersize=2, linewidth=0.6)
    bottom.set_ylabel("phase error (ns)")
    bottom.set_xlabel("time (us)")
    for axis in (top, bottom):
        axis.grid(True, linewidth=0.3)
        for name, style in (("pump_en", ":"), ("locked", "--"), ("sel_pll", "-.")):
            if marks[name].size:
                axis.axvline(marks[name][0] * 1e6, color="grey", linestyle=style, linewidth=0.8,
                             label=name if axis is top else None)
    top.legend(fontsize=7, loc="upper right")
    figure.tight_layout()
    output.parent.mkdir(parents=True, exist_ok=True)
    figure.savefig(output)


if __name__ == "__main__":
    main()
