import importlib.util
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
spec = importlib.util.spec_from_file_location("loop_steps", ROOT / "scripts" / "loop_steps.py")
loop_steps = importlib.util.module_from_spec(spec)
spec.loader.exec_module(loop_steps)

OUTPUT = """step_ns = 4.527
phase_error_ps = 31.5
min_pulse_ns = 0.931
cpu_min = 18.6
agree_pct = 7.11
"""


def test_lock_figure_read():
    assert loop_steps.lock_figure("loop: calibration 1.0 V\n" + OUTPUT) == 31.5
    assert loop_steps.figures(OUTPUT)["cpu_min"] == [18.6]


def test_two_run_form_is_not_a_whole_run():
    with pytest.raises(ValueError):
        loop_steps.lock_figure(OUTPUT + "phase_error_ps = 57.3\n")


@pytest.mark.parametrize("text", ["", "step_ns = 4.5\n", "phase_error_ps = lots\n"])
def test_missing_or_garbled(text):
    with pytest.raises(ValueError):
        loop_steps.lock_figure(text)


def test_compare_both_orders():
    assert loop_steps.compare(31.5, 46.0) == pytest.approx((14.5, True))
    assert loop_steps.compare(46.0, 31.5) == pytest.approx((14.5, True))
    assert loop_steps.compare(130.3, 46.0)[1] is False
    assert loop_steps.compare(46.0, 130.3)[1] is False
    assert loop_steps.compare(10.0, 30.0)[1] is True
    assert loop_steps.compare(10.0, 30.1)[1] is False


def test_config_copy_changes_the_loop_bench_alone():
    text = (ROOT / "signoff" / "pll.toml").read_text()
    copy = loop_steps.loop_config(text, "--steps 45.2735")
    assert 'command = "python3 benches/loop.py --steps 45.2735"' in copy
    changed = [(a, b) for a, b in zip(text.splitlines(), copy.splitlines()) if a != b]
    assert len(changed) == 2 and changed[1][1] == "minutes = 240"
    assert loop_steps.loop_config(text, "").count('command = "python3 benches/loop.py"') == 1
    with pytest.raises(ValueError):
        loop_steps.loop_config(text.replace("benches/loop.py", "benches/other.py"), "")
