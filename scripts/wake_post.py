"""PGOOD edges of a wake-up run"""

import math
import os
import sys
from pathlib import Path

# thresholds on PGOOD and EN, as shares of their own high level
LOW, HIGH = 0.3, 0.7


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


def analyse(time, enable, pgood, vout):
    """Every PGOOD edge, VOUT at the first rise, and the rises after EN's fall."""
    enable_edges = edges(time, enable, max(enable))
    falls = [moment for moment, sign in enable_edges if sign < 0]
    if not any(sign > 0 for _, sign in enable_edges) or not falls:
        raise WaveError("EN neither rose nor fell in the run")
    pgood_edges = edges(time, pgood, max(max(vout), 1e-3))
    rises = [moment for moment, sign in pgood_edges if sign > 0]
    first = rises[0] if rises else None
    vout_first = vout[time.index(first)] if first is not None else math.nan
    glitches = sum(1 for moment in rises if moment > falls[-1])
    return pgood_edges, vout_first, glitches


def main(argv):
    folder = Path(argv[1] if len(argv) > 1 else os.environ.get("SIGNOFF_DIR", "."))
    time, columns = read_columns(folder / "wake_wave.txt")
    if len(columns) < 3:
        raise WaveError("wake_wave.txt needs EN, PGOOD and VOUT")
    enable, pgood, vout = columns[:3]
    pgood_edges, vout_first, glitches = analyse(time, enable, pgood, vout)
    print(f"pgood_edges = {len(pgood_edges)}")
    for moment, sign in pgood_edges:
        print(f"pgood_{'rise' if sign > 0 else 'fall'}_us = {moment * 1e6:.4g}")
    if not math.isnan(vout_first):
        print(f"vout_first_pgood_v = {vout_first:.4g}")
    print(f"pgood_glitches = {glitches}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main(sys.argv))
    except (WaveError, OSError) as error:
        print(f"wake_post: {error}", file=sys.stderr)
        sys.exit(1)
