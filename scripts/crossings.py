#!/usr/bin/env python3
"""Runs each block's shortest bench once at the crossings of the specification's ranges.

Usage: python3 scripts/crossings.py [BENCH ...] [--corner NAME,NAME]

The corners are added to a private configuration under build/crossings/ that
includes signoff/pll.toml, and every bench runs there through `signoff sim`,
one simulation at a time. Each run's output is kept in build/crossings/ and the
lines that signoff prints are collected in build/crossings/summary.md after
every run. The exit status is 1 when a run fails or a row is missed.
"""

import os
import signal
import subprocess
import sys
import time
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
FOLDER = ROOT / "build" / "crossings"
CONFIG = FOLDER / "crossings.toml"
SIGNOFF = "signoff"

CORNERS = {
    "ss_cold": {"process": "ss", "vdd": 1.71, "temp": -40, "passives": "high",
                "about": "slow and cold"},
    "ff_hot_low": {"process": "ff", "vdd": 1.71, "temp": 125, "passives": "low",
                   "about": "fast and hot at low supply"},
    "ss_passives_low": {"process": "ss", "vdd": 1.71, "temp": 125, "passives": "low",
                        "about": "slow transistors, resistors and capacitors low"},
    "ff_passives_high": {"process": "ff", "vdd": 1.89, "temp": -40, "passives": "high",
                         "about": "fast transistors, resistors and capacitors high"},
}

# shortest bench of each block, the quickest first; loop_filter is held only by the loop run; the
# logic bench runs its loss-of-reference cases on a plant that it fits at the crossing
BENCHES = {
    "xo_rn": ["xo_core", "bias"],
    "regulator": ["regulator"],
    "counter": ["prog_counter"],
    "pump": ["pump_ref", "pfd", "charge_pump"],
    "mux": ["bypass_mux", "out_buffer"],
    "comparator": ["xo_comparator"],
    "bands": ["ring", "level_shifter", "div2"],
    "logic": ["pll_ctrl"],
}


def write_config():
    FOLDER.mkdir(parents=True, exist_ok=True)
    lines = ['include = "signoff/pll.toml"', 'name = "pll-crossings"', ""]
    for name, corner in CORNERS.items():
        lines += [
            "[[corner]]",
            f'name = "{name}"',
            f'process = "{corner["process"]}"',
            f'vdd = {corner["vdd"]}',
            f'temp = {corner["temp"]}',
            f'res = "{corner["passives"]}"',
            f'cap = "{corner["passives"]}"',
            "",
        ]
    CONFIG.write_text("\n".join(lines))
    check = subprocess.run([SIGNOFF, "validate", str(CONFIG.relative_to(ROOT))],
                           cwd=ROOT, capture_output=True, text=True)
    if check.returncode != 0:
        raise SystemExit(f"crossings: signoff does not accept {CONFIG}:\n{check.stdout}{check.stderr}")


def run(bench, corner):
    out = FOLDER / f"{bench}-{corner}"
    command = [SIGNOFF, "sim", str(CONFIG.relative_to(ROOT)), bench, "--corner", corner,
               "--samples", "0", "-j", "1", "--out", str(out.relative_to(ROOT))]
    started = time.time()
    process = subprocess.Popen(command, cwd=ROOT, stdout=subprocess.PIPE, stderr=subprocess.STDOUT,
                               text=True, start_new_session=True)
    try:
        text, _ = process.communicate()
    except BaseException:
        # signoff puts each ngspice in a process group of its own, which a kill of this group
        # misses, but it stops them itself on SIGTERM
        os.killpg(process.pid, signal.SIGTERM)
        process.wait()
        raise
    code = process.returncode
    seconds = time.time() - started
    (FOLDER / f"{bench}-{corner}.log").write_text(text)

    # signoff prints some row lines twice; keep the first of each
    rows = list(dict.fromkeys(line for line in text.splitlines() if line.startswith("row ")))
    missed = [line for line in rows if ", missed" in line]
    figures = [line for line in text.splitlines() if line.startswith(f"{bench} {corner}:")]
    # signoff sim exits non-zero on a missed row too, so a run counts as failed
    # only when it printed no figures or left a row unmeasured
    failed = code < 0 or not figures or not rows or any("not measured" in line for line in rows)
    return {"text": text, "rows": rows, "missed": missed, "figures": figures,
            "failed": failed, "seconds": seconds}


def main(argv):
    corners = list(CORNERS)
    if "--corner" in argv:
        at = argv.index("--corner")
        if at + 1 >= len(argv):
            print("crossings: --corner needs a list of corners", file=sys.stderr)
            return 2
        corners = argv[at + 1].split(",")
        argv = argv[:at] + argv[at + 2:]
    benches = argv or list(BENCHES)
    unknown = [bench for bench in benches if bench not in BENCHES] + [corner for corner in corners if corner not in CORNERS]
    if unknown:
        print(f"crossings: unknown bench or corner {', '.join(unknown)}", file=sys.stderr)
        return 2
    write_config()

    # a stop request ends the run in hand and its ngspice, not only this script
    signal.signal(signal.SIGTERM, lambda number, frame: sys.exit(128 + number))

    stamp = time.strftime("%Y-%m-%d %H:%M UTC", time.gmtime())
    report = [f"# Crossing runs, started {stamp}", ""]
    bad = False
    for bench in benches:
        for corner in corners:
            setting = CORNERS[corner]
            print(f"crossings: {bench} at {corner}", flush=True)
            result = run(bench, corner)
            status = "run failed" if result["failed"] else ("rows missed" if result["missed"] else "rows met")
            bad |= result["failed"] or bool(result["missed"])
            report += [f"## {bench} at {corner} ({setting['about']}, blocks {', '.join(BENCHES[bench])}): {status}, "
                       f"{result['seconds'] / 60:.1f} min wall", ""]
            report += [f"    {line}" for line in result["figures"] + result["rows"]]
            if result["failed"]:
                report += [f"    {line}" for line in result["text"].splitlines()[-5:]]
            report.append("")
            (FOLDER / "summary.md").write_text("\n".join(report))
            print(f"crossings: {bench} at {corner}: {status}", flush=True)
    print(f"crossings: summary in {(FOLDER / 'summary.md').relative_to(ROOT)}")
    return 1 if bad else 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
