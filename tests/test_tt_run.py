import importlib.util
from pathlib import Path

spec = importlib.util.spec_from_file_location("tt_run", Path(__file__).resolve().parents[1] / "scripts" / "tt_run.py")
tt_run = importlib.util.module_from_spec(spec)
spec.loader.exec_module(tt_run)

PENDING = """# rows of the specification not met yet (NAME:CHECK:ITEM  reason)
pll:spec:ring_gain_high     unmet: 2.48 per volt at tt
pll*:spec:band_mid_*        unmet

loop_time_grid              a part, not a row
"""
KEYS = tt_run.pending_keys(PENDING)

MET = "row band_low, met on the schematic: 92.5 MHz (at most 370) at tt\n"
GAIN = "row ring_gain_high, missed on the schematic: 2.47586 1/V (at most 1.2) at tt\n"


def test_keys():
    assert KEYS == ["pll:spec:ring_gain_high", "pll*:spec:band_mid_*", "loop_time_grid"]


def test_all_met():
    assert tt_run.judge("bands", 0, "noise\n" + MET, KEYS) == (["band_low"], [], [])


def test_listed_miss_passes():
    met, missed, problems = tt_run.judge("bands", 1, MET + GAIN, KEYS)
    assert (met, missed, problems) == (["band_low"], ["ring_gain_high"], [])


def test_wildcard_key():
    line = "row band_mid_step, missed on the schematic: 22 % (at most 21) at tt\n"
    assert tt_run.judge("bands", 1, line, KEYS)[2] == []


def test_unlisted_miss_fails_by_name():
    line = "row band_overlap, missed on the schematic: 8 % (at least 10) at tt\n"
    problems = tt_run.judge("bands", 1, MET + line, KEYS)[2]
    assert len(problems) == 1 and "band_overlap" in problems[0]


def test_part_key_does_not_cover_a_row():
    line = "row loop_time_grid, missed: 1 (at most 0) at tt\n"
    assert tt_run.judge("loop", 1, line, KEYS)[2]


def test_bench_that_did_not_run_fails():
    assert tt_run.judge("loop", 1, "Traceback (most recent call last):\n", KEYS)[2]
    assert tt_run.judge("loop", 0, "", KEYS)[2]


def test_unjudged_row_fails():
    line = "row loop_lock, failed: no figure phase_error_ps at tt\n"
    assert tt_run.judge("loop", 1, MET + line, KEYS)[2]


def test_nonzero_exit_without_a_miss_fails():
    assert tt_run.judge("bands", 2, MET, KEYS)[2]
