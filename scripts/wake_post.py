"""PGOOD edges of a wake-up run"""

import math
import os
import sys
from pathlib import Path

# EN thresholds, as shares of its own high level; PGOOD counts as high above an absolute level,
# since its high level is VOUT and a false rise can come at any VOUT
LOW, HIGH = 0.3, 0.7
PGOOD_LEVEL = 0.3
# PGOOD still high this long after EN falls counts as a glitch
LATE_FALL = 1e-6
# ckh's edges are read with hysteresis about a 1 V high level (0.3 and 0.7 V). cmp and rdy count as
# high above PGOOD_LEVEL, below the controller's own thresholds, so that no clock edge it counts is missed.
LOGIC_HIGH = 1.0
RELEASE_LEVEL = 0.3
# the first of the ckh, cmp and rdy columns in each bench's wave file
LOGIC_COLUMN = {"wake": 5, "noload": 3, "reenable": 3}


class WaveError(ValueError):
    pass


def read_columns(path):
    """wrdata's file: for each vector a pair of columns, time then value; returns time and the value columns."""
    rows = []
    for number, line in enumerate(Path(path).read_text().splitlines(), 1):
        if not line.strip():
            continue
        try:
            values = [float(word) for word in line.split()]
        except ValueError:
            raise WaveError(f"{path}:{number}: not a row of numbers: {line[:60]!r}") from None
        if len(values) % 2 or any(not math.isfinite(value) for value in values):
            raise WaveError(f"{path}:{number}: expected time and value pairs of finite numbers")
        rows.append(values)
    if len(rows) < 3:
        raise WaveError(f"{path}: only {len(rows)} rows")
    if len({len(row) for row in rows}) != 1:
        raise WaveError(f"{path}: rows of unequal length")
    time = [row[0] for row in rows]
    if any(later <= earlier for earlier, later in zip(time, time[1:])):
        raise WaveError(f"{path}: time does not increase")
    return time, [[row[index] for row in rows] for index in range(1, len(rows[0]), 2)]


def edges(time, values, level):
    """(time, +1 or -1) of each crossing, with hysteresis between LOW and HIGH times level."""
    if level <= 0:
        raise WaveError("the high level of a signal must be positive")
    low, high = LOW * level, HIGH * level
    state = values[0] > high
    found = []
    for moment, value in zip(time, values):
        if not state and value > high:
            state = True
            found.append((moment, +1))
        elif state and value < low:
            state = False
            found.append((moment, -1))
    return found


def crossings(time, values, level):
    """(time, +1 or -1) of each crossing of one level."""
    state = values[0] > level
    found = []
    for moment, value in zip(time, values):
        if value > level and not state:
            found.append((moment, +1))
        elif value <= level and state:
            found.append((moment, -1))
        state = value > level
    return found


def value_at(time, values, moment):
    """The sample at or just after a moment."""
    for when, value in zip(time, values):
        if when >= moment:
            return value
    raise WaveError(f"the run ends before {moment * 1e6:.4g} us")


def enable_edges(time, enable):
    found = edges(time, enable, max(enable))
    rises = [moment for moment, sign in found if sign > 0]
    falls = [moment for moment, sign in found if sign < 0]
    if not rises or not falls:
        raise WaveError("EN neither rose nor fell in the run")
    return rises, falls


def expected_edges(time, enable):
    """PGOOD edges that EN's sequence should give: a rise in every enable, a fall at every EN fall after one."""
    found = edges(time, enable, max(enable))
    rises = [moment for moment, sign in found if sign > 0]
    if not rises:
        raise WaveError("EN never rose in the run")
    falls = [moment for moment, sign in found if sign < 0 and moment > rises[0]]
    return len(rises) + len(falls)


def vout_while_good(time, pgood, vout):
    """Lowest and highest VOUT over the samples where PGOOD is above its level."""
    held = [volts for volts, good in zip(vout, pgood) if good > PGOOD_LEVEL]
    if not held:
        raise WaveError("PGOOD never rose in the run")
    return min(held), max(held)


def print_edges(time, enable, pgood, vout):
    """Every PGOOD edge against EN's sequence, and VOUT while PGOOD is high."""
    count = len(crossings(time, pgood, PGOOD_LEVEL))
    lowest, highest = vout_while_good(time, pgood, vout)
    print(f"pgood_edges = {count}")
    print(f"pgood_edges_extra = {count - expected_edges(time, enable)}")
    print(f"vout_pgood_v = {lowest:.4g}")
    print(f"vout_pgood_v = {highest:.4g}")


def analyse(time, enable, pgood, vout):
    """Every PGOOD edge, VOUT at the first rise, and the glitches after EN's last fall."""
    _, falls = enable_edges(time, enable)
    pgood_edges = crossings(time, pgood, PGOOD_LEVEL)
    rises = [moment for moment, sign in pgood_edges if sign > 0]
    vout_first = value_at(time, vout, rises[0]) if rises else math.nan
    # every return above the level after EN falls, and a fall later than LATE_FALL
    glitches = sum(1 for moment in rises if moment > falls[-1])
    if value_at(time, pgood, falls[-1] + LATE_FALL) > PGOOD_LEVEL:
        glitches += 1
    return pgood_edges, vout_first, glitches


def analyse_enables(time, enable, pgood, vout):
    """VOUT at every PGOOD rise, the lowest VOUT while PGOOD and EN are high, and enables with no rise."""
    enable_rises, enable_falls = enable_edges(time, enable)
    rises = [moment for moment, sign in crossings(time, pgood, PGOOD_LEVEL) if sign > 0]
    vout_at_rises = [value_at(time, vout, moment) for moment in rises]
    high_level = HIGH * max(enable)
    held = [volts for volts, good, on in zip(vout, pgood, enable) if good > PGOOD_LEVEL and on > high_level]
    lowest = min(held) if held else math.nan
    # an enable that ends, or a run that ends, with no PGOOD rise in it
    ends = [min([fall for fall in enable_falls if fall > start] or [time[-1]]) for start in enable_rises]
    missing = sum(1 for start, end in zip(enable_rises, ends) if not any(start < moment < end for moment in rises))
    return vout_at_rises, lowest, missing


def fill_edges(time, enable, pgood, clock, compare, ready):
    """For every enable, the rising clock edges from the release (cmp and rdy both high, the last time
    before PGOOD's first rise in that enable) to that rise; with no rise, to the enable's end."""
    found = edges(time, enable, max(enable))
    starts = [moment for moment, sign in found if sign > 0]
    if not starts:
        raise WaveError("EN never rose in the run")
    stops = [min([moment for moment, sign in found if sign < 0 and moment > start] or [time[-1]]) for start in starts]
    clock_rises = [moment for moment, sign in edges(time, clock, LOGIC_HIGH) if sign > 0]
    pgood_rises = [moment for moment, sign in crossings(time, pgood, PGOOD_LEVEL) if sign > 0]
    released = [min(high, up) > RELEASE_LEVEL for high, up in zip(compare, ready)]
    releases = [moment for moment, now, before in zip(time[1:], released[1:], released) if now and not before]
    if released[0]:
        releases.insert(0, time[0])
    counts = []
    for start, stop in zip(starts, stops):
        end = min([moment for moment in pgood_rises if start < moment <= stop] or [stop])
        begin = max([moment for moment in releases if moment <= end], default=None)
        counts.append(0 if begin is None else sum(1 for moment in clock_rises if begin < moment <= end))
    return counts


def logic_columns(columns, mode):
    """ckh, cmp and rdy from the bench's wave file."""
    first = LOGIC_COLUMN[mode]
    if len(columns) < first + 3:
        raise WaveError(f"wake_wave.txt has {len(columns)} vectors; the {mode} bench writes ckh, cmp and rdy "
                        f"as vectors {first + 1} to {first + 3}")
    return columns[first:first + 3]


def print_fill(time, enable, pgood, logic):
    for count in fill_edges(time, enable, pgood, *logic):
        print(f"pgood_fill_edges = {count}")


def main(argv):
    args = list(argv[1:])
    mode = args.pop(0) if args and args[0] in ("wake", "reenable", "noload") else "wake"
    folder = Path(args[0] if args else os.environ.get("SIGNOFF_DIR", "."))
    time, columns = read_columns(folder / "wake_wave.txt")
    if len(columns) < 3:
        raise WaveError("wake_wave.txt needs EN, PGOOD and VOUT")
    enable, pgood, vout = columns[:3]
    logic = logic_columns(columns, mode)
    if mode == "noload":
        print_edges(time, enable, pgood, vout)
        print_fill(time, enable, pgood, logic)
        return 0
    if mode == "reenable":
        vout_at_rises, lowest, missing = analyse_enables(time, enable, pgood, vout)
        if not vout_at_rises or math.isnan(lowest):
            raise WaveError("PGOOD never rose in the run")
        for volts in vout_at_rises:
            print(f"vout_pgood_rise_v = {volts:.4g}")
        print(f"vout_min_pgood_v = {lowest:.4g}")
        print(f"enables_without_pgood = {missing}")
        print_edges(time, enable, pgood, vout)
        print_fill(time, enable, pgood, logic)
        return 0
    pgood_edges, vout_first, glitches = analyse(time, enable, pgood, vout)
    print(f"pgood_edges = {len(pgood_edges)}")
    for moment, sign in pgood_edges:
        print(f"pgood_{'rise' if sign > 0 else 'fall'}_us = {moment * 1e6:.4g}")
    if not math.isnan(vout_first):
        print(f"vout_first_pgood_v = {vout_first:.4g}")
    print(f"pgood_glitches = {glitches}")
    lowest, highest = vout_while_good(time, pgood, vout)
    print(f"vout_pgood_v = {lowest:.4g}")
    print(f"vout_pgood_v = {highest:.4g}")
    print_fill(time, enable, pgood, logic)
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main(sys.argv))
    except (WaveError, OSError) as error:
        print(f"wake_post: {error}", file=sys.stderr)
        sys.exit(1)
