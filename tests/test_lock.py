import numpy as np
import pytest

from gelid_quad.lock import lock_figures, next_edge_errors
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
    assert figures["static_phase_error"] == pytest.approx(1.5e-12)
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
    assert figures["static_phase_error"] == pytest.approx(1.5e-12, rel=0.02)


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
