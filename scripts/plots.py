"""Datasheet plots: the runs behind them, and the drawing.

    python3 scripts/plots.py run OUT [--jobs N]   every plot's simulations, through signoff sim, into OUT/runs
    python3 scripts/plots.py draw OUT DOCS        every PNG from OUT/runs into DOCS, with OUT/runs.md

Each run is one `signoff sim` of a bench of signoff/sieboost.toml (or of OUT/plots.toml, which adds the
benches that only plots use) at one corner and one set of conditions. Every curve says in its title the
bench, the corner and whether the netlist is the schematic or carries the extracted core.
"""

import argparse
import re
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

sys.path.insert(0, str(Path(__file__).resolve().parent))
from wake_post import read_columns  # noqa: E402

ROOT = Path(__file__).resolve().parents[1]
CONFIG = "signoff/sieboost.toml"
FIGURE = re.compile(r"^\s*(\w+)\s*=\s*([-+0-9.eE]+)\s*$", re.M)
NETLIST = "schematic, boost and pump extracted"

# benches only the plots use: they go into OUT/plots.toml, which includes the sign-off configuration
PLOT_BENCHES = {"line_step": "benches/line_step.sp"}

LOADS_UA = (1.0, 2.0, 3.5, 5.0, 7.0)
VINS = (0.50, 0.55, 0.575, 0.60)
LOOP_LOADS = (("iload", 2e-6), ("iload", 4.5e-6), ("iload", 7e-6), ("noload", 1))

# run name -> (bench, corner, conditions for --at, mismatch samples)
RUNS = {f"wake_{corner}": ("wake", corner, {}, 0) for corner in ("tt", "ss_cold", "ff_hot")}
RUNS.update({f"load_{ua:g}u": ("wake", "tt", {"vdd": 0.55, "iload": ua * 1e-6}, 0) for ua in LOADS_UA})
RUNS["load_0u"] = ("noload", "tt", {"vdd": 0.55}, 0)
RUNS.update({f"vin_{vdd:g}": ("wake", "tt", {"vdd": vdd}, 0) for vdd in VINS})
RUNS.update({f"loop_{key}_{value:g}": ("ldo_ac", "tt", {key: value}, 0) for key, value in LOOP_LOADS})
RUNS["step"] = ("ldo_step", "tt", {}, 0)
RUNS["line"] = ("line_step", "tt", {}, 0)
RUNS["pgood"] = ("pgood", "tt", {}, 20)
RUNS["model"] = ("model", "tt", {}, 0)

POINT = re.compile(r"^pump_point = (\S+) (\S+) (\S+) (\S+) (\S+)\s*$", re.M)
SOURCE = re.compile(r"^pump_source = (\S+) (\S+) (\S+) (\S+)\s*$", re.M)


class PlotError(RuntimeError):
    pass


def plot_config(out):
    """OUT/plots.toml: the sign-off configuration plus the benches that only plots use."""
    lines = [f'include = "{CONFIG}"', 'name = "plots"']
    for name, deck in PLOT_BENCHES.items():
        lines += ["", "[[bench]]", f'name = "{name}"', f'deck = "{deck}"']
    path = out / "plots.toml"
    path.write_text("\n".join(lines) + "\n")
    return path


def simulate(name, config, runs):
    bench, corner, at, samples = RUNS[name]
    command = ["signoff", "sim", str(config), bench, "--corner", corner, "--out", str(runs / name)]
    if at:
        command += ["--at", ",".join(f"{key}={value:g}" for key, value in at.items())]
    if samples:
        command += ["--samples", str(samples)]
    done = subprocess.run(command, cwd=ROOT, capture_output=True, text=True)
    (runs / f"{name}.log").write_text(done.stdout + done.stderr)
    return name, done.returncode


def run_all(out, jobs):
    out.mkdir(parents=True, exist_ok=True)
    runs = out / "runs"
    runs.mkdir(exist_ok=True)
    config = plot_config(out).relative_to(ROOT) if out.is_relative_to(ROOT) else plot_config(out)
    with ThreadPoolExecutor(max_workers=jobs) as pool:
        results = list(pool.map(lambda name: simulate(name, config, runs), RUNS))
    failed = [name for name, code in results if code != 0]
    for name in failed:
        print(f"plots: run {name} failed; see {runs / name}.log", file=sys.stderr)
    return 1 if failed else 0


def run_folder(runs, name):
    """The one folder of a run that holds its deck's output."""
    found = sorted({path.parent for pattern in ("run.log", "command.log") for path in (runs / name).rglob(pattern)})
    if len(found) != 1:
        raise PlotError(f"run {name}: {len(found)} run folders under {runs / name}, expected 1")
    return found[0]


def figures(runs, name):
    """name -> list of values printed by one run."""
    found = {}
    folder = run_folder(runs, name)
    log = folder / "run.log" if (folder / "run.log").is_file() else folder / "command.log"
    for key, value in FIGURE.findall(log.read_text()):
        found.setdefault(key, []).append(float(value))
    return found


def one(values, key, name):
    if key not in values:
        raise PlotError(f"run {name} printed no {key}")
    return values[key]


def wave(runs, name, file_name):
    path = run_folder(runs, name) / file_name
    if not path.is_file():
        raise PlotError(f"run {name} wrote no {file_name}")
    return read_columns(path)


def startup(runs):
    figure, axes = plt.subplots(3, 1, figsize=(6.4, 7.2), dpi=100, sharex=True)
    for axis, corner in zip(axes, ("tt", "ss_cold", "ff_hot")):
        time, (enable, pgood, vout, vin, vpump, *_) = wave(runs, f"wake_{corner}", "wake_wave.txt")
        micro = [moment * 1e6 for moment in time]
        for values, label, style in ((vin, "VIN pin", "-"), (vpump, "VPUMP", "-"), (vout, "VOUT", "-"),
                                     (pgood, "PGOOD", "--"), (enable, "EN", ":")):
            axis.plot(micro, values, style, label=label)
        axis.set_ylabel("V")
        axis.set_title(f"start-up at {corner}, 2 uA (wake bench, {NETLIST})", fontsize=9)
        axis.grid(alpha=0.3)
    axes[0].legend(loc="upper left", fontsize=7, ncol=3)
    axes[-1].set_xlabel("time (us)")
    return figure


def load_curves(runs):
    loads, eff, ivin, vout_lo, vout_hi = [], [], [], [], []
    for ua in LOADS_UA:
        name = f"load_{ua:g}u"
        values = figures(runs, name)
        loads.append(ua)
        eff.append(one(values, "eff_pct", name)[0])
        ivin.append(one(values, "ivin_ua", name)[0])
        vout_lo.append(min(one(values, "vout_v", name)))
        vout_hi.append(max(one(values, "vout_v", name)))
    idle = figures(runs, "load_0u")
    figure, (top, middle, bottom) = plt.subplots(3, 1, figsize=(6.4, 6.4), dpi=100, sharex=True)
    top.plot(loads, eff, "o-")
    top.set_ylabel("efficiency (%)")
    middle.plot([0.0] + loads, [one(idle, "ivin_ua", "load_0u")[0]] + ivin, "o-")
    middle.set_ylabel("VIN current (uA)")
    bottom.plot(loads, vout_lo, "v-", label="lowest")
    bottom.plot(loads, vout_hi, "^-", label="highest")
    bottom.set_ylabel("VOUT (V), settled")
    bottom.set_xlabel("load at VOUT (uA)")
    bottom.legend(fontsize=8)
    top.set_title(f"against load at tt, rectifier 0.55 V (wake and noload benches, {NETLIST})", fontsize=9)
    for axis in (top, middle, bottom):
        axis.grid(alpha=0.3)
    return figure


def vin_curves(runs):
    eff, ivin, tpg, vins = [], [], [], []
    for vdd in VINS:
        name = f"vin_{vdd:g}"
        if not (runs / name).is_dir():
            print(f"plots: vin.png: no run {name}, drawn without it", file=sys.stderr)
            continue
        vins.append(vdd)
        values = figures(runs, name)
        eff.append(one(values, "eff_pct", name)[0])
        ivin.append(one(values, "ivin_ua", name)[0])
        tpg.append(one(values, "t_pgood_us", name)[0])
    if len(vins) < 3:
        raise PlotError(f"vin.png needs three VIN points, {len(vins)} found")
    figure, (top, middle, bottom) = plt.subplots(3, 1, figsize=(6.4, 6.0), dpi=100, sharex=True)
    top.plot(vins, eff, "o-")
    top.set_ylabel("efficiency (%)")
    middle.plot(vins, ivin, "o-")
    middle.set_ylabel("VIN current (uA)")
    bottom.plot(vins, tpg, "o-")
    bottom.set_ylabel("EN to PGOOD (us)")
    bottom.set_xlabel("rectifier open-circuit voltage (V)")
    top.set_title(f"against the rectifier's voltage at tt, 2 uA (wake bench, {NETLIST})", fontsize=9)
    for axis in (top, middle, bottom):
        axis.grid(alpha=0.3)
    return figure


def loop(runs):
    figure, (gain_axis, phase_axis) = plt.subplots(2, 1, figsize=(6.4, 4.8), dpi=100, sharex=True)
    for key, value in LOOP_LOADS:
        name = f"loop_{key}_{value:g}"
        frequency, (gain, phase) = wave(runs, name, "loop_gain.txt")
        label = "divider only" if key == "noload" else f"{value * 1e6:g} uA"
        gain_axis.semilogx(frequency, gain, label=label)
        phase_axis.semilogx(frequency, phase, label=label)
    gain_axis.axhline(0, color="grey", linewidth=0.8)
    gain_axis.set_ylabel("loop gain (dB)")
    gain_axis.set_ylim(-60, 80)
    phase_axis.set_ylabel("phase of -T (deg)")
    phase_axis.set_xlabel("frequency (Hz)")
    phase_axis.set_ylim(-180, 180)
    gain_axis.set_title("LDO loop at tt through the fitted pump source (ldo_ac bench, schematic LDO)", fontsize=9)
    gain_axis.legend(fontsize=7)
    for axis in (gain_axis, phase_axis):
        axis.grid(alpha=0.3, which="both")
    return figure


def rejection(runs):
    frequency, (rej,) = wave(runs, "step", "rejection.txt")
    figure, axis = plt.subplots(figsize=(6.4, 3.2), dpi=100)
    axis.semilogx(frequency, rej)
    axis.set_xlabel("frequency (Hz)")
    axis.set_ylabel("VOUT / VPUMP (dB)")
    axis.set_title("rejection from VPUMP to VOUT at tt, 2 uA (ldo_step bench, schematic LDO)", fontsize=9)
    axis.grid(alpha=0.3, which="both")
    return figure


def load_step(runs):
    time, (vout, vpump, step) = wave(runs, "step", "step_wave.txt")
    micro = [moment * 1e6 for moment in time]
    figure, (top, bottom) = plt.subplots(2, 1, figsize=(6.4, 4.4), dpi=100, sharex=True,
                                         gridspec_kw={"height_ratios": [3, 1]})
    top.plot(micro, vout, label="VOUT")
    top.set_ylabel("VOUT (V)")
    top.set_title("load step 2 to 7 to 2 uA, 100 ns edges, at tt (ldo_step bench, schematic LDO)", fontsize=9)
    bottom.plot(micro, [2 + 5 * value for value in step])
    bottom.set_ylabel("load (uA)")
    bottom.set_xlabel("time (us)")
    for axis in (top, bottom):
        axis.grid(alpha=0.3)
    return figure


def line_step(runs):
    time, (rect, vin, vpump, vout, pgood) = wave(runs, "line", "line_wave.txt")
    micro = [moment * 1e6 for moment in time]
    figure, (top, bottom) = plt.subplots(2, 1, figsize=(6.4, 4.8), dpi=100, sharex=True)
    top.plot(micro, rect, label="rectifier open circuit")
    top.plot(micro, vin, label="VIN pin")
    top.plot(micro, vpump, label="VPUMP")
    top.set_ylabel("V")
    top.legend(fontsize=7)
    top.set_title(f"rectifier 0.55 to 0.60 to 0.55 V, tt, 2 uA (line_step, {NETLIST})", fontsize=9)
    top.set_xlim(60, 140)
    bottom.plot(micro, vout, label="VOUT")
    bottom.set_ylim(0.9, 1.1)
    bottom.set_ylabel("VOUT (V)")
    bottom.set_xlabel("time (us)")
    for axis in (top, bottom):
        axis.grid(alpha=0.3)
    return figure


def pgood_spread(runs):
    rise, fall = [], []
    for folder in sorted((runs / "pgood").rglob("run.log")):
        values = dict((key, float(value)) for key, value in FIGURE.findall(folder.read_text()))
        if "vth_rise_v" not in values or "vth_fall_v" not in values:
            raise PlotError(f"{folder} lacks a threshold")
        rise.append(values["vth_rise_v"])
        fall.append(values["vth_fall_v"])
    if len(rise) < 2:
        raise PlotError(f"pgood: {len(rise)} mismatch samples found, expected 20")
    figure, axis = plt.subplots(figsize=(6.4, 3.2), dpi=100)
    axis.hist(rise, bins=10, alpha=0.7, label=f"rising, {len(rise)} samples")
    axis.hist(fall, bins=10, alpha=0.7, label="falling")
    for limit in (0.88, 0.94):
        axis.axvline(limit, color="black", linewidth=0.8, linestyle="--")
    axis.set_xlabel("PGOOD threshold on VOUT (V); dashed: rising limits")
    axis.set_ylabel("samples")
    axis.set_title("PGOOD thresholds with mismatch at tt (pgood bench, schematic)", fontsize=9)
    axis.legend(fontsize=8)
    axis.grid(alpha=0.3)
    return figure


def pump_fit(runs):
    """The model bench's pump points (VIN, clock, load, VPUMP) and its fitted source at each VIN and clock."""
    text = (run_folder(runs, "model") / "command.log").read_text()
    points = [tuple(float(value) for value in match) for match in POINT.findall(text)]
    sources = [tuple(float(value) for value in match) for match in SOURCE.findall(text)]
    if len(points) < 6 or len(sources) < 2:
        raise PlotError(f"model: {len(points)} pump points and {len(sources)} fitted sources, expected at least 6 and 2")
    figure, axis = plt.subplots(figsize=(6.4, 4.0), dpi=100)
    for vin, mhz, voc, rout_kohm in sources:
        near = [point for point in points if abs(point[0] - vin) < 0.01 and abs(point[1] - mhz) < 0.05 * mhz]
        if not near:
            raise PlotError(f"model: no pump point near VIN {vin} V, {mhz} MHz")
        loads = [point[2] for point in near]
        line = axis.plot(loads, [point[3] for point in near], "o")[0]
        span = [0.0, max(loads)]
        axis.plot(span, [voc - rout_kohm * 1e3 * ua * 1e-6 for ua in span], color=line.get_color(),
                  label=f"VIN {vin:.3f} V, {mhz:.2f} MHz: {voc:.3f} V, {rout_kohm:.1f} kOhm")
    axis.set_xlabel("load from VPUMP (uA)")
    axis.set_ylabel("VPUMP mean (V)")
    axis.set_title("pump points and the fitted source at tt (model bench; boost and pump extracted)", fontsize=9)
    axis.legend(fontsize=7)
    axis.grid(alpha=0.3)
    return figure


DRAWINGS = {
    "startup.png": startup,
    "load.png": load_curves,
    "vin.png": vin_curves,
    "loop.png": loop,
    "rejection.png": rejection,
    "load_step.png": load_step,
    "line_step.png": line_step,
    "pgood_thresholds.png": pgood_spread,
    "pump_fit.png": pump_fit,
}


def draw_all(out, docs):
    runs = out / "runs"
    docs.mkdir(parents=True, exist_ok=True)
    failed = 0
    for png, draw in DRAWINGS.items():
        try:
            figure = draw(runs)
        except (PlotError, OSError, ValueError) as err:
            print(f"plots: {png} not drawn: {err}", file=sys.stderr)
            failed += 1
            continue
        figure.tight_layout()
        figure.savefig(docs / png)
        plt.close(figure)
        print(f"plots: wrote {docs / png}")
    return 1 if failed else 0


def main(argv):
    parser = argparse.ArgumentParser(description=__doc__, formatter_class=argparse.RawDescriptionHelpFormatter)
    parser.add_argument("action", choices=("run", "draw"))
    parser.add_argument("out", type=Path)
    parser.add_argument("docs", type=Path, nargs="?")
    parser.add_argument("--jobs", type=int, default=4)
    args = parser.parse_args(argv[1:])
    out = args.out.resolve()
    if args.action == "run":
        return run_all(out, args.jobs)
    if args.docs is None:
        parser.error("draw needs DOCS")
    return draw_all(out, args.docs)


if __name__ == "__main__":
    sys.exit(main(sys.argv))
