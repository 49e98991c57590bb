#!/usr/bin/env python3
"""Generates doc/plots/ring_layout.png, the drawn ring with its main layers.

Usage: python3 scripts/plot_layout.py build/layout/ring.gds
"""
import sys
from pathlib import Path

import klayout.db as db
import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt
from matplotlib.collections import PolyCollection
from matplotlib.patches import Patch

OUTPUT = Path(__file__).resolve().parent.parent / "doc" / "plots" / "ring_layout.png"

# drawn bottom to top: name, GDS layer, face colour, opacity
LAYERS = [
    ("nwell", (64, 20), "#d9d9d9", 1.0),
    ("diff", (65, 20), "#4daf4a", 0.9),
    ("poly res", (86, 20), "#ffd92f", 0.6),
    ("poly", (66, 20), "#e41a1c", 0.8),
    ("met1", (68, 20), "#377eb8", 0.45),
    ("met2", (69, 20), "#984ea3", 0.45),
    ("met3", (70, 20), "#ff7f00", 0.3),
    ("capm", (89, 44), "#a65628", 0.35),
    ("met4", (71, 20), "#f781bf", 0.7),
]


def polygons(layout, cell, layer):
    index = layout.find_layer(*layer)
    if index is None:
        return []
    region = db.Region(cell.begin_shapes_rec(index)).merged()
    return [[(point.x * layout.dbu, point.y * layout.dbu) for point in polygon.each_point_hull()]
            for polygon in region.each()]


def plot(gds, cell_name, layers, output, title, width=9.0, dpi=100):
    """Draws one cell's layers, bottom to top, into a PNG."""
    layout = db.Layout()
    layout.read(gds)
    cell = layout.cell(cell_name)
    if cell is None:
        raise SystemExit(f"{gds}: no cell {cell_name}")
    box = cell.dbbox()

    figure, axes = plt.subplots(figsize=(width, 1.0 + (width - 2.0) * box.height() / box.width()), dpi=dpi)
    handles = []
    for name, layer, colour, alpha in layers:
        shapes = polygons(layout, cell, layer)
        if not shapes:
            raise SystemExit(f"{gds}: nothing on {name} {layer}")
        axes.add_collection(PolyCollection(shapes, facecolors=colour, edgecolors="none", alpha=alpha))
        handles.append(Patch(facecolor=colour, alpha=alpha, label=name))
    axes.set_xlim(box.left - 1, box.right + 1)
    axes.set_ylim(box.bottom - 1, box.top + 1)
    axes.set_aspect("equal")
    axes.set_xlabel("x (µm)")
    axes.set_ylabel("y (µm)")
    axes.set_title(title.format(width=box.width(), height=box.height()), fontsize=10)
    axes.legend(handles=handles, loc="upper left", bbox_to_anchor=(1.005, 1.0), fontsize=8, frameon=False)
    figure.tight_layout()
    output.parent.mkdir(parents=True, exist_ok=True)
    figure.savefig(output)
    print(f"wrote {output}")


def main(argv):
    if len(argv) != 2:
        raise SystemExit(__doc__)
    plot(argv[1], "ring", LAYERS, OUTPUT, "ring, {width:.1f} × {height:.1f} µm (build/layout/ring.gds)")


if __name__ == "__main__":
    main(sys.argv)
