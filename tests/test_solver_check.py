"""Solver check: figure lines, variant decks and the logic-against-transistors comparison"""

import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "scripts"))
import solver_check  # noqa: E402
from solver_check import CheckError, compare_wakes, parse_figures  # noqa: E402

LINES = ("ctrl_hold_trap tt: edges_to_pg=4..6, chain_falls=3, points=29124, t_edge=none\n"
         "wake_logic tt vdd=0.55: t_pgood_us=40.537, vout_v=1.0006..1.0021, pgood_edges=2\n"
         "row pgood_once, met on the schematic: 2 edges (at most 2) at tt vdd=0.55\n"
         "Not a sign-off. Schematic of bias, osc; runs in build/solver/run/spec\n")


def test_figures_read_by_bench_and_place():
    figures = parse_figures(LINES)
    assert figures[("ctrl_hold_trap", "tt")] == {"edges_to_pg": [4, 6], "chain_falls": [3], "points": [29124], "t_edge": []}
    assert figures[("wake_logic", "tt vdd=0.55")]["vout_v"] == [1.0006, 1.0021]
    assert len(figures) == 2


def test_garbled_figure_fails():
    with pytest.raises(CheckError, match="not a number"):
        parse_figures("wake_logic tt: t_pgood_us=forty\n")
    with pytest.raises(CheckError, match="not a figure"):
        parse_figures("wake_logic tt: t_pgood_us\n")


def wake(t_pgood, vout, edges=2, fill=(4,)):
    return {"t_pgood_us": [t_pgood], "vout_v": vout, "eff_pct": [22.2], "vpump_min_v": [1.515],
            "pgood_edges": [edges], "pgood_fill_edges": list(fill)}


def test_moves_within_bounds_in_either_order():
    for first, second in ((wake(40.5, [1.0006, 1.0021]), wake(40.9, [1.0004, 1.0025])),
                          (wake(40.9, [1.0004, 1.0025]), wake(40.5, [1.0006, 1.0021]))):
        rows = {row[0]: row for row in compare_wakes(first, second)}
        assert rows["t_pgood_us"][3] == pytest.approx(0.4)
        assert rows["vout_v"][3] == pytest.approx(0.0004)
        assert all(row[-1] for row in rows.values())


def test_move_beyond_a_bound_is_flagged():
    rows = {row[0]: row for row in compare_wakes(wake(40.5, [1.0, 1.0]), wake(42.0, [1.0, 1.0], edges=6, fill=(5,)))}
    assert not rows["t_pgood_us"][-1]
    assert not rows["pgood_edges"][-1]
    assert not rows["pgood_fill_edges"][-1]
    assert rows["vout_v"][-1]
    # a VOUT move of 3 mV is beyond its 2 mV bound, and a factor of 2 in it too
    assert not {row[0]: row for row in compare_wakes(wake(40.5, [1.0, 1.0]), wake(40.5, [1.003, 1.0]))}["vout_v"][-1]


def test_missing_or_empty_figure_fails():
    partial = wake(40.5, [1.0, 1.0])
    del partial["eff_pct"]
    with pytest.raises(CheckError, match="eff_pct"):
        compare_wakes(partial, wake(40.5, [1.0, 1.0]))
    with pytest.raises(CheckError, match="pgood_fill_edges"):
        compare_wakes(wake(40.5, [1.0, 1.0], fill=()), wake(40.5, [1.0, 1.0], fill=()))
    with pytest.raises(CheckError, match="pgood_fill_edges"):
        compare_wakes(wake(40.5, [1.0, 1.0], fill=(4, 4)), wake(40.5, [1.0, 1.0]))


def project(tmp_path, monkeypatch, wake_text, top_text, hold_text):
    (tmp_path / "benches").mkdir()
    (tmp_path / "spice").mkdir()
    (tmp_path / "benches" / "wake.sp").write_text(wake_text)
    (tmp_path / "benches" / "ctrl_hold.sp").write_text(hold_text)
    (tmp_path / "spice" / "sieboost.spice").write_text(top_text)
    monkeypatch.setattr(solver_check, "ROOT", tmp_path)
    monkeypatch.setattr(solver_check, "OUT", tmp_path / "out")
    (tmp_path / "out").mkdir()


TOP = ".include ctrl_cosim.spice\n.subckt sieboost a b\nxctrl a b ckh rdy cmp pgq ctrl_cosim\n.ends\n"
WAKE = "* wake\n.include ../spice/sieboost.spice\n.tran 5n 1u\n.end\n"
HOLD = "* hold\n.include ../build/ctrl/ctrl.spice\n.include ../spice/solver.spice\n.options reltol=1e-4 trtol=1\n.end\n"


def test_transistor_wake_swaps_the_controller_and_tightens(tmp_path, monkeypatch):
    project(tmp_path, monkeypatch, WAKE, TOP, HOLD)
    logic = solver_check.wake_deck("logic").read_text()
    assert f".include {tmp_path}/spice/sieboost.spice" in logic and "reltol" not in logic
    transistors = solver_check.wake_deck("transistors").read_text()
    assert "reltol=1e-4 trtol=1" in transistors and f".include {tmp_path}/spice/solver.spice" in transistors
    top = (tmp_path / "out" / "sieboost_transistors.spice").read_text()
    assert " ctrl\n" in top and "ctrl_cosim" not in top and f"{tmp_path}/build/ctrl/ctrl.spice" in top


def test_hold_variants_swap_the_setting(tmp_path, monkeypatch):
    project(tmp_path, monkeypatch, WAKE, TOP, HOLD)
    trap = solver_check.hold_deck("trap").read_text()
    assert "solver.spice" not in trap and "reltol" not in trap and f".include {tmp_path}/build/ctrl/ctrl.spice" in trap
    gear = solver_check.hold_deck("gear").read_text()
    assert "solver.spice" in gear and "reltol" not in gear


def test_decks_without_their_includes_fail(tmp_path, monkeypatch):
    project(tmp_path, monkeypatch, "* wake\n.end\n", TOP, "* hold\n.include ../spice/solver.spice\n.end\n")
    with pytest.raises(CheckError, match="does not include"):
        solver_check.wake_deck("logic")
    with pytest.raises(CheckError, match="does not carry its setting"):
        solver_check.hold_deck("trap")
    (tmp_path / "spice" / "sieboost.spice").write_text(".subckt sieboost a b\nxctrl a b ckh rdy cmp pgq ctrl\n.ends\n")
    (tmp_path / "benches" / "wake.sp").write_text(WAKE)
    with pytest.raises(CheckError, match="ctrl_cosim"):
        solver_check.wake_deck("transistors")
