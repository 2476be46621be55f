"""Datasheet plots: start-up of a wake run, loop gain of ldo_ac runs"""

import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

sys.path.insert(0, str(Path(__file__).resolve().parent))
from wake_post import read_columns  # noqa: E402


def startup(found):
    """VIN pin, VPUMP, VOUT, PGOOD and EN of the first wake run."""
    time, (enable, pgood, vout, vin, vpump) = read_columns(found[0])
    micro = [moment * 1e6 for moment in time]
    figure, axis = plt.subplots(figsize=(6.4, 3.6), dpi=100)
    axis.plot(micro, vin, label="VIN pin")
    axis.plot(micro, vpump, label="VPUMP")
    axis.plot(micro, vout, label="VOUT")
    axis.plot(micro, pgood, label="PGOOD", linestyle="--")
    axis.plot(micro, enable, label="EN", linestyle=":")
    axis.set_xlabel("time (us)")
    axis.set_ylabel("V")
    axis.set_title(f"sieboost start-up, schematic, {found[0].parent.name}")
    axis.grid(alpha=0.3)
    axis.legend(loc="upper left", fontsize=8, ncol=2)
    return figure


def loop(found):
    """Loop gain above and phase below, one curve per load point."""
    figure, (gain_axis, phase_axis) = plt.subplots(2, 1, figsize=(6.4, 4.8), dpi=100, sharex=True)
    for path in found:
        frequency, (gain, phase) = read_columns(path)
        label = path.parent.name.replace("_", " ")
        gain_axis.semilogx(frequency, gain, label=label)
        phase_axis.semilogx(frequency, phase, label=label)
    gain_axis.axhline(0, color="grey", linewidth=0.8)
    gain_axis.set_ylabel("loop gain (dB)")
    gain_axis.set_ylim(-60, 80)
    phase_axis.set_ylabel("phase of -T (deg)")
    phase_axis.set_xlabel("frequency (Hz)")
    phase_axis.set_ylim(-180, 180)
    gain_axis.set_title("LDO loop through the fitted pump source, schematic")
    gain_axis.legend(fontsize=7)
    for axis in (gain_axis, phase_axis):
        axis.grid(alpha=0.3, which="both")
    return figure


KINDS = {"wake": ("wake_wave.txt", startup), "loop": ("loop_gain.txt", loop)}


def main(argv):
    if len(argv) != 4 or argv[1] not in KINDS:
        print("usage: plots.py wake|loop RUN_FOLDER PNG", file=sys.stderr)
        return 2
    name, draw = KINDS[argv[1]]
    found = sorted(Path(argv[2]).rglob(name))
    if not found:
        print(f"plots: no {name} under {argv[2]}", file=sys.stderr)
        return 1
    figure = draw(found)
    figure.tight_layout()
    Path(argv[3]).parent.mkdir(parents=True, exist_ok=True)
    figure.savefig(argv[3])
    source = found[0] if argv[1] == "wake" else f"{len(found)} runs"
    print(f"plots: wrote {argv[3]} from {source}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
