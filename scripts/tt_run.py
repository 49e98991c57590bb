#!/usr/bin/env python3
"""Runs each bench at one corner through `signoff sim`, prints the whole table with the misses marked,
and fails only on a bench that could not run or a miss that signoff/pending does not list.

Usage: python3 scripts/tt_run.py CORNER BENCH [BENCH ...]
"""
import fnmatch
import re
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
CONFIG = "signoff/pll.toml"
ROW = re.compile(r"^row ([a-z0-9_]+), ([a-z ]+?):")
HEADER = "| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |\n|---|---|---|---|---|---|---|---|"


def pending_keys(text):
    """The keys of signoff/pending, one a row, comments and blank lines left out."""
    return [line.split()[0] for line in text.splitlines() if line.strip() and not line.startswith("#")]


def listed(row, keys, name="pll"):
    return any(fnmatch.fnmatchcase(f"{name}:spec:{row}", key) for key in keys)


def judge(bench, returncode, output, keys):
    """Rows met and missed by one bench's run, and the problems that make the target fail."""
    met, missed, problems = [], [], []
    for line in output.splitlines():
        match = ROW.match(line)
        if not match:
            continue
        row, status = match.groups()
        if status.startswith("met"):
            met.append(row)
        elif status.startswith("missed"):
            missed.append(row)
            if not listed(row, keys):
                problems.append(f"{bench}: {row} missed and not in signoff/pending")
        else:
            problems.append(f"{bench}: {row} could not be judged ({status})")
    if not met and not missed:
        problems.append(f"{bench}: no row judged (signoff sim exited with {returncode})")
    elif returncode != 0 and not missed:
        problems.append(f"{bench}: signoff sim exited with {returncode} with no row missed")
    return met, missed, problems


def main(argv):
    if len(argv) < 3:
        raise SystemExit(__doc__)
    corner, benches = argv[1], argv[2:]
    keys = pending_keys((ROOT / "signoff" / "pending").read_text())
    problems, tables = [], []
    for bench in benches:
        result = subprocess.run(["signoff", "sim", CONFIG, bench, "--corner", corner], cwd=ROOT,
                                stdout=subprocess.PIPE, stderr=subprocess.STDOUT, text=True)
        sys.stdout.write(result.stdout)
        met, missed, found = judge(bench, result.returncode, result.stdout, keys)
        problems += found
        table = ROOT / "build" / "signoff" / f"pll.sim.{bench}" / "spec" / "table.md"
        if table.exists() and (met or missed):
            tables += table.read_text().splitlines()[2:]
        elif met or missed:
            problems.append(f"{bench}: no table at {table.relative_to(ROOT)}")
    print()
    print(HEADER)
    for line in sorted(set(tables)):
        print(line)
    if problems:
        print("\n" + "\n".join(problems), file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
