import numpy as np
import pytest

from gelid_quad import pfd_measure
from gelid_quad.measure import MeasurementError

PS = 1e-12
VDD = 0.7
PERIOD = 250 * PS
RAMP = 10 * PS


def pulses(intervals, stop, start_high=False, step=0.5 * PS):
    """Trapezoid pulses whose ramps are centred on the given 50% crossings."""
    level = VDD if start_high else 0.0
    corners = [(0.0, level)]
    for rise, fall in intervals:
        if rise is not None:
            corners += [(rise - RAMP / 2, 0.0), (rise + RAMP / 2, VDD)]
        if fall is not None:
            corners += [(fall - RAMP / 2, VDD), (fall + RAMP / 2, 0.0)]
    corners.append((stop, corners[-1][1]))
    time = np.arange(0.0, stop + step / 2, step)
    knots = np.array(corners)
    return time, np.interp(time, knots[:, 0], knots[:, 1])


def complement(intervals, stop):
    time, value = pulses(intervals, stop)
    return time, VDD - value


def ps(values):
    return np.asarray(values) / PS


# HIGH INTERVALS

def test_high_intervals_pair_each_rise_with_the_next_fall():
    time, value = pulses([(100 * PS, 130 * PS), (350 * PS, 365 * PS)], 500 * PS)
    found = pfd_measure.high_intervals(time, value, VDD / 2)
    assert ps(found) == pytest.approx(np.array([[100, 130], [350, 365]]), abs=1e-6)


def test_high_intervals_leave_out_pulses_cut_by_the_record():
    time, value = pulses([(None, 40 * PS), (100 * PS, 130 * PS), (450 * PS, None)], 500 * PS, start_high=True)
    assert ps(pfd_measure.high_intervals(time, value, VDD / 2)) == pytest.approx(np.array([[100, 130]]), abs=1e-6)


def test_high_intervals_of_a_flat_wave_are_empty():
    time = np.arange(0.0, 100 * PS, PS)
    assert pfd_measure.high_intervals(time, np.zeros_like(time), VDD / 2).shape == (0, 2)


# STEERING INTERVALS

def test_steering_intervals_take_the_crossing_of_signal_and_complement():
    time, up = pulses([(100 * PS, 130 * PS)], 300 * PS)
    _, upb = complement([(96 * PS, 128 * PS)], 300 * PS)
    found = pfd_measure.steering_intervals(time, up, upb)
    assert ps(found) == pytest.approx(np.array([[98, 129]]), abs=1e-6)


def test_steering_intervals_need_waves_of_one_length():
    time, up = pulses([(100 * PS, 130 * PS)], 300 * PS)
    with pytest.raises(MeasurementError):
        pfd_measure.steering_intervals(time, up, VDD - up[:-1])


# OVERLAPS

def test_overlaps_measure_each_intersection():
    first = np.array([[0, 10], [20, 30], [50, 60]]) * PS
    second = np.array([[5, 24], [29, 40]]) * PS
    assert ps(pfd_measure.overlaps(first, second)) == pytest.approx([5, 4, 1])
    assert ps(pfd_measure.overlaps(second, first)) == pytest.approx([5, 4, 1])


def test_overlaps_reject_a_pulse_that_ends_before_it_starts():
    with pytest.raises(MeasurementError):
        pfd_measure.overlaps(np.array([[10, 5]]) * PS, np.array([[0, 20]]) * PS)
    with pytest.raises(MeasurementError):
        pfd_measure.overlaps(np.array([1, 2, 3]) * PS, np.array([[0, 20]]) * PS)


# NET WIDTHS

def test_cycle_net_widths_take_up_less_dn_in_each_cycle():
    edges = np.array([0, 250, 500]) * PS
    up = np.array([[10, 40], [260, 290], [510, 530]]) * PS
    dn = np.array([[20, 35], [265, 290]]) * PS
    assert ps(pfd_measure.cycle_net_widths(up, dn, edges)) == pytest.approx([15, 5, 20])
    assert ps(pfd_measure.cycle_net_widths(dn, up, edges)) == pytest.approx([-15, -5, -20])


def test_cycle_net_widths_count_a_pulse_before_its_edge():
    edges = np.array([250, 500]) * PS
    up = np.array([[240, 260], [495, 505]]) * PS
    assert ps(pfd_measure.cycle_net_widths(up, np.empty((0, 2)), edges)) == pytest.approx([20, 10])


def test_cycle_net_widths_need_two_rising_edges():
    up = np.array([[10, 40]]) * PS
    with pytest.raises(MeasurementError):
        pfd_measure.cycle_net_widths(up, up, np.array([0.0]))
    with pytest.raises(MeasurementError):
        pfd_measure.cycle_net_widths(up, up, np.array([250, 0]) * PS)


# GAIN AND OFFSET

def test_gain_and_offset_fit_a_line():
    offsets = np.array([-20, -5, 0, 5, 20], dtype=float)
    gain, offset = pfd_measure.gain_and_offset(offsets, 0.5 * (offsets - 0.3))
    assert gain == pytest.approx(0.5)
    assert offset == pytest.approx(0.3)
    gain, offset = pfd_measure.gain_and_offset(offsets, 2.0 * (offsets + 0.3))
    assert gain == pytest.approx(2.0)
    assert offset == pytest.approx(-0.3)


def test_gain_and_offset_refuse_a_falling_or_short_curve():
    with pytest.raises(MeasurementError):
        pfd_measure.gain_and_offset([-5, 0, 5], [5, 0, -5])
    with pytest.raises(MeasurementError):
        pfd_measure.gain_and_offset([1, 1], [1, 2])
    with pytest.raises(MeasurementError):
        pfd_measure.gain_and_offset([0, 1], [0, np.nan])
    with pytest.raises(MeasurementError):
        pfd_measure.gain_and_offset([0, 1, 2], [0, 1])


# FIRST COMPARISON

def test_first_comparison_takes_the_pulses_after_the_release():
    up = np.array([[50, 70], [300, 330], [550, 560]]) * PS
    dn = np.array([[60, 70], [310, 325], [540, 580]]) * PS
    start, net = pfd_measure.first_comparison(up, dn, 200 * PS, PERIOD)
    assert start / PS == pytest.approx(300)
    assert net / PS == pytest.approx(15)
    start, net = pfd_measure.first_comparison(up, dn, 400 * PS, PERIOD)
    assert start / PS == pytest.approx(540)
    assert net / PS == pytest.approx(-30)


def test_first_comparison_fails_without_a_later_pulse():
    up = np.array([[50, 70]]) * PS
    with pytest.raises(MeasurementError):
        pfd_measure.first_comparison(up, up, 100 * PS, PERIOD)
    with pytest.raises(MeasurementError):
        pfd_measure.first_comparison(up, up, 0.0, 0.0)


# PULSES WITHIN

def test_pulses_within_count_any_pulse_high_in_the_window():
    found = np.array([[10, 20], [40, 60], [90, 95]]) * PS
    assert pfd_measure.pulses_within(found, 15 * PS, 50 * PS) == 2
    assert pfd_measure.pulses_within(found, 60 * PS, 90 * PS) == 0
    with pytest.raises(MeasurementError):
        pfd_measure.pulses_within(found, 50 * PS, 50 * PS)


# COMPLEMENT SKEW

@pytest.mark.parametrize("rise_lag, fall_lag, worst", [(2, -3, -3), (-3, 2, -3), (3, -2, 3), (-2, 3, 3)])
def test_worst_complement_skew_keeps_the_larger_in_either_order(rise_lag, fall_lag, worst):
    up_pulses = [(100 * PS, 130 * PS), (350 * PS, 380 * PS)]
    upb_pulses = [(rise - rise_lag * PS, fall - fall_lag * PS) for rise, fall in up_pulses]
    time, up = pulses(up_pulses, 500 * PS)
    _, upb = complement(upb_pulses, 500 * PS)
    assert pfd_measure.worst_complement_skew(time, up, upb, VDD / 2) / PS == pytest.approx(worst, abs=1e-6)


def test_worst_complement_skew_needs_a_near_complement_edge():
    time, up = pulses([(100 * PS, 130 * PS)], 300 * PS)
    _, upb = complement([(200 * PS, 230 * PS)], 300 * PS)
    with pytest.raises(MeasurementError):
        pfd_measure.worst_complement_skew(time, up, upb, VDD / 2)
    with pytest.raises(MeasurementError):
        pfd_measure.worst_complement_skew(time, up, np.full_like(up, VDD), VDD / 2)


def test_garbled_waves_are_refused():
    time, up = pulses([(100 * PS, 130 * PS)], 300 * PS)
    broken = up.copy()
    broken[100] = np.nan
    with pytest.raises(MeasurementError):
        pfd_measure.high_intervals(time, broken, VDD / 2)
    with pytest.raises(MeasurementError):
        pfd_measure.high_intervals(time[::-1], up, VDD / 2)
    with pytest.raises(MeasurementError):
        pfd_measure.high_intervals(np.array([]), np.array([]), VDD / 2)


# SETS PER EDGE

def test_pulses_per_edge_count_starts_between_edges():
    edges = np.array([0, 250, 500, 750]) * PS
    pulses = np.array([[20, 40], [260, 270], [300, 320], [520, 540]]) * PS
    assert pfd_measure.pulses_per_edge(pulses, edges).tolist() == [1, 2, 1]
    assert pfd_measure.extra_sets(pfd_measure.pulses_per_edge(pulses, edges)) == 1


def test_pulses_per_edge_need_increasing_edges():
    pulses = np.array([[20, 40]]) * PS
    with pytest.raises(MeasurementError):
        pfd_measure.pulses_per_edge(pulses, np.array([0.0]))
    with pytest.raises(MeasurementError):
        pfd_measure.pulses_per_edge(pulses, np.array([250, 0]) * PS)
    with pytest.raises(MeasurementError):
        pfd_measure.pulses_per_edge(pulses, np.array([0, np.nan]))


def test_extra_sets_count_only_beyond_one():
    assert pfd_measure.extra_sets([1, 3, 0, 2]) == 3
    assert pfd_measure.extra_sets([2, 1]) == pfd_measure.extra_sets([1, 2]) == 1
    assert pfd_measure.extra_sets([1, 1, 0]) == 0
    with pytest.raises(MeasurementError):
        pfd_measure.extra_sets([])
    with pytest.raises(MeasurementError):
        pfd_measure.extra_sets([1, -1])


# HELD HIGH

def test_held_high_sees_a_dip_of_one_sample():
    time = np.arange(0.0, 1000 * PS, PS)
    up = np.full_like(time, VDD)
    upb = np.zeros_like(time)
    assert pfd_measure.held_high(time, up, upb, 100 * PS, 900 * PS)
    up[500] = 0.2 * VDD
    upb[500] = 0.8 * VDD
    assert not pfd_measure.held_high(time, up, upb, 100 * PS, 900 * PS)
    assert pfd_measure.held_high(time, up, upb, 600 * PS, 900 * PS)


def test_held_high_refuses_a_window_outside_the_record():
    time = np.arange(0.0, 1000 * PS, PS)
    up, upb = np.full_like(time, VDD), np.zeros_like(time)
    with pytest.raises(MeasurementError):
        pfd_measure.held_high(time, up, upb, 500 * PS, 1500 * PS)
    with pytest.raises(MeasurementError):
        pfd_measure.held_high(time, up, upb, 600 * PS, 500 * PS)
    broken = up.copy()
    broken[10] = np.nan
    with pytest.raises(MeasurementError):
        pfd_measure.held_high(time, broken, upb, 100 * PS, 900 * PS)


# CHARGE PER CYCLE

def test_charge_per_cycle_integrates_each_window():
    time = np.arange(0.0, 1000 * PS, 0.5 * PS)
    current = np.where((time % PERIOD) < 20 * PS, 10e-6, 0.0)
    edges = np.array([0, 250, 500, 750]) * PS
    charges = pfd_measure.charge_per_cycle(time, current, edges)
    assert charges == pytest.approx(np.full(3, 10e-6 * 20 * PS), rel=0.03)
    doubled = pfd_measure.charge_per_cycle(time, 2 * current, edges)
    assert doubled == pytest.approx(2 * charges)
    with pytest.raises(MeasurementError):
        pfd_measure.charge_per_cycle(time, current, np.array([250, 0]) * PS)


# SLOPE

def test_slope_at_reads_a_ramp_and_its_sign():
    time = np.arange(0.0, 100 * PS, 0.5 * PS)
    ramp = 35e-3 / PS * time
    assert pfd_measure.slope_at(time, ramp, [50 * PS]) == pytest.approx([35e-3 / PS])
    assert pfd_measure.slope_at(time, -ramp, [50 * PS]) == pytest.approx([-35e-3 / PS])
    with pytest.raises(MeasurementError):
        pfd_measure.slope_at(time, ramp, [200 * PS])


# INPUT OFFSET FROM DEVICE AREA

def test_gate_devices_find_the_input_devices(cases):
    text = (cases / "edge_pulse_input.sp").read_text()
    devices = pfd_measure.gate_devices(text, "gq_edge_pulse", "in")
    assert sorted(devices) == sorted([("p", 16, 1, 20e-9), ("n", 8, 1, 20e-9), ("n", 2, 2, 40e-9)])


def test_gate_devices_refuse_a_missing_cell_port_or_model(cases):
    text = (cases / "edge_pulse_input.sp").read_text()
    with pytest.raises(MeasurementError):
        pfd_measure.gate_devices(text, "gq_missing", "in")
    with pytest.raises(MeasurementError):
        pfd_measure.gate_devices(text, "gq_edge_pulse", "clk")
    with pytest.raises(MeasurementError):
        pfd_measure.gate_devices(text, "gq_no_input", "b")
    with pytest.raises(MeasurementError):
        pfd_measure.gate_devices(text, "gq_odd_model", "in")


def test_threshold_sigma_follows_device_area():
    assert pfd_measure.threshold_sigma(20e-9) == pytest.approx(15e-3)
    assert pfd_measure.threshold_sigma(16 * 20e-9) == pytest.approx(3.75e-3)
    assert pfd_measure.threshold_sigma(4 * 40e-9) == pytest.approx(15e-3 / np.sqrt(8))
    with pytest.raises(MeasurementError):
        pfd_measure.threshold_sigma(0.0)


def test_input_offset_sigma_of_a_16_fin_inverter():
    devices = [("n", 16, 1, 20e-9), ("p", 16, 1, 20e-9)]
    slope = 100e-3 / PS
    # Each side 3.75 mV, half of each at the switching point, sqrt(2) for two inputs.
    assert pfd_measure.input_offset_sigma(devices, slope) / PS == pytest.approx(0.0375)
    assert pfd_measure.input_offset_sigma(devices, slope / 2) / PS == pytest.approx(0.075)
    quarter = [("n", 4, 1, 20e-9), ("p", 4, 1, 20e-9)]
    assert pfd_measure.input_offset_sigma(quarter, slope) / PS == pytest.approx(0.075)


def test_input_offset_sigma_needs_both_sides_and_a_rising_slope():
    with pytest.raises(MeasurementError):
        pfd_measure.input_offset_sigma([("n", 16, 1, 20e-9)], 100e-3 / PS)
    with pytest.raises(MeasurementError):
        pfd_measure.input_offset_sigma([("n", 16, 1, 20e-9), ("p", 16, 1, 20e-9)], 0.0)
