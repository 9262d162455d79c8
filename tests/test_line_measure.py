import numpy as np
import pytest

from gelid_quad import line_measure
from gelid_quad.measure import MeasurementError

VDD = 0.7
PERIOD = 250e-12
STEP = 0.5e-12


def clock(duty, delay, cycles=6, low=0.0, high=VDD, edge=10e-12):
    """A trapezoid clock with its rising edges at delay + n T, crossing VDD/2 mid-edge."""
    time = np.arange(0, cycles * PERIOD, STEP)
    phase = np.mod(time - delay + edge / 2, PERIOD)
    rise = np.clip(phase / edge, 0, 1)
    fall = np.clip((phase - duty * PERIOD) / edge, 0, 1)
    return time, low + (high - low) * (rise - fall)


def line(duties, stage=60e-12, head=20e-12):
    time = None
    rises, falls, waves = [], [], []
    for tap, duty in enumerate(duties):
        time, wave = clock(duty, head + tap * stage)
        rise, fall = line_measure.tap_edges(time, wave, VDD)
        rises.append(rise)
        falls.append(fall)
        waves.append(wave)
    return time, rises, falls, waves


# PULSES AND DUTY
def test_duties_follow_each_tap():
    duties = [0.44, 0.445, 0.45, 0.455, 0.46]
    _, rises, falls, _ = line(duties)
    pulses = line_measure.matched_pulses(rises, falls, [PERIOD, 2 * PERIOD])
    measured = line_measure.duties(pulses, PERIOD)
    assert measured.shape == (2, 5)
    assert np.allclose(measured, duties, atol=2e-4)
    assert np.allclose(line_measure.line_delays(pulses), 4 * 60e-12, atol=0.1e-12)


def test_pulses_pair_a_slow_line_with_its_own_launch():
    # 1.3 T of line delay: tap4 rises after the next launch, and must still pair with its own.
    _, rises, falls, _ = line([0.5] * 5, stage=1.3 * PERIOD / 4)
    pulses = line_measure.matched_pulses(rises, falls, [PERIOD + 1e-12])
    delay = line_measure.line_delays(pulses)[0]
    assert delay == pytest.approx(1.3 * PERIOD, abs=0.2e-12)


def test_missing_tap_edge_fails():
    _, rises, falls, _ = line([0.5] * 5)
    rises[3] = rises[3][:1]
    with pytest.raises(MeasurementError):
        line_measure.matched_pulses(rises, falls, [3 * PERIOD])


def test_unequal_edge_lists_fail():
    _, rises, falls, _ = line([0.5] * 5)
    with pytest.raises(MeasurementError):
        line_measure.matched_pulses(rises, falls[:4], [PERIOD])
    with pytest.raises(MeasurementError):
        line_measure.duties(np.zeros((1, 5)), PERIOD)


# WALK AND GROWTH
def test_walk_is_the_largest_step_in_either_order():
    rising = [0.50, 0.501, 0.503, 0.504, 0.505]
    assert line_measure.walk_pct(rising) == pytest.approx(0.2)
    falling = rising[::-1]
    assert line_measure.walk_pct(falling) == pytest.approx(0.2)
    rows = [[0.5, 0.5, 0.5, 0.5, 0.5], falling]
    assert line_measure.walk_pct(rows) == pytest.approx(0.2)
    assert line_measure.walk_pct(rows[::-1]) == pytest.approx(0.2)


def test_growth_takes_the_worst_row_and_the_sign_of_neither():
    shrinking = [0.40, 0.42, 0.44, 0.46, 0.48]   # error 10% to 2%
    growing = [0.56, 0.57, 0.58, 0.59, 0.62]     # error 6% to 12%
    assert line_measure.growth_ratio(shrinking) == pytest.approx(0.2)
    assert line_measure.growth_ratio([shrinking, growing]) == pytest.approx(2.0)
    assert line_measure.growth_ratio([growing, shrinking]) == pytest.approx(2.0)
    crossing = [0.44, 0.46, 0.5, 0.54, 0.56]     # error changes sign, size kept
    assert line_measure.growth_ratio(crossing) == pytest.approx(1.0)


def test_growth_needs_a_tap0_error():
    with pytest.raises(MeasurementError):
        line_measure.growth_ratio([0.505, 0.51, 0.52, 0.53, 0.54])
    with pytest.raises(MeasurementError):
        line_measure.growth_ratio([0.4, np.nan, 0.4, 0.4, 0.4])


# SWING
def test_swing_is_full_on_a_full_clock():
    time, wave = clock(0.5, 20e-12)
    assert line_measure.swing_pct(time, wave, VDD, PERIOD, PERIOD, 5 * PERIOD) == pytest.approx(100, abs=0.01)


def test_swing_counts_the_worse_rail():
    time, wave = clock(0.5, 20e-12, low=0.014, high=0.63)   # 2% above ground, 10% below VDD
    assert line_measure.swing_pct(time, wave, VDD, PERIOD, PERIOD, 5 * PERIOD) == pytest.approx(90, abs=0.01)
    time, wave = clock(0.5, 20e-12, low=0.07, high=0.686)   # 10% above ground, 2% below VDD
    assert line_measure.swing_pct(time, wave, VDD, PERIOD, PERIOD, 5 * PERIOD) == pytest.approx(90, abs=0.01)


def test_swing_catches_one_short_cycle_and_ignores_overshoot():
    time, wave = clock(0.5, 20e-12, low=-0.02, high=VDD + 0.02)
    short = (time > 3 * PERIOD) & (time < 4 * PERIOD)
    wave[short] = np.minimum(wave[short], 0.6)
    assert line_measure.swing_pct(time, wave, VDD, PERIOD, PERIOD, 5 * PERIOD) == pytest.approx(
        100 - 100 * 0.1 / VDD, abs=0.01)


def test_swing_window_outside_the_waveform_fails():
    time, wave = clock(0.5, 20e-12)
    with pytest.raises(MeasurementError):
        line_measure.swing_pct(time, wave, VDD, PERIOD, 4 * PERIOD, 9 * PERIOD)


# STOPPED TAPS
def test_a_running_tap_is_not_stopped():
    time, wave = clock(0.5, 20e-12, cycles=8)
    rises, _ = line_measure.tap_edges(time, wave, VDD)
    assert not line_measure.stopped(rises, PERIOD, PERIOD, 7 * PERIOD)


def test_a_missed_edge_a_dead_tap_and_an_extra_edge_count():
    time, wave = clock(0.5, 20e-12, cycles=8)
    rises, _ = line_measure.tap_edges(time, wave, VDD)
    assert line_measure.stopped(np.delete(rises, 3), PERIOD, PERIOD, 7 * PERIOD)
    assert line_measure.stopped(np.array([]), PERIOD, PERIOD, 7 * PERIOD)
    assert line_measure.stopped(np.sort(np.append(rises, rises[3] + 0.2 * PERIOD)), PERIOD, PERIOD, 7 * PERIOD)
    assert line_measure.stopped(rises[rises < 4 * PERIOD], PERIOD, PERIOD, 7 * PERIOD)


def test_stopped_window_too_short_fails():
    with pytest.raises(MeasurementError):
        line_measure.stopped(np.array([1e-10]), PERIOD, 0, PERIOD)


# WORST CASE
def test_worst_picks_in_both_orders():
    cases = [{"name": "a", "walk": 0.1}, {"name": "b", "walk": 0.3}]
    assert line_measure.worst(cases, "walk")["name"] == "b"
    assert line_measure.worst(cases[::-1], "walk")["name"] == "b"
    assert line_measure.worst(cases, "walk", largest=False)["name"] == "a"
    assert line_measure.worst(cases[::-1], "walk", largest=False)["name"] == "a"
    with pytest.raises(MeasurementError):
        line_measure.worst([], "walk")
    with pytest.raises(MeasurementError):
        line_measure.worst([{"walk": np.nan}], "walk")


# WINDOW RATIO
def test_window_ratio_is_slow_over_fast_band_by_band():
    slow = [300e-12, 520e-12, 700e-12]
    fast = [200e-12, 260e-12, 380e-12]
    ratios = line_measure.window_ratios(slow, fast)
    assert ratios == pytest.approx([1.5, 2.0, 700 / 380])
    assert line_measure.window_ratios(fast[::-1], [100e-12, 100e-12, 100e-12]) == pytest.approx([3.8, 2.6, 2.0])


def test_window_ratio_rejects_swapped_or_missing_ends():
    with pytest.raises(MeasurementError):
        line_measure.window_ratios([200e-12, 260e-12], [300e-12, 520e-12])
    with pytest.raises(MeasurementError):
        line_measure.window_ratios([300e-12, np.nan], [200e-12, 260e-12])
    with pytest.raises(MeasurementError):
        line_measure.window_ratios([300e-12, 400e-12], [200e-12])
    with pytest.raises(MeasurementError):
        line_measure.window_ratios([300e-12, 400e-12], [0.0, 200e-12])
