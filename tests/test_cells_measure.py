import numpy as np
import pytest

from gelid_quad.cells_measure import (aperture, captured, decisions, device_sigma, divider_cycles,
                                      nearest_offsets, offset_sensitivity, resolutions, trip_point)
from gelid_quad.measure import MeasurementError

PS = 1e-12
VDD = 0.7


def square(time, period, first_rise, duty=0.5, edge=5 * PS):
    """Square wave between 0 and VDD with linear edges; first_rise is the middle of the first rise."""
    phase = np.mod(time - first_rise + edge / 2, period)
    rise = np.clip(phase / edge, 0, 1)
    fall = np.clip((phase - duty * period) / edge, 0, 1)
    value = VDD * (rise - fall)
    value[time < first_rise - edge / 2] = 0.0
    return value


# DIVIDER

def test_divider_counts_eight_clocks_and_reads_duty():
    time = np.arange(0, 40e-9, 0.5 * PS)
    clock = square(time, 250 * PS, 100 * PS)
    out = square(time, 2000 * PS, 150 * PS, duty=0.4)
    counts, duties = divider_cycles(time, clock, out, VDD, 2, 8)
    assert np.all(counts == 8)
    assert duties == pytest.approx(np.full(8, 40.0), abs=0.1)


def test_divider_by_four_is_counted_as_four():
    time = np.arange(0, 20e-9, 0.5 * PS)
    clock = square(time, 250 * PS, 100 * PS)
    out = square(time, 1000 * PS, 150 * PS)
    counts, _ = divider_cycles(time, clock, out, VDD, 2, 8)
    assert np.all(counts == 4)


def test_divider_too_few_output_cycles_raises():
    time = np.arange(0, 5e-9, 0.5 * PS)
    with pytest.raises(MeasurementError):
        divider_cycles(time, square(time, 250 * PS, 100 * PS), square(time, 2000 * PS, 150 * PS), VDD, 2, 8)


def test_divider_without_full_swing_raises():
    time = np.arange(0, 40e-9, 0.5 * PS)
    out = 0.2 + 0.4 * square(time, 2000 * PS, 150 * PS)
    with pytest.raises(MeasurementError):
        divider_cycles(time, square(time, 250 * PS, 100 * PS), out, VDD, 2, 8)


# COMPARATOR DECISIONS

def test_decisions_read_q_after_each_clock_edge():
    time = np.arange(0, 10e-9, 1 * PS)
    clock = square(time, 1600 * PS, 1000 * PS)
    q = np.where(time > 2800 * PS, VDD, 0.0)
    edges, high = decisions(time, clock, q, VDD, 1500 * PS)
    assert edges == pytest.approx([1000 * PS, 2600 * PS, 4200 * PS, 5800 * PS, 7400 * PS], abs=0.1 * PS)
    assert list(high) == [False, True, True, True, True]


def test_decision_between_levels_raises():
    time = np.arange(0, 4e-9, 1 * PS)
    with pytest.raises(MeasurementError):
        decisions(time, square(time, 1600 * PS, 1000 * PS), np.full_like(time, VDD / 2), VDD, 500 * PS)


def test_trip_point_on_a_rising_ramp():
    difference = np.linspace(-1e-3, 1e-3, 21)
    assert trip_point(difference, difference > 0.25e-3) == pytest.approx(0.25e-3)


def test_trip_point_on_a_falling_ramp():
    difference = np.linspace(1e-3, -1e-3, 21)
    assert trip_point(difference, difference > -0.35e-3) == pytest.approx(-0.35e-3)


def test_trip_point_with_wrong_sign_raises():
    difference = np.linspace(-1e-3, 1e-3, 21)
    with pytest.raises(MeasurementError):
        trip_point(difference, difference < 0)


def test_trip_point_with_two_flips_raises():
    difference = np.linspace(-1e-3, 1e-3, 21)
    high = difference > 0
    high[3] = True
    with pytest.raises(MeasurementError):
        trip_point(difference, high)


def test_trip_point_with_no_flip_raises():
    with pytest.raises(MeasurementError):
        trip_point(np.linspace(-1e-3, 1e-3, 21), np.ones(21, dtype=bool))


# OFFSET SENSITIVITY

def latch(time, start, signal):
    return np.where(time > start, signal * np.exp((time - start) / (10 * PS)), 0.0)


def test_sensitivity_is_the_ratio_of_latch_responses():
    time = np.arange(0, 300 * PS, 0.5 * PS)
    reference = (time, latch(time, 100 * PS, 4e-3))
    shifted = (time, latch(time, 100 * PS, -1e-3))
    assert offset_sensitivity(reference, shifted, 100 * PS, 0.07, 1e-3, 1e-3) == pytest.approx(-0.25, rel=1e-3)


def test_sensitivity_scales_with_input_step_and_shift():
    time = np.arange(0, 300 * PS, 0.5 * PS)
    reference = (time, latch(time, 100 * PS, 4e-3))
    shifted = (time, latch(time, 100 * PS, 2e-3))
    assert offset_sensitivity(reference, shifted, 100 * PS, 0.07, 2e-3, 1e-3) == pytest.approx(1.0, rel=1e-3)


def test_sensitivity_without_regeneration_raises():
    time = np.arange(0, 300 * PS, 0.5 * PS)
    flat = (time, np.full_like(time, 1e-3))
    with pytest.raises(MeasurementError):
        offset_sensitivity(flat, flat, 100 * PS, 0.07, 1e-3, 1e-3)


def test_sensitivity_with_nan_raises():
    time = np.arange(0, 300 * PS, 0.5 * PS)
    broken = latch(time, 100 * PS, 4e-3)
    broken[10] = np.nan
    with pytest.raises(MeasurementError):
        offset_sensitivity((time, broken), (time, broken), 100 * PS, 0.07, 1e-3, 1e-3)


def test_device_sigma_from_area():
    assert device_sigma(-1.0, 4800, 15e-3) == pytest.approx(np.sqrt(2) * 15e-3 / np.sqrt(4800))
    assert device_sigma(0.5, 100, 15e-3) == pytest.approx(np.sqrt(2) * 0.75e-3)


# COMMON-MODE DECISIONS

def comparator_run(signs, delays):
    period = 1600 * PS
    time = np.arange(0, (len(signs) + 1.5) * period, 1 * PS)
    clock = square(time, period, 1000 * PS)
    q = np.zeros_like(time)
    planned = []
    for k, (sign, delay) in enumerate(zip(signs, delays)):
        edge = 1000 * PS + k * period
        planned.append((edge, sign))
        q[time > edge + delay] = VDD if sign > 0 else 0.0
    return time, clock, q, planned


def test_resolutions_count_no_error_and_the_slowest_change():
    time, clock, q, planned = comparator_run([1, -1, 1, -1], [100 * PS, 150 * PS, 120 * PS, 90 * PS])
    wrong, slowest = resolutions(time, clock, q, VDD, planned, 560 * PS, 1550 * PS)
    assert wrong == 0
    assert slowest == pytest.approx(150 * PS, abs=1 * PS)


def test_resolutions_pick_the_slowest_change_in_either_order():
    for delays in ([90 * PS, 180 * PS, 110 * PS, 100 * PS], [100 * PS, 110 * PS, 180 * PS, 90 * PS]):
        time, clock, q, planned = comparator_run([1, -1, 1, -1], delays)
        _, slowest = resolutions(time, clock, q, VDD, planned, 560 * PS, 1550 * PS)
        assert slowest == pytest.approx(180 * PS, abs=1 * PS)


def test_resolutions_count_a_wrong_sign():
    time, clock, q, planned = comparator_run([1, -1, 1, -1], [100 * PS] * 4)
    planned[2] = (planned[2][0], -1)
    wrong, _ = resolutions(time, clock, q, VDD, planned, 560 * PS, 1550 * PS)
    assert wrong >= 1


def test_resolutions_count_a_late_decision():
    time, clock, q, planned = comparator_run([1, -1, 1, -1], [100 * PS, 700 * PS, 100 * PS, 100 * PS])
    wrong, _ = resolutions(time, clock, q, VDD, planned, 560 * PS, 1550 * PS)
    assert wrong == 1


def test_resolutions_with_a_missing_clock_raise():
    time, clock, q, planned = comparator_run([1, -1], [100 * PS] * 2)
    with pytest.raises(MeasurementError):
        resolutions(time, np.zeros_like(time), q, VDD, planned, 560 * PS, 1550 * PS)


# SAMPLER

def test_nearest_offsets_take_the_closer_edge_on_either_side():
    clock = np.array([100.0, 200.0, 300.0]) * PS
    data = np.array([80.0, 150.0, 212.0, 380.0]) * PS
    assert nearest_offsets(clock, data) == pytest.approx(np.array([-20.0, 12.0, 80.0]) * PS, abs=1e-16)


def test_captured_compares_the_sample_with_the_data_at_the_edge():
    time = np.arange(0, 1000 * PS, 1 * PS)
    clock_rises = np.array([200.0, 600.0]) * PS
    data = np.where(time > 400 * PS, VDD, 0.0)
    sample = np.where(time > 620 * PS, VDD, 0.0)
    assert list(captured(time, data, sample, VDD, clock_rises, 100 * PS, 350 * PS)) == [True, True]
    late = np.where(time > 720 * PS, VDD, 0.0)
    assert list(captured(time, data, late, VDD, clock_rises, 100 * PS, 350 * PS)) == [True, False]


def sweep(setup, hold):
    offsets = np.arange(-20.0, 20.5, 0.5) * PS
    return offsets, offsets <= -setup, offsets >= hold


def test_aperture_reads_setup_and_hold():
    offsets, took_new, kept_old = sweep(3 * PS, 8 * PS)
    setup, hold = aperture(offsets, took_new, kept_old)
    assert setup == pytest.approx(3 * PS, abs=1e-16)
    assert hold == pytest.approx(8 * PS, abs=1e-16)


def test_aperture_keeps_the_sign_of_a_negative_setup():
    offsets, took_new, kept_old = sweep(-1 * PS, 10 * PS)
    setup, hold = aperture(offsets[::-1], took_new[::-1], kept_old[::-1])
    assert setup == pytest.approx(-1 * PS, abs=1e-16)
    assert hold == pytest.approx(10 * PS, abs=1e-16)


def test_aperture_takes_the_outer_edge_of_a_ragged_window():
    offsets, took_new, kept_old = sweep(3 * PS, 8 * PS)
    took_new[offsets == -5 * PS] = False
    kept_old[offsets == 12 * PS] = False
    setup, hold = aperture(offsets, took_new, kept_old)
    assert setup == pytest.approx(5.5 * PS, abs=1e-16)
    assert hold == pytest.approx(12.5 * PS, abs=1e-16)


def test_aperture_not_reaching_both_sides_raises():
    offsets, took_new, kept_old = sweep(3 * PS, 8 * PS)
    with pytest.raises(MeasurementError):
        aperture(offsets[offsets > 0], took_new[offsets > 0], kept_old[offsets > 0])


def test_aperture_with_mismatched_lengths_raises():
    offsets, took_new, kept_old = sweep(3 * PS, 8 * PS)
    with pytest.raises(MeasurementError):
        aperture(offsets, took_new[:-1], kept_old)
