import importlib.util
import os
import shutil
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
RTL = sorted((ROOT / "rtl").glob("*.sv")) + [ROOT / "benches" / "ctrl_pll.sv"]
TESTBENCHES = sorted((ROOT / "tests" / "rtl").glob("tb_*.sv"))


def tool(name):
    path = shutil.which(name)
    if path is None:
        pytest.fail(f"{name} not found on PATH")
    return path


def run_testbench(testbench, sources, work):
    """Compile and run one testbench; raise AssertionError unless it prints PASS and no FAIL."""
    top = testbench.stem
    image = work / f"{top}.vvp"
    compiled = subprocess.run(
        [tool("iverilog"), "-g2012", "-o", str(image), "-s", top, *map(str, sources), str(testbench)],
        capture_output=True, text=True, timeout=120,
    )
    assert compiled.returncode == 0, f"{top} does not compile:\n{compiled.stderr}"

    ran = subprocess.run(
        [tool("vvp"), "-n", str(image)], capture_output=True, text=True, timeout=300, cwd=work,
    )
    lines = ran.stdout.splitlines()
    failures = [line for line in lines if line.startswith("FAIL")]
    assert ran.returncode == 0, f"{top}: vvp exited with {ran.returncode}\n{ran.stderr}"
    assert not failures, f"{top}:\n" + "\n".join(failures)
    assert "PASS" in lines, f"{top}: no PASS line\n{ran.stdout}{ran.stderr}"


def test_sources_present():
    names = {path.stem for path in RTL}
    tested = {"xo_release", "ref_monitor", "band_counter", "pll_ctrl", "ctrl_pll"}
    assert tested | {"sync_bit", "ctrl_registers", "pll_sequencer"} <= names
    assert {f"tb_{name}" for name in tested} <= {path.stem for path in TESTBENCHES}


@pytest.mark.parametrize("testbench", TESTBENCHES, ids=[path.stem for path in TESTBENCHES])
def test_testbench(testbench, tmp_path):
    run_testbench(testbench, RTL, tmp_path)


# the runner itself must reject a failing, silent or broken testbench
BAD_TESTBENCHES = {
    "tb_reports_fail": 'module tb_reports_fail; initial begin $display("FAIL: planted"); $display("PASS"); end endmodule',
    "tb_silent": "module tb_silent; initial $finish; endmodule",
    "tb_broken": "module tb_broken; initial begin $display(\"PASS\") end endmodule",
}


@pytest.mark.parametrize("name", sorted(BAD_TESTBENCHES))
def test_runner_rejects(name, tmp_path):
    testbench = tmp_path / f"{name}.sv"
    testbench.write_text(BAD_TESTBENCHES[name] + "\n")
    with pytest.raises(AssertionError):
        run_testbench(testbench, [], tmp_path)


def test_synthesis_maps_without_latches():
    result = subprocess.run(
        [tool("yosys"), "-q", "-s", str(ROOT / "scripts" / "synth_check.ys")],
        capture_output=True, text=True, timeout=300, cwd=ROOT,
    )
    assert result.returncode == 0, result.stdout[-4000:] + result.stderr[-4000:]


# the logic and reset benches' own parsing

def bench_module():
    spec = importlib.util.spec_from_file_location("logic_run", ROOT / "benches" / "logic" / "run.py")
    module = importlib.util.module_from_spec(spec)
    sys.modules["logic_run"] = module
    spec.loader.exec_module(module)
    return module


CASE_TEXT = """lost_pll: trial 0 band 4 count 89 target 128, ring 354.7 MHz against 512.0
FAIL: lost_pll: control not held after ref_lost at 5.0 ns
case = lost_pll
failures = 1
lor_periods = 2.078
droop_mv = -38.495
fabric_min_pulse_ns = 0.977
end = 159754.5
"""


def test_figures_known_answer():
    run = bench_module()
    found = run.figures("a = 1.5\nnoise line\ncase = x\nb = -2e-3\n")
    assert found == {"a": 1.5, "case": "x", "b": -0.002}


@pytest.mark.parametrize("text", ["a = 1\na = 2\n", "a = nan-ish\n"])
def test_figures_garbled(text):
    run = bench_module()
    with pytest.raises(run.BenchError):
        run.figures(text)


def test_parse_case_known_answer():
    run = bench_module()
    result = run.parse_case("lost_pll", CASE_TEXT)
    assert result["failures"] == 1
    assert result["lor_periods"] == pytest.approx(2.078)
    assert result["droop_mv"] == pytest.approx(-38.495)
    assert len(result["messages"]) == 1


@pytest.mark.parametrize("text", [
    CASE_TEXT.replace("failures = 1", "failures = 0"),
    CASE_TEXT.replace("failures = 1\n", ""),
    CASE_TEXT.replace("case = lost_pll", "case = lost_close"),
    CASE_TEXT.replace("fabric_min_pulse_ns = 0.977\n", ""),
    CASE_TEXT.replace("failures = 1", "failures = 1.5"),
    "",
])
def test_parse_case_rejects(text):
    run = bench_module()
    with pytest.raises(run.BenchError):
        run.parse_case("lost_pll", text)


def case_result(failures, lor, droop, pulse):
    result = {"failures": failures, "droop_mv": droop, "fabric_min_pulse_ns": pulse}
    if lor is not None:
        result["lor_periods"] = lor
    return result


@pytest.mark.parametrize("order", [0, 1])
def test_combine_picks_worst_in_either_order(order):
    run = bench_module()
    first = case_result(2, 2.1, -38.0, 0.98)
    second = case_result(1, 3.4, 12.0, 1.30)
    third = case_result(4, None, 0.0, 1.10)
    pairs = [("lost_pll", first), ("lost_hold", second), ("every_ratio", third)]
    if order:
        pairs.reverse()
    total = run.combine(dict(pairs))
    assert total == {"failures": 7, "lost_failures": 3, "lor_periods": 3.4, "droop_mv": -38.0,
                     "fabric_min_pulse_ns": 0.98}


def test_combine_rejects_missing_measurement():
    run = bench_module()
    with pytest.raises(run.BenchError):
        run.combine({"lost_pll": case_result(0, None, 0.0, 1.0)})
    with pytest.raises(run.BenchError):
        run.combine({"start": case_result(0, 2.0, 0.0, 1.0)})
    with pytest.raises(run.BenchError):
        run.combine({})


def test_sweep_cases_match_the_testbench():
    run = bench_module()
    text = (ROOT / "benches" / "logic" / "tb_logic.sv").read_text()
    assert f"parameter int SWEEP_LAST = {run.SWEEP_LAST};" in text
    for name in run.LOGIC_CASES:
        assert f'case_name == "{name}"' in text, name
    assert set(run.LOST_CASES) <= set(run.LOGIC_CASES)


def test_plant_module_known_answer(tmp_path):
    run = bench_module()
    text = run.parameter_module({"ICP_A": 1.85e-5, "PUMP_LEAK_A": -1.5e-10})
    assert "defparam tb_logic.plant.ICP_A = 1.850000000000e-05;" in text
    assert "defparam tb_logic.plant.PUMP_LEAK_A = -1.500000000000e-10;" in text
    assert text.startswith("module tb_logic_plant;") and text.rstrip().endswith("endmodule")


def test_fitted_plant_needs_the_corner(monkeypatch, tmp_path):
    run = bench_module()
    monkeypatch.delenv("SIGNOFF_HEADER", raising=False)
    with pytest.raises(run.BenchError):
        run.fitted_plant(tmp_path)


def test_run_image_rejects_a_crash(tmp_path):
    run = bench_module()
    source = tmp_path / "tb_crash.sv"
    source.write_text("module tb_crash; initial begin $display(\"failures = 0\"); $fatal(1, \"planted\"); end endmodule\n")
    image = tmp_path / "tb_crash.vvp"
    run.compile_image(image, "tb_crash", [source])
    with pytest.raises(run.BenchError):
        run.run_image(image, tmp_path)


def test_reset_bench_runs_clean(tmp_path):
    result = subprocess.run([sys.executable, str(ROOT / "benches" / "logic" / "run.py"), "reset"],
                            capture_output=True, text=True, timeout=300, cwd=ROOT,
                            env={**os.environ, "SIGNOFF_DIR": str(tmp_path)})
    assert result.returncode == 0, result.stderr
    assert "unknown_outputs = 0" in result.stdout.splitlines()
