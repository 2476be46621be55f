"""Crossings report parsing"""

import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "scripts"))
import crossings  # noqa: E402


def test_figures_and_rows_read_by_bench():
    text = ("osc ss_hot vdd=0.55: t_first=2.05e-05, f_mhz=1.0991\n"
            "osc ss_hot vdd=0.6: f_mhz=1.0625\n"
            "row osc_freq, met on the schematic: 1.06253 MHz (at least 0.6, at most 1.6) at ss_hot vdd=0.6\n"
            "stray line: not a bench\n")
    figures, rows = crossings.tables(text)
    assert figures == {"osc": [("ss_hot vdd=0.55", "t_first=2.05e-05, f_mhz=1.0991"), ("ss_hot vdd=0.6", "f_mhz=1.0625")]}
    assert rows == ["osc_freq, met on the schematic: 1.06253 MHz (at least 0.6, at most 1.6) at ss_hot vdd=0.6"]


def test_bench_that_printed_nothing_is_said_so():
    text = crossings.report({}, [], "", 1)
    assert "No figures were printed" in text
    assert "exited with 1" in text
