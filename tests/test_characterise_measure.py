import math

import numpy as np
import pytest

from gelid_quad import characterise_measure as cm
from gelid_quad.measure import MeasurementError

PS = 1e-12
NS = 1e-9
VDD = 0.7


def clock(time, period, delay, duty=0.5, edge=10 * PS):
    """A trapezoid clock that rises at delay + k period."""
    phase = np.mod(time - delay, period)
    high = duty * period
    wave = np.where(phase < edge, phase / edge, np.where(phase < high, 1.0,
                    np.where(phase < high + edge, 1 - (phase - high) / edge, 0.0)))
    return VDD * np.clip(wave, 0, 1)


# TABLES
def test_table_reads_names_and_drops_repeated_scale(cases):
    time, waves = cm.read_table(cases / "characterise_table.txt", ("tap0", "tap4"))
    assert list(time) == pytest.approx([0.0, 1e-12, 2e-12, 3e-12])
    # the repeated time keeps its last sample
    assert waves["tap0"][1] == pytest.approx(0.25)
    assert waves["tap4"][-1] == pytest.approx(0.7)
    assert "time" not in waves


def test_table_without_a_column_fails(cases):
    with pytest.raises(MeasurementError, match="missing"):
        cm.read_table(cases / "characterise_table.txt", ("tap9",))


def test_garbled_table_fails(cases, tmp_path):
    with pytest.raises(MeasurementError):
        cm.read_table(cases / "characterise_table_garbled.txt")
    with pytest.raises(MeasurementError, match="not found"):
        cm.read_table(tmp_path / "none.txt")
    empty = tmp_path / "empty.txt"
    empty.write_text("time v(a)\n")
    with pytest.raises(MeasurementError):
        cm.read_table(empty)


def test_tagged_rows_are_read_and_checked():
    text = "note 1 2\npump_up 0 0.14 3e-06\nchatter\npump_up 1 0.21 4.5e-06\n"
    rows = cm.tagged_rows(text, "pump_up", 3)
    assert rows.shape == (2, 3)
    assert rows[1, 2] == pytest.approx(4.5e-6)
    with pytest.raises(MeasurementError, match="no pump_down"):
        cm.tagged_rows(text, "pump_down", 3)
    with pytest.raises(MeasurementError, match="numbers"):
        cm.tagged_rows("pump_up 0 0.14\n", "pump_up", 3)
    with pytest.raises(MeasurementError, match="not numeric"):
        cm.tagged_rows("pump_up 0 0.14 0Note: stepping\n", "pump_up", 3)


# LINE
def test_an_edge_is_followed_down_the_line():
    taps = [np.array([100, 350, 600]) * PS + k * 70 * PS for k in range(5)]
    path = cm.follow_edge(300 * PS, taps, 200 * PS)
    assert np.diff(path) == pytest.approx([70 * PS] * 4)
    assert path[0] == pytest.approx(350 * PS)


def test_a_delay_longer_than_a_period_is_summed_stage_by_stage():
    # D of 1.6 periods: a plain nearest-edge pairing would take the wrong edge
    period = 250 * PS
    stage = 100 * PS
    taps = [np.arange(20) * period + (k + 1) * stage for k in range(5)]
    path = cm.follow_edge(5 * period, taps, 0.9 * period)
    assert path[-1] - path[0] == pytest.approx(4 * stage)


def test_a_missing_edge_ends_the_path():
    taps = [np.array([100]) * PS, np.array([170]) * PS, np.array([900]) * PS]
    assert len(cm.follow_edge(50 * PS, taps, 200 * PS)) == 2


def test_full_swing_and_high_share():
    time = np.linspace(0, 2 * NS, 20001)
    wave = clock(time, 250 * PS, 0.0, duty=0.6)
    assert cm.full_swing(wave, VDD)
    assert not cm.full_swing(0.5 * wave + 0.1, VDD)
    rise = 500 * PS + 5 * PS
    assert cm.high_share(time, wave, VDD / 2, rise) == pytest.approx(0.6, abs=1e-3)


# SMALL SIGNAL
def test_capacitance_from_a_leading_current():
    frequency = 100e6
    admittance = 1j * 2 * math.pi * frequency * 250e-15 + 1e-9
    assert cm.capacitance(admittance.real, admittance.imag, frequency) == pytest.approx(250e-15)


def test_a_lagging_current_is_no_capacitance():
    frequency = 100e6
    inductive = 1 / (1j * 2 * math.pi * frequency * 1e-6)
    with pytest.raises(MeasurementError, match="lags"):
        cm.capacitance(inductive.real, inductive.imag, frequency)
    with pytest.raises(MeasurementError, match="resistive"):
        cm.capacitance(1e-3, 1e-5, frequency)
    with pytest.raises(MeasurementError):
        cm.capacitance(float("nan"), 1e-5, frequency)


def test_pole_of_a_first_order_transfer():
    frequencies = np.geomspace(1e6, 1e11, 51)
    for corner in (150e6, 420e6):
        transfer = -0.3 / (1 + 1j * frequencies / corner)
        assert cm.pole(frequencies, transfer) == pytest.approx(corner, rel=0.01)


def test_pole_needs_a_falling_transfer():
    frequencies = np.geomspace(1e6, 1e8, 11)
    with pytest.raises(MeasurementError, match="does not fall"):
        cm.pole(frequencies, np.ones(11))
    with pytest.raises(MeasurementError):
        cm.pole(frequencies[::-1], np.ones(11))


# PHASE DETECTOR
def test_steering_pulses_and_overlap():
    time = np.linspace(0, 1 * NS, 10001)
    up = np.where((time > 100 * PS) & (time < 140 * PS), VDD, 0.0)
    dn = np.where((time > 120 * PS) & (time < 140 * PS), VDD, 0.0)
    up_pulses = cm.steering_intervals(time, up, VDD - up)
    dn_pulses = cm.steering_intervals(time, dn, VDD - dn)
    assert cm.width_within(up_pulses, 0, 0.5 * NS) == pytest.approx(40 * PS, abs=0.5 * PS)
    assert cm.width_within(dn_pulses, 0, 0.5 * NS) == pytest.approx(20 * PS, abs=0.5 * PS)
    assert cm.overlap_within(up_pulses, dn_pulses, 0, 0.5 * NS) == pytest.approx(20 * PS, abs=0.5 * PS)
    assert cm.overlap_within(dn_pulses, up_pulses, 0, 0.5 * NS) == pytest.approx(20 * PS, abs=0.5 * PS)


def test_gain_and_offset_of_a_known_line():
    offsets = np.array([-10, -3, 0, 3, 10]) * PS
    nets = 1.05 * (offsets - 0.4 * PS)
    gain, offset = cm.gain_and_offset(offsets, nets)
    assert gain == pytest.approx(1.05)
    assert offset == pytest.approx(0.4 * PS)


def test_a_detector_of_the_wrong_sign_fails():
    offsets = np.array([-10, 0, 10]) * PS
    with pytest.raises(MeasurementError, match="sign"):
        cm.gain_and_offset(offsets, -offsets)
    with pytest.raises(MeasurementError):
        cm.gain_and_offset([PS, PS], [0.0, 1.0])


# DUTY PATH
def test_detector_gain_in_both_directions():
    assert cm.detector_gain([0.0, 0.021], [0.0, 0.06]) == pytest.approx(0.35)
    assert cm.detector_gain([0.021, 0.0], [0.06, 0.0]) == pytest.approx(0.35)
    with pytest.raises(MeasurementError, match="against"):
        cm.detector_gain([0.0, -0.021], [0.0, 0.06])
    with pytest.raises(MeasurementError):
        cm.detector_gain([0.0, 0.021], [0.0, 0.0])


@pytest.mark.parametrize("initial, final", [(0.35, 0.3728), (0.55, 0.42)])
def test_time_constant_from_sampled_settling(initial, final):
    tau = 1.3 * NS
    change = 3 * NS
    times = change + 0.1 * NS + 2 * NS * np.arange(8)
    values = final + (initial - final) * np.exp(-(times - change) / tau)
    assert cm.sampled_time_constant(times, values, change, initial, final) == pytest.approx(tau, rel=1e-6)


def test_time_constant_shorter_than_the_first_sample():
    tau = 0.4 * NS
    change = 0.0
    times = 1.9 * NS + 2 * NS * np.arange(4)
    values = 1 - np.exp(-times / tau)
    assert cm.sampled_time_constant(times, values, change, 0.0, 1.0) == pytest.approx(tau, rel=1e-6)


def test_settling_that_never_gets_there_fails():
    times = np.array([1, 2, 3]) * NS
    with pytest.raises(MeasurementError, match="never"):
        cm.sampled_time_constant(times, [0.1, 0.2, 0.3], 0.0, 0.0, 1.0)
    with pytest.raises(MeasurementError):
        cm.sampled_time_constant(times, [0.1, 0.2, 0.3], 2 * NS, 0.0, 1.0)


def test_balance_input_of_a_linear_latch():
    offset = 0.7e-3
    inputs = np.array([-2e-3, 2e-3])
    differences = 17 * (inputs - offset)
    assert cm.balance_input(inputs, differences) == pytest.approx(offset)
    assert cm.balance_input(inputs, 17 * (inputs + 1.3e-3)) == pytest.approx(-1.3e-3)


def test_swapped_latch_nodes_fail():
    inputs = np.array([-2e-3, 2e-3])
    with pytest.raises(MeasurementError, match="does not rise"):
        cm.balance_input(inputs, -17 * inputs)
    with pytest.raises(MeasurementError, match="too far"):
        cm.balance_input(inputs, 17 * (inputs - 9e-3))


def test_decision_flip_finds_the_one_change():
    inputs = np.array([-3, -1, 1, 3]) * 1e-3
    assert cm.decision_flip(inputs, [-0.4, -0.3, 0.2, 0.4]) == 1
    assert cm.decision_flip(inputs, [-0.4, 0.1, 0.2, 0.4]) == 0
    with pytest.raises(MeasurementError, match="flips 0 times"):
        cm.decision_flip(inputs, [0.1, 0.2, 0.3, 0.4])
    with pytest.raises(MeasurementError, match="flips 2 times"):
        cm.decision_flip(inputs, [-0.1, 0.2, -0.3, -0.4])
    with pytest.raises(MeasurementError, match="falls"):
        cm.decision_flip(inputs, [0.4, 0.3, -0.2, -0.4])
    with pytest.raises(MeasurementError):
        cm.decision_flip(inputs[::-1], [-0.4, -0.3, 0.2, 0.4])


def coupled_latch(time, start, input_value, coupling, delay, tau=30 * PS):
    """Latch difference that first moves against the input, then regenerates with it after delay."""
    after = np.clip(time - start, 0, None)
    early = -coupling * np.sign(input_value) * np.minimum(after / delay, 1.0)
    growth = np.sign(input_value) * 1e-3 * np.exp(np.clip(after - delay, 0, None) / tau)
    return np.clip(early + np.where(after > delay, growth, 0.0), -VDD, VDD)


def test_latch_decisions_read_regenerated_signs_and_their_delays():
    time = np.linspace(0, 1.4 * NS, 2801)
    start = 80 * PS
    inputs = np.array([-4e-3, -1e-3, 2e-3, 5e-3])
    delays = np.array([500, 600, 550, 450]) * PS
    differences = [coupled_latch(time, start, x, 20e-3, d) for x, d in zip(inputs, delays)]
    signs, found = cm.latch_decisions(time, inputs, differences, start, VDD / 2)
    assert list(signs) == [-1, -1, 1, 1]
    assert cm.decision_flip(inputs, signs) == 1
    expected = delays + 30 * PS * math.log((VDD / 2 + 20e-3) / 1e-3)
    assert found == pytest.approx(expected, abs=1 * PS)


def test_a_latch_still_coupling_at_the_end_is_no_decision():
    # Cut short while the slow levels still move against their inputs, the final signs
    # would flip twice over the row, as they did at slow devices and -40 C.
    time = np.linspace(0, 600 * PS, 1201)
    start = 85 * PS
    inputs = np.array([-160, -40, 0.5, 40, 160]) * 1e-3
    delays = np.array([1000, 1000, 1300, 800, 300]) * PS
    differences = [coupled_latch(time, start, x, 20e-3, d) for x, d in zip(inputs, delays)]
    finals = [difference[-1] for difference in differences]
    with pytest.raises(MeasurementError, match="flips 2 times"):
        cm.decision_flip(inputs, finals)
    with pytest.raises(MeasurementError, match=r"not decided 515 ps .* -160\.000, -40\.000, 0\.500, 40\.000 mV"):
        cm.latch_decisions(time, inputs, differences, start, VDD / 2)


def test_latch_decisions_refuse_garbled_input():
    time = np.linspace(0, 1 * NS, 11)
    with pytest.raises(MeasurementError):
        cm.latch_decisions(time, [1e-3], [], 0.0, VDD / 2)
    with pytest.raises(MeasurementError):
        cm.latch_decisions(time, [1e-3], [np.ones(5)], 0.0, VDD / 2)
    with pytest.raises(MeasurementError):
        cm.latch_decisions(time, [1e-3], [np.full(11, np.nan)], 0.0, VDD / 2)


def test_reading_time_takes_the_larger_difference():
    time = np.linspace(0, 100 * PS, 1001)
    slow = 1e-3 * np.exp(time / (10 * PS))
    fast = -2e-3 * np.exp(time / (10 * PS))
    level = 0.035
    expected = 10 * PS * math.log(level / 2e-3)
    for pair in ((slow, fast), (fast, slow)):
        assert cm.reading_time(time, pair, 0.0, level) == pytest.approx(expected, abs=0.2 * PS)


def test_device_sigma_from_area():
    assert cm.device_sigma(1, 1, 20e-9) == pytest.approx(15e-3)
    assert cm.device_sigma(20, 40, 120e-9) == pytest.approx(15e-3 / math.sqrt(4800))
    with pytest.raises(MeasurementError):
        cm.device_sigma(0, 1, 20e-9)


# NOISE
def test_geometric_tail():
    assert cm.geometric_tail(1.0, 0.5) == pytest.approx(1.0)
    assert cm.geometric_tail([2.0, -1.0], 0.0) == pytest.approx([0.0, 0.0])
    with pytest.raises(MeasurementError):
        cm.geometric_tail(1.0, 1.0)


def test_density_squares_the_root_density():
    assert cm.density([2e-12, 3e-12]) == pytest.approx([4e-24, 9e-24])
    with pytest.raises(MeasurementError):
        cm.density([-1e-12])
    with pytest.raises(MeasurementError):
        cm.density([])


@pytest.mark.parametrize("initial, final", [(0.1, -0.02), (-0.05, 0.08)])
def test_stepped_time_constant_needs_no_settled_level(initial, final):
    tau = 6 * NS
    change = 1 * NS
    times = change + 1.9 * NS + 2 * NS * np.arange(5)
    values = final + (initial - final) * np.exp(-(times - change) / tau)
    assert cm.stepped_time_constant(times, values, change, initial) == pytest.approx(tau, rel=1e-6)


def test_stepped_time_constant_rejects_uneven_or_unsettled_readings():
    times = np.array([2, 4, 7, 8]) * NS
    with pytest.raises(MeasurementError, match="even"):
        cm.stepped_time_constant(times, [1, 2, 3, 4], 0.0, 0.0)
    times = np.array([2, 4, 6, 8]) * NS
    with pytest.raises(MeasurementError):
        cm.stepped_time_constant(times, [1.0, 2.0, 4.0, 8.0], 0.0, 0.0)
    with pytest.raises(MeasurementError):
        cm.stepped_time_constant(times[:2], [1.0, 1.5], 0.0, 0.0)


@pytest.mark.parametrize("sign", [1.0, -1.0])
def test_a_settling_over_by_the_first_reading_gives_a_bound(sign):
    change = 1 * NS
    times = change + 1.895 * NS + 2 * NS * np.arange(5)
    initial = -21.2e-3 * sign
    values = sign * np.array([-1.8, 1.5, -1.5, 1.5, -1.5]) * 1e-3
    with pytest.raises(MeasurementError, match="single pole"):
        cm.stepped_time_constant(times, values, change, initial)
    bound = cm.settled_bound(times, values, change, initial)
    assert bound == pytest.approx(1.895 * NS / np.log(19.4 / 3.3), rel=1e-6)
    assert 1.0 * NS < bound < 1.1 * NS


def test_a_bound_needs_a_settling_well_above_the_floor():
    times = np.array([2, 4, 6]) * NS
    with pytest.raises(MeasurementError, match="neither"):
        cm.settled_bound(times, [-4e-3, -1e-3, -3e-3], 0.0, -6e-3)
    with pytest.raises(MeasurementError, match="three"):
        cm.settled_bound(times[:2], [1e-3, 0.0], 0.0, 0.0)
    with pytest.raises(MeasurementError, match="follow"):
        cm.settled_bound(times, [1e-3, 0.0, 1e-4], 3 * NS, 0.0)


# FIRST READING OVER AN ALTERNATING FLOOR
def alternating_readings(tau, kick=1.4e-3, step=-14e-3, spacing=2e-9, first=1.5e-9, count=6):
    times = first + spacing * np.arange(count)
    settle = step * np.exp(-times / tau)
    alternation = kick * (-1.0) ** np.arange(count)
    return times, -settle + step + alternation


def test_first_reading_time_constant_recovers_the_pole():
    times, values = alternating_readings(1.2e-9, kick=0.0)
    assert cm.first_reading_time_constant(times, values, 0.0, 0.0) == pytest.approx(1.2e-9, rel=0.01)


def test_first_reading_time_constant_carries_the_kick_on_the_first_reading():
    # the first reading holds one kick of 1.4 mV over 4.0 mV of settling error
    times, values = alternating_readings(1.2e-9)
    assert cm.first_reading_time_constant(times, values, 0.0, 0.0) == pytest.approx(1.2e-9, rel=0.35)


def test_first_reading_time_constant_tells_a_slow_pole_from_a_fast_one():
    slow = cm.first_reading_time_constant(*alternating_readings(1.6e-9), 0.0, 0.0)
    fast = cm.first_reading_time_constant(*alternating_readings(0.8e-9), 0.0, 0.0)
    assert slow > 1.5 * fast


def test_first_reading_time_constant_fails_inside_the_floor():
    times, values = alternating_readings(0.3e-9)
    with pytest.raises(MeasurementError):
        cm.first_reading_time_constant(times, values, 0.0, 0.0)


def test_first_reading_time_constant_fails_on_garbled_input():
    times, values = alternating_readings(1.2e-9)
    with pytest.raises(MeasurementError):
        cm.first_reading_time_constant(times[:4], values[:4], 0.0, 0.0)
    values[2] = np.nan
    with pytest.raises(MeasurementError):
        cm.first_reading_time_constant(times, values, 0.0, 0.0)
