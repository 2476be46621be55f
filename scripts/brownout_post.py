"""PGOOD through a brown-out: the field fades while regulated, then returns"""

import os
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
from wake_post import WaveError, read_columns  # noqa: E402

# PGOOD as a receiver on VOUT reads it: high above half of VOUT. Hysteresis about that level (0.4 and
# 0.6 of VOUT) keeps a slow edge from counting twice, and a floor (40 and 60 mV) keeps a PGOOD that
# follows VOUT to the ground from counting as high or low at random.
READ_LOW, READ_HIGH = 0.4, 0.6
FLOOR_LOW, FLOOR_HIGH = 0.04, 0.06


def read_pgood(pgood, vout):
    """PGOOD as read by a receiver on VOUT, one boolean a sample."""
    state = pgood[0] > max(READ_HIGH * vout[0], FLOOR_HIGH)
    states = []
    for out, supply in zip(pgood, vout):
        if state and out < max(READ_LOW * supply, FLOOR_LOW):
            state = False
        elif not state and out > max(READ_HIGH * supply, FLOOR_HIGH):
            state = True
        states.append(state)
    return states


def fade_times(time, rect):
    """When the rectifier's open circuit leaves its first level and when it is back (halfway crossings)."""
    start, lowest = rect[0], min(rect)
    if start - lowest < 0.05:
        raise WaveError("the rectifier's open circuit does not fade in the run")
    half = (start + lowest) / 2
    fade = next((moment for moment, volts in zip(time, rect) if volts < half), None)
    back = next((moment for moment, volts in zip(time, rect) if moment > fade and volts > half), None)
    if back is None:
        raise WaveError("the rectifier's open circuit does not return in the run")
    return fade, back


def analyse(time, rect, pgood, vout):
    """Lowest VOUT while PGOOD reads high from the fade on, PGOOD's edges from the fade on, the time from
    the field's return to PGOOD's last rise, and VOUT's range while PGOOD is high after that rise."""
    fade, back = fade_times(time, rect)
    good = read_pgood(pgood, vout)
    begin = next(index for index, moment in enumerate(time) if moment >= fade)
    if not good[begin]:
        raise WaveError("PGOOD is not high when the fade starts: the run did not regulate first")
    held = [supply for supply, high in zip(vout[begin:], good[begin:]) if high]
    lowest = min(held)
    moments = [time[index] for index in range(begin + 1, len(time)) if good[index] != good[index - 1]]
    if not good[-1]:
        # PGOOD is low at the end: not back within the run
        return lowest, len(moments), time[-1] - back, None
    rise = max([moment for moment in moments] or [fade])
    recover = max(rise - back, 0.0)
    after = [supply for moment, supply, high in zip(time, vout, good) if moment >= max(rise, back) and high]
    return lowest, len(moments), recover, (min(after), max(after))


def main(argv):
    folder = Path(argv[1] if len(argv) > 1 else os.environ.get("SIGNOFF_DIR", "."))
    time, columns = read_columns(folder / "brownout_wave.txt")
    if len(columns) < 3:
        raise WaveError("brownout_wave.txt needs the rectifier, PGOOD and VOUT")
    rect, pgood, vout = columns[:3]
    lowest, count, recover, held = analyse(time, rect, pgood, vout)
    print(f"pgood_brownout_vout_v = {lowest:.4g}")
    print(f"pgood_edges = {count}")
    print(f"recover_us = {recover * 1e6:.4g}")
    if held is None:
        print("brownout_post: PGOOD is low at the end of the run", file=sys.stderr)
        return 0
    print(f"vout_pgood_v = {held[0]:.4g}")
    print(f"vout_pgood_v = {held[1]:.4g}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main(sys.argv))
    except (WaveError, OSError) as error:
        print(f"brownout_post: {error}", file=sys.stderr)
        sys.exit(1)
