"""Loop gain and phase plot of ldo_ac runs"""

import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

sys.path.insert(0, str(Path(__file__).resolve().parent))
from wake_post import read_columns  # noqa: E402


def main(argv):
    if len(argv) != 3:
        print("usage: plot_loop.py RUN_FOLDER PNG", file=sys.stderr)
        return 2
    found = sorted(Path(argv[1]).rglob("loop_gain.txt"))
    if not found:
        print(f"plot_loop: no loop_gain.txt under {argv[1]}", file=sys.stderr)
        return 1

    # one curve per load point, gain above and phase below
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
    figure.tight_layout()
    Path(argv[2]).parent.mkdir(parents=True, exist_ok=True)
    figure.savefig(argv[2])
    print(f"plot_loop: wrote {argv[2]} from {len(found)} runs")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
