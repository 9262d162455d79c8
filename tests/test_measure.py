import numpy as np
import pytest

from gelid_quad import measure
from gelid_quad.measure import MeasurementError

PS = 1e-12
VDD = 0.7
PERIOD = 250 * PS


def trapezoid(rises, falls, ramp, stop, step=1 * PS):
    """Clock waveform whose ramps are centred on the given 50% crossings."""
    corners = [(0.0, 0.0)]
    for rise, fall in zip(rises, falls):
        corners += [(rise - ramp / 2, 0.0), (rise + ramp / 2, VDD),
                    (fall - ramp / 2, VDD), (fall + ramp / 2, 0.0)]
    corners.append((stop, 0.0))
    time = np.arange(0.0, stop + step / 2, step)
    knots = np.array(corners)
    return time, np.interp(time, knots[:, 0], knots[:, 1])


def quadrature(ripples, common=0.0, statics=(0.0, 0.0, 0.0, 0.0), cycles=40):
    offsets = [0.0, PERIOD / 4, PERIOD / 2, 3 * PERIOD / 4]
    cycle = np.arange(cycles)
    edge_sets = [common + cycle * PERIOD + offset + static + ripple
                 for offset, static, ripple in zip(offsets, statics, ripples)]
    return edge_sets, offsets


def alternating(pkpk, cycles=40):
    return pkpk / 2 * (-1.0) ** np.arange(cycles)


def clock(cycles=4):
    rises = np.arange(cycles) * PERIOD + 20 * PS
    return trapezoid(rises, rises + 0.4 * PERIOD, 20 * PS, (cycles + 0.4) * PERIOD)


GARBLES = ["empty", "one point", "lengths", "nan value", "nan time", "repeated time", "backwards", "two rows"]


def garble(case, time, value):
    time, value = time.copy(), value.copy()
    middle = time.size // 2
    if case == "empty":
        return np.array([]), np.array([])
    if case == "one point":
        return time[:1], value[:1]
    if case == "lengths":
        return time, value[:-1]
    if case == "nan value":
        value[middle] = np.nan
    elif case == "nan time":
        time[middle] = np.nan
    elif case == "repeated time":
        time[middle] = time[middle - 1]
    elif case == "backwards":
        time = time[::-1]
    elif case == "two rows":
        return np.vstack([time, time]), np.vstack([value, value])
    return time, value


# EDGES

def test_edges_rising_and_falling_are_told_apart():
    time, value = trapezoid([20 * PS, 270 * PS], [120 * PS, 370 * PS], 20 * PS, 450 * PS)
    assert measure.edges(time, value, VDD / 2, rising=True) == pytest.approx([20 * PS, 270 * PS], abs=1e-16)
    assert measure.edges(time, value, VDD / 2, rising=False) == pytest.approx([120 * PS, 370 * PS], abs=1e-16)


def test_edges_interpolate_between_samples():
    time = np.array([0.0, 10.0, 20.0]) * PS
    value = np.array([0.0, 0.2, 0.6])
    assert measure.edges(time, value, 0.5) == pytest.approx([17.5 * PS], abs=1e-18)
    assert measure.edges(time, value, 0.1) == pytest.approx([5 * PS], abs=1e-18)
    assert measure.edges(time, value, 0.5, rising=False).size == 0


def test_edges_sample_on_threshold_counts_once():
    time = np.array([0.0, 1.0, 2.0, 3.0, 4.0]) * PS
    value = np.array([0.0, 0.35, 0.7, 0.35, 0.0])
    assert measure.edges(time, value, 0.35) == pytest.approx([1 * PS], abs=1e-18)
    assert measure.edges(time, value, 0.35, rising=False) == pytest.approx([3 * PS], abs=1e-18)


def test_edges_between_keeps_the_window():
    time, value = trapezoid([20 * PS, 270 * PS, 520 * PS], [120 * PS, 370 * PS, 620 * PS], 20 * PS, 700 * PS)
    found = measure.edges_between(time, value, VDD / 2, 100 * PS, 600 * PS)
    assert found == pytest.approx([270 * PS, 520 * PS], abs=1e-16)


@pytest.mark.parametrize("case", GARBLES)
def test_edges_reject_garbled_waveforms(case):
    time, value = clock()
    assert measure.edges(time, value, VDD / 2).size == 4
    with pytest.raises(MeasurementError):
        measure.edges(*garble(case, time, value), VDD / 2)


def test_edges_reject_nan_threshold():
    with pytest.raises(MeasurementError):
        measure.edges([0.0, 1.0], [0.0, 1.0], np.nan)


# FOLLOWING EDGE

def test_following_gives_delay_to_next_target():
    reference = np.array([0.0, 250.0, 500.0]) * PS
    target = np.array([-210.0, 40.0, 290.0, 540.0]) * PS
    assert measure.following(reference, target) == pytest.approx([40 * PS] * 3, abs=1e-18)
    assert measure.following(target[1:], reference[1:]) == pytest.approx([210 * PS] * 2, abs=1e-18)


def test_following_keeps_order_of_unequal_delays():
    reference = np.array([0.0, 250.0]) * PS
    target = np.array([30.0, 300.0]) * PS
    assert measure.following(reference, target) == pytest.approx([30 * PS, 50 * PS], abs=1e-18)


def test_following_drops_reference_without_later_target():
    reference = np.array([0.0, 250.0, 500.0]) * PS
    target = np.array([40.0, 290.0]) * PS
    assert measure.following(reference, target) == pytest.approx([40 * PS, 40 * PS], abs=1e-18)


@pytest.mark.parametrize("reference, target", [
    ([], [1.0]),
    ([1.0], []),
    ([0.0, np.nan], [1.0, 2.0]),
    ([0.0, 1.0], [np.nan, 2.0]),
    ([1.0, 0.0], [0.5, 2.0]),
    ([0.0, 1.0], [2.0, 1.5]),
    ([5.0], [1.0, 2.0]),
])
def test_following_rejects_garbled_edges(reference, target):
    with pytest.raises(MeasurementError):
        measure.following(reference, target)


# PHASE ERROR

def test_phase_error_is_positive_when_feedback_is_late():
    reference = np.arange(8) * PERIOD
    late = measure.phase_errors(reference, reference + PERIOD + 3 * PS, PERIOD)
    early = measure.phase_errors(reference, reference + PERIOD - 2 * PS, PERIOD)
    assert late == pytest.approx([3 * PS] * 8, abs=1e-18)
    assert early == pytest.approx([-2 * PS] * 8, abs=1e-18)


def test_phase_error_pairs_the_nearest_feedback_edge():
    reference = np.arange(8) * PERIOD
    feedback = np.arange(-2, 12) * PERIOD + np.linspace(-4, 4, 14) * PS
    errors = measure.phase_errors(reference, feedback, PERIOD)
    assert errors == pytest.approx(feedback[3:11] - reference - PERIOD, abs=1e-18)


def test_phase_error_drops_reference_past_the_feedback_record():
    reference = np.arange(8) * PERIOD
    feedback = reference[:5] + PERIOD + 1 * PS
    assert measure.phase_errors(reference, feedback, PERIOD) == pytest.approx([1 * PS] * 5, abs=1e-18)


@pytest.mark.parametrize("reference, feedback, period", [
    ([], [250e-12], 250e-12),
    ([0.0], [], 250e-12),
    ([0.0, np.nan], [250e-12, 500e-12], 250e-12),
    ([0.0, 250e-12], [500e-12, 250e-12], 250e-12),
    ([0.0], [250e-12], 0.0),
    ([0.0], [250e-12], -250e-12),
    ([0.0], [250e-12], np.nan),
    ([0.0], [5e-9], 250e-12),
])
def test_phase_error_rejects_garbled_input(reference, feedback, period):
    with pytest.raises(MeasurementError):
        measure.phase_errors(reference, feedback, period)


# GRID DEVIATION

def test_grid_deviation_is_worst_output_pkpk():
    ripples = [alternating(0.4 * PS), alternating(1.2 * PS), alternating(0.6 * PS), alternating(0.2 * PS)]
    edge_sets, offsets = quadrature(ripples)
    assert measure.grid_deviation_pkpk(edge_sets, PERIOD, offsets) == pytest.approx(1.2 * PS, abs=1e-17)


@pytest.mark.parametrize("order", [(1.0, 3.0), (3.0, 1.0)])
def test_grid_deviation_picks_worst_in_either_order(order):
    ripples = [alternating(order[0] * PS), np.zeros(40), alternating(order[1] * PS), np.zeros(40)]
    edge_sets, offsets = quadrature(ripples)
    assert measure.grid_deviation_pkpk(edge_sets, PERIOD, offsets) == pytest.approx(3 * PS, abs=1e-17)


@pytest.mark.parametrize("common", [0.0, 37 * PS, PERIOD / 2 + 1.5 * PS, PERIOD / 2 - 3.5 * PS, 11 * PERIOD / 10])
def test_grid_deviation_ignores_common_and_static_shifts(common):
    ramp = np.linspace(-0.5, 0.5, 40) * PS
    ripples = [alternating(0.4 * PS), ramp, np.zeros(40), alternating(0.8 * PS)]
    edge_sets, offsets = quadrature(ripples, common=common, statics=(2 * PS, -1.5 * PS, 0.5 * PS, -3 * PS))
    assert measure.grid_deviation_pkpk(edge_sets, PERIOD, offsets) == pytest.approx(1.0 * PS, abs=1e-17)


def test_grid_deviation_rejects_outputs_off_their_place():
    edge_sets, offsets = quadrature([np.zeros(40)] * 4)
    swapped = [edge_sets[0], edge_sets[3], edge_sets[2], edge_sets[1]]
    with pytest.raises(MeasurementError):
        measure.grid_deviation_pkpk(swapped, PERIOD, offsets)


@pytest.mark.parametrize("case", ["empty", "counts", "single", "nan", "unsorted", "period", "offset"])
def test_grid_deviation_rejects_garbled_input(case):
    edge_sets, offsets = quadrature([alternating(1 * PS)] * 4)
    period = PERIOD
    if case == "empty":
        edge_sets, offsets = [], []
    elif case == "counts":
        offsets = offsets[:3]
    elif case == "single":
        edge_sets[2] = edge_sets[2][:1]
    elif case == "nan":
        edge_sets[1] = edge_sets[1].copy()
        edge_sets[1][7] = np.nan
    elif case == "unsorted":
        edge_sets[0] = edge_sets[0][::-1]
    elif case == "period":
        period = 0.0
    elif case == "offset":
        offsets[3] = np.nan
    with pytest.raises(MeasurementError):
        measure.grid_deviation_pkpk(edge_sets, period, offsets)


# DUTY CYCLE

def test_duty_cycle_of_a_known_clock():
    time, value = clock()
    duties = measure.duty_cycles(time, value, VDD / 2, 0.0, time[-1])
    assert duties == pytest.approx([0.4] * 3, abs=1e-6)


def test_duty_cycle_keeps_order_of_unequal_periods():
    rises = np.arange(4) * PERIOD + 20 * PS
    falls = rises + np.array([0.40, 0.45, 0.52, 0.5]) * PERIOD
    time, value = trapezoid(rises, falls, 20 * PS, 1100 * PS)
    duties = measure.duty_cycles(time, value, VDD / 2, 0.0, 1100 * PS)
    assert duties == pytest.approx([0.40, 0.45, 0.52], abs=1e-6)


def test_duty_cycle_shows_a_glitch_as_its_own_period():
    time, value = clock()
    glitch = value.copy()
    glitch[(time > 60.2 * PS) & (time < 69.8 * PS)] = 0.0
    duties = measure.duty_cycles(time, glitch, VDD / 2, 0.0, time[-1])
    assert duties == pytest.approx([40.5 / 49.5, 50.5 / 200.5, 0.4, 0.4], abs=1e-6)


def test_duty_cycle_rejects_window_shorter_than_a_period():
    time, value = clock()
    with pytest.raises(MeasurementError):
        measure.duty_cycles(time, value, VDD / 2, 0.0, 200 * PS)


@pytest.mark.parametrize("case", GARBLES)
def test_duty_cycle_rejects_garbled_waveforms(case):
    time, value = clock()
    assert measure.duty_cycles(time, value, VDD / 2, 0.0, time[-1]).size == 3
    with pytest.raises(MeasurementError):
        measure.duty_cycles(*garble(case, time, value), VDD / 2, 0.0, time[-1])


# AVERAGE AND POWER

def test_average_of_a_ramp_between_samples():
    time = np.linspace(0.0, 1e-9, 11)
    value = time / 1e-9
    assert measure.average(time, value, 0.23e-9, 0.67e-9) == pytest.approx(0.45, abs=1e-12)


def test_average_of_offset_sine_over_whole_periods():
    time = np.linspace(0.0, 2e-9, 4001)
    value = 0.3 + 0.2 * np.sin(2 * np.pi * time / 250e-12)
    assert measure.average(time, value, 0.25e-9, 1.25e-9) == pytest.approx(0.3, abs=1e-6)


@pytest.mark.parametrize("start, stop", [(-1e-12, 0.5e-9), (0.2e-9, 1.1e-9), (0.5e-9, 0.5e-9), (0.6e-9, 0.4e-9),
                                         (np.nan, 0.5e-9)])
def test_average_rejects_window_outside(start, stop):
    time = np.linspace(0.0, 1e-9, 11)
    with pytest.raises(MeasurementError):
        measure.average(time, np.ones(11), start, stop)


@pytest.mark.parametrize("case", GARBLES)
def test_average_rejects_garbled_waveforms(case):
    time, value = clock()
    assert 0.3 < measure.average(time, value, 0.0, 3 * PERIOD) / VDD < 0.5
    with pytest.raises(MeasurementError):
        measure.average(*garble(case, time, value), 0.0, 3 * PERIOD)


def test_supply_power_is_positive_for_a_delivering_source():
    time = np.linspace(0.0, 2e-9, 2001)
    current = -2e-3 + 0.5e-3 * np.sin(2 * np.pi * time / 250e-12)
    assert measure.supply_power(time, current, VDD, 0.0, 2e-9) == pytest.approx(1.4e-3, rel=1e-6)
    assert measure.supply_power(time, -current, VDD, 0.0, 2e-9) == pytest.approx(-1.4e-3, rel=1e-6)


@pytest.mark.parametrize("vdd", [0.0, -0.7, np.nan])
def test_supply_power_rejects_bad_supply(vdd):
    time = np.linspace(0.0, 1e-9, 11)
    with pytest.raises(MeasurementError):
        measure.supply_power(time, -np.ones(11), vdd, 0.0, 1e-9)


@pytest.mark.parametrize("case", GARBLES)
def test_supply_power_rejects_garbled_waveforms(case):
    time, value = clock()
    current = -1e-3 * value
    assert measure.supply_power(time, current, VDD, 0.0, 3 * PERIOD) > 0
    with pytest.raises(MeasurementError):
        measure.supply_power(*garble(case, time, current), VDD, 0.0, 3 * PERIOD)


# TONES

def test_strongest_tones_in_either_order():
    cycle = np.arange(100)
    small = 0.2 * np.sin(2 * np.pi * 10 * cycle / 100)
    large = 0.7 * np.cos(2 * np.pi * 25 * cycle / 100)
    for values in (small + large, large + small):
        tones = measure.strongest_tones(values * PS, PERIOD, count=2)
        assert tones[0][0] == pytest.approx(25 / (100 * PERIOD))
        assert tones[0][1] == pytest.approx(0.7 * PS, rel=1e-6, abs=1e-16)
        assert tones[1][0] == pytest.approx(10 / (100 * PERIOD))
        assert tones[1][1] == pytest.approx(0.2 * PS, rel=1e-6, abs=1e-16)


def test_strongest_tones_ignore_the_mean():
    values = 5 * PS + 0.1 * PS * np.sin(2 * np.pi * 5 * np.arange(40) / 40)
    frequency, amplitude = measure.strongest_tones(values, PERIOD, count=1)[0]
    assert frequency == pytest.approx(5 / (40 * PERIOD))
    assert amplitude == pytest.approx(0.1 * PS, rel=1e-6, abs=1e-16)


@pytest.mark.parametrize("values", [[1.0, 2.0, 3.0], [0.0, np.nan, 1.0, 2.0], np.zeros((4, 2))])
def test_strongest_tones_reject_garbled_input(values):
    with pytest.raises(measure.MeasurementError):
        measure.strongest_tones(values, PERIOD)
