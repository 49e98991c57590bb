#!/usr/bin/env python3
import argparse
import os
import re
import shutil
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

ROOT = Path(__file__).resolve().parents[2]
HERE = Path(__file__).resolve().parent

# the loss-of-reference cases: each stops the crystal 20 ns after each of the first reference edges
# of its state (tb_logic's SWEEP_LAST), then once more with the held-control checks; REGULATOR is
# entered only from power-up, so its early stops are cases of their own, and again with the band
# override on the band that gives the monitor the most ticks a period. The longest first.
SWEEP_LAST = 3
REGULATOR_STOPS = [f"lost_regulator_{k}" for k in range(SWEEP_LAST + 1)] + [
    f"lost_override_{k}" for k in range(1, SWEEP_LAST + 1)]
LOST_CASES = ["lost_hold", "lost_pll", "lost_close", "lost_bypass", "lost_search", "lost_regulator"] + REGULATOR_STOPS

# the longest first, so that the pool ends together
LOGIC_CASES = [
    "every_ratio", "lost_hold", "override_m12", "override_m16", "lost_pll", "long_loss", "lost_close",
    "lost_bypass", "unreachable", "start_m16", "ratio_m12", "ratio_m14",
    "write_release", "write_regulator", "write_search", "write_close", "write_pll", "write_hold",
    "override", "hold_bypass", "relock", "missing_from_reset", "lost_detune", "lost_release",
    "lost_search", "lost_regulator",
] + REGULATOR_STOPS

# the rows of the logic bench that hold at tt only (the search, the ratios, the registers) need every
# case; at ss and ff the loss-of-reference rows need the lost cases alone
FULL_CORNERS = ("tt",)

# the plant is fitted at the top ratio's lock point
FIT_RATIO = 32
F_REF = 16e6
XO_START_SHARE = 0.98

CASE_SECONDS = 900
COMPILE_SECONDS = 120
FIGURE = re.compile(r"^([a-z_]+) = (\S+)$")


class BenchError(Exception):
    pass


def figures(text):
    """Figures printed as 'name = value'; a repeated name or a value that is not a number is an error."""
    found = {}
    for line in text.splitlines():
        match = FIGURE.match(line.strip())
        if not match:
            continue
        name, value = match.groups()
        if name in found:
            raise BenchError(f"{name} printed twice")
        if name == "case":
            found[name] = value
            continue
        try:
            found[name] = float(value)
        except ValueError:
            raise BenchError(f"{name} is not a number: {value}") from None
    return found


def parse_case(name, text):
    """One case's result; its failure count must agree with its FAIL lines."""
    found = figures(text)
    for key in ("case", "failures", "fabric_min_pulse_ns", "droop_mv"):
        if key not in found:
            raise BenchError(f"{name}: no {key} in the output")
    if found["case"] != name:
        raise BenchError(f"{name}: the output is for case {found['case']}")
    failures = found["failures"]
    if failures != int(failures) or failures < 0:
        raise BenchError(f"{name}: failures = {failures}")
    messages = [line for line in text.splitlines() if line.startswith("FAIL")]
    if len(messages) != int(failures):
        raise BenchError(f"{name}: {len(messages)} FAIL lines against failures = {int(failures)}")
    found["messages"] = messages
    return found


def combine(results):
    """Sum of failures, over every case and over the lost cases, worst loss-of-reference delay, worst
    held-control droop, shortest fabric pulse."""
    if not results:
        raise BenchError("no case ran")
    lor = [r["lor_periods"] for r in results.values() if "lor_periods" in r]
    if not lor:
        raise BenchError("no case measured the loss of reference")
    lost = [name for name in LOST_CASES if name in results]
    if not lost:
        raise BenchError("no lost case ran")
    return {
        "failures": int(sum(r["failures"] for r in results.values())),
        "lost_failures": int(sum(results[name]["failures"] for name in lost)),
        "lor_periods": max(lor),
        "droop_mv": max((r["droop_mv"] for r in results.values()), key=abs),
        "fabric_min_pulse_ns": min(r["fabric_min_pulse_ns"] for r in results.values()),
    }


def tool(name):
    path = shutil.which(name)
    if path is None:
        raise BenchError(f"{name} not found")
    return path


def compile_image(image, top, sources, defines=(), tops=()):
    command = [tool("iverilog"), "-g2012", "-o", str(image), "-s", top]
    command += [argument for name in tops for argument in ("-s", name)]
    command += [f"-P{top}.{key}={value}" for key, value in defines]
    command += [str(path) for path in sources]
    done = subprocess.run(command, capture_output=True, text=True, timeout=COMPILE_SECONDS)
    if done.returncode != 0:
        raise BenchError(f"{top} does not compile:\n{done.stderr}")


def run_image(image, work, arguments=(), timeout=CASE_SECONDS):
    try:
        done = subprocess.run([tool("vvp"), "-n", str(image), *arguments],
                              capture_output=True, text=True, timeout=timeout, cwd=work)
    except subprocess.TimeoutExpired:
        raise BenchError(f"{image.name} {' '.join(arguments)} timed out after {timeout} s") from None
    if done.returncode != 0 or "$finish called" not in done.stdout + done.stderr:
        raise BenchError(f"{image.name} {' '.join(arguments)} ended abnormally:\n{done.stdout[-2000:]}{done.stderr[-2000:]}")
    if "error" in done.stderr.lower():
        raise BenchError(f"{image.name} {' '.join(arguments)} reported an error:\n{done.stderr[-2000:]}")
    return done.stdout


def rtl_sources():
    sources = sorted((ROOT / "rtl").glob("*.sv"))
    if not any(path.name == "pll_ctrl.sv" for path in sources):
        raise BenchError("rtl/pll_ctrl.sv missing")
    return sources


def setting(name):
    value = os.environ.get(f"SIGNOFF_{name}")
    if not value:
        raise BenchError(f"SIGNOFF_{name} is not set")
    return value


def fitted_plant(work):
    """pll_model parameters fitted from transistor runs at the corner, with the hold leakage at 125 C."""
    sys.path.insert(0, str(ROOT / "benches"))
    import model as model_bench

    header, netlist, vdd = setting("HEADER"), setting("NETLIST"), float(setting("VDD"))
    folder = work / "fit"
    try:
        fit = model_bench.fit(header, netlist, folder, vdd, ratios=(FIT_RATIO,), bands_per_ratio=1)
        fit.crystal = model_bench.crystal_values(header, netlist, folder / "crystal", vdd)
    except (model_bench.BenchError, ValueError) as error:
        raise BenchError(f"plant fit: {error}") from None
    band = fit.nearest_band(FIT_RATIO * F_REF)
    v_lock = fit.lock_voltage(band, FIT_RATIO * F_REF)
    values = fit.parameters(v_lock)
    values["PUMP_LEAK_A"] = fit.hold_leak(v_lock)

    # the crystal restarts with its swing at 98 % of the comparator's threshold rather than from its
    # thermal 1 uV, so every restart still grows through the threshold, in about a microsecond, and a
    # lost case, which restarts it once a stop, stays short
    values["XO_START_V"] = XO_START_SHARE * values["COMP_THRESHOLD_V"] / 2
    print("plant: band " + ", ".join(f"{b} {f * 1e-6:.1f}" for b, f in enumerate(fit.f_mid_hz))
          + f" MHz at mid-window; Icp {values['ICP_A'] * 1e6:.2f} uA, hold leakage {values['PUMP_LEAK_A'] * 1e9:.4f} nA"
          f" at 125 C and {v_lock:.3f} V, preset {values['PRESET_TAU_S'] * 1e9:.1f} ns, comparator threshold"
          f" {values['COMP_THRESHOLD_V'] * 1e3:.1f} mV, crystal restarts at {values['XO_START_V'] * 1e3:.1f} mV", file=sys.stderr)
    return values


def parameter_module(values):
    lines = ["module tb_logic_plant;"]
    lines += [f"    defparam tb_logic.plant.{key} = {value:.12e};" for key, value in values.items()]
    lines.append("endmodule")
    return "\n".join(lines) + "\n"


def logic_bench(work, jobs):
    model = ROOT / "model" / "pll_model.sv"
    if not model.exists():
        raise BenchError("model/pll_model.sv missing")
    values = fitted_plant(work)
    plant = work / "tb_logic_plant.sv"
    plant.write_text(parameter_module(values))
    sources = rtl_sources() + [model, HERE / "tb_logic.sv", plant]
    image = work / "tb_logic.vvp"
    compile_image(image, "tb_logic", sources, tops=("tb_logic_plant",))

    def one(name):
        return name, parse_case(name, run_image(image, work, [f"+case={name}"]))

    cases = LOGIC_CASES if setting("CORNER") in FULL_CORNERS else LOST_CASES
    with ThreadPoolExecutor(max_workers=jobs) as pool:
        results = dict(pool.map(one, cases))

    for name, result in results.items():
        state = "passed" if result["failures"] == 0 else f"{int(result['failures'])} failed checks"
        if "lor_periods" in result:
            state += f", ref_lost {result['lor_periods']:.2f} periods after the first missing edge"
        if result["droop_mv"]:
            state += f", control moved {result['droop_mv']:.1f} mV"
        print(f"{name}: {state}")
        for message in result["messages"]:
            print(f"  {message}")
    total = combine(results)
    for key, value in total.items():
        print(f"{key} = {value:.3f}" if isinstance(value, float) else f"{key} = {value}")


def reset_bench(work):
    sources = rtl_sources() + [HERE / "tb_reset.sv"]
    image = work / "tb_reset.vvp"
    compile_image(image, "tb_reset", sources)
    text = run_image(image, work, timeout=300)
    found = figures(text)
    if "unknown_outputs" not in found:
        raise BenchError("tb_reset printed no unknown_outputs")
    if "reset_value_errors" not in found:
        raise BenchError("tb_reset printed no reset_value_errors")
    for line in text.splitlines():
        if line.startswith(("unknown bits", "wrong reset values")):
            print(line)
    print(f"reset_value_errors = {int(found['reset_value_errors'])}")
    print(f"unknown_outputs = {int(found['unknown_outputs'])}")


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("bench", choices=["logic", "reset"])
    parser.add_argument("--jobs", type=int, default=3)
    args = parser.parse_args()
    work = Path(os.environ.get("SIGNOFF_DIR", ROOT / "build" / "logic" / args.bench)).resolve()
    work.mkdir(parents=True, exist_ok=True)
    try:
        if args.bench == "logic":
            logic_bench(work, args.jobs)
        else:
            reset_bench(work)
    except (BenchError, subprocess.SubprocessError, OSError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
