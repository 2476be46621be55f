"""Pump Thevenin fit"""

import math


class FitError(ValueError):
    pass


def fit(points):
    """Open-circuit voltage and output resistance of a source from two or more (load current, mean voltage) points."""
    points = [(float(current), float(volts)) for current, volts in points]
    if len(points) < 2:
        raise FitError(f"a Thevenin fit needs two load points, got {len(points)}")
    if any(not math.isfinite(value) for point in points for value in point):
        raise FitError(f"a load point is not a number: {points}")

    # least squares line v = voc - rout * i
    count = len(points)
    mean_current = sum(current for current, _ in points) / count
    mean_volts = sum(volts for _, volts in points) / count
    spread = sum((current - mean_current) ** 2 for current, _ in points)
    if spread <= (1e-3 * max(abs(current) for current, _ in points)) ** 2 * count:
        raise FitError(f"the load points have no spread in current: {points}")
    slope = sum((current - mean_current) * (volts - mean_volts) for current, volts in points) / spread
    rout = -slope
    voc = mean_volts + rout * mean_current
    if rout <= 0:
        raise FitError(f"the fitted output resistance is {rout:.4g} ohm; the voltage must fall with load: {points}")
    return voc, rout
