"""Real-number model bench"""

import math
import re
import resource
import subprocess
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
from ldo_bench import BenchError, environment, figures, simulate  # noqa: E402
from thevenin import FitError, fit  # noqa: E402
from wake_post import WaveError, read_columns  # noqa: E402

ROOT = Path(__file__).resolve().parents[1]

# oscillator run: EN at 1 us, then one window a point; the table's VIN points run downwards
EN_AT = 1e-6
LOGIC_FLOOR_V = 0.3
OSC_START = 12e-6
OSC_WINDOW = 6e-6
OSC_SETTLE = 2e-6
OSC_TABLE_VIN = (0.60, 0.56, 0.53, 0.50, 0.48, 0.46, 0.44, 0.42)
OSC_CHECK_VIN = 0.52
IBIAS_SCALES = (0.7, 1.3)

# pump run: a cold start from the rectifier model, then the pin held and the load stepped
PUMP_COLD = 14e-6
PUMP_SETTLE = 2.5e-6
PUMP_SETTLE_PERIODS = 4
PUMP_PERIODS = 2
PUMP_VIN = (0.60, 0.54, 0.48)
PUMP_VIN_LOW = 0.42
PUMP_LOADS = (0.0, 6e-6, 12e-6)
PUMP_LOADS_LOW = (0.0, 3e-6, 6e-6)
PUMP_DRIFT_MAX = 0.01
PUMP_SLOW_IBIAS = 0.7
PUMP_FIT_VPUMP_MIN = 0.95
PUMP_LOAD_KNEE = 0.75
PUMP_LOAD_SCALE = 0.05
PUMP_GAIN = 3
PUMP_START_SHARE = 0.05
PUMP_TARGET_SHARE = 0.9
PUMP_CELLS = ("nov", "boost", "pump")

# VPUMP-domain run: the fitted source ramps up from the first clock, EN drops and returns, then the
# source ramps down through dropout and por's fall
VPUMP_RISE = 8e-6
VPUMP_HOLD = 55e-6
VPUMP_OFF = 10e-6
VPUMP_DOWN = 40e-6
VPUMP_LOW = 0.2
RESERVOIR_LEVELS = (0.3, 0.9)
DROPOUT_MV = 20
# the LDO's restart: the model's ramp from VOUT's lowest meets the run's VOUT this far above it
RESTART_RISE_V = 0.3
# VOUT's fall with EN low: the LDO's pull-down is measured in these two windows (V, from and to)
DISCHARGE_WINDOWS = ((0.95, 0.80), (0.75, 0.60))

# VOUT levels: the LDO has started, PGOOD's nominal threshold; the bench's load capacitance
LDO_START_V = 0.05
PGOOD_LEVEL_V = 0.91
LOAD_C = 50e-12
PGOOD_RISE_V = 0.5
LDO_TAU = 0.5e-6

# wake-up: EN rises at WAKE_EN, the run lasts WAKE_SPAN after it at most. Then a quick re-enable in the
# same run: REENABLE_AFTER after PGOOD first passes PGOOD_RISE_V (regulated), EN falls for REENABLE_WIDTH;
# the run lasts REENABLE_SPAN after EN's return at most, and the transistor run stops WAKE_AFTER_PGOOD
# after PGOOD's second rise, since only the intervals up to PGOOD are compared
WAKE_EN = 5e-6
WAKE_SPAN = 70e-6
WAKE_AFTER_PGOOD = 3e-6
REENABLE_AFTER = 8e-6
REENABLE_WIDTH = 2e-6
REENABLE_SPAN = 60e-6

# the whole-circuit brown-out bench, whose fade the model runs; its .param lines give the times and levels
BROWNOUT_DECK = ROOT / "benches" / "brownout.sp"
BROWNOUT_PARAMS = ("t_en", "t_fade", "t_back", "t_stop", "v_fade")

# por's block run: the project's por bench (static release and brown-out levels, the fall's delay at 45 mV/us)
POR_DECK = ROOT / "benches" / "por.sp"
# the header sets these, as signoff does for a deck bench
HEADER_PARAMS = ("vdd", "vref", "ibias", "iload")

# the module's parameter defaults are this corner's fit (make model-params)
DEFAULTS_CORNER = "tt"
PARAMS_MAKE = "make model-params"

# solver setting of every run that holds the controller: the project's one file
CTRL_SOLVER = f'.include "{ROOT / "spice" / "solver.spice"}"'

# the model's oscillator table has this many points
OSC_SLOTS = 8

# PGOOD run: VOUT from the low level to the high one and back, each way in PGOOD_RAMP_TIME
PGOOD_RAMP = (0.97, 0.85)
PGOOD_RAMP_TIME = 80e-6


def rising(time, values, level):
    """Interpolated times at which values rise through level."""
    time = np.asarray(time, dtype=float)
    values = np.asarray(values, dtype=float)
    level = np.broadcast_to(np.asarray(level, dtype=float), values.shape)
    above = values > level
    index = np.nonzero(~above[:-1] & above[1:])[0]
    span = values[index + 1] - values[index] - (level[index + 1] - level[index])
    share = (level[index] - values[index]) / np.where(span == 0, 1, span)
    return time[index] + share * (time[index + 1] - time[index])


def falling(time, values, level):
    """Interpolated times at which values fall through level."""
    return rising(time, -np.asarray(values, dtype=float), -np.asarray(level, dtype=float))


def first_after(moments, start):
    """The first of moments at or after start, or None."""
    later = [moment for moment in moments if moment >= start]
    return later[0] if later else None


def window_mean(time, values, start, stop):
    """Time average of a sampled signal between start and stop (trapezoids)."""
    time = np.asarray(time, dtype=float)
    values = np.asarray(values, dtype=float)
    if not time[0] <= start < stop <= time[-1]:
        raise BenchError(f"the window {start:g} to {stop:g} s lies outside the run ({time[0]:g} to {time[-1]:g} s)")
    inside = (time > start) & (time < stop)
    points = np.concatenate(([start], time[inside], [stop]))
    samples = np.interp(points, time, values)
    return float(np.sum((samples[1:] + samples[:-1]) * np.diff(points)) / 2 / (stop - start))


def clock_frequency(time, clock, level, start, stop, periods=None):
    """Mean frequency of the clock's rising crossings of level inside start to stop: over every whole
    period there, or over the first given number of periods; None when the clock ran fewer."""
    moments = [moment for moment in rising(time, clock, level) if start <= moment <= stop]
    count = len(moments) - 1 if periods is None else periods
    if count < 2 or len(moments) < count + 1:
        return None
    return count / (moments[count] - moments[0]), moments[0], moments[count]


# ---------------------------------------------------------------- corner and decks

class Corner:
    """The corner signoff gives the command, from its environment."""

    def __init__(self):
        self.name = environment("SIGNOFF_CORNER")
        self.header = environment("SIGNOFF_HEADER")
        self.netlist = environment("SIGNOFF_NETLIST")
        self.folder = Path(environment("SIGNOFF_DIR"))
        self.vdd = number("SIGNOFF_VDD")
        self.ibias = number("SIGNOFF_IBIAS")
        self.vref = number("SIGNOFF_VREF")
        self.iload = number("SIGNOFF_ILOAD")
        for path in (self.header, self.netlist):
            if not Path(path).is_file():
                raise BenchError(f"{path} does not exist")


def number(name):
    text = environment(name)
    try:
        return float(text)
    except ValueError:
        raise BenchError(f"{name} is not a number: {text!r}") from None


def pwl(points):
    """An ngspice pwl() of (time, value) steps, each held until the next with a 20 ns edge."""
    words = []
    for index, (moment, value) in enumerate(points):
        if index:
            words.append(f"{moment:.6g} {points[index - 1][1]:.6g}")
            moment += 20e-9
        words.append(f"{moment:.6g} {value:.6g}")
    return "pwl(" + " ".join(words) + ")"


def host_lines(rectifier="{vdd}", ibias="{ibias}", en_at=EN_AT, gate=None):
    """Rectifier model, EN from the harvester rail at en_at (and while the node gate is high, if given),
    IBIAS from a host rail."""
    gated = f" * v({gate})" if gate else ""
    return f"""* rectifier model
vrect rect 0 {rectifier}
rrect rect vin 1k
cvin vin 0 200p
vpin vin vin_pin 0

* host: EN follows the pin, IBIAS from a host rail
ben_host en_host 0 v = v(vin) * v(en_wave){gated}
ven_wave en_wave 0 pwl(0 0 {en_at:g} 0 {en_at + 20e-9:g} 1)
ren en_host en 10k
vhost host_rail 0 1.2
ibias host_rail ibias {ibias}
"""


# ---------------------------------------------------------------- oscillator

def osc_windows(corner):
    """(start, VIN, IBIAS) of each window: the table downwards at the corner's IBIAS, then the checks."""
    points = [(vin, 1.0) for vin in OSC_TABLE_VIN]
    for vin in (corner.vdd, OSC_CHECK_VIN):
        points += [(vin, 1.0)] + [(vin, scale) for scale in IBIAS_SCALES]
    return [(OSC_START + index * OSC_WINDOW, vin, scale * corner.ibias) for index, (vin, scale) in enumerate(points)]


def osc_deck(corner, windows):
    stop = windows[-1][0] + OSC_WINDOW
    rectifier = pwl([(0, corner.vdd)] + [(start, vin) for start, vin, _ in windows])
    ibias = pwl([(0, corner.ibias)] + [(start, current) for start, _, current in windows])
    return f"""* oscillator block run: frequency against VIN and IBIAS, EN to the first clock
.include "{corner.header}"
.include "{corner.netlist}"

{host_lines(rectifier, ibias)}
* VPUMP-side ends of the bias sinks
vsinks sinks 0 1.2

* cells: the ring loaded by nov
xbias vin_pin 0 en ibias en_i enb pbias sinks sinks sinks bias
xosc vin_pin 0 en_i enb ibias pbias ck osc
xnov vin_pin 0 enb ck b1 b2 na nb nov

.tran 5n {stop:.6g}
.control
set num_threads=1
run
wrdata osc_wave.txt v(vin_pin) v(ck) v(en)
.endc
.end
"""


def osc_analysis(corner, windows, time, vin, clock, enable):
    """Frequency of each window, EN to the first clock, and the model's oscillator parameters."""
    en_rise, first = first_clock(time, enable, clock, vin)
    if first > windows[0][0]:
        raise BenchError("no clock before the first window of the oscillator run")
    measured = []
    for start, level, current in windows:
        stop = start + OSC_WINDOW
        mean_vin = window_mean(time, vin, start + OSC_SETTLE, stop)
        found = clock_frequency(time, clock, 0.5 * mean_vin, start + OSC_SETTLE, stop)
        measured.append((mean_vin, current, found[0] if found else 0.0))
    return en_rise, first - en_rise, measured


def osc_fit(corner, measured):
    """Table of frequency against VIN at the corner's IBIAS, the stop level, and the IBIAS exponent.

    The table holds the running points of the downward sweep, lowest VIN first; the clock is taken to
    stop below the midpoint between the lowest running point and the next stopped one (or below the
    lowest point, if every point ran). Frequency scales as IBIAS to the power k_ibias."""
    table = measured[:len(OSC_TABLE_VIN)]
    running = [(vin, hertz) for vin, _, hertz in table if hertz > 0]
    if not running or table[0][2] <= 0:
        raise BenchError(f"the ring did not run at VIN {table[0][0]:.3f} V")
    lowest = min(vin for vin, _ in running)
    stopped = [vin for vin, _, hertz in table if hertz <= 0 and vin < lowest]
    vin_stop = (lowest + max(stopped)) / 2 if stopped else lowest
    running.sort()

    # IBIAS exponent: least squares through the table's own value
    # a check point where the ring stopped is left out of both
    checks = [(vin, current, hertz) for vin, current, hertz in measured[len(OSC_TABLE_VIN):] if hertz > 0 and vin >= vin_stop]
    pairs = [(math.log(current / corner.ibias), math.log(hertz / table_value(running, vin)))
             for vin, current, hertz in checks if abs(current / corner.ibias - 1) > 1e-6]
    if not pairs:
        raise BenchError("the ring ran at no IBIAS check point, so the IBIAS exponent has no fit")
    k_ibias = sum(x * y for x, y in pairs) / sum(x * x for x, _ in pairs)

    # residual over every running check point
    errors = [abs(osc_model(running, vin_stop, k_ibias, corner.ibias, vin, current) / hertz - 1)
              for vin, current, hertz in checks]
    return running, vin_stop, k_ibias, 100 * max(errors)


def table_value(table, x):
    """Linear interpolation in a sorted (x, y) table, held flat beyond its ends."""
    xs = [point[0] for point in table]
    ys = [point[1] for point in table]
    return float(np.interp(x, xs, ys))


def osc_model(table, vin_stop, k_ibias, ibias_ref, vin, ibias):
    """The model's oscillator frequency (Hz)."""
    if vin < vin_stop:
        return 0.0
    return table_value(table, vin) * (ibias / ibias_ref) ** k_ibias


def first_clock(time, enable, clock, vin, released=True):
    """EN's rise (half its high level) and the first clock. The ring is released with its output going
    high, so its first clock is the first rising edge after its first fall after EN; the model's clock
    has no such release edge (released=False), and its first clock is its first rising edge."""
    enable = np.asarray(enable, dtype=float)
    en_rise = first_after(rising(time, enable, 0.5 * max(enable)), time[0])
    if en_rise is None:
        raise BenchError("EN never rose")
    half = 0.5 * np.asarray(vin, dtype=float)
    start = first_after(falling(time, clock, half), en_rise) if released else en_rise
    rise = first_after(rising(time, clock, half), start) if start is not None else None
    if rise is None:
        raise BenchError("the ring never ran after EN rose")
    return en_rise, rise


def logic_level(supply):
    """Half of a logic signal's own supply, and never under LOGIC_FLOOR_V, so that a signal on a supply
    still near 0 V is not read as high."""
    return np.maximum(0.5 * np.asarray(supply, dtype=float), LOGIC_FLOOR_V)


def run_osc(corner):
    windows = osc_windows(corner)
    simulate(osc_deck(corner, windows), corner.folder, "osc_run")
    time, (vin, clock, enable) = read_waves(corner.folder / "osc_wave.txt", 3)
    en_rise, first_clock, measured = osc_analysis(corner, windows, time, vin, clock, enable)
    for vin, current, hertz in measured:
        print(f"osc_point = {vin:.4f} {current * 1e9:.4g} {hertz / 1e6:.4f}")
    table, vin_stop, k_ibias, residual = osc_fit(corner, measured)
    return {"table": table, "vin_stop": vin_stop, "k_ibias": k_ibias, "residual_pct": residual,
            "first_clock": first_clock}


def read_waves(path, count):
    """wrdata's columns: time and the first count signals."""
    try:
        time, columns = read_columns(path)
    except (WaveError, OSError) as error:
        raise BenchError(str(error)) from None
    if len(columns) < count:
        raise BenchError(f"{path} holds {len(columns)} signals, {count} expected")
    return np.asarray(time), [np.asarray(column) for column in columns[:count]]



# ---------------------------------------------------------------- pump

def pump_windows(corner, osc):
    """(start, length, settling, VIN, IBIAS, load) of each window after the cold start. The strong combinations
    come first and the weakest last, loads rising within each, so that a pump that cannot carry a load
    spoils no later window; the first window of each combination settles twice as long, and every window
    at least PUMP_SETTLE_PERIODS clock periods, since the pump's settling follows its period. Each window
    then holds PUMP_PERIODS whole periods of the clock the oscillator run predicts, and one more for
    the phase."""
    low = max(PUMP_VIN_LOW, osc["vin_stop"] + 0.015)
    combos = [(PUMP_VIN[0], 1.0, PUMP_LOADS), (PUMP_VIN[1], 1.0, PUMP_LOADS), (PUMP_VIN[0], PUMP_SLOW_IBIAS, PUMP_LOADS),
              (PUMP_VIN[2], 1.0, PUMP_LOADS_LOW), (PUMP_VIN[2], PUMP_SLOW_IBIAS, PUMP_LOADS_LOW)]
    if low < PUMP_VIN[-1] - 0.01:
        combos.append((low, 1.0, PUMP_LOADS_LOW))
    start = EN_AT + osc["first_clock"] + PUMP_COLD
    hold = start
    windows = []
    for vin, scale, loads in combos:
        hertz = osc_model(osc["table"], osc["vin_stop"], osc["k_ibias"], corner.ibias, vin, scale * corner.ibias)
        for index, load in enumerate(loads):
            settle = max(PUMP_SETTLE, PUMP_SETTLE_PERIODS / max(hertz, 0.3e6)) * (2 if index == 0 else 1)
            length = settle + (PUMP_PERIODS + 1.5) / max(hertz, 0.3e6)
            windows.append((start, length, settle, vin, scale * corner.ibias, load))
            start += length
    return hold, windows


def pump_deck(corner, hold, windows):
    stop = windows[-1][0] + windows[-1][1]
    level = pwl([(0, corner.vdd)] + [(start, vin) for start, _, _, vin, _, _ in windows])
    ibias = pwl([(0, corner.ibias)] + [(start, current) for start, _, _, _, current, _ in windows])
    load = pwl([(0, 0)] + [(start, amps * 1e6) for start, _, _, _, _, amps in windows])
    return f"""* pump block run: cold start, then the pump's output against VIN, clock frequency and load
.include "{corner.header}"
.include "{corner.netlist}"
.include "{ROOT}/spice/front.spice"

{host_lines("{vdd}", ibias)}
* pin held at each window's level once the cold start is over
vhold_on hold_on 0 pwl(0 0 {hold:.6g} 0 {hold + 20e-9:.6g} 1)
vlevel level 0 {level}
bhold vin 0 i = v(hold_on) * (v(vin) - v(level)) / 10

* clock chain, booster and pump with its reservoir
xfront vin_pin 0 en ibias vpump en_i enb vpump vpump vpump front

* load in uA, falling to zero below PUMP_LOAD_KNEE so that a weak corner's pump does not collapse
vload_ua load_ua 0 {load}
bload vpump 0 i = v(load_ua) * 1e-6 * (1 - exp(-max(v(vpump) - {PUMP_LOAD_KNEE:g}, 0) / {PUMP_LOAD_SCALE:g}))

.tran 5n {stop:.6g}
.control
set num_threads=1
option method=gear
run
wrdata pump_wave.txt v(vin_pin) i(vpin) v(vpump) v(xfront.ck) v(en)
.endc
.end
"""


def pump_points(windows, time, vin, ivin, vpump, clock):
    """(VIN, f, load, VPUMP, VIN current) of each window over whole clock periods, and its (VIN level,
    IBIAS). A window whose clock stopped, or whose VPUMP still moved by more than PUMP_DRIFT_MAX from
    one period to the next, is left out."""
    points, keys = [], []
    for start, length, settle, level, current, load in windows:
        found = clock_frequency(time, clock, 0.5 * level, start + settle, start + length, PUMP_PERIODS)
        if found is None:
            print(f"pump window at {level:.3f} V and {load * 1e6:.3g} uA: the clock stopped, left out")
            continue
        hertz, begin, end = found
        middle = (begin + end) / 2
        drift = window_mean(time, vpump, middle, end) - window_mean(time, vpump, begin, middle)
        if abs(drift) > PUMP_DRIFT_MAX:
            print(f"pump window at {level:.3f} V and {load * 1e6:.3g} uA: VPUMP still moved {1e3 * drift:.3g} mV "
                  "a period, left out")
            continue
        drawn = load * window_mean(time, load_shape(vpump), begin, end)
        points.append((window_mean(time, vin, begin, end), hertz, drawn, window_mean(time, vpump, begin, end),
                       window_mean(time, ivin, begin, end)))
        keys.append((level, current))
    return points, keys


def load_shape(vpump):
    """Share of its set current that the pump run's load draws at each VPUMP."""
    return 1 - np.exp(-np.maximum(np.asarray(vpump, dtype=float) - PUMP_LOAD_KNEE, 0) / PUMP_LOAD_SCALE)


def pump_fit(points):
    """Voc = a0 + a1 VIN + a2 f and Rout = r1 / f + r2 f / (VIN - v_knee), by least squares over every
    point with VPUMP at PUMP_FIT_VPUMP_MIN or more; v_knee is the best of a grid. The first term of
    Rout is the flying capacitors' charge sharing, the second the share of each period lost to the clock
    edges, which grows with frequency and as VIN falls. The switching current Isw = s0 + s1 VIN f is
    the VIN current less PUMP_GAIN times the load. f is in MHz."""
    used = [point for point in points if point[3] >= PUMP_FIT_VPUMP_MIN]
    if len({(round(vin, 2), round(hertz, -4)) for vin, hertz, _, _, _ in used}) < 4 or len(used) < 8:
        raise BenchError(f"the pump fit has {len(used)} usable points; the pump or its clock failed")
    vin, hertz, load, vpump, ivin = (np.array(column) for column in zip(*used))
    mhz = hertz / 1e6
    best = None
    for knee in np.arange(0.20, min(vin) - 0.029, 0.01):
        rows = np.column_stack([np.ones_like(vin), vin, mhz, -load / mhz, -load * mhz / (vin - knee)])
        coefficients, *_ = np.linalg.lstsq(rows, vpump, rcond=None)
        residual = float(np.max(np.abs(rows @ coefficients - vpump)))
        if coefficients[3] > 0 and coefficients[4] >= 0 and (best is None or residual < best[0]):
            best = (residual, knee, coefficients)
    if best is None:
        raise BenchError("the pump fit found no output resistance that falls with frequency")
    residual, knee, (a0, a1, a2, r1, r2) = best
    switching = ivin - PUMP_GAIN * load
    rows = np.column_stack([np.ones_like(vin), vin * mhz])
    (s0, s1), *_ = np.linalg.lstsq(rows, switching, rcond=None)
    switching_residual = float(np.max(np.abs(rows @ np.array([s0, s1]) - switching)))
    return {"voc0_v": float(a0), "voc_per_vin": float(a1), "voc_per_mhz_v": float(a2), "r_ssl_ohm_mhz": float(r1),
            "r_edge_ohm_v_per_mhz": float(r2), "v_knee_v": float(knee), "isw0_a": float(s0),
            "isw_a_per_v_mhz": float(s1), "residual_v": residual, "isw_residual_a": switching_residual,
            "used": len(used)}


def pump_model(values, vin, hertz):
    """The model's open-circuit voltage (V) and output resistance (Ohm) of the charged pump."""
    mhz = hertz / 1e6
    voc = values["voc0_v"] + values["voc_per_vin"] * vin + values["voc_per_mhz_v"] * mhz
    rout = values["r_ssl_ohm_mhz"] / mhz + values["r_edge_ohm_v_per_mhz"] * mhz / max(vin - values["v_knee_v"], 0.01)
    return voc, rout


def pump_start(values, osc, corner, cold, tau, begin):
    """VPUMP of the model's pump from begin, the reservoir alone as load, its charge state rising as
    1 - exp(-t / tau); forward Euler on the run's own VIN. Returns the times and VPUMP."""
    step = 10e-9
    moments = np.arange(begin, cold["stop"], step)
    pin = np.interp(moments, cold["time"], cold["vin"])
    level, charge, found = 0.0, 0.0, []
    for volts in pin:
        hertz = osc_model(osc["table"], osc["vin_stop"], osc["k_ibias"], corner.ibias, volts, corner.ibias)
        if hertz > 0:
            charge += (1 - charge) * step / tau
            voc, rout = pump_model(values, volts, hertz)
            level += max(0.0, (voc * charge - level) / rout) * step / values["c_res_f"]
        found.append(level)
    return moments, np.array(found)


def fill_fit(values, osc, corner, cold, release):
    """The pump's start from its cold start. The ring's release edges move charge before its first
    clock, so the model's pump starts when the run's VPUMP passes PUMP_START_SHARE of its settled
    value; the charge-state time constant makes the model's VPUMP cross por's release level (at most
    PUMP_TARGET_SHARE of the settled value) when the run's did (bisection), since rdy follows that
    crossing. Then the charge the cold start drew from VIN beyond the model's pump and switching
    currents, as a capacitance whose charge follows VPUMP (the booster rail and the flying capacitors,
    which rise with the pump). Returns the start after EN, the time constant and the capacitance."""
    time, vpump, stop = cold["time"], cold["vpump"], cold["stop"]
    settled = window_mean(time, vpump, stop - 1e-6, stop)
    begin = crossing(time, vpump, PUMP_START_SHARE * settled, cold["en"], +1, "VPUMP in the pump's cold start")
    level = min(release, PUMP_TARGET_SHARE * settled)
    target = crossing(time, vpump, level, begin, +1, "VPUMP in the pump's cold start")
    low, high = 0.05e-6, 20e-6
    for _ in range(24):
        tau = math.sqrt(low * high)
        moments, model = pump_start(values, osc, corner, cold, tau, begin)
        found = first_after(rising(moments, model, level), begin)
        if found is None or found > target:
            high = tau
        else:
            low = tau
    tau = math.sqrt(low * high)
    moments, model = pump_start(values, osc, corner, cold, tau, begin)
    if first_after(rising(moments, model, level), begin) is None:
        raise BenchError(f"the model's pump does not reach {level:.3f} V in the pump's cold start")

    # charge beyond the model's currents, from EN to the end of the cold start
    drawn = window_mean(time, cold["ivin"], cold["en"], stop) * (stop - cold["en"])
    pin = np.interp(moments, time, cold["vin"])
    hertz = np.array([osc_model(osc["table"], osc["vin_stop"], osc["k_ibias"], corner.ibias, volts, corner.ibias)
                      for volts in pin])
    output = np.diff(model, prepend=model[0]) * values["c_res_f"]
    switching = (values["isw0_a"] + values["isw_a_per_v_mhz"] * pin * hertz / 1e6) * (hertz > 0)
    modelled = PUMP_GAIN * float(np.sum(output)) + float(np.sum(switching)) * (moments[1] - moments[0])
    return begin - cold["en"], tau, max(0.0, (drawn - modelled) / float(model[-1] - model[0]))


def combination_sources(points, keys):
    """The Thevenin source of each VIN and IBIAS combination on its own (the LDO benches' fit), over
    its points with VPUMP at PUMP_FIT_VPUMP_MIN or more: (VIN, f, Voc, Rout)."""
    found = []
    for key in dict.fromkeys(keys):
        group = [point for point, own in zip(points, keys) if own == key and point[3] >= PUMP_FIT_VPUMP_MIN]
        if len(group) >= 2:
            voc, rout = fit([(load, vpump) for _, _, load, vpump, _ in group])
            found.append((key[0], float(np.mean([point[1] for point in group])), voc, rout))
    return found


def run_pump(corner, osc):
    """The pump's fit, and its cold start for the charge-state fit that needs the reservoir's value."""
    hold, windows = pump_windows(corner, osc)
    simulate(pump_deck(corner, hold, windows), corner.folder, "pump_run")
    time, (vin, ivin, vpump, clock, enable) = read_waves(corner.folder / "pump_wave.txt", 5)
    points, keys = pump_points(windows, time, vin, ivin, vpump, clock)
    for point in points:
        print("pump_point = {:.4f} {:.4f} {:.3g} {:.4f} {:.4g}".format(point[0], point[1] / 1e6, point[2] * 1e6,
                                                                      point[3], point[4] * 1e6))
    values = pump_fit(points)
    for vin_level, hertz, voc, rout in combination_sources(points, keys):
        print(f"pump_source = {vin_level:.3f} {hertz / 1e6:.4f} {voc:.4f} {rout / 1e3:.4g}")
    en_rise, start = first_clock(time, enable, clock, vin)
    cold = {"time": time, "vin": vin, "ivin": ivin, "vpump": vpump, "en": en_rise, "start": start, "stop": hold}
    return values, cold


# ---------------------------------------------------------------- the top netlist in a deck

def netlist_text(path):
    """A project netlist with $ROOT expanded and its includes inlined, as signoff writes a plain deck."""
    lines = []
    for line in path.read_text().replace("$ROOT", str(ROOT)).splitlines():
        words = line.split()
        if len(words) == 2 and words[0].lower() == ".include":
            lines.append(netlist_text(path.parent / words[1].strip("\"'")))
        else:
            lines.append(line)
    return "\n".join(lines) + "\n"


def top_netlist():
    return netlist_text(ROOT / "spice" / "sieboost.spice")


def beside_top(top_text):
    """What the top netlist defines outside the subcircuit sieboost, such as the co-simulated controller."""
    lines, inside = [], False
    for line in top_text.splitlines():
        if re.match(r"\s*\.subckt\s+sieboost\s", line, re.I):
            inside = True
        elif inside and re.match(r"\s*\.ends\b", line, re.I):
            inside = False
        elif not inside:
            lines.append(line)
    return "\n".join(lines) + "\n"


# ---------------------------------------------------------------- VPUMP domain

def vpump_domain(top_text, dropped=PUMP_CELLS):
    """The top subcircuit without the clock chain's buffer, the booster and the pump, as sieboost_vpump
    with VPUMP as a port: whatever else the top holds stays, so this run follows it."""
    lines = []
    for line in top_text.splitlines():
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:].strip()
        else:
            lines.append(line)
    start = [index for index, line in enumerate(lines) if re.match(r"\s*\.subckt\s+sieboost\s", line, re.I)]
    if len(start) != 1:
        raise BenchError("the top netlist holds no .subckt sieboost")
    body = []
    for line in lines[start[0] + 1:]:
        if re.match(r"\s*\.ends\b", line, re.I):
            break
        words = line.split()
        if words and words[0][0].lower() == "x" and words[-1] in dropped:
            continue
        body.append(line)
    else:
        raise BenchError("the top subcircuit sieboost has no .ends")
    found = {line.split()[-1] for line in lines[start[0] + 1:] if line.split() and line.split()[0][0].lower() == "x"}
    missing = set(dropped) - found
    if missing:
        raise BenchError(f"the top netlist has no instance of {', '.join(sorted(missing))}")
    ports = lines[start[0]].split()[2:]
    header = ".subckt sieboost_vpump " + " ".join(ports + ["VPUMP"])
    return "\n".join([header] + body + [".ends sieboost_vpump"]) + "\n"


def vpump_times(osc):
    """Phases of the VPUMP-domain run."""
    rise = EN_AT + osc["first_clock"]
    return {"rise": rise, "top": rise + VPUMP_RISE, "off": rise + VPUMP_HOLD, "on": rise + VPUMP_HOLD + VPUMP_OFF,
            "down": rise + 2 * VPUMP_HOLD, "stop": rise + 2 * VPUMP_HOLD + VPUMP_DOWN}


def source_at_vdd(corner, osc, pump):
    hertz = osc_model(osc["table"], osc["vin_stop"], osc["k_ibias"], corner.ibias, corner.vdd, corner.ibias)
    return pump_model(pump, corner.vdd, hertz)


def vpump_deck(corner, osc, pump, times):
    voc, rout = source_at_vdd(corner, osc, pump)
    source = (f"pwl(0 0 {times['rise']:.6g} 0 {times['top']:.6g} {voc:.6g} {times['down']:.6g} {voc:.6g} "
              f"{times['stop']:.6g} {VPUMP_LOW:.6g})")
    enable = pwl([(0, 0), (EN_AT, 1), (times["off"], 0), (times["on"], 1)])
    top = top_netlist()
    return f"""* VPUMP-domain block run: por, LDO start-up, quiescent current, power-down, dropout
.include "{corner.header}"
.include "{corner.netlist}"
{beside_top(top)}
{vpump_domain(top)}
* rectifier model, host inputs; EN off and on again while VPUMP is high
vrect rect 0 {{vdd}}
rrect rect vin 1k
cvin vin 0 200p
ben_host en_host 0 v = v(vin) * v(en_wave)
ven_wave en_wave 0 {enable}
ren en_host en 10k
vref_host vref_host 0 {{vref}}
rref vref_host vref 10k
vhost host_rail 0 1.2
ibias host_rail ibias {{ibias}}

* the pump's fitted Thevenin source at the corner's VIN: up from the first clock, held, then down
vsrc src 0 {source}
vsrc_i src src_i 0
rsrc src_i vpump {rout:.6g}
xcres vpump 0 sky130_fd_pr__cap_mim_m3_1 W=29.6 L=20.85 MF=24 m=24

xdut vin 0 vout en vref ibias pgood vpump sieboost_vpump

{load_lines()}
{CTRL_SOLVER}
.tran 5n {times["stop"]:.6g}
.control
set num_threads=1
* ctrl runs as logic: keep trtol at its default (spice/ctrl_cosim.spice)
set xtrtol=7
run
wrdata vpump_wave.txt v(en) v(vpump) i(vsrc_i) v(xdut.rdy) v(vout) i(vload) v(xdut.cmp)
.endc
.end
"""


def load_lines():
    return f"""* load: {LOAD_C * 1e12:g} pF, 1 MOhm and a sink that falls to zero at 0 V
cload vout 0 {LOAD_C:g}
vload vout vout_l 0
rload vout_l 0 1meg
bsink vout_l 0 i = ({{iload - 1u}}) * (1 - exp(-max(v(vout_l), 0) / 0.05))
cpgood pgood 0 0.5p
"""


def crossing(time, values, level, start, direction=+1, what="a signal"):
    """The first crossing of level at or after start, rising or falling; a missing one fails the run."""
    moments = rising(time, values, level) if direction > 0 else falling(time, values, level)
    found = first_after(moments, start)
    if found is None:
        raise BenchError(f"{what} never {'rose' if direction > 0 else 'fell'} through its level after {start * 1e6:.4g} us")
    return found


def vpump_analysis(corner, times, waves, divider_ohm, vth_rise):
    """por, LDO and VPUMP-domain parameters from the VPUMP-domain run."""
    time, enable, vpump, source, ready, vout, load, compare = waves
    half = logic_level(vpump)
    ready_rise = crossing(time, ready, half, times["rise"], +1, "rdy")
    vout_start = crossing(time, vout, LDO_START_V, ready_rise, +1, "VOUT")
    vout_good = crossing(time, vout, PGOOD_LEVEL_V, vout_start, +1, "VOUT")
    vout_threshold = crossing(time, vout, vth_rise, vout_start, +1, "VOUT")
    compare_rise = crossing(time, compare, half, vout_start, +1, "the comparator")

    # reservoir: source current over VPUMP's slope while it rises, before rdy
    low, high = (first_after(rising(time, vpump, level), times["rise"]) for level in RESERVOIR_LEVELS)
    if low is None or high is None or not low < high < ready_rise:
        raise BenchError("VPUMP did not rise through {} V and {} V before rdy".format(*RESERVOIR_LEVELS))
    slope = (np.interp(high, time, vpump) - np.interp(low, time, vpump)) / (high - low)
    reservoir = window_mean(time, source, low, high) / slope

    # regulation and quiescent current over the last microseconds before EN falls
    begin, end = times["off"] - 3e-6, times["off"] - 0.5e-6
    regulated = window_mean(time, vout, begin, end)
    quiescent = window_mean(time, source, begin, end) - window_mean(time, load, begin, end) - regulated / divider_ohm

    # current limit: the largest pass current over any 0.5 us of the start-up
    step = 0.1e-6
    moments = np.arange(vout_start - 1e-6, compare_rise, step)
    passing = np.interp(moments, time, source) - quiescent
    limit = float(np.max(np.convolve(passing, np.ones(5) / 5, mode="valid")))

    # EN low: VPUMP-domain current, and the LDO's pull-down on VOUT in two windows of its fall
    off_from, off_to = times["off"] + 0.5 * VPUMP_OFF, times["on"] - 0.5e-6
    off_ohm = window_mean(time, vpump, off_from, off_to) / window_mean(time, source, off_from, off_to)
    discharge = discharge_fit(time, vout, load, times["off"], times["on"], divider_ohm)

    # EN high again with VPUMP high: rdy waits for the bias, then the LDO restarts from where VOUT has
    # fallen to
    en_again = crossing(time, enable, 0.5 * corner.vdd, times["on"] - 0.1e-6, +1, "EN")
    ready_again = crossing(time, ready, half, en_again, +1, "rdy")
    slew = (PGOOD_LEVEL_V - LDO_START_V) / (vout_good - vout_start)
    restart = ldo_restart(time, vout, ready_again, slew)

    # dropout, then por's fall, as the source ramps down
    down_level = float(np.interp(times["down"], time, vout))
    dropped = crossing(time, vout, down_level - DROPOUT_MV / 1e3, times["down"], -1, "VOUT")
    out_current = float(np.interp(dropped, time, load)) + (down_level - DROPOUT_MV / 1e3) / divider_ohm
    dropout_ohm = (float(np.interp(dropped, time, vpump)) - down_level + DROPOUT_MV / 1e3) / out_current
    # por's brown-out as the source ramps down: the model's level and delay come from por's own run, and
    # this one shows the same fall inside the domain; a por whose rdy holds fails the run
    ready_fall = first_after(falling(time, ready, half), times["down"])
    if ready_fall is None:
        raise BenchError(f"rdy never fell as VPUMP ramped down to {VPUMP_LOW:g} V in the VPUMP-domain run: "
                         "por has no brown-out level")
    fall_slope = float(np.interp(ready_fall - 0.5e-6, time, vpump) - np.interp(ready_fall + 0.5e-6, time, vpump)) / 1e-6

    return {"c_res_f": reservoir, "por_rise_v": float(np.interp(ready_rise, time, vpump)),
            "por_fall_ramp_v": float(np.interp(ready_fall, time, vpump)), "por_fall_ramp_v_per_s": fall_slope,
            "t_rdy_bias_s": ready_again - en_again, "t_ldo_restart_s": restart - ready_again,
            "t_ldo_delay_s": vout_start - ready_rise, "ldo_slew_v_per_s": slew,
            "ldo_i_limit_a": limit, "ldo_k_reg": regulated / corner.vref, "ldo_iq_a": quiescent,
            "ldo_r_dropout_ohm": dropout_ohm, "vpump_r_off_ohm": off_ohm, "ldo_i_discharge_a": discharge[0],
            "ldo_g_discharge_s": discharge[1],
            "t_cmp_s": compare_rise - vout_threshold}


def discharge_fit(time, vout, load, off, on, divider_ohm):
    """The LDO's pull-down with EN low, as i0 + g VOUT: the current in each window of DISCHARGE_WINDOWS is
    VOUT's fall through it times LOAD_C, less the load's mean current and the divider's at its middle; g is
    the line through the two (none below zero), i0 its value at 0 V. Each window must end before EN returns."""
    points = []
    start = off
    for high, low in DISCHARGE_WINDOWS:
        upper = crossing(time, vout, high, start, -1, "VOUT with EN low")
        lower = crossing(time, vout, low, upper, -1, "VOUT with EN low")
        if lower > on:
            raise BenchError(f"VOUT did not fall to {low:g} V while EN was low")
        middle = (high + low) / 2
        current = LOAD_C * (high - low) / (lower - upper) - window_mean(time, load, upper, lower) - middle / divider_ohm
        if current <= 0:
            raise BenchError(f"VOUT fell no faster than its load and divider draw with EN low, from {high:g} to {low:g} V")
        points.append((middle, current))
        start = lower
    (v_high, i_high), (v_low, i_low) = points
    slope = max(0.0, (i_high - i_low) / (v_high - v_low))
    return i_high - slope * v_high, slope


def ldo_restart(time, vout, ready, slew):
    """The LDO's start after rdy rises with VOUT already charged, as the model's ramp sees it: VOUT's lowest
    value between rdy and its next rise through PGOOD_LEVEL_V, then the time at which a ramp at slew from
    that lowest value reaches RESTART_RISE_V above it when VOUT does. The step VOUT takes as the LDO
    restarts is so part of the delay, as the start from rest's is part of its mean slope."""
    time = np.asarray(time, dtype=float)
    vout = np.asarray(vout, dtype=float)
    good = crossing(time, vout, PGOOD_LEVEL_V, ready, +1, "VOUT after rdy's return")
    inside = np.nonzero((time >= ready) & (time <= good))[0]
    lowest = inside[np.argmin(vout[inside])]
    if vout[lowest] + RESTART_RISE_V > PGOOD_LEVEL_V:
        raise BenchError(f"VOUT fell only to {vout[lowest]:.3f} V before the LDO restarted")
    up = crossing(time, vout, vout[lowest] + RESTART_RISE_V, time[lowest], +1, "VOUT after rdy's return")
    return up - RESTART_RISE_V / slew


def run_vpump(corner, osc, pump, pgood):
    times = vpump_times(osc)
    simulate(vpump_deck(corner, osc, pump, times), corner.folder, "vpump_run")
    time, waves = read_waves(corner.folder / "vpump_wave.txt", 7)
    return vpump_analysis(corner, times, [time] + waves, pgood["div_r_ohm"], pgood["vth_rise_v"])


# ---------------------------------------------------------------- PGOOD thresholds

def pgood_deck(corner, osc, pump):
    voc, rout = source_at_vdd(corner, osc, pump)
    top, bottom = PGOOD_RAMP
    ramp = f"pwl(0 {bottom} 5u {bottom} {5e-6 + PGOOD_RAMP_TIME:.6g} {top} {5e-6 + 2 * PGOOD_RAMP_TIME:.6g} {bottom})"
    return f"""* PGOOD block run: comparator thresholds on a slow VOUT ramp, divider current
.include "{corner.header}"
.include "{corner.netlist}"

{host_lines()}
* the pump's fitted Thevenin source at the corner's VIN
vsrc src 0 {voc:.6g}
rsrc src vpump {rout:.6g}
xcres vpump 0 sky130_fd_pr__cap_mim_m3_1 W=29.6 L=20.85 MF=24 m=24
vref_host vref_host 0 {{vref}}
rref vref_host vref 10k

* rdy held high
rrdy vpump rdy 100k

* VOUT ramped up and down through 1 kOhm
vramp ramp 0 {ramp}
rramp ramp vout 1k

* cells: the bias block's sink, the divider and the comparator
xbias vin_pin 0 en ibias en_i enb pbias ib_ldo ib_pg ib_por bias
vsinks vpump ib_ldo 0
vsinkp vpump ib_por 0
xdiv vout 0 fb pg pgl divider
xpg vpump 0 vref pg rdy ib_pg cmp pgl pgood

* next stage: a NAND input and its wire
xmln nand_x cmp 0 0 sky130_fd_pr__nfet_01v8 L=0.15 W=0.65 nf=1 ad=0.19 as=0.19 pd=1.88 ps=1.88 nrd=0.45 nrs=0.45 sa=0 sb=0 sd=0
xmlp nand_y cmp vpump vpump sky130_fd_pr__pfet_01v8 L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0
cwcmp cmp 0 5f

.tran 0.1u {5e-6 + 2 * PGOOD_RAMP_TIME:.6g}
.control
set num_threads=1
run
wrdata pgood_wave.txt v(vout) v(cmp) v(vpump) i(vramp)
.endc
.end
"""


def pgood_analysis(corner, time, vout, compare, vpump, ramp_current):
    half = logic_level(vpump)
    rise = crossing(time, compare, half, 5e-6, +1, "the comparator")
    fall = crossing(time, compare, half, 5e-6 + PGOOD_RAMP_TIME, -1, "the comparator")
    start, stop = 5e-6, time[-1]
    divider = window_mean(time, vout, start, stop) / -window_mean(time, ramp_current, start, stop)
    return {"vth_rise_v": float(np.interp(rise, time, vout)), "vth_fall_v": float(np.interp(fall, time, vout)),
            "div_r_ohm": divider}


def run_pgood(corner, osc, pump):
    simulate(pgood_deck(corner, osc, pump), corner.folder, "pgood_run")
    time, waves = read_waves(corner.folder / "pgood_wave.txt", 4)
    return pgood_analysis(corner, time, *waves)


# ---------------------------------------------------------------- por

def spice_number(text):
    """A SPICE number with its scale suffix (5u, 100n, 1meg, 0.40); None for anything else."""
    found = re.fullmatch(r"([-+]?(?:\d+\.?\d*|\.\d+)(?:e[-+]?\d+)?)(meg|[fpnumkgt])?[a-z]*", text.strip().lower())
    if not found:
        return None
    scale = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3, "meg": 1e6, "g": 1e9, "t": 1e12}
    return float(found.group(1)) * scale.get(found.group(2), 1.0)


def deck_parameters(text, names):
    """The values of the named plain-number .param assignments of a deck; a missing one fails."""
    found = {}
    for line in text.splitlines():
        words = line.split()
        if words and words[0].lower() == ".param":
            for word in words[1:]:
                name, _, value = word.partition("=")
                if name.lower() in names:
                    found[name.lower()] = spice_number(value)
    missing = [name for name in names if found.get(name) is None]
    if missing:
        raise BenchError(f"the deck sets no plain value for {', '.join(missing)}")
    return found


def por_deck(corner, text):
    """The por bench's deck at the corner: the header and the netlist first, then the deck without the
    .param values the header sets, as signoff runs it."""
    lines = ["* por block run for the model: benches/por.sp at the corner",
             f'.include "{corner.header}"', f'.include "{corner.netlist}"']
    for line in text.splitlines():
        words = line.split()
        if words and words[0].lower() == ".param":
            kept = [word for word in words[1:] if word.partition("=")[0].lower() not in HEADER_PARAMS]
            if not kept:
                continue
            line = " ".join([words[0]] + kept)
        lines.append(line)
    return "\n".join(lines) + "\n"


def por_figures(text):
    """release_v, level_v (V) and delay_us from the por run's log: the last value of each (the deck's
    echo after its measure). A missing level or delay means rdy never fell, and fails the run."""
    found = figures(text)
    missing = [name for name in ("level_v", "delay_us") if name not in found]
    if missing:
        raise BenchError(f"rdy never fell in the por run (benches/por.sp): no {' or '.join(missing)}; "
                         "por has no brown-out level")
    if "release_v" not in found:
        raise BenchError("rdy never rose in the por run (benches/por.sp): no release_v")
    release, level, delay = found["release_v"][-1], found["level_v"][-1], found["delay_us"][-1] * 1e-6
    if not 0 < level < release:
        raise BenchError(f"the por run's brown-out level {level:g} V is not between 0 and its release {release:g} V")
    if not 0 <= delay < 20e-6:
        raise BenchError(f"the por run's brown-out delay {delay * 1e6:g} us is outside 0 to 20 us")
    return {"por_release_static_v": release, "por_fall_v": level, "t_por_fall_s": delay}


def run_por(corner):
    """por's brown-out level and its delay, from the project's por bench at the corner."""
    try:
        text = POR_DECK.read_text()
    except OSError as error:
        raise BenchError(f"{POR_DECK}: {error}") from None
    try:
        log = simulate(por_deck(corner, text), corner.folder, "por_run")
    except BenchError as error:
        # the deck's measures failing leave its echoes empty: a por whose rdy never fell
        log = (corner.folder / "por_run.log").read_text() if (corner.folder / "por_run.log").is_file() else ""
        if re.search(r"^\s*(level_v|delay_us)\s*=\s*$", log, re.M):
            raise BenchError(f"rdy never fell in the por run (benches/por.sp), so por has no brown-out level: "
                             f"{error}") from None
        raise
    return por_figures(log)


# ---------------------------------------------------------------- parameters

def model_parameters(corner, osc, pump, pgood, vpump, por):
    """The model's parameters by name, in its own units."""
    table = list(osc["table"])[:OSC_SLOTS]
    table += [table[-1]] * (OSC_SLOTS - len(table))
    values = {}
    for index, (vin, hertz) in enumerate(table):
        values[f"osc_vin{index}_v"] = vin
    for index, (vin, hertz) in enumerate(table):
        values[f"osc_f{index}_hz"] = hertz
    values.update({
        "osc_vin_stop_v": osc["vin_stop"], "osc_k_ibias": osc["k_ibias"], "osc_ibias_ref_a": corner.ibias,
        "t_first_clock_s": osc["first_clock"],
        "pump_voc0_v": pump["voc0_v"], "pump_voc_per_vin": pump["voc_per_vin"],
        "pump_voc_per_mhz_v": pump["voc_per_mhz_v"], "pump_r_ssl_ohm_mhz": pump["r_ssl_ohm_mhz"],
        "pump_r_edge_ohm_v_per_mhz": pump["r_edge_ohm_v_per_mhz"], "pump_v_knee_v": pump["v_knee_v"],
        "pump_t_start_s": pump["t_start_s"], "pump_tau_fill_s": pump["tau_fill_s"], "pump_c_fill_f": pump["c_fill_f"], "pump_isw0_a": pump["isw0_a"],
        "pump_isw_a_per_v_mhz": pump["isw_a_per_v_mhz"], "pump_gain": float(PUMP_GAIN), "c_res_f": vpump["c_res_f"],
        "por_rise_v": vpump["por_rise_v"], "por_fall_v": por["por_fall_v"], "t_por_fall_s": por["t_por_fall_s"],
        "t_rdy_bias_s": vpump["t_rdy_bias_s"],
        "vpump_r_off_ohm": vpump["vpump_r_off_ohm"], "ldo_k_reg": vpump["ldo_k_reg"],
        "t_ldo_delay_s": vpump["t_ldo_delay_s"], "t_ldo_restart_s": vpump["t_ldo_restart_s"],
        "ldo_slew_v_per_s": vpump["ldo_slew_v_per_s"],
        "ldo_i_limit_a": vpump["ldo_i_limit_a"], "ldo_r_dropout_ohm": vpump["ldo_r_dropout_ohm"],
        "ldo_iq_a": vpump["ldo_iq_a"], "ldo_i_discharge_a": vpump["ldo_i_discharge_a"],
        "ldo_g_discharge_s": vpump["ldo_g_discharge_s"], "ldo_tau_s": LDO_TAU,
        "div_r_ohm": pgood["div_r_ohm"], "c_out_f": LOAD_C, "pg_k_rise": pgood["vth_rise_v"] / corner.vref,
        "pg_k_fall": pgood["vth_fall_v"] / corner.vref, "t_cmp_s": vpump["t_cmp_s"]})
    for name, value in values.items():
        if not math.isfinite(value):
            raise BenchError(f"the model parameter {name} is {value}")
    return values


def parameter_file(values):
    """Parameter overrides for the model's instance, included inside #( ... )."""
    return ",\n".join(f"    .{name}({value:.9g})" for name, value in values.items()) + "\n"


def block_runs(corner):
    """Every block run of the model's fit, in order; prints each fit's figures."""
    osc = run_osc(corner)
    pump, cold = run_pump(corner, osc)
    pgood = run_pgood(corner, osc, pump)
    vpump = run_vpump(corner, osc, pump, pgood)
    por = run_por(corner)
    pump["c_res_f"] = vpump["c_res_f"]
    pump["t_start_s"], pump["tau_fill_s"], pump["c_fill_f"] = fill_fit(pump, osc, corner, cold, vpump["por_rise_v"])
    values = model_parameters(corner, osc, pump, pgood, vpump, por)
    (corner.folder / "model_params.svh").write_text(parameter_file(values))
    print(f"osc_fit_resid_pct = {osc['residual_pct']:.4g}")
    print(f"pump_fit_resid_mv = {1e3 * pump['residual_v']:.4g}")
    print(f"pump_isw_resid_ua = {1e6 * pump['isw_residual_a']:.4g}")
    print(f"pump_fit_points = {pump['used']}")
    # por's fall in the VPUMP-domain run's ramp, and where its static level and delay put it at that slope
    print(f"por_release_static_v = {por['por_release_static_v']:.4g}")
    print(f"por_fall_ramp_v = {vpump['por_fall_ramp_v']:.4g}")
    print(f"por_fall_ramp_predicted_v = {por['por_fall_v'] - vpump['por_fall_ramp_v_per_s'] * por['t_por_fall_s']:.4g}")
    for name, value in values.items():
        print(f"param_{name} = {value:.6g}")
    return values


# ---------------------------------------------------------------- wake-up, transistors and model

def wake_deck(corner):
    after, width = REENABLE_AFTER * 1e6, REENABLE_WIDTH * 1e6
    return f"""* whole-circuit wake-up and quick re-enable for the model's comparison
.include "{corner.header}"
.include "{corner.netlist}"
{top_netlist()}
{host_lines(en_at=WAKE_EN, gate="en_gate")}
vref_host vref_host 0 {{vref}}
rref vref_host vref 10k

* EN low for {width:g} us from {after:g} us after PGOOD first rises: a timer (1 V a us) runs while PGOOD is
* high, and on from EN's fall, so the pulse ends on time while PGOOD is low
ctimer timer 0 1p
rtimer timer 0 1e12
btimer 0 timer i = ((v(pgood) > {PGOOD_RISE_V:g}) || (v(timer) > {after:g})) ? 1u : 0
ben_gate en_gate 0 v = 1 - min(max((v(timer) - {after:g}) / 0.02, 0), 1) + min(max((v(timer) - {after + width:g}) / 0.02, 0), 1)

xdut vin_pin 0 vout en vref ibias pgood sieboost

{load_lines()}
{CTRL_SOLVER}
.tran 5n {WAKE_EN + WAKE_SPAN + REENABLE_AFTER + REENABLE_WIDTH + REENABLE_SPAN:.6g}
.control
set num_threads=1
* ctrl runs as logic: keep trtol at its default (spice/ctrl_cosim.spice)
set xtrtol=7
* halt once EN is back, then once PGOOD has risen again, then go on for {WAKE_AFTER_PGOOD * 1e6:g} us
stop when v(timer) > {after + width + 0.1:g}
run
delete all
stop when v(pgood) > {PGOOD_RISE_V:g}
resume
let t_halt = time[length(time) - 1] + {WAKE_AFTER_PGOOD:g}
delete all
stop when time > $&t_halt
resume
wrdata wake_wave.txt v(en) v(xdut.ck) v(xdut.rdy) v(xdut.cmp) v(vout) v(pgood) v(xdut.vpump) v(vin_pin)
.endc
.end
"""


def wake_intervals(time, enable, clock, ready, compare, vout, pgood, vpump, vin, released=True):
    """EN's rise, then the time from it to the first clock, rdy, the comparator, VOUT at PGOOD_LEVEL_V and
    PGOOD (absolute level PGOOD_RISE_V, as the wake bench reads it). Logic signals are read at half of
    their own supply."""
    en_rise, clock_first = first_clock(time, enable, clock, vin, released)
    half = logic_level(vpump)
    return en_rise, {
        "first_clock": clock_first - en_rise,
        "rdy": crossing(time, ready, half, en_rise, +1, "rdy") - en_rise,
        "cmp": crossing(time, compare, half, en_rise, +1, "the comparator") - en_rise,
        "vout91": crossing(time, vout, PGOOD_LEVEL_V, en_rise, +1, "VOUT") - en_rise,
        "pgood": crossing(time, pgood, PGOOD_RISE_V, en_rise, +1, "PGOOD") - en_rise}


def reenable_interval(time, enable, pgood, start):
    """EN's fall after start, its return, and the time from the return to PGOOD's next rise through
    PGOOD_RISE_V; PGOOD must have risen between start and EN's fall. EN is read at half its highest level."""
    time = np.asarray(time, dtype=float)
    enable = np.asarray(enable, dtype=float)
    half = 0.5 * float(np.max(enable))
    fall = crossing(time, enable, half, start, -1, "EN")
    first = first_after(rising(time, pgood, PGOOD_RISE_V), start)
    if first is None or first > fall:
        raise BenchError(f"PGOOD had not risen when EN fell at {fall * 1e6:.4g} us: the re-enable does not start "
                         "from regulation")
    back = crossing(time, enable, half, fall, +1, "EN after its fall")
    return fall, back, crossing(time, pgood, PGOOD_RISE_V, back, +1, "PGOOD after EN's return") - back


def read_model_waves(path):
    """The model testbench's rows: time, EN, clock, rdy, cmp, VOUT, PGOOD, VPUMP, VIN, VIN current, violation."""
    try:
        rows = np.loadtxt(path, ndmin=2)
    except (OSError, ValueError) as error:
        raise BenchError(f"{path}: {error}") from None
    if rows.shape[0] < 3 or rows.shape[1] != 11 or not np.all(np.isfinite(rows)):
        raise BenchError(f"{path}: expected rows of 11 finite numbers, got an array of shape {rows.shape}")
    if np.any(np.diff(rows[:, 0]) <= 0):
        raise BenchError(f"{path}: time does not increase")
    return rows.T


def run_model(folder, testbench, parameters, out, extra=(), model=ROOT / "model" / "sieboost_model.sv", source=None):
    """Compile and run a model testbench with Icarus (model/TESTBENCH.sv, or source); the model's parameters
    come from folder."""
    folder = Path(folder).resolve()
    image = folder / f"{testbench}.vvp"
    sources = [Path(source).resolve() if source else ROOT / "model" / f"{testbench}.sv", Path(model).resolve(),
               ROOT / "model" / "rectifier.sv", ROOT / "rtl" / "ctrl.sv"]
    command = ["iverilog", "-g2012", "-I", str(folder), "-o", str(image)]
    command += [f"-P{testbench}.{name}={value:.9g}" for name, value in parameters.items()]
    print(f"running {testbench}", flush=True)
    for step in (command + [str(source) for source in sources], ["vvp", "-n", str(image), f"+out={Path(out).resolve()}", *extra]):
        try:
            done = subprocess.run(step, cwd=folder, capture_output=True, text=True, timeout=600)
        except (OSError, subprocess.TimeoutExpired) as error:
            raise BenchError(f"{step[0]} failed: {error}") from None
        (folder / f"{testbench}.{step[0]}.log").write_text(done.stdout + done.stderr)
        if done.returncode != 0 or re.search(r"\berror\b|sorry:", done.stdout + done.stderr, re.I):
            raise BenchError(f"{step[0]} failed on {testbench}; see {folder / f'{testbench}.{step[0]}.log'}")
    return done.stdout


def stimulus_testbench(name, settings, en_edges, voc_points, t_stop):
    """A model testbench, module name, for a stimulus of this bench's own: EN set at each (time, 0 or 1)
    of en_edges, the rectifier's open-circuit voltage linear between the (time, V) of voc_points and held
    beyond them. The source (1 kOhm, 200 pF), the load and the rows are model/rectifier.sv's and
    model/wake_tb.sv's; the model's parameters come from model_params.svh on the include path."""
    if not voc_points or any(later[0] <= earlier[0] for earlier, later in zip(voc_points, voc_points[1:])):
        raise BenchError("the open-circuit voltage's points must be given in increasing time")
    if any(later[0] < earlier[0] for earlier, later in zip(en_edges, en_edges[1:])) or (en_edges and en_edges[0][0] < 0):
        raise BenchError("EN's edges must be given in increasing time from 0")
    (t_first, v_first), v_last = voc_points[0], voc_points[-1][1]
    segments = [f"    if (t < {t_first:.9g}) voc_at = {v_first:.9g};"]
    for (t0, v0), (t1, v1) in zip(voc_points, voc_points[1:]):
        segments.append(f"    else if (t < {t1:.9g}) voc_at = {v0:.9g} + ({v1 - v0:.9g}) * (t - {t0:.9g}) / {t1 - t0:.9g};")
    segments.append(f"    else voc_at = {v_last:.9g};")
    steps, now = [], 0.0
    for moment, level in en_edges:
        steps.append(f"    #({(moment - now) * 1e9:.6f}) en = 1'b{1 if level else 0};")
        now = moment
    if t_stop <= now:
        raise BenchError("the model's run must end after EN's last edge")
    return f"""// {name}: generated by scripts/model_bench.py for one run of the model; do not edit
`timescale 1ns / 1ps

module {name};
  localparam real STEP_NS = 10.0;
  localparam real IBIAS_A = {settings["ibias_a"]:.9g};
  localparam real ILOAD_A = {settings["iload_a"]:.9g};
  real vin, voc, vref, ibias, iload, vout, ivin, vpump;
  logic en, pgood, violation, clk, clk_first, rdy, cmp;
  integer file;

  sieboost_model #(
`include "model_params.svh"
  ) dut (
      .vin(vin), .en(en), .vref(vref), .ibias(ibias), .iload(iload), .vout(vout), .pgood(pgood), .ivin(ivin),
      .violation(violation), .vpump(vpump), .clk(clk), .clk_first(clk_first), .rdy(rdy), .cmp(cmp)
  );

  // the rectifier's open-circuit voltage (V) at t (s)
  function automatic real voc_at(input real t);
{chr(10).join(segments)}
  endfunction

  // the source as model/rectifier.sv: voc behind 1 kOhm, 200 pF on the pin
  initial vin = voc_at(0.0);
  always #(STEP_NS) begin
    voc = voc_at($realtime * 1e-9);
    vin = vin + ((voc - vin) / 1e3 - ivin) * STEP_NS * 1e-9 / 200e-12;
  end

  // load on VOUT, as model/wake_tb.sv
  always @(vout) iload = vout / 1e6 + (ILOAD_A - 1e-6) * (1.0 - $exp(-(vout > 0.0 ? vout : 0.0) / 0.05));

  initial begin
    string name;
    if (!$value$plusargs("out=%s", name)) name = "{name}_wave.txt";
    file = $fopen(name, "w");
    vref = {settings["vref_v"]:.9g};
    ibias = IBIAS_A;
    en = 1'b0;
    iload = 0.0;
{chr(10).join(steps)}
    #({(t_stop - now) * 1e9:.6f});
    $fclose(file);
    $finish;
  end

  // one row a step, as model/wake_tb.sv
  always #(STEP_NS) begin
    $fwrite(file, "%e %d %e %e %e %e %e %e %e %e %d\\n", $realtime * 1e-9, en, clk ? vin : 0.0, rdy ? vpump : 0.0,
            cmp ? vpump : 0.0, vout, pgood ? vout : 0.0, vpump, vin, ivin, violation);
  end
endmodule
"""


def model_stimulus(folder, name, settings, en_edges, voc_points, t_stop, model=ROOT / "model" / "sieboost_model.sv"):
    """The model's rows under a stimulus of stimulus_testbench, its parameters from folder's model_params.svh."""
    folder = Path(folder)
    source = folder / f"{name}.sv"
    source.write_text(stimulus_testbench(name, settings, en_edges, voc_points, t_stop))
    run_model(folder, name, {}, folder / f"{name}_wave.txt", model=model, source=source)
    rows = read_model_waves(folder / f"{name}_wave.txt")
    if np.any(rows[10] > 0.5):
        raise BenchError(f"the model reported a violation in {name}")
    return rows


def wake_settings(corner):
    """The wake testbench's host settings at the corner."""
    return {"voc_v": corner.vdd, "vref_v": corner.vref, "ibias_a": corner.ibias, "iload_a": corner.iload,
            "t_en_s": WAKE_EN, "t_stop_s": WAKE_EN + WAKE_SPAN}


def model_wake(folder, settings, model=ROOT / "model" / "sieboost_model.sv"):
    """The model's wake-up intervals, its parameters from folder's model_params.svh."""
    run_model(folder, "wake_tb", settings, Path(folder) / "model_wave.txt", model=model)
    rows = read_model_waves(Path(folder) / "model_wave.txt")
    time, enable, clock, ready, compare, vout, pgood, vpump, vin, _, violation = rows
    if np.any(violation > 0.5):
        raise BenchError("the model reported a violation in its wake-up")
    _, found = wake_intervals(time, enable, clock, ready, compare, vout, pgood, vpump, vin, released=False)
    return found


def defaults_wake(folder, settings, model=ROOT / "model" / "sieboost_model.sv"):
    """The model's wake-up with the module's own parameter defaults: no overrides, in folder."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "model_params.svh").write_text("// no overrides: the module's own defaults\n")
    return model_wake(folder, settings, model)


def compare_wakes(corner):
    """The transistors' and the model's wake-up and quick re-enable at the corner, their intervals, and
    the transistor run's CPU seconds."""
    used = cpu_seconds()
    simulate(wake_deck(corner), corner.folder, "wake_run")
    used = cpu_seconds() - used
    time, (enable, clock, ready, compare, vout, pgood, vpump, vin) = read_waves(corner.folder / "wake_wave.txt", 8)
    en_rise, transistors = wake_intervals(time, enable, clock, ready, compare, vout, pgood, vpump, vin)
    fall, back, transistors["reenable"] = reenable_interval(time, enable, pgood, en_rise)
    transistors.update(reenable_levels(time, vout, vpump, fall, back, transistors["reenable"]))
    model = model_wake(corner.folder, wake_settings(corner))
    model.update(model_reenable(corner.folder, wake_settings(corner), fall, back))
    return transistors, model, used


def reenable_levels(time, vout, vpump, fall, back, interval):
    """VOUT's lowest from EN's fall to PGOOD's rise after its return, and VPUMP at the return."""
    time = np.asarray(time, dtype=float)
    inside = (time >= fall) & (time <= back + interval)
    return {"reenable_vout_min": float(np.min(np.asarray(vout)[inside])),
            "reenable_vpump": float(np.interp(back, time, vpump))}


def model_reenable(folder, settings, fall, back, model=ROOT / "model" / "sieboost_model.sv"):
    """The model's quick re-enable: EN high at the wake's time, low from fall to back (the transistor run's
    edges), the source at the corner's VIN; EN's return to PGOOD's rise, and the levels around it."""
    edges = [(settings["t_en_s"], 1), (fall, 0), (back, 1)]
    rows = model_stimulus(folder, "reenable_tb", settings, edges, [(0.0, settings["voc_v"])], back + REENABLE_SPAN, model)
    time, enable, _, _, _, vout, pgood, vpump, _, _, _ = rows
    start = crossing(time, enable, 0.5, 0.0, +1, "the model's EN")
    model_fall, model_back, interval = reenable_interval(time, enable, pgood, start)
    found = {"reenable": interval}
    found.update(reenable_levels(time, vout, vpump, model_fall, model_back, interval))
    return found


def wake_error_pct(transistors, model):
    return interval_error_pct(transistors["pgood"], model["pgood"], "EN to PGOOD")


def interval_error_pct(transistors, model, what):
    """The model's interval against the transistors', in percent of theirs."""
    if not transistors > 0:
        raise BenchError(f"the transistors' {what} is {transistors}")
    return 100 * abs(model - transistors) / transistors


def print_wakes(transistors, model):
    for name in ("first_clock", "rdy", "vout91", "cmp", "pgood"):
        print(f"tr_{name}_us = {transistors[name] * 1e6:.4g}")
        print(f"model_{name}_us = {model[name] * 1e6:.4g}")
    print(f"wake_err_pct = {wake_error_pct(transistors, model):.4g}")
    # the quick re-enable: EN's return to PGOOD's rise, VOUT's lowest and VPUMP at the return
    print(f"tr_reenable_us = {transistors['reenable'] * 1e6:.4g}")
    print(f"model_reenable_us = {model['reenable'] * 1e6:.4g}")
    print(f"tr_reenable_vout_min_v = {transistors['reenable_vout_min']:.4g}")
    print(f"model_reenable_vout_min_v = {model['reenable_vout_min']:.4g}")
    print(f"tr_reenable_vpump_v = {transistors['reenable_vpump']:.4g}")
    print(f"model_reenable_vpump_v = {model['reenable_vpump']:.4g}")
    print(f"reenable_err_pct = {interval_error_pct(transistors['reenable'], model['reenable'], 'EN return to PGOOD'):.4g}")


# ---------------------------------------------------------------- brown-out: the model in the brown-out bench's fade

def deck_expression(text, values):
    """A deck value: a SPICE number, or {a +/- b ...} of parameter names and SPICE numbers."""
    text = text.strip()
    if not (text.startswith("{") and text.endswith("}")):
        found = spice_number(text)
        if found is None:
            raise BenchError(f"not a number: {text!r}")
        return found
    total, place, body = 0.0, 0, text[1:-1].replace(" ", "")
    term = re.compile(r"([+-]?)([a-z_]\w*|(?:\d+\.?\d*|\.\d+)(?:e[-+]?\d+)?(?:meg|[fpnumkgt])?)", re.I)
    while place < len(body):
        found = term.match(body, place)
        if not found or found.end() == place or (place and not found.group(1)):
            raise BenchError(f"not a sum of parameters and numbers: {text!r}")
        word = found.group(2).lower()
        value = values.get(word) if re.match(r"[a-z_]", word) else spice_number(word)
        if value is None:
            raise BenchError(f"{word} in {text!r} is not set")
        total += -value if found.group(1) == "-" else value
        place = found.end()
    if not body:
        raise BenchError(f"an empty expression: {text!r}")
    return total


def deck_pwl(text, element, values):
    """(time, value) points of an element's pwl() in a deck, its braces evaluated with values."""
    for line in text.splitlines():
        words = line.split()
        if words and words[0].lower() == element:
            found = re.search(r"pwl\s*\((.*)\)", line, re.I)
            if not found:
                break
            numbers = [deck_expression(word, values) for word in found.group(1).split()]
            if len(numbers) < 2 or len(numbers) % 2:
                raise BenchError(f"the pwl of {element} holds {len(numbers)} numbers, not time and value pairs")
            return list(zip(numbers[::2], numbers[1::2]))
    raise BenchError(f"the deck has no {element} with a pwl()")


def brownout_stimulus(corner, text):
    """The brown-out bench's times and levels at the corner: the open-circuit voltage's points, EN's edges
    (its wave's crossings of one half), the run's end, the fade's start and the field's return."""
    values = deck_parameters(text, BROWNOUT_PARAMS)
    values.update({"vdd": corner.vdd, "vref": corner.vref, "ibias": corner.ibias, "iload": corner.iload})
    voc = deck_pwl(text, "vrect", values)
    wave = deck_pwl(text, "ven_wave", values)
    edges = []
    for (t0, v0), (t1, v1) in zip(wave, wave[1:]):
        if (v0 - 0.5) * (v1 - 0.5) < 0:
            edges.append((t0 + (0.5 - v0) / (v1 - v0) * (t1 - t0), int(v1 > v0)))
    if not edges or edges[0][1] != 1:
        raise BenchError("EN never rises in the brown-out deck")
    return {"voc": voc, "en": edges, "stop": values["t_stop"], "fade": values["t_fade"], "back": values["t_back"],
            "v_fade": values["v_fade"]}


def brownout_figures(time, vout, pgood, vpump, fade, back):
    """From the model's rows in the fade: the lowest VOUT while PGOOD reads high (above half of VOUT) from the
    fade on, VOUT and VPUMP at PGOOD's fall, and the time from the field's return to PGOOD's rise (0 if PGOOD
    held through the fade). PGOOD must be high when the fade starts and rise again after the return."""
    time = np.asarray(time, dtype=float)
    vout = np.asarray(vout, dtype=float)
    margin = np.asarray(pgood, dtype=float) - 0.5 * vout
    good = margin > 0
    before = np.nonzero(time < fade)[0]
    if not len(before) or not good[before[-1]]:
        raise BenchError(f"the model's PGOOD was not high when the fade started at {fade * 1e6:.4g} us")
    after = time >= fade
    lowest = float(np.min(vout[after & good]))
    fall = first_after(falling(time, margin, 0.0), fade)
    if fall is None:
        print("brownout: the model's PGOOD held through the fade")
        return {"vout": lowest, "recover": 0.0, "fall_vout": None, "fall_vpump": None}
    rise = first_after(rising(time, margin, 0.0), max(fall, back))
    if rise is None:
        raise BenchError("the model's PGOOD did not rise again after the field's return")
    return {"vout": lowest, "recover": rise - back, "fall_vout": float(np.interp(fall, time, vout)),
            "fall_vpump": float(np.interp(fall, time, vpump))}


def model_brownout(folder, corner, model=ROOT / "model" / "sieboost_model.sv"):
    """The model in the brown-out bench's fade, its parameters from folder's model_params.svh."""
    try:
        text = BROWNOUT_DECK.read_text()
    except OSError as error:
        raise BenchError(f"{BROWNOUT_DECK}: {error}") from None
    stimulus = brownout_stimulus(corner, text)
    rows = model_stimulus(folder, "brownout_tb", wake_settings(corner), stimulus["en"], stimulus["voc"],
                          stimulus["stop"], model)
    time, _, _, _, _, vout, pgood, vpump, _, _, _ = rows
    found = brownout_figures(time, vout, pgood, vpump, stimulus["fade"], stimulus["back"])
    found["vpump_min"] = float(np.min(vpump[time >= stimulus["fade"]]))
    return found


def print_brownout(found):
    print(f"brownout_vout_v = {found['vout']:.4g}")
    print(f"brownout_recover_us = {found['recover'] * 1e6:.4g}")
    if found["fall_vout"] is not None:
        print(f"brownout_fall_vout_v = {found['fall_vout']:.4g}")
        print(f"brownout_fall_vpump_v = {found['fall_vpump']:.4g}")
    print(f"brownout_vpump_min_v = {found['vpump_min']:.4g}")


def cpu_seconds():
    """User and system time of this bench and every simulation it ran."""
    return sum(used.ru_utime + used.ru_stime for used in
               (resource.getrusage(resource.RUSAGE_SELF), resource.getrusage(resource.RUSAGE_CHILDREN)))


# ---------------------------------------------------------------- committed parameter files and defaults

PARAM_LINE = re.compile(r"^\s*\.([A-Za-z_]\w*)\(\s*([^()\s]+)\s*\),?\s*$")
DEFAULT_LINE = re.compile(r"^\s*parameter\s+real\s+([A-Za-z_]\w*)\s*=")
DEFAULTS_BEGIN = "// begin defaults"
DEFAULTS_END = "// end defaults"
PARAM_GROUPS = (
    ("oscillator: frequency against VIN at osc_ibias_ref_a, lowest VIN first", ("osc_", "t_first_clock")),
    ("pump: Thevenin source of the charged pump, charge state, VIN current", ("pump_", "c_res_f")),
    ("por and the VPUMP domain", ("por_", "t_por_", "t_rdy_bias", "vpump_")),
    ("LDO, divider and the load's capacitance", ("ldo_", "t_ldo_", "div_", "c_out_")),
    ("PGOOD comparator: thresholds as multiples of VREF, rising delay", ("pg_", "t_cmp")))


def read_parameter_file(path):
    """A parameter file's overrides by name, in order: every line is blank, a comment or .name(value)."""
    try:
        text = Path(path).read_text()
    except OSError as error:
        raise BenchError(f"{path}: {error}") from None
    values = {}
    for number, line in enumerate(text.splitlines(), 1):
        if not line.strip() or line.strip().startswith("//"):
            continue
        found = PARAM_LINE.match(line)
        value = None
        if found:
            try:
                value = float(found.group(2))
            except ValueError:
                pass
        if value is None or not math.isfinite(value):
            raise BenchError(f"{path}:{number}: not a parameter override: {line.strip()!r}")
        if found.group(1) in values:
            raise BenchError(f"{path}:{number}: {found.group(1)} is given twice")
        values[found.group(1)] = value
    if not values:
        raise BenchError(f"{path} holds no parameter")
    return values


def parameter_group(name):
    for index, (_, prefixes) in enumerate(PARAM_GROUPS):
        if name.startswith(prefixes):
            return index
    raise BenchError(f"the model parameter {name} belongs to no group")


def defaults_block(values, corner, indent="    "):
    """The module's generated parameter defaults, grouped, between their marker lines."""
    lines = [f"{indent}{DEFAULTS_BEGIN}: generated by {PARAMS_MAKE} from the block runs at {corner}; do not edit"]
    for index, (label, _) in enumerate(PARAM_GROUPS):
        names = [name for name in values if parameter_group(name) == index]
        if names:
            lines += [""] * (len(lines) > 1) + [f"{indent}// {label}"]
            lines += [f"{indent}parameter real {name} = {values[name]:.9g}," for name in names]
    return lines + [f"{indent}{DEFAULTS_END}"]


def replace_defaults(text, values, corner):
    """The model's source with its defaults block rewritten from values, which must name exactly the
    parameters the block holds."""
    lines = text.splitlines()
    begin = [index for index, line in enumerate(lines) if line.strip().startswith(DEFAULTS_BEGIN)]
    end = [index for index, line in enumerate(lines) if line.strip().startswith(DEFAULTS_END)]
    if len(begin) != 1 or len(end) != 1 or not begin[0] < end[0]:
        raise BenchError(f"the model has no single defaults block between '{DEFAULTS_BEGIN}' and '{DEFAULTS_END}'")
    held = [found.group(1) for found in map(DEFAULT_LINE.match, lines[begin[0] + 1:end[0]]) if found]
    if set(held) != set(values) or len(held) != len(values):
        missing, extra = sorted(set(held) - set(values)), sorted(set(values) - set(held))
        raise BenchError(f"the parameters do not match the model's defaults block: missing {missing}, not in the model {extra}")
    indent = lines[begin[0]][:len(lines[begin[0]]) - len(lines[begin[0]].lstrip())]
    lines[begin[0]:end[0] + 1] = defaults_block(values, corner, indent)
    return "\n".join(lines) + "\n"


def corner_file(values, corner):
    """A committed parameter file: its header, then the overrides for the instance's #( ... )."""
    return (f"// sieboost model parameters at {corner}\n"
            f"// Generated by {PARAMS_MAKE} (scripts/model_bench.py publish) from the block runs at {corner}; do not edit.\n"
            f"// Include it inside the instance's parameters: sieboost_model #(`include \"params_{corner}.svh\") dut (...);\n"
            + parameter_file(values))


def publish(folders, target=ROOT / "model"):
    """From each corner's params run folder (named after its corner): target/params_CORNER.svh, and the
    defaults block of target/sieboost_model.sv from DEFAULTS_CORNER's."""
    found = {}
    for folder in map(Path, folders):
        if folder.name in found:
            raise BenchError(f"the corner {folder.name} is given twice")
        found[folder.name] = read_parameter_file(folder / "model_params.svh")
    if DEFAULTS_CORNER not in found:
        raise BenchError(f"no run folder of the {DEFAULTS_CORNER} corner, whose values are the model's defaults")
    names = list(found[DEFAULTS_CORNER])
    for corner, values in found.items():
        if list(values) != names:
            raise BenchError(f"the {corner} parameters are not the {DEFAULTS_CORNER} parameters' names in order")
    model = Path(target) / "sieboost_model.sv"
    text = replace_defaults(model.read_text(), found[DEFAULTS_CORNER], DEFAULTS_CORNER)
    for corner, values in found.items():
        (Path(target) / f"params_{corner}.svh").write_text(corner_file(values, corner))
        print(f"wrote {Path(target) / f'params_{corner}.svh'}")
    model.write_text(text)
    print(f"wrote the defaults of {model} from {DEFAULTS_CORNER}")
    return 0


# ---------------------------------------------------------------- modes

def main(argv):
    mode = argv[1] if len(argv) > 1 else "wake"
    if mode == "duty":
        return duty_main(argv[2:])
    if mode == "publish" and len(argv) > 2:
        return publish(argv[2:])
    if mode not in ("wake", "osc", "params") or len(argv) > 2:
        raise BenchError("usage: model_bench.py [osc|params] | model_bench.py duty PARAMS_DIR DUTY_MD | "
                         "model_bench.py publish PARAMS_DIR...")
    corner = Corner()
    if mode == "osc":
        osc = run_osc(corner)
        hertz = osc_model(osc["table"], osc["vin_stop"], osc["k_ibias"], corner.ibias, corner.vdd, corner.ibias)
        print(f"osc_fit_resid_pct = {osc['residual_pct']:.4g}")
        print(f"first_clock_us = {osc['first_clock'] * 1e6:.4g}")
        print(f"f_mhz = {hertz / 1e6:.5g}")
        print(f"model_cpu_s = {cpu_seconds():.4g}")
        return 0
    block_runs(corner)
    if mode == "wake":
        transistors, model, used = compare_wakes(corner)
        print_wakes(transistors, model)
        print(f"wake_cpu_s = {used:.4g}")
        # the shipped defaults are DEFAULTS_CORNER's; at another corner this shows what they cost there
        defaults = defaults_wake(corner.folder / "defaults", wake_settings(corner))
        print(f"defaults_pgood_us = {defaults['pgood'] * 1e6:.4g}")
        print(f"defaults_wake_err_pct = {wake_error_pct(transistors, defaults):.4g}")
        print_brownout(model_brownout(corner.folder, corner))
    print(f"model_cpu_s = {cpu_seconds():.4g}")
    return 0


# ---------------------------------------------------------------- duty-cycled run of the model

def read_duty_waves(path):
    """duty_tb's rows: time, EN, PGOOD, VOUT, VPUMP, VIN, VIN current, violation."""
    try:
        rows = np.loadtxt(path, ndmin=2)
    except (OSError, ValueError) as error:
        raise BenchError(f"{path}: {error}") from None
    if rows.shape[0] < 3 or rows.shape[1] != 8 or not np.all(np.isfinite(rows)):
        raise BenchError(f"{path}: expected rows of 8 finite numbers, got an array of shape {rows.shape}")
    if np.any(np.diff(rows[:, 0]) <= 0):
        raise BenchError(f"{path}: time does not increase")
    return rows.T


def integral(time, values, start, stop):
    return window_mean(time, values, start, stop) * (stop - start)


def duty_pulses(time, enable, pgood, vin, ivin):
    """For each EN pulse: EN to PGOOD (None if PGOOD never rose while EN was high), VIN at EN's rise, its
    lowest until the next rise, VIN just before the next rise (or the run's end), and the charge (C) and
    energy (J) drawn from VIN from EN's rise to PGOOD's rise and over the whole pulse."""
    enable = np.asarray(enable) > 0.5
    good = np.asarray(pgood) > 0.5
    rises = list(np.nonzero(~enable[:-1] & enable[1:])[0] + 1)
    falls = list(np.nonzero(enable[:-1] & ~enable[1:])[0] + 1)
    if not rises:
        raise BenchError("EN never rose in the duty run")
    power = np.asarray(vin) * np.asarray(ivin)
    pulses = []
    for number, start in enumerate(rises):
        stop = next((fall for fall in falls if fall > start), None)
        if stop is None:
            raise BenchError(f"EN pulse {number + 1} never fell within the run")
        following = rises[number + 1] if number + 1 < len(rises) else len(time) - 1
        up = np.nonzero(good[start:stop])[0]
        end = start + up[0] if len(up) else None
        pulses.append({
            "en_to_pgood": time[end] - time[start] if end is not None else None,
            "vin_start": float(vin[start]), "vin_min": float(np.min(vin[start:following + 1])),
            "vin_end": float(vin[following - 1]),
            "wake_charge": integral(time, ivin, time[start], time[end]) if end is not None else None,
            "wake_energy": integral(time, power, time[start], time[end]) if end is not None else None,
            "pulse_charge": integral(time, ivin, time[start], time[stop]),
            "pulse_energy": integral(time, power, time[start], time[stop])})
    return pulses


def duty_report(pulses, settings, command, corner):
    """doc/duty.md: a generated record."""
    failed = next((number for number, pulse in enumerate(pulses, 1) if pulse["en_to_pgood"] is None), None)
    lines = [
        "# Duty-cycled run of the model",
        "",
        f"This file is generated by `{command}` (scripts/model_bench.py duty with model/duty_tb.sv). Do not edit it.",
        f"Every figure in it comes from the real-number model, with its parameters from the block runs at the",
        f"{corner} corner (`{PARAMS_COMMAND}`). No transistor run is part of it.",
        "",
        f"A weak harvester of {settings['voc_v']:g} V open circuit behind {settings['r_source_ohm'] / 1e3:g} kOhm charges "
        f"{settings['c_store_f'] * 1e9:g} nF of storage on VIN (with the pin's 200 pF). EN rises every "
        f"{settings['period_s'] * 1e6:g} us for {settings['width_s'] * 1e6:g} us, {settings['pulses']} times, the first at "
        f"{settings['t_first_s'] * 1e6:g} us. VREF is {settings['vref_v']:g} V, IBIAS {settings['ibias_a'] * 1e9:g} nA, and "
        f"VOUT carries {settings['iload_a'] * 1e6:g} uA (1 MOhm in parallel with a sink). The model runs at a 10 ns step.",
        "The source is a hundred times weaker than the specification's 1 kOhm, so each wake is paid from the storage,",
        "and the harvest between pulses cannot replace it.",
        "",
        f"A wake fails when PGOOD has not risen by the end of its {settings['width_s'] * 1e6:g} us EN pulse (the specification's",
        "wake-up limit is 100 us). A wake's charge and energy are drawn from VIN between EN's rise and PGOOD's, and a",
        "pulse's between EN's rise and its fall. Droop is VIN at EN's rise less its lowest value before the next rise,",
        "and VIN before the next pulse shows the recovery.",
        "",
        "| pulse | VIN at EN rise (V) | EN to PGOOD (us) | droop (mV) | VIN before next pulse (V) | wake charge (nC) | wake energy (nJ) | pulse charge (nC) | pulse energy (nJ) |",
        "|---|---|---|---|---|---|---|---|---|"]
    for number, pulse in enumerate(pulses, 1):
        wake = pulse["en_to_pgood"]
        lines.append("| {} | {:.3f} | {} | {:.1f} | {:.3f} | {} | {} | {:.3f} | {:.3f} |".format(
            number, pulse["vin_start"], f"{wake * 1e6:.1f}" if wake is not None else "no PGOOD",
            1e3 * (pulse["vin_start"] - pulse["vin_min"]), pulse["vin_end"],
            f"{pulse['wake_charge'] * 1e9:.3f}" if wake is not None else "-",
            f"{pulse['wake_energy'] * 1e9:.3f}" if wake is not None else "-",
            pulse["pulse_charge"] * 1e9, pulse["pulse_energy"] * 1e9))
    lines.append("")
    if failed is None:
        lines.append(f"Every one of the {len(pulses)} pulses woke the macro: the budget did not run out in this run.")
    else:
        lines.append(f"The budget runs out at pulse {failed}: VIN had fallen to {pulses[failed - 1]['vin_start']:.3f} V at EN's "
                     f"rise, and PGOOD did not rise while EN was high.")
    return "\n".join(lines) + "\n"


PARAMS_COMMAND = "signoff sim build/model/duty.toml model_params --corner tt --out build/model/duty_params"
DUTY = {"voc_v": 0.60, "r_source_ohm": 100e3, "c_store_f": 47e-9, "vref_v": 0.5, "ibias_a": 100e-9,
        "iload_a": 2e-6, "t_first_s": 20e-6, "width_s": 100e-6, "period_s": 1e-3, "pulses": 12}


def duty_main(args):
    if len(args) != 2:
        raise BenchError("usage: model_bench.py duty PARAMS_DIR DUTY_MD")
    folder, record = Path(args[0]).resolve(), Path(args[1])
    if not (folder / "model_params.svh").is_file():
        raise BenchError(f"{folder / 'model_params.svh'} does not exist: run the params mode first")
    corner = (folder / "model_params.svh").parent.name
    settings = {name: value for name, value in DUTY.items() if name != "pulses"}
    run_model(folder, "duty_tb", settings | {"pulses": DUTY["pulses"]}, folder / "duty_wave.txt")
    time, enable, pgood, _, _, vin, ivin, violation = read_duty_waves(folder / "duty_wave.txt")
    if np.any(violation > 0.5):
        raise BenchError("the model reported a violation in the duty run")
    pulses = duty_pulses(time, enable, pgood, vin, ivin)
    record.write_text(duty_report(pulses, DUTY, "make duty", corner))
    for number, pulse in enumerate(pulses, 1):
        wake = pulse["en_to_pgood"]
        print(f"pulse {number}: VIN {pulse['vin_start']:.3f} V, EN to PGOOD "
              f"{f'{wake * 1e6:.1f} us' if wake is not None else 'none'}, droop {1e3 * (pulse['vin_start'] - pulse['vin_min']):.1f} mV")
    print(f"wrote {record}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main(sys.argv))
    except (BenchError, FitError, WaveError, ValueError, OSError) as error:
        print(f"model_bench: {error}", file=sys.stderr)
        sys.exit(1)
