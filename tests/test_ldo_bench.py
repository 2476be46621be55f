"""LDO bench plumbing: figure parsing and deck assembly"""

import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "scripts"))
import ldo_bench  # noqa: E402


def test_every_crossing_kept_in_order_with_sign():
    text = "pm_deg = 48.9\nugf_khz = 14\npm_deg = -24.1\nugf_khz = 210\nvout_v = 1.0004\n"
    found = ldo_bench.figures(text)
    assert found["pm_deg"] == [48.9, -24.1]
    assert found["ugf_khz"] == [14.0, 210.0]
    assert found["vout_v"] == [1.0004]


def test_garbled_figure_is_not_read():
    found = ldo_bench.figures("pm_deg = failed\nvout_v = \n")
    assert "pm_deg" not in found and "vout_v" not in found


def test_header_follows_core_defaults(tmp_path):
    core = tmp_path / "core.sp"
    core.write_text("title\n.param iload=2e-6 noload=0\n.lib /kit/models tt\nR1 a 0 1k\n.end\n")
    deck = ldo_bench.ldo_deck("/run/header.spice", "/run/cells.spice", core, 1.7, 35e3).splitlines()
    assert deck.index('.include "/run/header.spice"') > deck.index(".param iload=2e-6 noload=0")
    assert not any(line.startswith(".lib") for line in deck)
    assert deck[-1] == ".end" or deck[-2] == ".end"
    assert ".param voc=1.7 rout=35000" in deck


def test_missing_environment_fails(monkeypatch):
    monkeypatch.delenv("SIGNOFF_HEADER", raising=False)
    with pytest.raises(ldo_bench.BenchError):
        ldo_bench.main(["ldo_bench.py", "ac"])


def test_unknown_mode_fails():
    with pytest.raises(ldo_bench.BenchError):
        ldo_bench.main(["ldo_bench.py", "noise"])


def test_fit_points_read_in_load_order():
    text = ("point = 8e-06 8.1E-06 1.13E-05 1.5588 1.5515\n"
            "point = 2.5e-05 2.52E-05 2.83E-05 1.3944 1.3780\n")
    points, low = ldo_bench.read_points(text, 30e-6)
    assert points == [(3.3e-6, 1.5588), (8.3e-6, 1.3944)]
    assert low == 1.3780


def test_fit_point_missing_or_garbled_fails():
    with pytest.raises(ldo_bench.BenchError):
        ldo_bench.read_points("point = 8e-06 8.1E-06 1.13E-05 1.5588 1.5515\n", 30e-6)
    with pytest.raises(ldo_bench.BenchError):
        ldo_bench.read_points("point = 8e-06 8.1E-06 1.13E-05 1.5588 1.5515\n"
                              "point = 2.5e-05 2.52E-05 2.83E-05 failed 1.3780\n", 30e-6)


def test_fit_window_without_clock_fails():
    # the marker -1 is what a window measure that found no clock edge leaves
    text = ("point = 8e-06 -1 -1 1.5588 1.5515\n"
            "point = 2.5e-05 2.52E-05 2.83E-05 1.3944 1.3780\n")
    with pytest.raises(ldo_bench.BenchError):
        ldo_bench.read_points(text, 30e-6)


def test_fit_window_longer_than_allowed_fails():
    text = ("point = 8e-06 8.1E-06 1.53E-05 1.5588 1.5515\n"
            "point = 2.5e-05 2.52E-05 2.83E-05 1.3944 1.3780\n")
    with pytest.raises(ldo_bench.BenchError):
        ldo_bench.read_points(text, 30e-6)


def test_failed_convergence_aid_is_not_fatal_but_an_aborted_run_is():
    recovered = ("Note: Starting dynamic gmin stepping\nWarning: Dynamic gmin stepping failed\n"
                 "Note: Starting source stepping\nNote: Source stepping completed\nvout_v = 1.0158\n")
    assert not ldo_bench.FATAL.search(recovered)
    assert ldo_bench.FATAL.search(recovered + "op simulation(s) aborted\n")
    assert ldo_bench.FATAL.search("Error: no such vector vout\n")
    assert ldo_bench.FATAL.search("measure vmean failed!\n")
