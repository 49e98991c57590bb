#!/usr/bin/env python3
"""Generates doc/plots/controller_layout.png, the routed pll_ctrl with its routing layers.

Usage: python3 scripts/plot_controller.py RUN/results/sky130hd/pll_ctrl/base/6_final.gds
(RUN is the flow bench's run folder, or build/flow after `make flow`)
"""
import sys
from pathlib import Path

import klayout.db as db
import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt
from matplotlib.collections import PolyCollection
from matplotlib.patches import Patch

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


def polygons(layout, cell, layer):
    index = layout.find_layer(*layer)
    if index is None:
        return []
    region = db.Region(cell.begin_shapes_rec(index)).merged()
    return [[(point.x * layout.dbu, point.y * layout.dbu) for point in polygon.each_point_hull()]
            for polygon in region.each()]


def main(argv):
    if len(argv) != 2:
        raise SystemExit(__doc__)
    layout = db.Layout()
    layout.read(argv[1])
    cell = layout.cell("pll_ctrl")
    if cell is None:
        raise SystemExit(f"{argv[1]}: no cell pll_ctrl")
    box = cell.dbbox()

    figure, axes = plt.subplots(figsize=(8, 7.5 * box.height() / box.width()), dpi=80)
    handles = []
    for name, layer, colour, alpha in LAYERS:
        shapes = polygons(layout, cell, layer)
        if not shapes:
            raise SystemExit(f"{argv[1]}: nothing on {name} {layer}")
        axes.add_collection(PolyCollection(shapes, facecolors=colour, edgecolors="none", alpha=alpha))
        handles.append(Patch(facecolor=colour, alpha=alpha, label=name))
    axes.set_xlim(box.left - 1, box.right + 1)
    axes.set_ylim(box.bottom - 1, box.top + 1)
    axes.set_aspect("equal")
    axes.set_xlabel("x (µm)")
    axes.set_ylabel("y (µm)")
    axes.set_title(f"pll_ctrl routed by the stock flow, {box.width():.1f} × {box.height():.1f} µm", fontsize=10)
    axes.legend(handles=handles, loc="upper left", bbox_to_anchor=(1.005, 1.0), fontsize=8, frameon=False)
    figure.tight_layout()
    OUTPUT.parent.mkdir(parents=True, exist_ok=True)
    figure.savefig(OUTPUT)
    print(f"wrote {OUTPUT}")


if __name__ == "__main__":
    main(sys.argv)
