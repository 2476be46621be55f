"""Tests of the model bench's measurements and fits"""

import math
import os
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
CASES = Path(__file__).resolve().parent / "cases"
sys.path.insert(0, str(ROOT / "scripts"))
import model_bench  # noqa: E402
from model_bench import BenchError  # noqa: E402


def square(time, hertz, start, high=0.5, duty=0.5):
    """A clock of the given frequency from start, low before it, with 1 ns edges."""
    phase = np.clip((time - start) * hertz, 0, None) % 1
    level = np.where((time >= start) & (phase < duty), high, 0.0)
    return np.convolve(level, np.ones(3) / 3, mode="same")


# ---------------------------------------------------------------- crossings, means, clocks

def test_rising_and_falling_are_interpolated_and_not_swapped():
    time = np.array([0.0, 1.0, 2.0, 3.0, 4.0])
    values = np.array([0.0, 1.0, 1.0, 0.0, 0.0])
    assert model_bench.rising(time, values, 0.25) == pytest.approx([0.25])
    assert model_bench.falling(time, values, 0.25) == pytest.approx([2.75])


def test_rising_follows_a_moving_level():
    time = np.array([0.0, 1.0, 2.0])
    assert model_bench.rising(time, np.array([0.0, 0.0, 1.0]), np.array([0.5, 0.5, 0.5])) == pytest.approx([1.5])


def test_window_mean_of_a_ramp_and_outside_the_run():
    time = np.linspace(0, 10, 11)
    assert model_bench.window_mean(time, 2 * time, 2.5, 7.5) == pytest.approx(10.0)
    with pytest.raises(BenchError, match="outside the run"):
        model_bench.window_mean(time, time, 5, 11)


def test_clock_frequency_known_answer():
    time = np.arange(0, 20e-6, 1e-9)
    clock = square(time, 1.0e6, 0.3e-6)
    hertz, first, last = model_bench.clock_frequency(time, clock, 0.25, 2e-6, 12e-6)
    assert hertz == pytest.approx(1.0e6, rel=1e-3)
    hertz, first, last = model_bench.clock_frequency(time, clock, 0.25, 2e-6, 12e-6, periods=3)
    assert last - first == pytest.approx(3e-6, rel=1e-3)
    assert model_bench.clock_frequency(time, clock, 0.25, 2e-6, 3.5e-6, periods=3) is None


def test_first_clock_skips_the_ring_release_edge():
    time = np.arange(0, 12e-6, 1e-9)
    enable = np.where(time >= 1e-6, 0.55, 0.0)
    vin = np.full_like(time, 0.55)
    # released high at EN for 1.5 us, low until 5 us, then a 1 MHz clock
    clock = np.where((time >= 1.03e-6) & (time < 2.5e-6), 0.55, 0.0) + square(time, 1e6, 5e-6, 0.55)
    en_rise, first = model_bench.first_clock(time, enable, clock, vin)
    assert en_rise == pytest.approx(1e-6, abs=2e-9)
    assert first == pytest.approx(5e-6, abs=5e-9)
    _, model_first = model_bench.first_clock(time, enable, clock, vin, released=False)
    assert model_first == pytest.approx(1.03e-6, abs=5e-9)


def test_first_clock_missing_fails():
    time = np.linspace(0, 1e-5, 100)
    with pytest.raises(BenchError, match="never ran"):
        model_bench.first_clock(time, np.where(time > 1e-6, 0.5, 0.0), np.zeros_like(time), np.full_like(time, 0.5))


def test_logic_level_has_a_floor():
    assert model_bench.logic_level(np.array([0.0, 1.6])) == pytest.approx([0.3, 0.8])


# ---------------------------------------------------------------- oscillator fit

class FakeCorner:
    vdd = 0.575
    ibias = 100e-9
    vref = 0.5


class BrownoutCorner(FakeCorner):
    iload = 2e-6


def osc_measured(k_ibias=0.9, stop=0.45):
    table = [(0.60, 1.00e6), (0.56, 1.02e6), (0.53, 1.04e6), (0.50, 1.10e6), (0.48, 1.30e6), (0.46, 1.80e6),
             (0.44, 0.0), (0.42, 0.0)]
    measured = [(vin, 100e-9, hertz if vin > stop else 0.0) for vin, hertz in table]
    running = sorted((vin, hertz) for vin, hertz in table if hertz > 0)
    for vin in (0.575, 0.52):
        for current in (100e-9, 70e-9, 130e-9):
            measured.append((vin, current, model_bench.table_value(running, vin) * (current / 100e-9) ** k_ibias))
    return measured


def test_osc_fit_recovers_table_stop_and_ibias_exponent():
    table, stop, k_ibias, residual = model_bench.osc_fit(FakeCorner, osc_measured())
    assert [vin for vin, _ in table] == sorted(vin for vin, _ in table)
    assert table[0] == (0.46, 1.80e6)
    assert stop == pytest.approx(0.45)
    assert k_ibias == pytest.approx(0.9, rel=1e-6)
    assert residual < 1e-6
    assert model_bench.osc_model(table, stop, k_ibias, 100e-9, 0.44, 100e-9) == 0
    assert model_bench.osc_model(table, stop, k_ibias, 100e-9, 0.59, 200e-9) == pytest.approx(
        1.005e6 * 2 ** 0.9, rel=1e-6)


def test_osc_fit_fails_when_the_ring_never_ran():
    measured = [(vin, current, 0.0) for vin, current, _ in osc_measured()]
    with pytest.raises(BenchError, match="did not run"):
        model_bench.osc_fit(FakeCorner, measured)


# ---------------------------------------------------------------- pump fit

PUMP = {"voc0_v": 0.03, "voc_per_vin": 2.93, "voc_per_mhz_v": -0.02, "r_ssl_ohm_mhz": 17e3,
        "r_edge_ohm_v_per_mhz": 400.0, "v_knee_v": 0.43}


def pump_points(values=PUMP, isw=(1e-6, 12e-6)):
    points = []
    for vin, mhz in ((0.60, 0.99), (0.54, 1.03), (0.48, 1.25), (0.465, 1.64), (0.48, 0.80), (0.60, 0.70)):
        voc, rout = model_bench.pump_model(values, vin, mhz * 1e6)
        for load in (0.0, 6e-6, 12e-6):
            vpump = voc - rout * load
            points.append((vin, mhz * 1e6, load, vpump, 3 * load + isw[0] + isw[1] * vin * mhz))
    return points


def test_pump_fit_recovers_a_known_source():
    found = model_bench.pump_fit(pump_points())
    for name in PUMP:
        assert found[name] == pytest.approx(PUMP[name], rel=1e-4, abs=1e-4), name
    assert found["isw0_a"] == pytest.approx(1e-6, rel=1e-6)
    assert found["isw_a_per_v_mhz"] == pytest.approx(12e-6, rel=1e-6)
    assert found["residual_v"] < 1e-6


def test_pump_fit_leaves_out_collapsed_points():
    points = pump_points()
    collapsed = [(vin, hertz, load, 0.02, 2e-6) for vin, hertz, load, _, _ in points[:3]]
    found = model_bench.pump_fit(collapsed + points[3:])
    assert found["used"] == len(points) - 3
    assert found["residual_v"] < 1e-6


def test_pump_fit_with_too_few_points_fails():
    with pytest.raises(BenchError, match="usable points"):
        model_bench.pump_fit(pump_points()[:6])


def test_pump_output_resistance_rises_at_lower_frequency_and_lower_vin():
    _, fast = model_bench.pump_model(PUMP, 0.6, 1.0e6)
    _, slow = model_bench.pump_model(PUMP, 0.6, 0.7e6)
    _, sagged = model_bench.pump_model(PUMP, 0.46, 1.0e6)
    assert slow > fast and sagged > fast
    assert fast == pytest.approx(17e3 + 400 / 0.17)


# ---------------------------------------------------------------- netlists and parameters

TOP = """* top
.subckt sieboost VIN VSS VOUT EN VREF IBIAS PGOOD
xbias VIN VSS EN IBIAS en_i enb pbias ib_ldo ib_pg ib_por bias
xosc VIN VSS en_i enb IBIAS pbias ck osc
xnov VIN VSS enb ck b1 b2
+ na nb nov
xboost VIN VSS b1 b2 na nb c1 c2 boost
xpump VIN VSS c1 c2 VPUMP pump
xpor VPUMP VSS en_h ib_por rdy rdyb por
.ends sieboost
"""


def test_vpump_domain_drops_the_pump_cells_and_keeps_the_rest():
    text = model_bench.vpump_domain(TOP)
    lines = text.splitlines()
    assert lines[0] == ".subckt sieboost_vpump VIN VSS VOUT EN VREF IBIAS PGOOD VPUMP"
    assert lines[-1] == ".ends sieboost_vpump"
    cells = [line.split()[-1] for line in lines[1:-1] if line.startswith("x")]
    assert cells == ["bias", "osc", "por"]


def test_vpump_domain_missing_top_or_instance_fails():
    with pytest.raises(BenchError, match="no .subckt sieboost"):
        model_bench.vpump_domain("* nothing\n")
    with pytest.raises(BenchError, match="no instance of pump"):
        model_bench.vpump_domain(TOP.replace("xpump VIN VSS c1 c2 VPUMP pump\n", ""))
    with pytest.raises(BenchError, match="no .ends"):
        model_bench.vpump_domain(TOP.replace(".ends sieboost\n", ""))


def test_parameter_file_lists_overrides():
    text = model_bench.parameter_file({"c_res_f": 3.13e-11, "ldo_k_reg": 2.0})
    assert text == "    .c_res_f(3.13e-11),\n    .ldo_k_reg(2)\n"


# ---------------------------------------------------------------- wake intervals

def wake_waves(pgood_at, cmp_at, en_at=5e-6):
    time = np.arange(0, 60e-6, 5e-9)
    vin = np.full_like(time, 0.55)
    vpump = np.clip((time - en_at - 4e-6) / 6e-6, 0, 1) * 1.6
    enable = np.where(time >= en_at, 0.55, 0.0)
    clock = square(time, 1e6, en_at + 4e-6, 0.55)
    ready = np.where(time >= en_at + 8e-6, vpump, 0.0)
    vout = np.clip((time - en_at - 20e-6) / 11e-6, 0, 1) * 1.0
    compare = np.where(time >= en_at + cmp_at, vpump, 0.0)
    pgood = np.where(time >= en_at + pgood_at, vout, 0.0)
    return time, enable, clock, ready, compare, vout, pgood, vpump, vin


def test_wake_intervals_known_answer():
    en_rise, found = model_bench.wake_intervals(*wake_waves(30e-6, 29e-6), released=False)
    assert en_rise == pytest.approx(5e-6, abs=5e-9)
    assert found["first_clock"] == pytest.approx(4e-6, abs=1e-8)
    assert found["rdy"] == pytest.approx(8e-6, abs=1e-8)
    assert found["vout91"] == pytest.approx(20e-6 + 0.91 * 11e-6, abs=1e-8)
    assert found["cmp"] == pytest.approx(29e-6, abs=1e-8)
    assert found["pgood"] == pytest.approx(30e-6, abs=1e-8)


def test_wake_without_pgood_fails():
    time, enable, clock, ready, compare, vout, pgood, vpump, vin = wake_waves(30e-6, 29e-6)
    with pytest.raises(BenchError, match="PGOOD never rose"):
        model_bench.wake_intervals(time, enable, clock, ready, compare, vout, np.zeros_like(pgood), vpump, vin,
                                   released=False)


def test_wake_error_in_both_orders():
    fast, slow = {"pgood": 30e-6}, {"pgood": 33e-6}
    assert model_bench.wake_error_pct(fast, slow) == pytest.approx(10.0)
    assert model_bench.wake_error_pct(slow, fast) == pytest.approx(100 * 3 / 33)


def test_model_waves_garbled_or_missing_fail(tmp_path):
    with pytest.raises(BenchError):
        model_bench.read_model_waves(CASES / "model_wave_garbled.txt")
    with pytest.raises(BenchError):
        model_bench.read_model_waves(tmp_path / "none.txt")
    short = tmp_path / "short.txt"
    short.write_text("0 0 0 0 0 0 0 0 0 0 0\n1e-8 0 0 0 0 0 0 0 0 0\n2e-8 0 0 0 0 0 0 0 0 0 0\n")
    with pytest.raises(BenchError):
        model_bench.read_model_waves(short)


# ---------------------------------------------------------------- duty run

def duty_waves():
    time = np.arange(0, 200e-6, 0.1e-6)
    enable = ((time >= 10e-6) & (time < 60e-6)) | ((time >= 110e-6) & (time < 160e-6))
    pgood = (time >= 40e-6) & (time < 60e-6)
    vin = 0.6 - 0.05 * ((time >= 10e-6) & (time < 100e-6)) - 0.08 * (time >= 110e-6)
    ivin = np.where(enable, 20e-6, 0.0)
    return time, enable.astype(float), pgood.astype(float), vin, ivin


def test_duty_pulses_known_answer():
    pulses = model_bench.duty_pulses(*duty_waves())
    assert len(pulses) == 2
    first, second = pulses
    assert first["en_to_pgood"] == pytest.approx(30e-6, abs=0.15e-6)
    assert first["wake_charge"] == pytest.approx(20e-6 * 30e-6, rel=0.01)
    assert first["wake_energy"] == pytest.approx(0.55 * 20e-6 * 30e-6, rel=0.01)
    assert first["pulse_charge"] == pytest.approx(20e-6 * 50e-6, rel=0.01)
    assert first["vin_start"] == pytest.approx(0.55)
    assert first["vin_end"] == pytest.approx(0.6)
    assert second["en_to_pgood"] is None and second["wake_charge"] is None
    assert second["vin_start"] - second["vin_min"] == pytest.approx(0.0)
    report = model_bench.duty_report(pulses, model_bench.DUTY, "make duty", "tt")
    assert "runs out at pulse 2" in report
    assert "generated" in report.splitlines()[2]


def test_duty_without_en_fails():
    time, enable, pgood, vin, ivin = duty_waves()
    with pytest.raises(BenchError, match="never rose"):
        model_bench.duty_pulses(time, np.zeros_like(enable), pgood, vin, ivin)


# ---------------------------------------------------------------- the model's violation report, Icarus

def run_vref_case(tmp_path, **parameters):
    image = tmp_path / "vref.vvp"
    sources = [CASES / "model_vref_tb.sv", ROOT / "model" / "sieboost_model.sv", ROOT / "model" / "rectifier.sv",
               ROOT / "rtl" / "ctrl.sv"]
    options = [f"-Pmodel_vref_tb.{name}={value}" for name, value in parameters.items()]
    subprocess.run(["iverilog", "-g2012", *options, "-o", str(image), *map(str, sources)], check=True)
    done = subprocess.run(["vvp", "-n", str(image)], check=True, capture_output=True, text=True)
    found = dict(word.split("=") for word in done.stdout.split("result ", 1)[1].split()[:2])
    return int(found["flagged"]), float(found["vout_at_pgood"]), done.stdout


def test_settled_reference_raises_no_violation(tmp_path):
    flagged, vout, _ = run_vref_case(tmp_path)
    assert flagged == 0
    assert vout > 0.9


def test_reference_stepping_just_before_en_is_reported(tmp_path):
    flagged, _, text = run_vref_case(tmp_path, vref_before_v=0.45, t_step_s=4.5e-6)
    assert flagged == 1
    assert "not settled" in text
    flagged, _, _ = run_vref_case(tmp_path, vref_before_v=0.45, t_step_s=3.9e-6)
    assert flagged == 0


def test_reference_moving_while_en_is_high_is_reported(tmp_path):
    # the review's case: VREF at 0.35 V until 60 us, so PGOOD rises near VOUT 0.7 V
    flagged, vout, text = run_vref_case(tmp_path, vref_before_v=0.35, t_step_s=60e-6)
    assert flagged == 1
    assert "moved while EN is high" in text
    assert 0.6 < vout < 0.8


def test_osc_fit_leaves_out_a_stopped_check_point():
    measured = osc_measured()
    measured[-1] = (measured[-1][0], measured[-1][1], 0.0)
    table, stop, k_ibias, residual = model_bench.osc_fit(FakeCorner, measured)
    assert k_ibias == pytest.approx(0.9, rel=1e-6)
    stopped = [(vin, current, 0.0 if vin != 0.60 else hertz) for vin, current, hertz in osc_measured()]
    stopped = stopped[:8] + [(vin, current, 0.0) for vin, current, _ in stopped[8:]]
    with pytest.raises(BenchError, match="no IBIAS check point"):
        model_bench.osc_fit(FakeCorner, stopped)


def test_each_combination_gets_its_own_thevenin_source():
    points = pump_points()
    keys = [(round(point[0], 3), round(point[1], -4)) for point in points]
    found = model_bench.combination_sources(points, keys)
    assert len(found) == 6
    vin, hertz, voc, rout = found[0]
    expected = model_bench.pump_model(PUMP, vin, hertz)
    assert voc == pytest.approx(expected[0], rel=1e-6)
    assert rout == pytest.approx(expected[1], rel=1e-6)


# ---------------------------------------------------------------- committed parameter files and defaults

MODEL = ROOT / "model" / "sieboost_model.sv"
TT_SETTINGS = {"voc_v": 0.575, "vref_v": 0.5, "ibias_a": 100e-9, "iload_a": 2e-6, "t_en_s": 5e-6, "t_stop_s": 75e-6}


def model_defaults(text=None):
    """The names and values of the model's generated defaults block."""
    text = MODEL.read_text() if text is None else text
    inside = text.split(model_bench.DEFAULTS_BEGIN, 1)[1].split(model_bench.DEFAULTS_END, 1)[0]
    return {found[0]: float(found[1]) for found in
            (line.split("parameter real ", 1)[1].rstrip(",").split(" = ") for line in inside.splitlines()
             if "parameter real " in line)}


def case_parameters(case):
    """A parameter case in the model's names and order. The cases predate the LDO's pull-down as i0 + g VOUT
    (a resistor R is i0 = 0, g = 1 / R), por's brown-out delay and the LDO's restart delay; a wake-up from
    rest uses neither delay, so they take the model's defaults."""
    values = model_bench.read_parameter_file(case)
    if "ldo_r_discharge_ohm" in values:
        values["ldo_i_discharge_a"] = 0.0
        values["ldo_g_discharge_s"] = 1 / values.pop("ldo_r_discharge_ohm")
    defaults = model_defaults()
    return {name: values.get(name, defaults[name]) for name in defaults if name in values or name in LATER_PARAMETERS}


LATER_PARAMETERS = ("t_por_fall_s", "t_ldo_restart_s")


def test_read_parameter_file_known_answer(tmp_path):
    path = tmp_path / "p.svh"
    path.write_text("// header\n\n    .c_res_f(3.13e-11),\n    .ldo_k_reg(2)\n")
    assert model_bench.read_parameter_file(path) == {"c_res_f": 3.13e-11, "ldo_k_reg": 2.0}
    stale = case_parameters(CASES / "model_params_stale.svh")
    assert stale["t_ldo_delay_s"] == pytest.approx(11.6e-6)
    assert list(stale) == list(model_defaults())


@pytest.mark.parametrize("text", ["    .c_res_f(3.13e-11)\n    .ldo_k_reg two,\n", "    .c_res_f(nan)\n",
                                  "    .c_res_f(1),\n    .c_res_f(2)\n", "// header only\n", "parameter real c_res_f = 1,\n"])
def test_read_parameter_file_garbled_fails(tmp_path, text):
    path = tmp_path / "p.svh"
    path.write_text(text)
    with pytest.raises(BenchError):
        model_bench.read_parameter_file(path)
    with pytest.raises(BenchError):
        model_bench.read_parameter_file(tmp_path / "none.svh")


def test_replace_defaults_writes_values_and_keeps_the_rest():
    text = MODEL.read_text()
    values = {name: value * 2 for name, value in model_defaults(text).items()}
    changed = model_bench.replace_defaults(text, values, "tt")
    assert model_defaults(changed) == pytest.approx(values)
    outside = [line for line in text.split(model_bench.DEFAULTS_BEGIN)[0].splitlines()]
    assert changed.split(model_bench.DEFAULTS_BEGIN)[0].splitlines() == outside
    assert changed.split(model_bench.DEFAULTS_END)[1] == text.split(model_bench.DEFAULTS_END)[1]
    assert "generated by make model-params from the block runs at tt" in changed
    assert model_bench.replace_defaults(changed, model_defaults(text), "tt") == text


def test_replace_defaults_with_other_names_or_no_markers_fails():
    text = MODEL.read_text()
    values = model_defaults(text)
    fewer = dict(list(values.items())[1:])
    with pytest.raises(BenchError, match="missing"):
        model_bench.replace_defaults(text, fewer, "tt")
    with pytest.raises(BenchError, match="not in the model"):
        model_bench.replace_defaults(text, values | {"pump_extra_a": 1.0}, "tt")
    with pytest.raises(BenchError, match="defaults block"):
        model_bench.replace_defaults(text.replace(model_bench.DEFAULTS_END, "// end"), values, "tt")


def params_folders(tmp_path, corners=("tt", "ss_cold", "ff_hot")):
    values = model_defaults()
    folders = []
    for scale, corner in enumerate(corners, 1):
        folder = tmp_path / "runs" / corner
        folder.mkdir(parents=True)
        (folder / "model_params.svh").write_text(model_bench.parameter_file({name: value * scale for name, value in
                                                                             values.items()}))
        folders.append(folder)
    return values, folders


def test_publish_writes_each_corner_and_the_defaults_from_tt(tmp_path):
    values, folders = params_folders(tmp_path, ("ss_cold", "tt", "ff_hot"))
    target = tmp_path / "model"
    target.mkdir()
    (target / "sieboost_model.sv").write_text(MODEL.read_text())
    model_bench.publish(folders, target)
    for scale, corner in enumerate(("ss_cold", "tt", "ff_hot"), 1):
        text = (target / f"params_{corner}.svh").read_text()
        assert "Generated by make model-params" in "".join(text.splitlines()[:3])
        assert model_bench.read_parameter_file(target / f"params_{corner}.svh") == pytest.approx(
            {name: value * scale for name, value in values.items()})
    assert model_defaults((target / "sieboost_model.sv").read_text()) == pytest.approx(
        {name: value * 2 for name, value in values.items()})


def test_publish_without_tt_or_with_a_short_corner_fails(tmp_path):
    _, folders = params_folders(tmp_path)
    target = tmp_path / "model"
    target.mkdir()
    (target / "sieboost_model.sv").write_text(MODEL.read_text())
    with pytest.raises(BenchError, match="no run folder of the tt corner"):
        model_bench.publish(folders[1:], target)
    short = folders[2] / "model_params.svh"
    short.write_text("\n".join(short.read_text().splitlines()[1:]) + "\n")
    with pytest.raises(BenchError, match="names in order"):
        model_bench.publish(folders, target)
    assert not list(target.glob("params_*.svh"))
    assert (target / "sieboost_model.sv").read_text() == MODEL.read_text()


def test_committed_corner_files_match_the_model():
    names = list(model_defaults())
    files = sorted((ROOT / "model").glob("params_*.svh"))
    assert [path.name for path in files] == ["params_ff_hot.svh", "params_ss_cold.svh", "params_tt.svh"]
    for path in files:
        assert list(model_bench.read_parameter_file(path)) == names
        assert "Generated by make model-params" in path.read_text().splitlines()[1]
    assert model_bench.read_parameter_file(ROOT / "model" / "params_tt.svh") == model_defaults()


# ---------------------------------------------------------------- the transistor wake deck

class DeckCorner(FakeCorner):
    header = "/kit/header.spice"
    netlist = "/cells/netlist.spice"


def test_wake_deck_halts_after_the_second_pgood():
    deck = model_bench.wake_deck(DeckCorner)
    control = [line.split()[0] for line in deck.split(".control", 1)[1].splitlines() if line.strip()]
    assert control[control.index("stop"):] == ["stop", "run", "delete", "stop", "resume", "let", "delete", "stop",
                                               "resume", "wrdata", ".endc", ".end"]
    # EN's pulse: 8 us after PGOOD's first rise, 2 us long; the run halts once EN is back, then 3 us after PGOOD
    assert "stop when v(timer) > 10.1\n" in deck
    assert "stop when v(pgood) > 0.5\n" in deck
    assert "btimer 0 timer i = ((v(pgood) > 0.5) || (v(timer) > 8)) ? 1u : 0\n" in deck
    assert "(v(timer) - 8) / 0.02" in deck and "(v(timer) - 10) / 0.02" in deck
    assert "v(en_wave) * v(en_gate)\n" in deck
    assert "let t_halt = time[length(time) - 1] + 3e-06\n" in deck
    assert ".tran 5n 0.000145" in deck


def test_runs_with_the_controller_share_one_solver_setting():
    osc = {"first_clock": 4e-6, "table": [(0.5, 1e6), (0.6, 1e6)], "vin_stop": 0.45, "k_ibias": 0.9}
    decks = [model_bench.wake_deck(DeckCorner),
             model_bench.vpump_deck(DeckCorner, osc, PUMP, model_bench.vpump_times(osc))]
    for deck in decks:
        assert deck.count(model_bench.CTRL_SOLVER) == 1
        assert deck.count("solver.spice") == 1
        assert ".options" not in deck


# ---------------------------------------------------------------- the shipped defaults' wake-up, Icarus

# EN to PGOOD of the whole-circuit wake run at tt that tests/cases/model_params_tt_fit.svh was fitted beside
TT_TRANSISTOR_PGOOD = 40.17e-6


def model_with_defaults(tmp_path, case):
    """A copy of the model whose defaults block holds a case's parameters."""
    model = tmp_path / f"{case.stem}.sv"
    model.write_text(model_bench.replace_defaults(MODEL.read_text(), case_parameters(case), "tt"))
    return model


def test_fitted_defaults_wake_within_the_row(tmp_path):
    model = model_with_defaults(tmp_path, CASES / "model_params_tt_fit.svh")
    found = model_bench.defaults_wake(tmp_path / "fit", TT_SETTINGS, model)
    assert found["pgood"] == pytest.approx(40.12e-6, abs=0.3e-6)
    assert model_bench.wake_error_pct({"pgood": TT_TRANSISTOR_PGOOD}, found) < 2


def test_stale_defaults_wake_fails_the_row(tmp_path):
    # the defaults that predated the last fit: PGOOD 31.3 us, 22 % early
    model = model_with_defaults(tmp_path, CASES / "model_params_stale.svh")
    found = model_bench.defaults_wake(tmp_path / "stale", TT_SETTINGS, model)
    assert found["pgood"] == pytest.approx(31.27e-6, abs=0.3e-6)
    error = model_bench.wake_error_pct({"pgood": TT_TRANSISTOR_PGOOD}, found)
    assert error == pytest.approx(100 * (40.17 - 31.27) / 40.17, abs=0.8)
    assert error > 15


def test_defaults_wake_uses_no_parameter_file(tmp_path):
    model = model_with_defaults(tmp_path, CASES / "model_params_stale.svh")
    folder = tmp_path / "stale"
    folder.mkdir()
    (folder / "model_params.svh").write_text(model_bench.parameter_file({"t_ldo_delay_s": 30e-6}))
    found = model_bench.defaults_wake(folder, TT_SETTINGS, model)
    assert found["pgood"] == pytest.approx(31.27e-6, abs=0.3e-6)
    assert "no overrides" in (folder / "model_params.svh").read_text()


def test_defaults_wake_without_a_model_or_a_transistor_time_fails(tmp_path):
    with pytest.raises(BenchError, match="iverilog failed"):
        model_bench.defaults_wake(tmp_path / "none", TT_SETTINGS, tmp_path / "missing.sv")
    with pytest.raises(BenchError, match="EN to PGOOD"):
        model_bench.wake_error_pct({"pgood": 0.0}, {"pgood": 30e-6})


# ---------------------------------------------------------------- por's block run

def test_por_figures_known_answer():
    found = model_bench.por_figures((CASES / "model_por_run_output.txt").read_text())
    assert found["por_fall_v"] == pytest.approx(0.985158)
    assert found["t_por_fall_s"] == pytest.approx(0.814627e-6)
    assert found["por_release_static_v"] == pytest.approx(1.22017)


def test_por_figures_take_the_echo_after_the_measure():
    text = "level_v             =  9.0e-01\nrelease_v = 1.2\nlevel_v = 0.95\ndelay_us = 0.5\n"
    assert model_bench.por_figures(text)["por_fall_v"] == pytest.approx(0.95)


def test_por_without_a_fall_fails():
    # a por whose rdy follows VPUMP: the deck's measures find nothing and its echoes print no value
    with pytest.raises(BenchError, match="rdy never fell"):
        model_bench.por_figures((CASES / "model_por_no_fall_output.txt").read_text())
    with pytest.raises(BenchError, match="rdy never fell"):
        model_bench.por_figures("release_v = 1.2\nlevel_v = 0.95\n")


def test_por_level_above_release_or_negative_delay_fails():
    with pytest.raises(BenchError, match="not between"):
        model_bench.por_figures("release_v = 0.9\nlevel_v = 0.95\ndelay_us = 0.5\n")
    with pytest.raises(BenchError, match="outside"):
        model_bench.por_figures("release_v = 1.2\nlevel_v = 0.95\ndelay_us = -0.5\n")


def test_por_deck_leaves_the_header_values_to_the_header():
    deck = model_bench.por_deck(DeckCorner, ".param vdd=0.575 vref=0.5 t1=8u\n.param ibias=100n iload=2u\nvpump vpump 0 1\n")
    lines = deck.splitlines()
    assert lines[0].startswith("*")
    assert lines[1:3] == ['.include "/kit/header.spice"', '.include "/cells/netlist.spice"']
    assert lines[3:] == [".param t1=8u", "vpump vpump 0 1"]


# ---------------------------------------------------------------- deck values

def test_spice_numbers_and_sums():
    assert model_bench.spice_number("5u") == pytest.approx(5e-6)
    assert model_bench.spice_number("1meg") == pytest.approx(1e6)
    assert model_bench.spice_number("2m") == pytest.approx(2e-3)
    assert model_bench.spice_number("0.40") == pytest.approx(0.4)
    assert model_bench.spice_number("{t1}") is None
    values = {"t_back": 131e-6, "vdd": 0.55}
    assert model_bench.deck_expression("{t_back-1u}", values) == pytest.approx(130e-6)
    assert model_bench.deck_expression("{t_back + 20n}", values) == pytest.approx(131.02e-6)
    assert model_bench.deck_expression("{vdd}", values) == pytest.approx(0.55)
    for bad in ("{t_back*2}", "{t_fade}", "{}", "x1"):
        with pytest.raises(BenchError):
            model_bench.deck_expression(bad, values)


def test_brownout_stimulus_from_the_deck():
    found = model_bench.brownout_stimulus(BrownoutCorner, model_bench.BROWNOUT_DECK.read_text())
    times = [moment for moment, _ in found["voc"]]
    levels = [level for _, level in found["voc"]]
    assert times == pytest.approx([0, 90e-6, 91e-6, 130e-6, 131e-6])
    assert levels == pytest.approx([0.575, 0.575, 0.40, 0.40, 0.575])
    assert found["en"] == [(pytest.approx(5.01e-6), 1)]
    assert (found["fade"], found["back"], found["stop"]) == pytest.approx((90e-6, 131e-6, 241e-6))


def test_brownout_stimulus_without_a_value_fails():
    text = model_bench.BROWNOUT_DECK.read_text()
    with pytest.raises(BenchError, match="t_back"):
        model_bench.brownout_stimulus(BrownoutCorner, text.replace("t_back=131u", "t_back={t_fade+41u}"))
    with pytest.raises(BenchError, match="vrect"):
        model_bench.brownout_stimulus(BrownoutCorner, text.replace("vrect rect 0 pwl", "vrect rect 0 dc"))


# ---------------------------------------------------------------- re-enable, LDO restart and pull-down

def reenable_waves(back_to_pgood=30e-6, pgood_first=40e-6):
    time = np.arange(0, 120e-6, 10e-9)
    enable = np.where((time >= 5e-6) & ~((time >= 60e-6) & (time < 62e-6)), 0.55, 0.0)
    pgood = np.where(((time >= 5e-6 + pgood_first) & (time < 60e-6)) | (time >= 62e-6 + back_to_pgood), 1.0, 0.0)
    return time, enable, pgood


def test_reenable_interval_known_answer():
    time, enable, pgood = reenable_waves()
    fall, back, interval = model_bench.reenable_interval(time, enable, pgood, 5e-6)
    assert fall == pytest.approx(60e-6, abs=10e-9)
    assert back == pytest.approx(62e-6, abs=10e-9)
    assert interval == pytest.approx(30e-6, abs=20e-9)


def test_reenable_needs_regulation_first_and_a_second_pgood():
    time, enable, pgood = reenable_waves(pgood_first=70e-6)
    with pytest.raises(BenchError, match="had not risen"):
        model_bench.reenable_interval(time, enable, pgood, 5e-6)
    time, enable, pgood = reenable_waves(back_to_pgood=80e-6)
    with pytest.raises(BenchError, match="PGOOD after EN's return"):
        model_bench.reenable_interval(time, enable, pgood, 5e-6)


def test_interval_error_in_both_orders():
    assert model_bench.interval_error_pct(30e-6, 33e-6, "x") == pytest.approx(10.0)
    assert model_bench.interval_error_pct(33e-6, 30e-6, "x") == pytest.approx(100 * 3 / 33)
    with pytest.raises(BenchError):
        model_bench.interval_error_pct(0.0, 30e-6, "x")


def test_ldo_restart_from_a_charged_vout():
    # rdy at 10 us; VOUT falls from 0.6 V at 30 mV/us until 20 us, then rises at 60 mV/us
    time = np.arange(0, 40e-6, 10e-9)
    vout = np.where(time < 20e-6, 0.6 - 0.03e6 * time, 0.0 + 0.06e6 * (time - 20e-6))
    assert model_bench.ldo_restart(time, vout, 10e-6, 0.06e6) == pytest.approx(20e-6, abs=20e-9)
    # a step of 0.1 V as the LDO restarts is part of the delay: the ramp at the slew starts earlier
    stepped = vout + np.where(time >= 20e-6, 0.1, 0.0)
    assert model_bench.ldo_restart(time, stepped, 10e-6, 0.06e6) == pytest.approx(20e-6 - 0.1 / 0.06e6, abs=20e-9)
    # a slower ramp than the slew starts later
    assert model_bench.ldo_restart(time, vout, 10e-6, 0.12e6) == pytest.approx(20e-6 + 2.5e-6, abs=20e-9)
    with pytest.raises(BenchError):
        model_bench.ldo_restart(time, np.minimum(vout, 0.5), 10e-6, 0.06e6)


def discharge_wave(i0, g, stop=14e-6):
    """VOUT with EN low from 1 us: the bench's load, a divider of 2 MOhm and a pull-down of i0 + g VOUT."""
    step = 2e-9
    time = np.arange(0, stop, step)
    vout, load, level = [], [], 1.0
    for moment in time:
        drawn = level / 1e6 + 1e-6 * (1 - math.exp(-level / 0.05))
        pulled = (i0 + g * level) if moment >= 1e-6 else 0.0
        if moment < 1e-6:
            drawn = 0.0
        level -= (drawn + level / 2e6 + pulled) * step / model_bench.LOAD_C
        vout.append(level)
        load.append(drawn)
    return time, np.array(vout), np.array(load)


def test_discharge_fit_recovers_a_known_pull_down():
    time, vout, load = discharge_wave(1.0e-6, 0.3e-6)
    i0, g = model_bench.discharge_fit(time, vout, load, 1e-6, 13e-6, 2e6)
    assert i0 == pytest.approx(1.0e-6, rel=0.03)
    assert g == pytest.approx(0.3e-6, rel=0.1)


def test_discharge_fit_fails_when_en_returns_too_soon():
    time, vout, load = discharge_wave(1.0e-6, 0.3e-6)
    with pytest.raises(BenchError, match="while EN was low"):
        model_bench.discharge_fit(time, vout, load, 1e-6, 4e-6, 2e6)


# ---------------------------------------------------------------- brown-out figures

def brownout_waves(fall_at=100e-6, rise_at=160e-6):
    time = np.arange(0, 240e-6, 10e-9)
    vout = np.clip(1.0 - np.clip(time - 95e-6, 0, None) * 0.04e6, 0, 1) * (time < 150e-6) + \
        np.clip((time - 150e-6) * 0.1e6, 0, 1) * (time >= 150e-6)
    vpump = vout + 0.1
    pgood = np.where(((time >= 40e-6) & (time < fall_at)) | (time >= rise_at), vout, 0.0)
    return time, vout, pgood, vpump


def test_brownout_figures_known_answer():
    time, vout, pgood, vpump = brownout_waves()
    found = model_bench.brownout_figures(time, vout, pgood, vpump, 90e-6, 131e-6)
    assert found["vout"] == pytest.approx(0.8, abs=1e-3)
    assert found["fall_vout"] == pytest.approx(0.8, abs=1e-3)
    assert found["fall_vpump"] == pytest.approx(0.9, abs=1e-3)
    assert found["recover"] == pytest.approx(29e-6, abs=20e-9)


def test_brownout_figures_fail_without_regulation_or_recovery():
    time, vout, pgood, vpump = brownout_waves()
    with pytest.raises(BenchError, match="not high when the fade started"):
        model_bench.brownout_figures(time, vout, np.where(time < 95e-6, 0.0, pgood), vpump, 90e-6, 131e-6)
    with pytest.raises(BenchError, match="did not rise again"):
        model_bench.brownout_figures(time, vout, np.where(time < 100e-6, pgood, 0.0), vpump, 90e-6, 131e-6)


# ---------------------------------------------------------------- the model in a re-enable and a fade, Icarus

def test_stimulus_testbench_rejects_unordered_points(tmp_path):
    with pytest.raises(BenchError):
        model_bench.stimulus_testbench("x_tb", TT_SETTINGS, [(5e-6, 1)], [(1e-6, 0.5), (0.5e-6, 0.4)], 10e-6)
    with pytest.raises(BenchError):
        model_bench.stimulus_testbench("x_tb", TT_SETTINGS, [(5e-6, 1), (2e-6, 0)], [(0, 0.5)], 10e-6)


def test_model_keeps_its_state_through_a_short_en_low(tmp_path):
    folder = tmp_path / "reenable"
    folder.mkdir()
    (folder / "model_params.svh").write_text("// no overrides: the module's own defaults\n")
    defaults = model_defaults()
    found = model_bench.model_reenable(folder, TT_SETTINGS, 60e-6, 62e-6)
    # VPUMP held through the pulse, and PGOOD back in about rdy's bias wait, the LDO's restart, the ramp
    # from where VOUT fell to, the comparator and four clock edges: far less than a start from rest
    assert found["reenable_vpump"] > defaults["por_rise_v"]
    ramp = (0.91 - found["reenable_vout_min"]) / defaults["ldo_slew_v_per_s"]
    expected = defaults["t_rdy_bias_s"] + defaults["t_ldo_restart_s"] + ramp + defaults["t_cmp_s"] + 3.5e-6
    assert found["reenable"] == pytest.approx(expected, abs=1.5e-6)


def test_model_pgood_falls_in_the_fade_and_returns(tmp_path):
    folder = tmp_path / "fade"
    folder.mkdir()
    (folder / "model_params.svh").write_text("// no overrides: the module's own defaults\n")
    defaults = model_defaults()
    found = model_bench.model_brownout(folder, BrownoutCorner)
    # PGOOD falls by the comparator's falling threshold or by por's brown-out, whichever comes first
    assert found["fall_vout"] >= defaults["pg_k_fall"] * 0.5 - 0.005
    assert found["vout"] == pytest.approx(found["fall_vout"], abs=0.005)
    assert found["fall_vpump"] >= defaults["por_fall_v"] - 0.06
    assert 10e-6 < found["recover"] < 100e-6
    assert found["vpump_min"] < defaults["por_fall_v"]


def test_model_brownout_level_and_delay(tmp_path):
    # por's level set above the VPUMP that regulation needs: rdy, so PGOOD, falls while VOUT still holds,
    # once VPUMP has been below the level for the delay
    for delay in (0.5e-6, 2.5e-6):
        folder = tmp_path / f"delay_{delay * 1e6:g}"
        folder.mkdir()
        (folder / "model_params.svh").write_text(model_bench.parameter_file({"por_fall_v": 1.2, "t_por_fall_s": delay}))
        found = model_bench.model_brownout(folder, BrownoutCorner)
        time, _, _, _, _, vout, pgood, vpump, _, _, _ = model_bench.read_model_waves(folder / "brownout_tb_wave.txt")
        below = model_bench.first_after(model_bench.falling(time, vpump, 1.2), 90e-6)
        fall = model_bench.first_after(model_bench.falling(time, pgood - vout / 2, 0.0), 90e-6)
        assert fall - below == pytest.approx(delay, abs=50e-9)
        # PGOOD fell by por, well above the comparator's falling threshold
        assert found["fall_vout"] > model_defaults()["pg_k_fall"] * 0.5 + 0.05
        assert found["fall_vpump"] == pytest.approx(float(np.interp(fall, time, vpump)), abs=1e-3)


KIT_LIB = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "sky130A" / "libs.tech" / "combined" / "sky130.lib.spice"


@pytest.mark.skipif(not KIT_LIB.is_file(), reason="the sky130 kit is not installed here")
def test_por_run_with_a_por_that_never_falls_fails(tmp_path):
    # the project's por deck through ngspice, on a por whose rdy follows VPUMP
    header = tmp_path / "header.spice"
    header.write_text(f'* kit\n.lib "{KIT_LIB}" tt\n.param vdd=0.575 vref=0.5 ibias=1e-07 iload=2e-06\n')

    class Corner:
        netlist = str(CASES / "model_por_never_falls.spice")
        folder = tmp_path

    Corner.header = str(header)
    with pytest.raises(BenchError, match="rdy never fell in the por run"):
        model_bench.run_por(Corner)
