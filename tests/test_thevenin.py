"""Tests of the pump Thevenin fit"""

import math
import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "scripts"))
from thevenin import FitError, fit  # noqa: E402


def test_known_source():
    voc, rout = fit([(3.3e-6, 1.6 - 50e3 * 3.3e-6), (8.3e-6, 1.6 - 50e3 * 8.3e-6)])
    assert voc == pytest.approx(1.6, rel=1e-9)
    assert rout == pytest.approx(50e3, rel=1e-9)


def test_order_of_points_does_not_matter():
    low, high = (2e-6, 1.50), (8e-6, 1.20)
    assert fit([low, high]) == pytest.approx(fit([high, low]))
    assert fit([high, low])[1] == pytest.approx(50e3)


def test_three_points_least_squares():
    voc, rout = fit([(1e-6, 1.55), (4e-6, 1.40), (7e-6, 1.25)])
    assert voc == pytest.approx(1.6)
    assert rout == pytest.approx(50e3)


def test_sign_of_resistance_checked():
    with pytest.raises(FitError, match="fall with load"):
        fit([(2e-6, 1.2), (8e-6, 1.5)])


def test_no_spread_fails():
    with pytest.raises(FitError, match="no spread"):
        fit([(5e-6, 1.4), (5e-6, 1.3)])


def test_missing_point_fails():
    with pytest.raises(FitError, match="two load points"):
        fit([(5e-6, 1.4)])


def test_garbled_value_fails():
    with pytest.raises(FitError, match="not a number"):
        fit([(2e-6, math.nan), (8e-6, 1.2)])
    with pytest.raises(ValueError):
        fit([(2e-6, "1.4V?"), (8e-6, 1.2)])
