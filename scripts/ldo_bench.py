"""LDO benches through the pump's fitted Thevenin source"""

import os
import re
import subprocess
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
from thevenin import fit  # noqa: E402

ROOT = Path(__file__).resolve().parents[1]
FIGURE = re.compile(r"^\s*(\w+)\s*=\s*([-+0-9.eE]+)\s*$", re.M)
# ngspice's warnings that one convergence aid failed are followed by the next aid, and an operating
# point that none reaches ends in an aborted analysis, so only non-warning lines are judged
FATAL = re.compile(r"^(?!\s*Warning:).*(^\s*(Error|ERROR|Fatal)\b|Timestep too small|simulation\(s\) aborted|failed!?\s*$)", re.M)

# pump loads of the fit: 2 uA and 7 uA at VOUT plus 1.3 uA quiescent
FIT_LOADS = (3.3e-6, 8.3e-6)
# one transient from near the settled point: the first load from the start, the second stepped in
# after the first window; each window is whole clock periods, at most WINDOW_MAX long
SETTLE_FIRST = 8e-6
SETTLE_SECOND = 12e-6
PERIODS = 3
WINDOW_MAX = 6e-6
IBIAS_START = 0.42


# each mode's deck behind the fitted pump, and the figures it must print; every mode starts the LDO from rest
# in the start deck, and the others take their operating point with the start's end state as the hint
START = "ldo_start.sp"
MODES = {
    "dc": (START, ("vout_v", "tail_vds_v", "iq_ua")),
    "ac": ("ldo_core.sp", ("pm_deg", "ugf_khz", "vout_v")),
    "step": ("ldo_step.sp", ("vout_min_v", "vout_max_v", "cmp_falls", "rej_1k_db", "rej_100k_db", "rej_1m_db")),
}
# the start: VOUT settled within SETTLE_BAND of its end value, and still within SETTLED_DRIFT of it over the
# last SETTLED_WINDOW of the run, else the run is too short to call VOUT settled
SETTLE_BAND = 0.01
SETTLED_WINDOW = 20e-6
SETTLED_DRIFT = 1e-3
# an operating point hinted by the start's end state must land where the start did
HINT_AGREEMENT = 5e-3
# top-level nets of the LDO's decks that the hint also sets
HINT_NETS = ("VOUT", "VPUMP", "fb", "ib_ldo")
STATE = re.compile(r"^state (\S+) = ([-+0-9.eE]+)\s*$", re.M)


class BenchError(RuntimeError):
    pass


def environment(name):
    value = os.environ.get(name)
    if not value:
        raise BenchError(f"{name} is not set: run this through signoff's command bench")
    return value


def figures(text):
    """name = value lines of an ngspice log, every value of each name in order."""
    found = {}
    for name, value in FIGURE.findall(text):
        found.setdefault(name.lower(), []).append(float(value))
    return found


def simulate(deck_text, folder, stem):
    deck = folder / f"{stem}.sp"
    log = folder / f"{stem}.log"
    deck.write_text(deck_text)
    print(f"running {stem}", flush=True)
    done = subprocess.run(["ngspice", "-b", str(deck)], cwd=folder, capture_output=True, text=True)
    log.write_text(done.stdout + done.stderr)
    bad = [line for line in (done.stdout + done.stderr).splitlines() if FATAL.search(line)]
    if done.returncode != 0 or bad:
        raise BenchError(f"ngspice failed in {stem}: {(bad or ['exit code %d' % done.returncode])[0].strip()}; see {log}")
    return done.stdout


def pump_points(header, netlist, folder, vdd):
    """Mean VPUMP over whole clock periods at each fit load, from the transistor clock chain, booster and pump."""
    first, second = FIT_LOADS
    step = SETTLE_FIRST + WINDOW_MAX
    stop = step + SETTLE_SECOND + WINDOW_MAX
    deck = f"""* pump load points
.include "{header}"
.include "{netlist}"
.include "{ROOT}/spice/front.spice"
vrect rect 0 {{vdd}}
rrect rect vin 1k
cvin vin 0 200p
ven host_en 0 {{vdd}}
ren host_en en 10k
vhost host_rail 0 1.2
ibias host_rail ibias {{ibias}}
xfront vin 0 en ibias vpump en_i enb vpump vpump vpump front
bfit vpump 0 i = ({first:g} + {second - first:g} * min(max((time - {step:g}) / 100n, 0), 1)) * tanh(max(v(vpump), 0) / 0.05)
.ic v(vin)={vdd:.3f} v(en)={vdd:.3f} v(ibias)={IBIAS_START:.3f} v(vpump)={2.7 * vdd:.3f}
+ v(xfront.xboost.r2)={1.9 * vdd:.3f} v(xfront.xboost.d1)={0.95 * vdd:.3f} v(xfront.xboost.d2)={0.95 * vdd:.3f}
+ v(xfront.xpump.f1)={0.95 * vdd:.3f} v(xfront.xpump.f2)={0.95 * vdd:.3f}
.control
set num_threads=1
tran 5n {stop:g} uic
let marker = -1
foreach settle {SETTLE_FIRST:g} {step + SETTLE_SECOND:g}
  let t_from = marker
  let t_to = marker
  meas tran t_from when v(xfront.ck)={0.5 * vdd:.3f} rise=1 td=$settle
  meas tran t_to when v(xfront.ck)={0.5 * vdd:.3f} rise={1 + PERIODS} td=$settle
  let vmean = marker
  let vlow = marker
  meas tran vmean avg v(vpump) from=$&t_from to=$&t_to
  meas tran vlow min v(vpump) from=$&t_from to=$&t_to
  echo "point = $settle $&t_from $&t_to $&vmean $&vlow"
end
.endc
.end
"""
    return read_points(simulate(deck, folder, "pump_fit"), stop)


def read_points(text, stop):
    """(load, mean VPUMP) at each fit load, and the lowest VPUMP at the last, from the fit's point lines."""
    rows = re.findall(r"^point = (\S+) (\S+) (\S+) (\S+) (\S+)\s*$", text, re.M)
    if len(rows) != len(FIT_LOADS):
        raise BenchError(f"the pump fit printed {len(rows)} of {len(FIT_LOADS)} load points")
    points = []
    for load, row in zip(FIT_LOADS, rows):
        try:
            settle, t_from, t_to, mean, low = (float(value) for value in row)
        except ValueError:
            raise BenchError(f"the pump fit printed a point that is not numbers: {' '.join(row)}") from None
        if not (settle < t_from < t_to <= stop) or t_to - t_from > WINDOW_MAX:
            raise BenchError(f"the fit window at {load:g} A is {t_from:g} to {t_to:g} s: the clock is missing or too slow")
        if not 0 < low <= mean < 2:
            raise BenchError(f"the fit's VPUMP at {load:g} A is {mean:g} V mean, {low:g} V low")
        points.append((load, mean))
    return points, low


def ldo_deck(header, netlist, core, voc, rout, extra=()):
    body = []
    for line in core.read_text().splitlines()[1:]:
        if re.match(r"\s*\.(lib|end)\b", line, re.I) and not re.match(r"\s*\.ends\b", line, re.I):
            continue
        body.append(line)
    # the header comes after the core's own .param defaults, so the corner's values win
    return "\n".join([f"* {core.stem} through the fitted pump", f'.include "{netlist}"', *body,
                       f'.include "{header}"', f".param voc={voc:.6g} rout={rout:.6g}", *extra, ".end", ""])


def inner_nodes(netlist_text, cell):
    """The nets of a subcircuit that are not its ports, from a netlist's device lines."""
    found = re.search(rf"^\.subckt\s+{cell}\s+([^\n]*)\n(.*?)^\.ends\b", netlist_text, re.S | re.M | re.I)
    if not found:
        raise BenchError(f"the netlist has no subcircuit {cell}")
    ports = {port.lower() for port in found[1].split()}
    nodes = []
    for line in found[2].splitlines():
        words = line.split()
        if not words or line[0] in "*+.":
            continue
        kind = words[0][0].lower()
        if kind == "x":
            # nets run up to the subcircuit's name, the word before the first parameter
            named = [index for index, word in enumerate(words) if "=" in word]
            nets = words[1:(named[0] if named else len(words)) - 1]
        elif kind in "rclvi":
            nets = words[1:3]
        elif kind == "m":
            nets = words[1:5]
        else:
            raise BenchError(f"{cell}: no rule for the nets of device line '{line.strip()}'")
        for net in nets:
            if net.lower() not in ports and net.lower() not in {node.lower() for node in nodes} and net != "0":
                nodes.append(net)
    return nodes


def state_probes(nodes, instance="xldo"):
    """Control lines that print each net's value at the last time point as 'state NAME = value'."""
    lines = [".control", "let last_point = length(time) - 1"]
    for net in [f"{instance}.{node}" for node in nodes] + list(HINT_NETS):
        lines += [f"let state_value = v({net})[last_point]", f'echo "state {net.lower()} = $&state_value"']
    return lines + [".endc"]


def read_states(text, nodes, instance="xldo"):
    """{net: volts} of the start's end state; every probed net must be there."""
    states = {name.lower(): float(value) for name, value in STATE.findall(text)}
    wanted = [f"{instance}.{node}".lower() for node in nodes] + [net.lower() for net in HINT_NETS]
    missing = [net for net in wanted if net not in states]
    if missing:
        raise BenchError(f"the start printed no end state for {', '.join(missing[:4])}")
    return {net: states[net] for net in wanted}


def hint(states):
    """A .nodeset card that sets each net to the start's end state."""
    return ".nodeset " + " ".join(f"v({net})={volts:.6g}" for net, volts in states.items())


def check_hint(vout_op, final, deck):
    """The hinted operating point's VOUT (one value) must be where the start from rest settled."""
    if len(vout_op) != 1:
        raise BenchError(f"{deck} printed {len(vout_op)} operating-point values of VOUT")
    if not abs(vout_op[0] - final) <= HINT_AGREEMENT:
        raise BenchError(f"{deck}'s operating point has VOUT {vout_op[0]:.4f} V, the start from rest settled at {final:.4f} V")


def read_wave(path):
    """Time and value columns of an ngspice wrdata file with one vector."""
    times, values = [], []
    try:
        for number, line in enumerate(Path(path).read_text().splitlines(), 1):
            if not line.strip():
                continue
            words = line.split()
            if len(words) != 2:
                raise BenchError(f"{path}:{number}: expected time and value, got '{line.strip()}'")
            try:
                time, value = float(words[0]), float(words[1])
            except ValueError:
                raise BenchError(f"{path}:{number}: not numbers: '{line.strip()}'") from None
            if times and time < times[-1]:
                raise BenchError(f"{path}:{number}: time runs backwards")
            times.append(time)
            values.append(value)
    except OSError as error:
        raise BenchError(f"the start wrote no waveform: {error}") from None
    if len(times) < 2:
        raise BenchError(f"{path} holds {len(times)} points")
    return times, values


def settling(times, volts, start):
    """Peak after start, the time from start until VOUT stays within SETTLE_BAND of its end value, and the end value.

    VOUT that moves by more than SETTLED_DRIFT over the last SETTLED_WINDOW has not settled, and fails."""
    if not times[0] <= start < times[-1] - SETTLED_WINDOW:
        raise BenchError(f"the start at {start:g} s leaves no settled window in a run to {times[-1]:g} s")
    final = volts[-1]
    opening = times[-1] - SETTLED_WINDOW
    index = next(index for index, time in enumerate(times) if time >= opening)
    share = (opening - times[index - 1]) / (times[index] - times[index - 1])
    window = [volts[index - 1] + share * (volts[index] - volts[index - 1]), *volts[index:]]
    drift = max(abs(value - final) for value in window)
    if drift > SETTLED_DRIFT:
        raise BenchError(f"VOUT moved {drift * 1e3:.2f} mV over the last {SETTLED_WINDOW * 1e6:g} us: not settled")
    peak = max(value for time, value in zip(times, volts) if time >= start)
    outside = [time for time, value in zip(times, volts) if time >= start and abs(value - final) > SETTLE_BAND]
    if not outside:
        return peak, 0.0, final
    after = min(time for time in times if time > outside[-1])
    return peak, after - start, final


def start_up(header, netlist, folder, voc, rout):
    """The LDO started from rest: its figures, the end state of its inner nets, and the waveform's settling."""
    core = ROOT / "benches" / START
    nodes = inner_nodes(Path(netlist).read_text(), "ldo")
    text = simulate(ldo_deck(header, netlist, core, voc, rout, state_probes(nodes)), folder, core.stem)
    found = figures(text)
    if "rdy_at_s" not in found or len(found["rdy_at_s"]) != 1:
        raise BenchError(f"{START} printed no rdy_at_s")
    peak, settle, final = settling(*read_wave(folder / "start_wave.txt"), found["rdy_at_s"][0])
    return text, read_states(text, nodes), peak, settle, final


def main(argv):
    if len(argv) != 2 or argv[1] not in MODES:
        raise BenchError(f"usage: ldo_bench.py {'|'.join(MODES)}")
    header, netlist = environment("SIGNOFF_HEADER"), environment("SIGNOFF_NETLIST")
    folder = Path(environment("SIGNOFF_DIR"))
    vdd = float(environment("SIGNOFF_VDD"))

    points, lowest = pump_points(header, netlist, folder, vdd)
    voc, rout = fit(points)
    print(f"vpump_min_8u3_v = {lowest:.5g}")
    print(f"pump_voc_fit_v = {voc:.5g}")
    print(f"pump_rout_fit_kohm = {rout / 1e3:.5g}")

    deck, wanted = MODES[argv[1]]
    text, states, peak, settle, final = start_up(header, netlist, folder, voc, rout)
    print(f"vout_start_peak_v = {peak:.6g}")
    print(f"start_settle_us = {settle * 1e6:.4g}")
    if deck != START:
        core = ROOT / "benches" / deck
        text = simulate(ldo_deck(header, netlist, core, voc, rout, [hint(states)]), folder, core.stem)
    found = figures(text)
    missing = [name for name in wanted + ("vout_op_v",) * (deck != START) if name not in found]
    if missing:
        raise BenchError(f"{deck} printed no {', '.join(missing)}")
    if deck != START:
        check_hint(found["vout_op_v"], final, deck)
    for name in wanted:
        for value in found[name]:
            print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main(sys.argv))
    except (BenchError, ValueError) as error:
        print(f"ldo_bench: {error}", file=sys.stderr)
        sys.exit(1)
