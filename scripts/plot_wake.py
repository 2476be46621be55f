"""Start-up plot of a wake run"""

import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

sys.path.insert(0, str(Path(__file__).resolve().parent))
from wake_post import read_columns  # noqa: E402


def main(argv):
    if len(argv) != 3:
        print("usage: plot_wake.py RUN_FOLDER PNG", file=sys.stderr)
        return 2
    found = sorted(Path(argv[1]).rglob("wake_wave.txt"))
    if not found:
        print(f"plot_wake: no wake_wave.txt under {argv[1]}", file=sys.stderr)
        return 1
    time, (enable, pgood, vout, vin, vpump) = read_columns(found[0])
    micro = [moment * 1e6 for moment in time]

    # draw the four rails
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
    figure.tight_layout()
    Path(argv[2]).parent.mkdir(parents=True, exist_ok=True)
    figure.savefig(argv[2])
    print(f"plot_wake: wrote {argv[2]} from {found[0]}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
