#!/usr/bin/env python3
"""Generates doc/plots/controller_layout.png, the routed pll_ctrl with its routing layers.

Usage: python3 scripts/plot_controller.py RUN/results/sky130hd/pll_ctrl/base/6_final.gds
(RUN is the flow bench's run folder, or build/flow after `make flow`)
"""
import sys
from pathlib import Path

from plot_layout import plot

OUTPUT = Path(__file__).resolve().parent.parent / "doc" / "plots" / "controller_layout.png"

# drawn bottom to top: name, GDS layer, face colour, opacity
LAYERS = [
    ("li1", (67, 20), "#bdbdbd", 0.5),
    ("met1", (68, 20), "#377eb8", 0.45),
    ("met2", (69, 20), "#984ea3", 0.5),
    ("met3", (70, 20), "#ff7f00", 0.45),
    ("met4", (71, 20), "#4daf4a", 0.45),
    ("met5", (72, 20), "#e41a1c", 0.35),
]


def main(argv):
    if len(argv) != 2:
        raise SystemExit(__doc__)
    plot(argv[1], "pll_ctrl", LAYERS, OUTPUT, "pll_ctrl routed by the stock flow, {width:.1f} × {height:.1f} µm",
         width=8.0, dpi=80)


if __name__ == "__main__":
    main(sys.argv)
