import numpy as np
import pytest

from gelid_quad.duty_measure import (
    MissingEdge, code_delays, detector_gain, edgeless_codes, ripple, running_mean, step_time_constant, trim_curve,
    window_delay, worst_error,
)
from gelid_quad.measure import MeasurementError

PS = 1e-12
NS = 1e-9
PERIOD = 250 * PS


def clock(time, rise_delay, fall_delay, duty=0.5, edge=10 * PS):
    """A 0..1 clock whose edges are delayed by the given amounts, with linear edges."""
    phase = np.mod(time, PERIOD)
    rise_at, fall_at = rise_delay, duty * PERIOD + fall_delay
    value = np.clip((phase - rise_at) / edge, 0, 1) - np.clip((phase - fall_at) / edge, 0, 1)
    return np.clip(value, 0, 1)


# WINDOW DELAY

def test_window_delay_finds_each_edge_direction():
    time = np.linspace(0, 4 * PERIOD, 40001)
    reference = clock(time, 0, 0)
    output = clock(time, 30 * PS, 55 * PS)
    rise = window_delay(time, reference, output, 0.5, PERIOD, 3 * PERIOD, PERIOD, rising=True)
    fall = window_delay(time, reference, output, 0.5, PERIOD, 3 * PERIOD, PERIOD, rising=False)
    assert rise == pytest.approx(30 * PS, abs=0.05 * PS)
    assert fall == pytest.approx(55 * PS, abs=0.05 * PS)


def test_window_delay_raises_without_an_output_edge():
    time = np.linspace(0, 4 * PERIOD, 40001)
    reference = clock(time, 0, 0)
    with pytest.raises(MeasurementError):
        window_delay(time, reference, np.zeros_like(time), 0.5, PERIOD, 3 * PERIOD, PERIOD, rising=False)


def test_window_delay_does_not_reach_past_its_limit():
    time = np.linspace(0, 4 * PERIOD, 40001)
    reference = clock(time, 0, 0)
    output = clock(time, 0, 100 * PS)
    with pytest.raises(MeasurementError):
        window_delay(time, reference, output, 0.5, PERIOD, 3 * PERIOD, 50 * PS, rising=False)


def test_window_delay_rejects_garbled_input():
    time = np.linspace(0, 4 * PERIOD, 101)
    wave = clock(time, 0, 0)
    wave[10] = np.nan
    with pytest.raises(MeasurementError):
        window_delay(time, wave, wave, 0.5, 0, 3 * PERIOD, PERIOD, rising=True)


# CODE DELAYS

def stepped_output(time, falls, edge=10 * PS):
    """Rises 20 ps after each reference rise and falls the given delay after each reference fall.

    A fall of None leaves the output high through that period.
    """
    points, level = [(0.0, 0.0)], 0.0
    for index, fall in enumerate(falls):
        rise = index * PERIOD + 20 * PS
        if level == 0.0:
            points += [(rise, 0.0), (rise + edge, 1.0)]
        level = 1.0
        if fall is not None:
            drop = index * PERIOD + PERIOD / 2 + fall
            points += [(drop, 1.0), (drop + edge, 0.0)]
            level = 0.0
    moments, levels = zip(*points)
    return np.interp(time, moments, levels)


def code_windows(codes):
    return {code: (index * PERIOD + PERIOD / 4, (index + 1) * PERIOD + PERIOD / 4) for index, code in enumerate(codes)}


def test_code_delays_read_every_code():
    time = np.linspace(0, 4 * PERIOD, 40001)
    reference = clock(time, 0, 0)
    output = stepped_output(time, [40 * PS, 55 * PS, 70 * PS, 85 * PS])
    delays = code_delays(time, reference, output, 0.5, code_windows([0, 64, 128, 192]), 0.8 * PERIOD, False)
    assert [delays[code] / PS for code in (0, 64, 128, 192)] == [pytest.approx(value, abs=0.05) for value in
                                                                 (40, 55, 70, 85)]
    assert edgeless_codes(delays) == []


def test_code_delays_mark_an_end_code_without_an_edge():
    time = np.linspace(0, 4 * PERIOD, 40001)
    reference = clock(time, 0, 0)
    output = stepped_output(time, [40 * PS, 55 * PS, 70 * PS, None])
    windows = code_windows([64, 128, 192, 255])
    with pytest.raises(MissingEdge, match="code 255"):
        code_delays(time, reference, output, 0.5, windows, 0.8 * PERIOD, False)
    delays = code_delays(time, reference, output, 0.5, windows, 0.8 * PERIOD, False, missing_ends=True)
    assert edgeless_codes(delays) == [255]
    assert delays[192] == pytest.approx(70 * PS, abs=0.05 * PS)


def test_code_delays_never_pass_a_missing_mid_code_or_a_gap():
    time = np.linspace(0, 4 * PERIOD, 40001)
    reference = clock(time, 0, 0)
    windows = code_windows([64, 128, 192, 255])
    mid_missing = stepped_output(time, [40 * PS, None, 70 * PS, 85 * PS])
    with pytest.raises(MissingEdge):
        code_delays(time, reference, mid_missing, 0.5, windows, 0.8 * PERIOD, False, missing_ends=True)
    windows = code_windows([0, 64, 128, 192])
    gap = stepped_output(time, [40 * PS, None, 70 * PS, 85 * PS])
    with pytest.raises(MissingEdge, match="between"):
        code_delays(time, reference, gap, 0.5, windows, 0.8 * PERIOD, False, missing_ends=True)


# TRIM CURVE

def linear_sweep(step=0.4 * PS, rise=80 * PS):
    codes = np.arange(256)
    return codes, 50 * PS + step * codes, np.full(codes.size, rise)


def test_trim_curve_of_a_linear_trim():
    codes, fall, rise = linear_sweep()
    curve = trim_curve(codes, fall, rise)
    assert curve["low"] == pytest.approx(-128 * 0.4 * PS, abs=1e-16)
    assert curve["high"] == pytest.approx(127 * 0.4 * PS, abs=1e-16)
    assert curve["step_max"] == pytest.approx(0.4 * PS, abs=1e-16)
    assert curve["monotonic"]
    assert curve["rise_shift"] == pytest.approx(0.0)


def test_trim_curve_flags_a_backward_step_and_sizes_it():
    codes, fall, rise = linear_sweep()
    fall[128:] -= 1.0 * PS  # the major carry goes back by 0.6 ps
    curve = trim_curve(codes, fall, rise)
    assert not curve["monotonic"]
    assert curve["step_max"] == pytest.approx(0.6 * PS, abs=1e-16)


def test_trim_curve_takes_the_largest_step_wherever_it_is():
    for where in (3, 200):
        codes, fall, rise = linear_sweep()
        fall[where:] += 0.9 * PS
        assert trim_curve(codes, fall, rise)["step_max"] == pytest.approx(1.3 * PS, abs=1e-16)


def test_trim_curve_rise_shift_is_the_spread_in_either_order():
    codes, fall, rise = linear_sweep()
    early_low = rise.copy()
    early_low[10] -= 0.7 * PS
    late_high = rise.copy()
    late_high[240] += 0.7 * PS
    assert trim_curve(codes, fall, early_low)["rise_shift"] == pytest.approx(0.7 * PS, abs=1e-16)
    assert trim_curve(codes, fall, late_high)["rise_shift"] == pytest.approx(0.7 * PS, abs=1e-16)


def test_trim_curve_of_a_reversed_trim_has_the_signs_swapped():
    codes, fall, rise = linear_sweep()
    curve = trim_curve(codes, fall[::-1], rise)
    assert curve["low"] > 0 > curve["high"]
    assert not curve["monotonic"]


def test_trim_curve_needs_consecutive_codes_with_the_mid_code():
    codes, fall, rise = linear_sweep()
    with pytest.raises(MeasurementError):
        trim_curve(codes[::2], fall[::2], rise[::2])
    with pytest.raises(MeasurementError):
        trim_curve(codes[:100], fall[:100], rise[:100])
    with pytest.raises(MeasurementError):
        trim_curve(codes, fall[:-1], rise)
    broken = fall.copy()
    broken[5] = np.inf
    with pytest.raises(MeasurementError):
        trim_curve(codes, broken, rise)


# DETECTOR

def test_running_mean_removes_a_ripple_of_its_span():
    time = np.linspace(0, 10 * NS, 100001)
    value = 0.35 + 0.01 * np.sin(2 * np.pi * time / PERIOD)
    smooth_time, smooth = running_mean(time, value, PERIOD)
    assert smooth_time[0] == pytest.approx(PERIOD, abs=1e-13)
    assert np.max(np.abs(smooth - 0.35)) < 1e-5


def test_time_constant_of_a_first_order_step():
    time = np.linspace(0, 20 * NS, 20001)
    start = 5 * NS
    value = np.where(time < start, 0.35, 0.35 + 0.02 * (1 - np.exp(-(time - start) / (1.2 * NS))))
    assert step_time_constant(time, value, start, 0.35, 0.37) == pytest.approx(1.2 * NS, rel=0.01)


def test_time_constant_of_a_falling_step():
    time = np.linspace(0, 20 * NS, 20001)
    start = 5 * NS
    value = np.where(time < start, 0.37, 0.35 + 0.02 * np.exp(-(time - start) / (0.5 * NS)))
    assert step_time_constant(time, value, start, 0.37, 0.35) == pytest.approx(0.5 * NS, rel=0.01)


def test_time_constant_raises_when_the_step_goes_the_other_way():
    time = np.linspace(0, 20 * NS, 20001)
    start = 5 * NS
    value = np.where(time < start, 0.35, 0.35 - 0.02 * (1 - np.exp(-(time - start) / NS)))
    with pytest.raises(MeasurementError):
        step_time_constant(time, value, start, 0.35, 0.37)
    with pytest.raises(MeasurementError):
        step_time_constant(time, value, start, 0.35, 0.35)


def test_detector_gain_keeps_its_sign_and_size():
    assert detector_gain(0.0, 0.021, 0.50, 0.53) == pytest.approx(7e-3)
    assert detector_gain(0.0, -0.021, 0.50, 0.47) == pytest.approx(7e-3)
    assert detector_gain(0.0, 0.021, 0.50, 0.47) == pytest.approx(-7e-3)
    with pytest.raises(MeasurementError):
        detector_gain(0.0, 0.021, 0.50, 0.50)
    with pytest.raises(MeasurementError):
        detector_gain(np.nan, 0.021, 0.50, 0.53)


def test_ripple_is_peak_to_peak_in_its_window():
    time = np.linspace(0, 4 * NS, 40001)
    value = 0.35 + 0.002 * np.sin(2 * np.pi * time / PERIOD)
    value[time < NS] += 0.05
    assert ripple(time, value, 2 * NS, 4 * NS) == pytest.approx(0.004, rel=0.01)
    with pytest.raises(MeasurementError):
        ripple(time, value, 3 * NS, 5 * NS)


# MONITOR MUX

def test_worst_error_picks_the_largest_in_either_order():
    first = {"inp": (0.351, 0.350), "inn": (0.417, 0.420)}
    second = {"inn": (0.417, 0.420), "inp": (0.351, 0.350)}
    for pairs in (first, second):
        name, error = worst_error(pairs)
        assert name == "inn"
        assert error == pytest.approx(0.003)


def test_worst_error_counts_a_swapped_selection():
    name, error = worst_error({"inp": (0.420, 0.350), "inn": (0.350, 0.350)})
    assert name == "inp"
    assert error == pytest.approx(0.070)


def test_worst_error_rejects_missing_levels():
    with pytest.raises(MeasurementError):
        worst_error({})
    with pytest.raises(MeasurementError):
        worst_error({"inp": (0.35,)})
    with pytest.raises(MeasurementError):
        worst_error({"inp": (np.nan, 0.35)})
