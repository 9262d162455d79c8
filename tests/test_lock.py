import numpy as np
import pytest

from gelid_quad.lock import lock_figures, next_edge_errors, step_cycle_errors, step_error_pct
from gelid_quad.measure import MeasurementError

PERIOD = 250e-12


def trains(count, fb_shift, jitter=None):
    ref = np.arange(count) * PERIOD
    fb = ref + PERIOD + fb_shift
    outputs = [ref + k * PERIOD / 4 for k in range(4)]
    if jitter is not None:
        outputs[2] = outputs[2] + jitter
    return ref, fb, outputs


def test_slow_line_gives_positive_error():
    ref, fb, _ = trains(10, 2e-12)
    errors = next_edge_errors(ref, fb)
    assert errors.size == 9
    assert np.allclose(errors, 2e-12)


def test_fast_line_gives_negative_error():
    ref, fb, _ = trains(10, -3e-12)
    assert np.allclose(next_edge_errors(ref, fb), -3e-12)


def test_error_uses_next_ref_edge_not_ideal_period():
    ref = np.array([0.0, 260e-12, 520e-12])
    fb = np.array([255e-12, 515e-12])
    assert np.allclose(next_edge_errors(ref, fb), [-5e-12, -5e-12])


def test_locked_within_limit_and_window():
    ref, fb, outputs = trains(101, 1.5e-12)
    figures = lock_figures(ref, fb, outputs, PERIOD, (0.3, 0.31), (0.14, 0.56))
    assert figures["locked"] == 1
    assert figures["static_phase_error"] == pytest.approx(1.5e-12, abs=1e-16)
    assert figures["cycles"] == 100


def test_error_over_limit_is_not_locked():
    ref, fb, outputs = trains(101, 6e-12)
    figures = lock_figures(ref, fb, outputs, PERIOD, (0.3, 0.31), (0.14, 0.56))
    assert figures["locked"] == 0


def test_one_bad_cycle_is_not_locked():
    ref, fb, outputs = trains(101, 0.5e-12)
    fb[40] += 6e-12
    assert lock_figures(ref, fb, outputs, PERIOD, (0.3, 0.31), (0.14, 0.56))["locked"] == 0


def test_vctrl_outside_window_is_not_locked():
    ref, fb, outputs = trains(101, 0.0)
    assert lock_figures(ref, fb, outputs, PERIOD, (0.10, 0.31), (0.14, 0.56))["locked"] == 0
    assert lock_figures(ref, fb, outputs, PERIOD, (0.3, 0.60), (0.14, 0.56))["locked"] == 0


def test_static_error_is_magnitude_of_mean():
    ref, fb, outputs = trains(101, 0.0)
    fb = fb - 2e-12 + 1e-12 * (np.arange(fb.size) % 2)
    figures = lock_figures(ref, fb, outputs, PERIOD, (0.3, 0.31), (0.14, 0.56))
    assert figures["static_phase_error"] == pytest.approx(1.5e-12, rel=0.02, abs=1e-16)


def test_ripple_picks_worst_output_in_either_order():
    ref, fb, outputs = trains(101, 0.0)
    small = 0.2e-12 * np.sin(np.arange(101))
    large = 0.8e-12 * np.cos(np.arange(101))
    first = [outputs[0] + small, outputs[1], outputs[2] + large, outputs[3]]
    second = [outputs[0] + large, outputs[1], outputs[2] + small, outputs[3]]
    for edges in (first, second):
        ripple = lock_figures(ref, fb, edges, PERIOD, (0.3, 0.31), (0.14, 0.56))["ripple_jitter"]
        assert ripple == pytest.approx(np.ptp(large), rel=1e-6)


def test_missing_edges_raise():
    with pytest.raises(MeasurementError):
        next_edge_errors([0.0], [250e-12])
    with pytest.raises(MeasurementError):
        next_edge_errors([0.0, 250e-12], [])


def test_fb_far_from_lock_raises():
    ref = np.arange(5) * PERIOD
    with pytest.raises(MeasurementError):
        next_edge_errors(ref, ref + 1.6 * PERIOD)


def test_three_outputs_raise():
    ref, fb, outputs = trains(11, 0.0)
    with pytest.raises(MeasurementError):
        lock_figures(ref, fb, outputs[:3], PERIOD, (0.3, 0.31), (0.14, 0.56))


# SETTLING

def test_hold_decaying_from_minus_four_ps_is_not_locked():
    ref, fb, outputs = trains(101, 0.0)
    fb = fb - 4e-12 * np.exp(-np.arange(fb.size) / 30)
    figures = lock_figures(ref, fb, outputs, PERIOD, (0.3, 0.31), (0.14, 0.56))
    assert figures["locked"] == 0
    first, second = figures["half_means"]
    assert first < second < 0


def test_static_error_under_a_decaying_residue_is_not_locked():
    ref, fb, outputs = trains(101, 1e-12)
    fb = fb - 2e-12 * np.exp(-np.arange(fb.size) / 40)
    assert lock_figures(ref, fb, outputs, PERIOD, (0.3, 0.31), (0.14, 0.56))["locked"] == 0


def test_settled_hold_with_ripple_is_locked():
    ref, fb, outputs = trains(101, -1e-12)
    fb = fb + 0.3e-12 * np.where(np.arange(fb.size) % 8 < 4, 1, -1)
    figures = lock_figures(ref, fb, outputs, PERIOD, (0.3, 0.31), (0.14, 0.56))
    assert figures["locked"] == 1
    assert figures["signed_phase_error"] == pytest.approx(-1e-12, abs=0.02e-12)
    assert figures["static_phase_error"] == pytest.approx(1e-12, abs=0.02e-12)


def test_signed_error_keeps_its_sign():
    ref, fb, outputs = trains(101, 2e-12)
    assert lock_figures(ref, fb, outputs, PERIOD, (0.3, 0.31), (0.14, 0.56))["signed_phase_error"] > 0
    ref, fb, outputs = trains(101, -2e-12)
    assert lock_figures(ref, fb, outputs, PERIOD, (0.3, 0.31), (0.14, 0.56))["signed_phase_error"] < 0


def test_tones_name_the_worst_output_and_its_frequency():
    ref, fb, outputs = trains(128, 0.0)
    cycle = np.arange(128)
    outputs[3] = outputs[3] + 0.5e-12 * np.sin(2 * np.pi * cycle / 8)
    outputs[1] = outputs[1] + 0.1e-12 * np.sin(2 * np.pi * cycle / 16)
    figures = lock_figures(ref, fb, outputs, PERIOD, (0.3, 0.31), (0.14, 0.56))
    assert figures["ripple_output"] == 3
    frequency, amplitude = figures["tones"][0]
    assert frequency == pytest.approx(1 / (8 * PERIOD))
    assert amplitude == pytest.approx(0.5e-12, rel=1e-6, abs=1e-16)


# PERIOD STEP

def test_step_error_of_a_matching_prediction_is_zero():
    response = -2.5e-12 * 0.97 ** np.arange(64)
    assert step_error_pct(response, response, 2.5e-12) == pytest.approx(0.0, abs=1e-9)


def test_step_error_catches_a_gain_off_by_two():
    measured = -2.5e-12 * 0.97 ** np.arange(64)
    predicted = -2.5e-12 * 0.94 ** np.arange(64)
    error = step_error_pct(measured, predicted, 2.5e-12)
    assert 20 < error < 40


def test_step_error_ignores_a_pattern_at_the_logic_clock():
    predicted = -2.5e-12 * 0.97 ** np.arange(64)
    measured = predicted + 0.8e-12 * np.where(np.arange(64) % 8 < 4, 1, -1)
    assert step_error_pct(measured, predicted, 2.5e-12) < 1


def test_step_error_is_symmetric_in_sign():
    measured = -2.5e-12 * 0.97 ** np.arange(64)
    predicted = measured + 0.5e-12
    assert step_error_pct(measured, predicted, 2.5e-12) == pytest.approx(20.0)
    assert step_error_pct(predicted, measured, -2.5e-12) == pytest.approx(20.0)


@pytest.mark.parametrize("measured, predicted, step", [
    (np.zeros(64), np.zeros(63), 1e-12),
    (np.zeros(8), np.zeros(8), 1e-12),
    (np.full(64, np.nan), np.zeros(64), 1e-12),
    (np.zeros(64), np.zeros(64), 0.0),
])
def test_step_error_rejects_garbled_input(measured, predicted, step):
    with pytest.raises(MeasurementError):
        step_error_pct(measured, predicted, step)


# CYCLES AFTER THE STEP
STEP = 0.01 * PERIOD
GAIN = 0.05


def stepped_loop(lag, count=120, before=20):
    """ck_in, tap0 and tap4 edges of a first-order loop whose period steps by 1% after ck_in edge before.

    The step falls halfway between ck_in edges before - 1 and before.
    """
    periods = np.where(np.arange(count) < before, PERIOD, PERIOD + STEP)
    clock = np.concatenate(([0.0], np.cumsum(periods)))
    ref = clock + lag * PERIOD
    delay = np.full(clock.size, PERIOD)
    for edge in range(before, clock.size - 1):
        delay[edge + 1] = delay[edge] + GAIN * (PERIOD + STEP - delay[edge])
    return clock, ref, ref + delay, clock[before - 1] + PERIOD / 2


def expected_errors(cycles):
    return -STEP * (1 - GAIN) ** np.arange(cycles)


@pytest.mark.parametrize("lag", [0.3, 0.7])
def test_step_cycles_pair_tap0_with_its_clock_edge(lag):
    clock, ref, fb, step_at = stepped_loop(lag)
    errors = step_cycle_errors(clock, ref, fb, step_at, 64)
    assert errors[:64] == pytest.approx(expected_errors(64), rel=1e-9, abs=1e-18)


def test_step_cycles_one_cycle_behind_the_model_read_as_a_large_error():
    # The step placed a period early pairs the first cycle with the old period.
    clock, ref, fb, step_at = stepped_loop(0.7)
    measured = step_cycle_errors(clock, ref, fb, step_at - PERIOD, 64)[:64]
    assert measured[0] == pytest.approx(0.0, abs=1e-18)
    error = step_error_pct(measured, expected_errors(64), STEP)
    assert error == pytest.approx(100 * (1 - GAIN) ** 7 / 8, rel=1e-6)
    assert error > 8


def test_step_cycles_fail_short_of_the_cycles_needed():
    clock, ref, fb, step_at = stepped_loop(0.3)
    with pytest.raises(MeasurementError, match="needed"):
        step_cycle_errors(clock, ref, fb, step_at, 120)


def test_step_cycles_fail_on_a_missing_tap0_edge():
    clock, ref, fb, step_at = stepped_loop(0.3)
    with pytest.raises(MeasurementError, match="tap0"):
        step_cycle_errors(clock, np.delete(ref, 40), fb, step_at, 64)


def test_step_cycles_fail_with_the_step_outside_the_clock():
    clock, ref, fb, _ = stepped_loop(0.3)
    with pytest.raises(MeasurementError, match="between"):
        step_cycle_errors(clock, ref, fb, clock[-1] + PERIOD, 64)
