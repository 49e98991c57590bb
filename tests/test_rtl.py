import shutil
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
RTL = sorted((ROOT / "rtl").glob("*.sv"))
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
    assert {"xo_release", "lock_detect", "fabric_switch", "pll_ctrl_loop"} <= names
    assert {f"tb_{name}" for name in names} <= {path.stem for path in TESTBENCHES}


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
