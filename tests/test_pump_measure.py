import numpy as np
import pytest

from gelid_quad.measure import MeasurementError
from gelid_quad.pump_measure import band_currents, mismatch_pct, overshoot, settling_time, worst_magnitude

NS = 1e-9
START = 20 * NS
STEP = 7e-3


def first_order(tau, initial=0.35, step=STEP):
    time = np.linspace(0, 200 * NS, 20001)
    value = np.full_like(time, initial)
    after = time >= START
    value[after] = initial + step * (1 - np.exp(-(time[after] - START) / tau))
    return time, value


def second_order(zeta, omega, initial=0.35, step=STEP):
    time = np.linspace(0, 400 * NS, 40001)
    value = np.full_like(time, initial)
    after = time >= START
    t = time[after] - START
    damped = omega * np.sqrt(1 - zeta ** 2)
    shape = 1 - np.exp(-zeta * omega * t) * (np.cos(damped * t) + zeta / np.sqrt(1 - zeta ** 2) * np.sin(damped * t))
    value[after] = initial + step * shape
    return time, value


# SETTLING TIME

def test_first_order_settles_in_tau_times_ln10():
    time, value = first_order(5 * NS)
    settle = settling_time(time, value, START, 0.35 + STEP, 0.1 * STEP)
    assert settle == pytest.approx(5 * NS * np.log(10), rel=0.01)


def test_downward_step_settles_the_same():
    time, value = first_order(5 * NS, initial=0.5, step=-STEP)
    settle = settling_time(time, value, START, 0.5 - STEP, 0.1 * STEP)
    assert settle == pytest.approx(5 * NS * np.log(10), rel=0.01)


def test_settling_takes_the_last_excursion_in_either_order():
    time = np.linspace(0, 100 * NS, 10001)
    small = np.exp(-((time - 40 * NS) / NS) ** 2) * 0.2
    large = np.exp(-((time - 70 * NS) / NS) ** 2) * 0.5
    early_large = np.exp(-((time - 40 * NS) / NS) ** 2) * 0.5
    late_small = np.exp(-((time - 70 * NS) / NS) ** 2) * 0.2
    first = settling_time(time, small + large, 10 * NS, 0.0, 0.1)
    second = settling_time(time, early_large + late_small, 10 * NS, 0.0, 0.1)
    # Both end with their bump at 70 ns, so both settle after it.
    assert first == pytest.approx(second, rel=0.02)
    assert 60 * NS < first < 65 * NS


def test_excursion_inside_the_band_does_not_count():
    time = np.linspace(0, 100 * NS, 10001)
    early = 0.5 * np.exp(-((time - 40 * NS) / NS) ** 2)
    late = 0.05 * np.exp(-((time - 70 * NS) / NS) ** 2)
    settle = settling_time(time, early + late, 10 * NS, 0.0, 0.1)
    assert 30 * NS < settle < 35 * NS


def test_already_settled_is_zero():
    time, value = first_order(5 * NS)
    assert settling_time(time, value, 150 * NS, 0.35 + STEP, 0.1 * STEP) == 0.0


def test_unsettled_waveform_raises():
    time, value = first_order(100 * NS)
    with pytest.raises(MeasurementError):
        settling_time(time, value, START, 0.35 + STEP, 0.01 * STEP)


# OVERSHOOT

@pytest.mark.parametrize("zeta", [0.3, 0.5, 0.7])
def test_underdamped_overshoot_matches_theory(zeta):
    time, value = second_order(zeta, 2 * np.pi * 50e6)
    expected = np.exp(-np.pi * zeta / np.sqrt(1 - zeta ** 2))
    assert overshoot(time, value, START, 0.35, 0.35 + STEP) == pytest.approx(expected, rel=0.02)


def test_overshoot_of_a_downward_step():
    time, value = second_order(0.5, 2 * np.pi * 50e6, initial=0.5, step=-STEP)
    assert overshoot(time, value, START, 0.5, 0.5 - STEP) == pytest.approx(0.163, rel=0.02)


def test_creeping_response_has_no_overshoot():
    time, value = first_order(5 * NS)
    assert overshoot(time, value, START, 0.35, 0.35 + STEP) == 0.0


def test_lag_below_final_is_not_overshoot():
    # A response that first moves the wrong way must not count that as overshoot.
    time, value = first_order(5 * NS)
    value[(time > START) & (time < START + NS)] -= 2 * STEP
    assert overshoot(time, value, START, 0.35, 0.35 + STEP) == 0.0


def test_overshoot_takes_the_larger_peak_in_either_order():
    time = np.linspace(0, 100 * NS, 10001)
    final = 1.0
    bump = lambda centre, height: height * np.exp(-((time - centre) / NS) ** 2)  # noqa: E731
    first = final + bump(30 * NS, 0.2) + bump(60 * NS, 0.4)
    second = final + bump(30 * NS, 0.4) + bump(60 * NS, 0.2)
    assert overshoot(time, first, 10 * NS, 0.0, final) == pytest.approx(0.4, rel=1e-3)
    assert overshoot(time, second, 10 * NS, 0.0, final) == pytest.approx(0.4, rel=1e-3)


# BAD INPUT

def test_bad_input_raises():
    time, value = first_order(5 * NS)
    final = 0.35 + STEP
    with pytest.raises(MeasurementError):
        overshoot(time, value, START, 0.35, 0.35)
    with pytest.raises(MeasurementError):
        overshoot(time[:1], value[:1], START, 0.35, final)
    with pytest.raises(MeasurementError):
        overshoot(time, value, 300 * NS, 0.35, final)
    with pytest.raises(MeasurementError):
        settling_time(time, value, START, final, 0.0)
    with pytest.raises(MeasurementError):
        settling_time(time, value, START, float("nan"), 0.1 * STEP)
    garbled = value.copy()
    garbled[500] = np.nan
    with pytest.raises(MeasurementError):
        settling_time(time, garbled, START, final, 0.1 * STEP)
    with pytest.raises(MeasurementError):
        overshoot(time[::-1], value, START, 0.35, final)
    with pytest.raises(MeasurementError):
        settling_time(time, value[:-1], START, final, 0.1 * STEP)
    with pytest.raises(MeasurementError):
        overshoot([], [], START, 0.35, final)


# MISMATCH

def test_mismatch_has_the_sign_of_up_less_down():
    assert mismatch_pct(10.1e-6, 9.9e-6) == pytest.approx(2.0)
    assert mismatch_pct(9.9e-6, 10.1e-6) == pytest.approx(-2.0)
    assert mismatch_pct(20e-6, 10e-6) == pytest.approx(200.0 / 3)


def test_mismatch_refuses_currents_that_are_not_positive():
    with pytest.raises(MeasurementError):
        mismatch_pct(10e-6, -10e-6)
    with pytest.raises(MeasurementError):
        mismatch_pct(0.0, 10e-6)
    with pytest.raises(MeasurementError):
        mismatch_pct(float("nan"), 10e-6)


def test_band_currents_turn_the_down_current_positive():
    values = {"up_02": 5e-6, "dn_02": -4.9e-6, "up_08": 20e-6, "dn_08": -20.2e-6}
    currents = band_currents(values, ("02", "08"))
    assert currents["02"] == pytest.approx((5e-6, 4.9e-6))
    assert currents["08"] == pytest.approx((20e-6, 20.2e-6))


def test_band_currents_refuse_a_missing_or_reversed_current():
    with pytest.raises(MeasurementError):
        band_currents({"up_02": 5e-6}, ("02",))
    with pytest.raises(MeasurementError):
        band_currents({"up_02": 5e-6, "dn_02": 4.9e-6}, ("02",))


def test_worst_magnitude_keeps_the_sign_in_either_order():
    assert worst_magnitude([1.0, -3.0, 2.0]) == -3.0
    assert worst_magnitude([-1.0, 3.0, -2.0]) == 3.0
    assert worst_magnitude([2.0, -0.5]) == worst_magnitude([-0.5, 2.0]) == 2.0
    with pytest.raises(MeasurementError):
        worst_magnitude([])
    with pytest.raises(MeasurementError):
        worst_magnitude([1.0, float("nan")])
