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


CASES = Path(__file__).resolve().parent / "cases"


def test_start_settling_known_answer():
    times, volts = ldo_bench.read_wave(CASES / "ldo_start_wave.txt")
    peak, settle, final = ldo_bench.settling(times, volts, 8e-6)
    assert peak == pytest.approx(1.03)
    assert settle == pytest.approx(53e-6)
    assert final == pytest.approx(1.0)


def test_start_settling_counts_from_the_start_and_ignores_earlier_peaks():
    times = [0, 2e-6, 4e-6, 10e-6, 20e-6, 30e-6, 60e-6]
    volts = [0, 1.2, 0, 0.98, 1.001, 1.0, 1.0]
    peak, settle, _ = ldo_bench.settling(times, volts, 3e-6)
    assert peak == pytest.approx(1.001)
    assert settle == pytest.approx(17e-6)


def test_start_peak_is_the_highest_in_either_order():
    times = [0, 10e-6, 20e-6, 30e-6, 60e-6]
    assert ldo_bench.settling(times, [0, 1.04, 1.02, 1.0, 1.0], 0)[0] == pytest.approx(1.04)
    assert ldo_bench.settling(times, [0, 1.02, 1.04, 1.0, 1.0], 0)[0] == pytest.approx(1.04)


def test_start_settling_from_below_and_above():
    times = [0, 10e-6, 20e-6, 30e-6, 60e-6]
    assert ldo_bench.settling(times, [0, 0.95, 0.995, 1.0, 1.0], 0)[1] == pytest.approx(20e-6)
    assert ldo_bench.settling(times, [0, 1.05, 1.005, 1.0, 1.0], 0)[1] == pytest.approx(20e-6)


def test_start_not_settled_fails():
    times = [0, 10e-6, 20e-6, 30e-6, 60e-6]
    with pytest.raises(ldo_bench.BenchError):
        ldo_bench.settling(times, [0, 0.9, 0.95, 0.97, 0.99], 0)
    with pytest.raises(ldo_bench.BenchError):
        ldo_bench.settling(times, [0, 0.9, 0.95, 0.97, 0.99], 50e-6)


def test_start_wave_garbled_or_missing_fails(tmp_path):
    with pytest.raises(ldo_bench.BenchError):
        ldo_bench.read_wave(CASES / "ldo_start_wave_garbled.txt")
    with pytest.raises(ldo_bench.BenchError):
        ldo_bench.read_wave(tmp_path / "start_wave.txt")
    one_column = tmp_path / "one.txt"
    one_column.write_text("0 0\n1e-6\n")
    with pytest.raises(ldo_bench.BenchError):
        ldo_bench.read_wave(one_column)
    backwards = tmp_path / "back.txt"
    backwards.write_text("0 0\n2e-6 0.5\n1e-6 0.6\n")
    with pytest.raises(ldo_bench.BenchError):
        ldo_bench.read_wave(backwards)


def test_inner_nodes_leave_out_ports_and_other_cells():
    text = (CASES / "ldo_cell.spice").read_text()
    assert ldo_bench.inner_nodes(text, "ldo") == ["tail", "nb", "x1", "g", "x2", "s"]


def test_inner_nodes_of_a_missing_cell_or_an_unknown_device_fail():
    text = (CASES / "ldo_cell.spice").read_text()
    with pytest.raises(ldo_bench.BenchError):
        ldo_bench.inner_nodes(text, "pgood")
    with pytest.raises(ldo_bench.BenchError):
        ldo_bench.inner_nodes(text.replace("Cw5 s VSS 2f", "Q1 s VSS 0 npn"), "ldo")


def test_end_state_becomes_the_hint():
    probes = "\n".join(ldo_bench.state_probes(["s", "g"]))
    assert "v(xldo.s)[last_point]" in probes and "v(VOUT)[last_point]" in probes
    text = ("state xldo.s = 0.1033\nstate xldo.g = 0.8783\nstate vout = 1.0004\nstate vpump = 1.4894\n"
            "state fb = 0.5002\nstate ib_ldo = 0.9018\n")
    states = ldo_bench.read_states(text, ["s", "g"])
    card = ldo_bench.hint(states)
    assert card.startswith(".nodeset ")
    assert "v(xldo.s)=0.1033" in card and "v(xldo.g)=0.8783" in card and "v(vout)=1.0004" in card


def test_end_state_missing_or_garbled_fails():
    text = "state xldo.s = 0.1033\nstate vout = 1.0004\nstate vpump = 1.4894\nstate fb = 0.5002\nstate ib_ldo = 0.9\n"
    with pytest.raises(ldo_bench.BenchError):
        ldo_bench.read_states(text, ["s", "g"])
    with pytest.raises(ldo_bench.BenchError):
        ldo_bench.read_states(text.replace("0.1033", "nan"), ["s"])


def test_hinted_point_must_match_the_start():
    ldo_bench.check_hint([1.004], 1.0, "ldo_core.sp")
    ldo_bench.check_hint([0.996], 1.0, "ldo_core.sp")
    with pytest.raises(ldo_bench.BenchError):
        ldo_bench.check_hint([0.68], 1.0, "ldo_core.sp")
    with pytest.raises(ldo_bench.BenchError):
        ldo_bench.check_hint([1.006], 1.0, "ldo_core.sp")
    with pytest.raises(ldo_bench.BenchError):
        ldo_bench.check_hint([1.0, 1.0], 1.0, "ldo_core.sp")
    with pytest.raises(ldo_bench.BenchError):
        ldo_bench.check_hint([float("nan")], 1.0, "ldo_core.sp")


def test_hint_follows_the_header(tmp_path):
    core = tmp_path / "core.sp"
    core.write_text("title\n.param voc=1.6\nR1 a 0 1k\n.end\n")
    deck = ldo_bench.ldo_deck("/run/header.spice", "/run/cells.spice", core, 1.7, 35e3,
                              [".nodeset v(vout)=1.0004"]).splitlines()
    assert deck.index('.include "/run/header.spice"') < deck.index(".nodeset v(vout)=1.0004") < deck.index(".end")
