#!/usr/bin/env python3
"""Runs the loop bench at tt at its sign-off step and at about two thirds of that step, side by side,
and fails unless the two lock figures agree within AGREE_PS.

Usage: python3 scripts/loop_steps.py [CORNER]
"""
import re
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
CONFIG = ROOT / "signoff" / "pll.toml"
COMMAND = 'command = "python3 benches/loop.py"'
# (folder, bench arguments); the second step's ring and reference periods clear the grid as the first's do
RUNS = (("sign-off", "--whole"), ("two-thirds", "--whole --steps 68.2096"))
AGREE_PS = 20.0
FIGURE = re.compile(r"^([a-z0-9_]+) = (\S+)$")


def loop_config(text, arguments):
    """signoff/pll.toml with the loop bench's arguments added and its time limit raised."""
    if text.count(COMMAND) != 1:
        raise ValueError("the loop bench's command is not in the configuration once")
    text = text.replace(COMMAND, COMMAND[:-1] + (f" {arguments}" if arguments else "") + '"')
    block = re.search(r'(?ms)^name = "loop"\n.*?^minutes = \d+$', text)
    if not block:
        raise ValueError("the loop bench has no minutes line")
    limited = re.sub(r"(?m)^minutes = \d+$", "minutes = 240", block.group(0))
    return text[:block.start()] + limited + text[block.end():]


def figures(text):
    """The bench's `name = number` lines; every other line is left alone, a garbled number fails."""
    found = {}
    for line in text.splitlines():
        match = FIGURE.match(line.strip())
        if match:
            try:
                found.setdefault(match.group(1), []).append(float(match.group(2)))
            except ValueError:
                raise ValueError(f"unparsed figure line: {line.strip()}") from None
    return found


def lock_figure(text):
    values = figures(text).get("phase_error_ps")
    if not values:
        raise ValueError("no phase_error_ps in the bench's output")
    if len(values) != 1:
        raise ValueError("more than one phase_error_ps: not a whole run")
    return values[0]


def compare(first_ps, second_ps, limit_ps=AGREE_PS):
    """(difference in ps, agreed) of the two lock figures."""
    difference = abs(first_ps - second_ps)
    return difference, difference <= limit_ps


def main(argv):
    corner = argv[1] if len(argv) > 1 else "tt"
    base = ROOT / "build" / "loop-steps"
    text = CONFIG.read_text()
    jobs = []
    for name, arguments in RUNS:
        (base / name).mkdir(parents=True, exist_ok=True)
        config = base / name / "pll.toml"
        config.write_text(loop_config(text, arguments))
        out = ROOT / "build" / "signoff" / f"loop-steps-{name}-{corner}"
        log = open(base / f"{name}-{corner}.log", "w")
        jobs.append((name, out, log, subprocess.Popen(
            ["signoff", "sim", str(config.relative_to(ROOT)), "loop", "--corner", corner, "--out", str(out)],
            cwd=ROOT, stdout=log, stderr=subprocess.STDOUT)))
    results = []
    for name, out, log, job in jobs:
        code = job.wait()
        log.close()
        output = out / "spec" / "loop" / corner / "command.log"
        if not output.exists():
            print(f"{name}: no bench output (signoff sim exited with {code}; {log.name})", file=sys.stderr)
            return 1
        text = output.read_text(errors="replace")
        try:
            lock = lock_figure(text)
            cpu = figures(text).get("cpu_min", [float("nan")])[0]
        except ValueError as error:
            print(f"{name}: {error} ({output})", file=sys.stderr)
            return 1
        print(f"{name} ({dict(RUNS)[name] or 'the sign-off step'}): phase_error_ps {lock:.1f}, "
              f"transistor run {cpu:.1f} cpu minutes, signoff sim exit {code}")
        results.append(lock)
    difference, agreed = compare(*results)
    print(f"lock figures differ by {difference:.1f} ps (at most {AGREE_PS:g}): {'agree' if agreed else 'DISAGREE'}")
    return 0 if agreed else 1


if __name__ == "__main__":
    sys.exit(main(sys.argv))
