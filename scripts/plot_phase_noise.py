#!/usr/bin/env python3
"""Generates doc/plots/phase_noise_tt.png, the phase-noise estimate by source at tt, at the worst of N = 24, 28
and 32.

Usage: python3 scripts/plot_phase_noise.py [noise.json]

With no argument it runs benches/noise.py at tt through `signoff sim`, on a copy of
signoff/pll.toml with a noise bench added under build/noise/, and plots that run.
"""
import json
import math
import subprocess
import sys
import tomllib
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt
import numpy as np

ROOT = Path(__file__).resolve().parent.parent
OUTPUT = ROOT / "doc" / "plots" / "phase_noise_tt.png"
CONFIG = Path("build/noise/plot.toml")
RUN = Path("build/signoff/noise-plot")
SOURCES = ("ring", "regulator", "pump", "filter_resistor", "reference")


def noise_config(text):
    """signoff/pll.toml up to its first bench, and a noise bench with the loop bench's cells."""
    marker = "[[bench]]"
    benches = tomllib.loads(text).get("bench", [])
    loop = [bench for bench in benches if bench.get("name") == "loop"]
    if marker not in text or len(loop) != 1 or not loop[0].get("cell"):
        raise ValueError("signoff/pll.toml has no loop bench with its cells")
    cells = ", ".join(f'"{cell}"' for cell in loop[0]["cell"])
    bench = f'[[bench]]\nname = "noise"\ncommand = "python3 benches/noise.py"\ncell = [{cells}]\nminutes = 20\n'
    return text[:text.index(marker)] + bench


def write_config():
    text = noise_config((ROOT / "signoff" / "pll.toml").read_text())
    (ROOT / CONFIG).parent.mkdir(parents=True, exist_ok=True)
    (ROOT / CONFIG).write_text(text)


def run_budget():
    write_config()
    done = subprocess.run(["signoff", "sim", str(CONFIG), "noise", "--corner", "tt", "--out", str(RUN)], cwd=ROOT)
    if done.returncode != 0:
        raise SystemExit(f"signoff sim of the noise bench failed (exit {done.returncode})")
    found = sorted((ROOT / RUN).rglob("noise.json"))
    if len(found) != 1:
        raise SystemExit(f"expected one noise.json under {RUN}, found {len(found)}")
    return found[0]


def read_result(path):
    try:
        result = json.loads(Path(path).read_text())
    except (OSError, json.JSONDecodeError) as error:
        raise ValueError(f"{path}: {error}") from None
    for key in ("offsets_hz", "psd_dbc_hz", "by_source", "jitter_ps", "loop"):
        if key not in result:
            raise ValueError(f"{path}: no {key}")
    offsets = np.asarray(result["offsets_hz"], dtype=float)
    curves = {}
    for name in SOURCES:
        if name not in result["psd_dbc_hz"] or name not in result["by_source"]:
            raise ValueError(f"{path}: no {name} source")
        curve = np.asarray(result["psd_dbc_hz"][name], dtype=float)
        if curve.shape != offsets.shape or not np.all(np.isfinite(curve)):
            raise ValueError(f"{path}: {name} spectrum is garbled")
        curves[name] = curve
    if offsets.size < 2 or np.any(np.diff(offsets) <= 0):
        raise ValueError(f"{path}: offsets are not rising")
    return result, offsets, curves


def title(result):
    loop = result["loop"]
    return (f"Phase noise estimate, tt, schematic (signoff sim, noise bench), worst N: {result['jitter_ps']:.2f} ps rms "
            f"from 10 kHz to 8 MHz\nloop measured in the same run: Icp {loop['icp_a'] * 1e6:.1f} uA, "
            f"R {loop['r_ohm'] * 1e-3:.2f} kohm, C1 {loop['c1_f'] * 1e12:.0f} pF, C2 {loop['c2_f'] * 1e12:.2f} pF,\n"
            f"Kvco {loop['kvco_hz_per_v'] * 1e-6:.0f} MHz/V, regulator pole {loop['reg_pole_hz'] * 1e-6:.0f} MHz, "
            f"N {loop['n']:.0f}")


def plot(path):
    result, offsets, curves = read_result(path)
    figure, axes = plt.subplots(figsize=(8, 5), dpi=100)
    total = 10 * np.log10(sum(10 ** (curve / 10) for curve in curves.values()))
    for name in SOURCES:
        label = f"{name.replace('_', ' ')}, {result['by_source'][name]:.2f} ps"
        axes.semilogx(offsets, curves[name], label=label)
    axes.semilogx(offsets, total, color="black", linewidth=1.6, label=f"total, {result['jitter_ps']:.2f} ps")
    axes.set_xlabel("offset (Hz)")
    axes.set_ylabel("L(f) (dBc/Hz)")
    axes.set_xlim(offsets[0], offsets[-1])
    low = math.floor(min(curve.min() for curve in curves.values()) / 10) * 10
    axes.set_ylim(max(low, total.max() - 80), math.ceil(total.max() / 10) * 10 + 5)
    axes.set_title(title(result), fontsize=8)
    axes.grid(True, which="both", linewidth=0.3)
    axes.legend(fontsize=8, loc="lower left")
    figure.tight_layout()
    OUTPUT.parent.mkdir(parents=True, exist_ok=True)
    figure.savefig(OUTPUT)


def main(argv):
    if len(argv) > 2:
        raise SystemExit(__doc__)
    path = argv[1] if len(argv) == 2 else run_budget()
    plot(path)


if __name__ == "__main__":
    main(sys.argv)
