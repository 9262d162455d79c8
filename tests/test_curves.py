import math

import numpy as np
import pytest

from gelid_quad import curves

POINTS = np.array([0.14, 0.245, 0.35, 0.455, 0.558, 0.579])


def starved(vctrl, fixed=187.7e-12, scale=16.7e-12, threshold=0.1):
    """D = a + b / (vctrl - Vt), the shape of a lightly starved line."""
    return fixed + scale / (np.asarray(vctrl, dtype=float) - threshold)


def test_a_curve_linear_in_rate_is_exact():
    row = 1 / (2e9 + 6e9 * POINTS)
    for vctrl in (0.2, 0.3, 0.4, 0.5, 0.57):
        assert curves.delay(POINTS, row, vctrl) == pytest.approx(1 / (2e9 + 6e9 * vctrl), rel=1e-12)
        slope = 6e9 / (2e9 + 6e9 * vctrl) ** 2
        assert curves.gain(POINTS, row, vctrl) == pytest.approx(slope, rel=1e-6)


def test_gain_of_a_starved_curve_is_nearer_than_the_secant():
    row = starved(POINTS)
    vctrl = 0.368
    exact = 16.7e-12 / (vctrl - 0.1) ** 2
    secant = (row[2] - row[3]) / (POINTS[3] - POINTS[2])
    assert abs(curves.gain(POINTS, row, vctrl) - exact) < 0.5 * abs(secant - exact)


def test_curve_stays_monotone_between_points():
    row = starved(POINTS)
    fine = np.linspace(POINTS[0], POINTS[-1], 400)
    delays = [curves.delay(POINTS, row, vctrl) for vctrl in fine]
    assert np.all(np.diff(delays) < 0)
    assert curves.delay(POINTS, row, POINTS[3]) == row[3]


def test_missing_points_stay_missing_and_ends_are_held():
    row = starved(POINTS)
    row[:2] = math.nan
    assert math.isnan(curves.delay(POINTS, row, 0.3))
    assert curves.delay(POINTS, row, POINTS[2]) == row[2]
    assert math.isfinite(curves.delay(POINTS, row, 0.4))
    assert curves.delay(POINTS, row, 0.7) == row[-1]
    lone = np.full(POINTS.size, math.nan)
    lone[4] = 230e-12
    assert curves.delay(POINTS, lone, POINTS[4]) == 230e-12
    assert math.isnan(curves.delay(POINTS, lone, POINTS[4] + 1e-3))


def test_control_inverts_the_curve():
    row = starved(POINTS)
    row[0] = math.nan
    target = 250e-12
    vctrl = curves.control(POINTS, row, target)
    assert curves.delay(POINTS, row, vctrl) == pytest.approx(target, rel=1e-12)
    assert curves.control(POINTS, row, 1e-9) is None
    assert curves.control(POINTS, np.full(POINTS.size, math.nan), target) is None


def test_control_refuses_a_broken_or_rising_curve():
    row = starved(POINTS)
    with pytest.raises(curves.CurveError, match="fall with vctrl"):
        curves.control(POINTS, row[::-1], 250e-12)
    broken = row.copy()
    broken[3] = math.nan
    with pytest.raises(curves.CurveError, match="fall with vctrl"):
        curves.control(POINTS, broken, 250e-12)
