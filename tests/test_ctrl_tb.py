"""The controller bench's log reader: known answers, and logs that must fail."""
import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "scripts"))
import ctrl_tb  # noqa: E402

CASES = Path(__file__).parent / "cases"


def test_counts_read_as_printed():
    found = ctrl_tb.parse((CASES / "ctrl_tb_two_failures.txt").read_text())
    assert found == {"failures": 2, "unknown_outputs": 1}


def test_unfinished_bench_fails():
    log = (CASES / "ctrl_tb_two_failures.txt").read_text().replace("ctrl_tb done\n", "")
    with pytest.raises(ctrl_tb.BenchError, match="did not finish"):
        ctrl_tb.parse(log)


def test_missing_figure_fails():
    log = (CASES / "ctrl_tb_two_failures.txt").read_text().replace("unknown_outputs = 1\n", "")
    with pytest.raises(ctrl_tb.BenchError, match="unknown_outputs"):
        ctrl_tb.parse(log)


def test_garbled_figure_fails():
    log = (CASES / "ctrl_tb_two_failures.txt").read_text().replace("failures = 2", "failures = two")
    with pytest.raises(ctrl_tb.BenchError, match="failures"):
        ctrl_tb.parse(log)


def test_figure_printed_twice_fails():
    log = (CASES / "ctrl_tb_two_failures.txt").read_text().replace("checks = 1013", "failures = 0")
    with pytest.raises(ctrl_tb.BenchError, match="2 times"):
        ctrl_tb.parse(log)


def test_model_bench_needs_its_own_done_line():
    log = (CASES / "ctrl_tb_two_failures.txt").read_text()
    with pytest.raises(ctrl_tb.BenchError, match="ctrl_model_tb did not finish"):
        ctrl_tb.parse(log, "ctrl_model_tb")
    assert ctrl_tb.parse(log.replace("ctrl_tb done", "ctrl_model_tb done"), "ctrl_model_tb")["failures"] == 2


def test_clock_gate_summary_lines_are_not_figures():
    # read a log of the bench around a gate that cuts ckh pulses short; its summary lines hold "= N" too
    found = ctrl_tb.parse((CASES / "ctrl_tb_cut_pulses.txt").read_text())
    assert found == {"failures": 421, "unknown_outputs": 0}
