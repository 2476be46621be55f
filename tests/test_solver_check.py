"""Solver check: figure lines and the tightened comparison"""

import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "scripts"))
import solver_check  # noqa: E402
from solver_check import CheckError, compare_wakes, parse_figures  # noqa: E402

LINES = ("ctrl_hold_trap tt vdd=0.55: chain_falls=7, pg_falls=3, points=29124\n"
         "wake_gear tt vdd=0.55: t_pgood_us=40.537, vout_v=1.0006..1.0021, pgood_edges=2\n"
         "row pgood_once, met on the schematic: 2 edges (at most 2) at tt vdd=0.55\n"
         "Not a sign-off. Schematic of bias, osc; runs in build/solver/run/spec\n")


def test_figures_read_by_bench_and_place():
    figures = parse_figures(LINES)
    assert figures[("ctrl_hold_trap", "tt vdd=0.55")] == {"chain_falls": [7], "pg_falls": [3], "points": [29124]}
    assert figures[("wake_gear", "tt vdd=0.55")]["vout_v"] == [1.0006, 1.0021]
    assert len(figures) == 2


def test_garbled_figure_fails():
    with pytest.raises(CheckError, match="not a number"):
        parse_figures("wake_gear tt: t_pgood_us=forty\n")
    with pytest.raises(CheckError, match="not a figure"):
        parse_figures("wake_gear tt: t_pgood_us\n")


def wake(t_pgood, vout, edges=2):
    return {"t_pgood_us": [t_pgood], "vout_v": vout, "eff_pct": [22.2], "vpump_min_v": [1.515], "pgood_edges": [edges]}


def test_moves_within_bounds_in_either_order():
    for first, second in ((wake(40.5, [1.0006, 1.0021]), wake(40.9, [1.0004, 1.0025])),
                          (wake(40.9, [1.0004, 1.0025]), wake(40.5, [1.0006, 1.0021]))):
        rows = {row[0]: row for row in compare_wakes(first, second)}
        assert rows["t_pgood_us"][3] == pytest.approx(0.4)
        assert rows["vout_v"][3] == pytest.approx(0.0004)
        assert all(row[-1] for row in rows.values())


def test_move_beyond_a_bound_is_flagged():
    rows = {row[0]: row for row in compare_wakes(wake(40.5, [1.0, 1.0]), wake(42.0, [1.0, 1.0], edges=6))}
    assert not rows["t_pgood_us"][-1]
    assert not rows["pgood_edges"][-1]
    assert rows["vout_v"][-1]


def test_missing_figure_fails():
    partial = wake(40.5, [1.0, 1.0])
    del partial["eff_pct"]
    with pytest.raises(CheckError, match="eff_pct"):
        compare_wakes(partial, wake(40.5, [1.0, 1.0]))


def test_deck_without_the_include_fails(tmp_path, monkeypatch):
    (tmp_path / "benches").mkdir()
    (tmp_path / "benches" / "plain.sp").write_text("* plain\n.options method=gear\n.end\n")
    monkeypatch.setattr(solver_check, "ROOT", tmp_path)
    monkeypatch.setattr(solver_check, "OUT", tmp_path / "out")
    with pytest.raises(CheckError, match="does not include"):
        solver_check.variant_deck("plain", "gear")


def test_variant_swaps_the_include(tmp_path, monkeypatch):
    (tmp_path / "benches").mkdir()
    (tmp_path / "benches" / "hold.sp").write_text("* hold\n.include ../build/ctrl/ctrl.spice\n.include ../spice/solver.spice\n.end\n")
    monkeypatch.setattr(solver_check, "ROOT", tmp_path)
    monkeypatch.setattr(solver_check, "OUT", tmp_path / "out")
    trap = solver_check.variant_deck("hold", "trap").read_text()
    assert "solver.spice" not in trap and f".include {tmp_path}/build/ctrl/ctrl.spice" in trap
    tight = solver_check.variant_deck("hold", "gear_tight").read_text()
    assert f".include {tmp_path}/spice/solver.spice" in tight and "reltol=1e-4" in tight
