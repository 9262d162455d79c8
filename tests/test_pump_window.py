import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))

import pump  # noqa: E402
from gelid_quad.measure import MeasurementError  # noqa: E402

VDD = 0.7


def readings(crossings):
    """inp - inn at both ends of each bracket for a mux whose window crossings sit at the given vctrl."""
    values = {}
    for key, share in pump.WINDOW_LEVELS.items():
        for side, sign in (("below", -1), ("above", 1)):
            vctrl = (share + sign * pump.WINDOW_SPREAD) * VDD
            values[f"{key}_{side}"] = (vctrl - crossings[key]) / 2
    return values


def exact():
    return {key: share * VDD for key, share in pump.WINDOW_LEVELS.items()}


# CROSSING

def test_crossing_of_a_line_is_found():
    assert pump.window_crossing(-0.01, 0.03, 0.10, 0.18) == pytest.approx(0.12)


def test_falling_difference_fails():
    with pytest.raises(MeasurementError, match="not rising"):
        pump.window_crossing(0.01, -0.03, 0.10, 0.18)


def test_crossing_outside_the_bracket_fails():
    with pytest.raises(MeasurementError):
        pump.window_crossing(0.01, 0.03, 0.10, 0.18)


def test_nan_reading_fails():
    with pytest.raises(MeasurementError):
        pump.window_crossing(float("nan"), 0.03, 0.10, 0.18)


# FIGURES

def test_levels_on_their_design_points_give_no_error():
    figures = pump.window_figures(readings(exact()), VDD)
    assert figures["window_level_error_pct"] == pytest.approx(0.0, abs=1e-9)


def test_each_level_error_is_signed_in_percent_of_vdd():
    crossings = exact()
    crossings["acquire_low"] += 0.007
    crossings["loss_high"] -= 0.0035
    figures = pump.window_figures(readings(crossings), VDD)
    assert figures["window_acquire_low_error_pct"] == pytest.approx(1.0, rel=1e-6)
    assert figures["window_loss_high_error_pct"] == pytest.approx(-0.5, rel=1e-6)
    assert figures["window_level_error_pct"] == pytest.approx(1.0, rel=1e-6)


@pytest.mark.parametrize("first, second", [("loss_low", "acquire_high"), ("acquire_high", "loss_low")])
def test_worst_level_is_the_largest_magnitude_in_either_order(first, second):
    crossings = exact()
    crossings[first] -= 0.0021
    crossings[second] += 0.0014
    figures = pump.window_figures(readings(crossings), VDD)
    assert figures["window_level_error_pct"] == pytest.approx(0.3, rel=1e-6)


def test_a_missing_reading_fails():
    values = readings(exact())
    del values["acquire_high_above"]
    with pytest.raises(KeyError):
        pump.window_figures(values, VDD)
