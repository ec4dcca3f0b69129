"""Reading the logic bench's and the reset test's logs."""

from pathlib import Path

import pytest

import bench_scripts

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests/cases"

logic = bench_scripts.load("logic", "logic_bench")

TWO = ["lock_n8", "cal_band7_slow"]


def text(name):
    return (CASES / name).read_text()


def test_clean_log_has_no_failures():
    result = logic.parse_bench(text("logic_bench_clean.log"), TWO)
    assert result["failures"] == 0
    assert result["cases"] == {"lock_n8": (1160, 0), "cal_band7_slow": (1194, 0)}


def test_failures_are_counted_in_each_case():
    result = logic.parse_bench(text("logic_bench_failed.log"), TWO)
    assert result["failures"] == 3
    assert result["cases"]["lock_n8"] == (2032, 2)
    assert result["cases"]["cal_band7_slow"] == (4, 1)
    assert len(result["failed_lines"]) == 3


def test_a_crash_inside_a_case_fails():
    with pytest.raises(logic.LogError, match="never ends"):
        logic.parse_bench(text("logic_bench_crashed.log"), TWO)


def test_a_missing_case_fails():
    with pytest.raises(logic.LogError, match="missing"):
        logic.parse_bench(text("logic_bench_clean.log"), TWO + ["lock_n12"])


def test_cases_out_of_order_fail():
    with pytest.raises(logic.LogError):
        logic.parse_bench(text("logic_bench_clean.log"), list(reversed(TWO)))


def test_a_summary_that_disagrees_fails():
    log = text("logic_bench_failed.log").replace("bench failures = 3", "bench failures = 0")
    with pytest.raises(logic.LogError, match="disagree"):
        logic.parse_bench(log, TWO)


def test_a_failure_line_that_is_not_counted_fails():
    log = text("logic_bench_clean.log").replace(
        "CASE lock_n8 ends", "FAIL lock_n8: lock does not hold for 4 us (at 1.0 ns)\nCASE lock_n8 ends")
    with pytest.raises(logic.LogError, match="disagree"):
        logic.parse_bench(log, TWO)


def test_an_empty_log_fails():
    with pytest.raises(logic.LogError):
        logic.parse_bench("", TWO)


def test_a_garbled_case_line_fails():
    log = text("logic_bench_clean.log").replace("checks=1160", "checks=many")
    with pytest.raises(logic.LogError, match="unreadable"):
        logic.parse_bench(log, TWO)


def test_the_bench_lists_every_case_once():
    bench = (ROOT / "tb/tapro_ctrl_tb.sv").read_text()
    assert len(set(logic.CASES)) == len(logic.CASES) == 35
    for name in logic.CASES:
        assert f'"{name}"' in bench or f'"{name.rstrip("0123456789")}' in bench or f'"{name.rsplit("_", 1)[0]}_' in bench, name


def test_reset_count_is_read():
    assert logic.parse_reset(text("logic_reset.log")) == 3
    assert logic.parse_reset("unknown_outputs = 0\n") == 0


@pytest.mark.parametrize("log", ["", "unknown_outputs = x\n", "unknown_outputs = 0\nunknown_outputs = 0\n",
                                 "unknown_outputs = -1\n"])
def test_reset_count_missing_or_garbled_fails(log):
    with pytest.raises(logic.LogError):
        logic.parse_reset(log)
