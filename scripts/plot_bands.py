#!/usr/bin/env python3
"""Generates doc/plots/bands_tt.png, the tuning curve of every band at tt.

Usage: python3 scripts/plot_bands.py build/signoff/pll.sim.bands/spec/bands/tt/bands.csv
"""
import csv
import math
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt

OUTPUT = Path(__file__).resolve().parent.parent / "doc" / "plots" / "bands_tt.png"


def read_bands(path):
    curves = {}
    with open(path, newline="") as handle:
        rows = list(csv.DictReader(handle))
    if not rows:
        raise ValueError(f"{path}: no points")
    for row in rows:
        band = int(row["band"])
        freq = float(row["freq_mhz"])
        if not math.isfinite(freq) or freq <= 0:
            raise ValueError(f"{path}: band {band} has frequency {freq}")
        curves.setdefault(band, []).append((float(row["vctrl_v"]), freq))
    if sorted(curves) != list(range(8)) or any(len(points) != 3 for points in curves.values()):
        raise ValueError(f"{path}: expected 8 bands of 3 points")
    return {band: sorted(points) for band, points in curves.items()}


def window(curves):
    """Control window as the bench swept it, the same three voltages for every band."""
    voltages = {tuple(v for v, _ in points) for points in curves.values()}
    if len(voltages) != 1:
        raise ValueError("bands were swept at different control voltages")
    swept = voltages.pop()
    return swept[0], swept[-1]


def main(argv):
    if len(argv) != 2:
        raise SystemExit(__doc__)
    curves = read_bands(argv[1])
    figure, axes = plt.subplots(figsize=(5, 3.6), dpi=80)
    for band, points in sorted(curves.items()):
        axes.plot([p[0] for p in points], [p[1] for p in points], marker="o", label=f"band {band}")
    low, high = window(curves)
    axes.axvspan(low, high, color="0.93", zorder=0)
    for target in (384, 448, 512):
        axes.axhline(target, color="0.5", linestyle="--", linewidth=0.8)
    axes.set_xlabel("vctrl (V)")
    axes.set_ylabel("clk_vco (MHz)")
    axes.set_title("Ring bands, tt, schematic")
    axes.grid(True, linewidth=0.3)
    axes.legend(fontsize=6, ncol=2)
    figure.tight_layout()
    OUTPUT.parent.mkdir(parents=True, exist_ok=True)
    figure.savefig(OUTPUT)


if __name__ == "__main__":
    main(sys.argv)
