import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))

import cells  # noqa: E402
from gelid_quad.measure import MeasurementError  # noqa: E402

STEPS = np.arange(-10, 11) * 1e-3


def test_single_flip_is_found_between_its_decisions():
    assert cells.balance(STEPS, STEPS > 2.5e-3) == pytest.approx(2.5e-3)


def test_falling_leg_gives_the_same_balance():
    assert cells.balance(STEPS[::-1], (STEPS > -4.5e-3)[::-1]) == pytest.approx(-4.5e-3)


def test_alternating_decisions_split_in_the_middle():
    high = STEPS > 0
    high[np.isclose(STEPS, -1e-3)] = True
    high[np.isclose(STEPS, 2e-3)] = False
    assert cells.balance(STEPS, high) == pytest.approx(0.5e-3)


def test_swapped_decisions_fail():
    with pytest.raises(MeasurementError, match="both decisions"):
        cells.balance(STEPS, STEPS < 0)


def test_a_ramp_that_never_flips_fails():
    with pytest.raises(MeasurementError, match="both decisions"):
        cells.balance(STEPS, np.ones_like(STEPS, dtype=bool))


def test_nan_difference_fails():
    steps = STEPS.copy()
    steps[3] = np.nan
    with pytest.raises(MeasurementError, match="NaN"):
        cells.balance(steps, STEPS > 0)


def test_mismatched_lengths_fail():
    with pytest.raises(MeasurementError):
        cells.balance(STEPS, (STEPS > 0)[:-1])


def test_window_ramp_spans_the_level_both_ways():
    ramp, stop = cells.window_ramp(0.7, 0.25)
    assert ramp[1, 1] == pytest.approx(0.175 - cells.WINDOW_SPAN)
    assert ramp[2, 1] == pytest.approx(0.175 + cells.WINDOW_SPAN)
    assert ramp[4, 1] == pytest.approx(0.175 - cells.WINDOW_SPAN)
    assert stop > ramp[-1, 0]
