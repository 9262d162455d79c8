import copy
import json
import math
from dataclasses import replace
from pathlib import Path

import numpy as np
import pytest

from gelid_quad import model
from gelid_quad.model import Controls, ModelError, Observations, Plant, Registers, Sequence, Step
from gelid_quad.parameters import NoiseSource, ParameterError, Parameters

CASES = Path(__file__).resolve().parent / "cases"
PERIOD = 250e-12
FREQUENCY = 4e9
KDL = 400e-12                       # s/V, the linear test line
ICP = 30e-6
LINEAR_GAIN = ICP * KDL * 0.95 / 0.26e-12


@pytest.fixture(scope="module")
def synthetic():
    return Parameters.from_json(CASES / "model_synthetic.json")


@pytest.fixture
def linear(synthetic):
    """A first-order loop with straight band curves, equal constant pump currents, no vbp pole and no offset.

    The band curves are interpolated as cubics in 1/D, which on points 5 mV apart follow a
    straight D within 3e-7 in band 5, where the cases run.
    """
    parameters = copy.deepcopy(synthetic)
    points = np.linspace(parameters.vctrl[0], parameters.vctrl[-1], 1 + round((parameters.vctrl[-1] - parameters.vctrl[0]) / 5e-3))
    parameters.vctrl = points.tolist()
    table = [(112e-12 * 1.15 ** band + KDL * (0.8 * parameters.vdd - points)).tolist() for band in range(8)]
    parameters.delay = {key: copy.deepcopy(table) for key in parameters.delay}
    parameters.pump_up = [[ICP] * points.size for _ in range(8)]
    parameters.pump_down = copy.deepcopy(parameters.pump_up)
    parameters.vctrl_capacitance = [parameters.vctrl_capacitance[0]] * points.size
    parameters.vbp_pole = 1e15
    parameters.pfd_offset = 0.0
    parameters.noise = []
    return parameters.check()


def near(expected, rel):
    """pytest.approx on a relative tolerance alone, since its default absolute one would pass any picosecond."""
    return pytest.approx(expected, rel=rel, abs=0)


def lock_vctrl(parameters, band=5, period=PERIOD):
    points = np.asarray(parameters.vctrl)
    return model.solve_control(points, model.delay_table(parameters, 1 / period)[band], period)


def white(name, node, path, density, sensitivity):
    return NoiseSource(name, node, path, [1e5, 1e9], [density, density], sensitivity, [sensitivity])


def rectangle(name, density, height, width, tap=2, phases=20, frequencies=(1e5, 1e9)):
    """A source whose impulse sensitivity at one tap is height (s/C) over width phases and zero elsewhere."""
    rows = [[PERIOD * height if k == tap and phase < width else 0.0 for k in range(5)] for phase in range(phases)]
    mean = np.mean(rows, axis=0).tolist()
    return NoiseSource(name, "x.n", "line", list(frequencies), list(density), mean, rows)


def closed_form_power(gain, period, low, high):
    """Integral of g^2 / |z - (1 - g)|^2 over low to high (Hz), z on the unit circle."""
    b = 1 - gain

    def antiderivative(frequency):
        omega = 2 * math.pi * frequency * period
        return 2 / (1 - b * b) * math.atan((1 + b) / (1 - b) * math.tan(omega / 2))

    return gain ** 2 * (antiderivative(high) - antiderivative(low)) / (2 * math.pi * period)


def run(plant, sequence, cycles, stop=None):
    controls = sequence.outputs
    history = []
    for _ in range(cycles):
        controls = sequence.step(plant.cycle(controls))
        history.append(controls)
        if stop and stop(controls):
            break
    return history


# FIRST-ORDER LOOP
def test_period_step_decays_as_the_exact_exponential(linear):
    vctrl = lock_vctrl(linear)
    errors = model.step_response(linear, 5, vctrl, PERIOD, 0.01, 120)
    expected = -0.01 * PERIOD * (1 - LINEAR_GAIN) ** np.arange(120)
    assert errors[0] == near(-2.5e-12, rel=1e-9)
    assert np.allclose(errors, expected, rtol=1e-7, atol=1e-20)


def test_period_step_keeps_the_curves_of_the_start_frequency(linear):
    # The 3.2 GHz curves are measured only where the search reads them.
    vctrl = lock_vctrl(linear)
    expected = model.step_response(linear, 5, vctrl, PERIOD, 0.01, 50)
    linear.delay["3.2"] = [[math.nan] * len(linear.vctrl) for _ in range(8)]
    assert model.step_response(linear, 5, vctrl, PERIOD, 0.01, 50) == pytest.approx(expected, rel=1e-12, abs=0)


def test_longer_period_gives_negative_error_and_vctrl_falls(linear):
    plant = Plant(linear, frequency=FREQUENCY)
    plant.start(band=5, vctrl=lock_vctrl(linear))
    before = plant.vctrl
    plant.set_frequency(1 / (PERIOD * 1.02))
    error = plant.reference_cycle(Controls(band=5, preset=0, cp_en=1))
    assert error < 0 and plant.vctrl < before
    assert plant.vctrl - before == near(ICP * 0.95 * error / 0.26e-12, rel=1e-9)


def test_vctrl_moves_by_the_capacitance_at_its_level(linear):
    points = np.asarray(linear.vctrl)
    linear.vctrl_capacitance = np.where(points < 0.4, 0.13e-12, 0.52e-12).tolist()
    steps = []
    for start in (0.35, 0.45):
        plant = Plant(linear, frequency=FREQUENCY)
        plant.start(band=5, vctrl=start)
        plant.set_frequency(1 / (PERIOD * 1.01))
        error = plant.reference_cycle(Controls(band=5, preset=0, cp_en=1))
        steps.append((plant.vctrl - start) / (ICP * 0.95 * error))
    assert steps == [near(1 / 0.13e-12, rel=1e-9), near(1 / 0.52e-12, rel=1e-9)]


def test_loop_gain_uses_the_capacitance_at_lock(linear):
    points = np.asarray(linear.vctrl)
    low = model.loop_constants(linear, FREQUENCY, 5, 0.4)[0]
    linear.vctrl_capacitance = (0.26e-12 * (1 + points)).tolist()
    assert model.loop_constants(linear, FREQUENCY, 5, 0.4)[0] == near(low / 1.4, rel=1e-9)


def test_gain_and_bandwidth_of_the_first_order_loop(linear):
    # The search lands in band 5 at 0.71 VDD and band 4 at 0.61 VDD, so the stuck check moves
    # twice, to band 3 at 0.52 VDD.
    band, vctrl = model.lock_band(linear, FREQUENCY)
    assert band == 3
    assert vctrl == near(0.8 * linear.vdd - (PERIOD - 112e-12 * 1.15 ** 3) / KDL, rel=1e-8)
    gain, pole, kdl, icp = model.loop_constants(linear, FREQUENCY, band, vctrl)
    assert gain == near(LINEAR_GAIN, rel=1e-6)
    assert pole < 1e-12
    cosine = (1 + (1 - gain) ** 2 - 2 * gain ** 2) / (2 * (1 - gain))
    exact = math.acos(cosine) / (2 * math.pi * PERIOD)
    assert model.bandwidth(linear, FREQUENCY) == near(exact, rel=1e-6)
    assert exact == near(gain / (2 * math.pi * PERIOD), rel=0.03)


def test_vbp_pole_lowers_the_margin_but_not_the_low_frequency_gain():
    first = model.three_db(0.04, 0.0, PERIOD)
    slow_pole = model.three_db(0.04, math.exp(-2 * math.pi * 200e6 * PERIOD), PERIOD)
    assert slow_pole > first
    assert abs(model.peaking_db(0.04, 0.0, PERIOD)) < 1e-6
    assert model.peaking_db(0.04, math.exp(-2 * math.pi * 20e6 * PERIOD), PERIOD) > 0.5
    response = model.closed_loop(0.04, 0.5, [1e3], PERIOD)
    assert abs(response[0]) == near(1.0, rel=1e-6)


def test_plant_follows_the_transfer_with_the_vbp_pole(linear):
    # (z - a)(z - 1) D + g (1 - a) z D = g (1 - a) z T, run as a recursion from D = T0.
    linear.vbp_pole = 300e6
    vctrl = lock_vctrl(linear)
    errors = model.step_response(linear, 5, vctrl, PERIOD, 0.01, 200)
    stepped = PERIOD * 1.01
    gain, pole, _, _ = model.loop_constants(linear, 1 / stepped, 5, vctrl)
    assert pole == near(math.exp(-2 * math.pi * 300e6 * stepped), rel=1e-12)
    delays = [PERIOD, PERIOD]
    for _ in range(200):
        delays.append((1 + pole - gain * (1 - pole)) * delays[-1] - pole * delays[-2] + gain * (1 - pole) * stepped)
    expected = np.array(delays[1:-1]) - stepped
    assert np.allclose(errors, expected, rtol=1e-6, atol=1e-18)
    assert np.min(errors) < -0.01 * PERIOD * 0.99 and abs(errors[-1]) < 1e-15


def test_unstable_loop_fails():
    with pytest.raises(ModelError, match="unstable"):
        model.three_db(2.5, 0.0, PERIOD)


# PHASE DETECTOR AND PUMP
def test_enable_pairs_the_nearest_edges(synthetic):
    # As design review R2 has it, an enable at a falling edge of ref pairs the nearest edges for
    # d T < D < (1 + d) T, with d the duty of tap0 (40% input plus the duty adjust's 1.2%).
    plant = Plant(synthetic, frequency=FREQUENCY, duty=0.4)
    assert plant.output_duties()[0] == near(0.412, rel=1e-9)
    cases = ((0.39, 0), (0.43, 1), (0.9, 1), (1.39, 1), (1.43, 2), (1.9, 2))
    assert [plant._enable_pairing(fraction * PERIOD) for fraction, _ in cases] == [pairing for _, pairing in cases]


def test_pump_mismatch_adds_charge_over_the_reset_pulse(linear):
    parameters = copy.deepcopy(linear)
    parameters.pump_down = [[0.9 * ICP] * len(parameters.vctrl) for _ in range(8)]
    plant = Plant(parameters, frequency=FREQUENCY)
    plant.start(band=5, vctrl=lock_vctrl(parameters))
    before = plant.vctrl
    plant.reference_cycle(Controls(band=5, preset=0, cp_en=1))
    assert plant.vctrl - before == near(0.1 * ICP * parameters.pfd_reset_pulse / 0.26e-12, rel=1e-6)


def test_missing_fb_holds_up_for_the_cycle(synthetic):
    plant = Plant(synthetic, frequency=5e9)
    plant.start(band=7, vctrl=0.07)
    assert math.isnan(plant.delay)
    plant.reference_cycle(Controls(band=7, preset=0, cp_en=1))
    assert plant.vctrl - 0.07 == near(synthetic.pump_up[7][0] * 200e-12 / 0.26e-12, rel=1e-6)


def test_gap_sinks_vctrl_at_the_down_current(linear):
    linear.pump_down = [[0.8 * ICP] * len(linear.vctrl) for _ in range(8)]
    plant = Plant(linear, frequency=FREQUENCY)
    plant.start(band=5, vctrl=0.45)
    plant.cycle(Controls(band=5, preset=0, cp_en=1))
    before = plant.vctrl
    plant.gap(1e-9)
    assert before - plant.vctrl == near(0.8 * ICP * 1e-9 / 0.26e-12, rel=1e-9)
    assert plant.pairing == 1


def test_line_follows_vctrl_through_the_vbp_pole(synthetic):
    plant = Plant(synthetic, frequency=FREQUENCY)
    plant.start(band=5, vctrl=0.3)
    plant.reference_cycle(Controls(band=5, preset=1))
    factor = math.exp(-2 * math.pi * 500e6 * PERIOD)
    points = np.asarray(synthetic.vctrl)
    control = factor * 0.3 + (1 - factor) * synthetic.preset_level
    assert plant.delay == near(model.line_delay(points, model.delay_table(synthetic, FREQUENCY)[5], control), rel=1e-9)
    _, pole, _, _ = model.loop_constants(synthetic, FREQUENCY, 5, 0.47)
    assert pole == near(factor, rel=1e-12)


def test_preset_holds_vctrl(synthetic):
    plant = Plant(synthetic, frequency=FREQUENCY)
    plant.start(band=5, vctrl=0.3)
    plant.cycle(Controls(band=5, preset=1, cp_en=1))
    assert plant.vctrl == synthetic.preset_level
    assert plant.pairing is None


def test_preset_reaches_a_band_measured_at_the_preset_alone(synthetic):
    # The vbp pole leaves a residue of a few ulp, which next to a NaN point would read as a
    # stopped line.
    preset = synthetic.vctrl.index(synthetic.preset_level)
    delay = {key: [[value if k == preset else math.nan for k, value in enumerate(row)] for row in table]
             for key, table in synthetic.delay.items()}
    parameters = copy.deepcopy(synthetic)
    parameters.delay = delay
    plant = Plant(parameters.check(), frequency=FREQUENCY)
    plant.start(band=2, vctrl=0.7)
    assert math.isnan(plant.delay)
    for _ in range(4):
        plant.cycle(Controls(band=2, preset=1))
    assert plant.delay == delay["4.0"][2][preset]


# SAMPLERS AND DETECTOR
@pytest.mark.parametrize("duty", [0.46, 0.5, 0.54])
def test_phase_window_and_s90_flip(duty):
    def levels(delay):
        return model.sample_levels([(k + 1) * delay / 4 for k in range(4)], [duty] * 4, PERIOD)

    for fraction in np.linspace(0.7305, 1.3305, 61):
        s0, s90, s180, s270 = levels(fraction * PERIOD)
        assert (s0, s180) == (0, 1)
        assert s90 == (1 if fraction > 2 * (1 - duty) else 0)
    assert levels(0.919 * PERIOD)[1] == 0
    assert levels(1.081 * PERIOD)[1] == 1
    assert levels(1.35 * PERIOD)[2] == 0
    if duty == 0.46:
        assert levels(0.70 * PERIOD)[2] == 0


def test_harmonic_fails_the_phase_check_at_50_percent():
    def levels(fraction, duty):
        lags = [(k + 1) * fraction * PERIOD / 4 for k in range(4)]
        return model.sample_levels(lags, [duty] * 4, PERIOD)

    for fraction in (1.99, 2.0 - 1e-6, 2.0 + 1e-6, 2.01):
        s0, _, s180, _ = levels(fraction, 0.5)
        assert (s0, s180) != (0, 1)
    # As design review R3 has it, an image just above 2 T reads like a valid code at 46% duty.
    assert [levels(2.1, 0.46)[k] for k in (0, 2)] == [0, 1]
    assert [levels(2.2, 0.46)[k] for k in (0, 2)] != [0, 1]


def ripple_peak(vdd, period, delay, tau):
    instants = np.linspace(0, period, 4001)
    return max(vdd / 2 * (model.square_ripple(0, 0.5, period, tau, t)
                          + model.square_ripple(delay / 2, 0.5, period, tau, t)) for t in instants)


def test_open_loop_ripple_matches_its_peak():
    vdd, period, delay = 0.7, 250e-12, 150e-12
    tau = 20 * period
    assert ripple_peak(vdd, period, delay, tau) == near(vdd * period / (8 * tau) * (1 - delay / period), rel=0.02)
    assert ripple_peak(vdd, period, 2 * delay - period, tau) > 1.9 * ripple_peak(vdd, period, delay, tau)
    # Design review Q1 gives about 2.2% of VDD at ff and 3.2 GHz with D = 200 ps and tau = 0.64 ns. Its formula
    # holds for tau well above T, so the exact response here is a little higher.
    assert 0.020 < ripple_peak(0.735, 312.5e-12, 200e-12, 0.64e-9) / 0.735 < 0.025


def test_ripple_cancels_in_lock():
    values = [model.square_ripple(0, 0.5, PERIOD, 1e-9, t) + model.square_ripple(PERIOD / 2, 0.5, PERIOD, 1e-9, t)
              for t in np.linspace(0, PERIOD, 50)]
    assert np.max(np.abs(values)) < 1e-12


def test_pretrim_sees_the_ripple_at_the_duty_adjust_edge(synthetic):
    plant = Plant(synthetic, frequency=FREQUENCY, duty=0.5)
    controls = Controls(band=0, preset=1, comp_en=1, mon_sel=model.DUTY_A)
    for _ in range(20):
        plant.cycle(controls)
    line = synthetic.delay["4.0"][0][-2] + (synthetic.preset_level - synthetic.vctrl[-2]) / (
        synthetic.vctrl[-1] - synthetic.vctrl[-2]) * (synthetic.delay["4.0"][0][-1] - synthetic.delay["4.0"][0][-2])
    head = synthetic.head_delay - PERIOD / 4
    duty = 0.5 + synthetic.dca_mid_duty_shift / PERIOD
    ripple = sum(model.square_ripple(head + (k + 1) * line / 4, duty + k * synthetic.walk_per_stage, PERIOD,
                                     synthetic.detector_tau, 0.0) for k in (0, 2))
    mean = 2 * duty + 2 * synthetic.walk_per_stage - 1
    expected = synthetic.detector_gain * (mean + ripple)
    assert abs(ripple) > 0.002
    assert plant.comparator_level(model.DUTY_A) == near(expected, rel=1e-6)


def locked_plant(parameters, duty, offset_index=0):
    plant = Plant(parameters, frequency=FREQUENCY, duty=duty, offset_index=offset_index)
    plant.start(band=5, vctrl=lock_vctrl(parameters))
    return plant


@pytest.mark.parametrize("duty, high", [(0.53, 1), (0.47, 0)])
def test_comparator_reads_duty_a(synthetic, duty, high):
    plant = locked_plant(synthetic, duty)
    controls = Controls(band=5, preset=0, cp_en=1, comp_en=1, mon_sel=model.DUTY_A)
    for _ in range(10):
        observed = plant.cycle(controls)
    assert observed.comp_q == high


WINDOW_SELECTIONS = (model.LOSS_LOW, model.ACQUISITION_LOW, model.ACQUISITION_HIGH, model.LOSS_HIGH)


@pytest.mark.parametrize("share, highs", [
    (0.19, [0, 0, 0, 0]), (0.21, [1, 0, 0, 0]), (0.26, [1, 1, 0, 0]), (0.54, [1, 1, 0, 0]),
    (0.56, [1, 1, 1, 0]), (0.79, [1, 1, 1, 0]), (0.81, [1, 1, 1, 1]),
])
def test_window_selections_read_vctrl_against_their_edges(synthetic, share, highs):
    plant = Plant(synthetic, frequency=FREQUENCY, offset_index=0)
    plant.start(band=5, vctrl=share * synthetic.vdd)
    readings = []
    for selection in WINDOW_SELECTIONS:
        controls = Controls(band=5, preset=0, cp_en=0, comp_en=1, mon_sel=selection)
        for _ in range(10):
            observed = plant.cycle(controls)
        readings.append(observed.comp_q)
    assert readings == highs


def test_window_levels_are_the_ladder_taps(synthetic):
    # (vbuf + VDD)/2 against 0.6, 0.625, 0.775 and 0.9 VDD
    vdd, vctrl = synthetic.vdd, 0.4 * synthetic.vdd
    plant = Plant(synthetic, frequency=FREQUENCY)
    plant.start(band=5, vctrl=vctrl)
    for selection, level in zip(WINDOW_SELECTIONS, (0.6, 0.625, 0.775, 0.9)):
        for _ in range(30):
            plant.cycle(Controls(band=5, preset=0, cp_en=0, mon_sel=selection))
        assert plant.comparator_level(selection) == near((vctrl + vdd) / 2 - level * vdd, rel=1e-6)


@pytest.mark.parametrize("selection, duty", [(4, model.DUTY_A), (5, model.DUTY_B)])
def test_duty_selections_ignore_the_top_bit(synthetic, selection, duty):
    plants = [locked_plant(synthetic, 0.47), locked_plant(synthetic, 0.47)]
    for _ in range(30):
        for plant, choice in zip(plants, (duty, selection)):
            plant.cycle(Controls(band=5, preset=0, cp_en=1, mon_sel=choice))
    assert plants[1].comparator_level(selection) == plants[0].comparator_level(duty) != 0
    with pytest.raises(ModelError, match="3-bit"):
        plants[0].cycle(Controls(band=5, mon_sel=8))


def test_mux_starts_from_the_previous_selection(synthetic):
    plant = locked_plant(synthetic, 0.5)
    plant.set_duty(0.51 - (synthetic.dca_mid_duty_shift / PERIOD))
    for _ in range(10):
        plant.cycle(Controls(band=5, preset=0, cp_en=1, comp_en=1, mon_sel=model.LOSS_HIGH))
    duty_a = Controls(band=5, preset=0, cp_en=1, comp_en=1, mon_sel=model.DUTY_A)
    decisions = [plant.cycle(duty_a).comp_q for _ in range(4)]
    assert decisions == [0, 1, 1, 1]


def test_worst_offset_is_the_largest_magnitude_in_either_order():
    assert model.worst_offset_index([0.1e-3, -0.3e-3]) == 1
    assert model.worst_offset_index([-0.3e-3, 0.1e-3]) == 0


# SEQUENCE
STUCK_MOVE = 30 + 16 + 60           # a stuck check failed at its high edge, the preset wait and the lock
RESET_SYNC = 2                      # reset synchroniser edges before the sequence's first step


def plain_lock_cycles(k, moves=0):
    return RESET_SYNC + 16 + 128 + 12 * (k + 1) + 60 + 30 + 112 + 16 + 33 + moves * STUCK_MOVE


@pytest.mark.parametrize("frequency, first_high, band, tried", [
    (4e9, 6, 4, {4, 5}), (5e9, 5, 2, {2, 3, 4}), (3.2e9, 7, 5, {5, 6, 7}),
])
def test_plain_lock_takes_the_note_cycle_count(synthetic, frequency, first_high, band, tried):
    # The bands' fast ends at 4 GHz are 112 ps times 1.15 a band, so band 6 (259 ps) is the first
    # slower than 250 ps and band 5 (225 ps) the first slower than 200 ps. At 3.2 GHz none is,
    # and the search ends in band 7 after eight bands, like k = 7. The search's band locks above
    # 0.55 VDD at every frequency, so the stuck check moves to faster bands, once at 4 GHz and
    # twice at 3.2 and 5 GHz.
    cycles, plant, sequence = model.run_to_lock(synthetic, frequency, 0.5)
    assert cycles == plain_lock_cycles(first_high, len(tried) - 1)
    assert plant.band == band and sequence.tried == tried
    assert model.ACQUISITION[0] * synthetic.vdd < plant.vctrl < model.ACQUISITION[1] * synthetic.vdd
    assert abs(plant.phase_error) < 1e-12 and plant.pairing == 1
    assert all(0.48 <= duty <= 0.52 for duty in plant.output_duties())
    assert plain_lock_cycles(7) == 493 and plain_lock_cycles(7, 2) == 705


@pytest.mark.parametrize("duty", [0.4, 0.6])
def test_duty_calibration_reaches_50_percent(synthetic, duty):
    _, plant, sequence = model.run_to_lock(synthetic, 3.2e9, duty)
    assert all(0.48 <= value <= 0.52 for value in plant.output_duties())
    assert abs(sequence.controls.dtrim - sequence.pretrim_code) <= 64


def test_lock_time_is_cycles_of_ck_div(synthetic):
    # to the pin, whose synchroniser and flop take three edges of a 25 MHz reg_clk at most
    assert model.lock_time(synthetic, 3.2e9, 0.4) == near(705 * 8 / 3.2e9 + 120e-9, rel=1e-12)
    assert model.lock_time(synthetic, 3.2e9, 0.4, reg_clk=200e6) == near(705 * 8 / 3.2e9 + 15e-9, rel=1e-12)


def scripted(controls, crossing=100, s90_band=3, trim_high=False):
    """Observations of a line whose duty A crosses 50% at a code and whose s90 rises at a band."""
    if controls.mon_sel == model.DUTY_A:
        high = 1 if (trim_high and controls.state == Step.TRIM) else (1 if controls.dtrim > crossing else 0)
    else:
        high = 1 if controls.mon_sel in (model.LOSS_LOW, model.ACQUISITION_LOW) else 0
    return Observations(comp_q=high, s90=1 if controls.band >= s90_band else 0, s180=1)


def test_trim_in_lock_spans_64_codes_about_the_pretrim_code():
    sequence = Sequence()
    controls, trims = sequence.controls, []
    for _ in range(600):
        controls = sequence.step(scripted(controls))
        if controls.state == Step.TRIM and controls.mon_sel == model.DUTY_A:
            trims.append(controls.dtrim)
        if controls.locked:
            break
    assert controls.locked and sequence.pretrim_code == 100 and controls.dtrim == 100
    assert controls.band == 2
    assert trims[0] == 100 and min(trims) >= 36 and max(trims) <= 163


def test_tracker_at_its_rail_raises_cal_fail_after_four_readings():
    # Duty A stays low whatever the code once locked, so every reading asks for a higher code.
    sequence = Sequence()
    controls = run_scripted(sequence, scripted, 600, stop=lambda c: c.locked)
    assert controls.locked and sequence._trim_base == 36
    rail = sequence._trim_base + model.TRIM_SPAN - 1
    history = []

    def low(controls):
        observed = scripted(controls)
        if controls.mon_sel == model.DUTY_A:
            observed.comp_q = 0
        return observed

    controls = run_scripted(sequence, lambda c: history.append(replace(c)) or low(c), 20000, stop=lambda c: c.cal_fail)
    codes = [c.dtrim for c in history]
    assert controls.cal_fail and not controls.locked and not controls.lol
    assert controls.state == Step.CAL_FAIL and controls.dtrim == rail and max(codes) == rail
    assert {later - earlier for earlier, later in zip(codes, codes[1:])} <= {-1, 0, 1}
    # four readings at the rail, one round of 48 cycles each, after the code reached it
    reached = codes.index(rail)
    assert len(history) - reached == 4 * 48
    assert sequence.last_failure == "rail"


def test_tracker_leaving_the_rail_starts_the_count_again():
    # Three readings ask for a higher code and the fourth for a lower one, so the code climbs to
    # the rail and never stays there for four readings in a row.
    sequence = Sequence()
    run_scripted(sequence, scripted, 600, stop=lambda c: c.locked)
    readings = {"count": 0, "selection": None}

    def observe(controls):
        if readings["selection"] == model.DUTY_A and controls.mon_sel != model.DUTY_A:
            readings["count"] += 1
        readings["selection"] = controls.mon_sel
        observed = scripted(controls)
        if controls.mon_sel == model.DUTY_A:
            observed.comp_q = 1 if readings["count"] % 4 == 3 else 0
        return observed

    controls = run_scripted(sequence, observe, 40000)
    assert controls.locked and not controls.cal_fail
    assert controls.dtrim >= sequence._trim_base + model.TRIM_SPAN - 2


def test_skipped_pretrim_keeps_the_old_pretrim_code(synthetic):
    registers = Registers()
    plant = Plant(synthetic, frequency=FREQUENCY, duty=0.4)
    sequence = Sequence(registers)
    run(plant, sequence, 800, stop=lambda c: c.locked)
    code = sequence.pretrim_code
    assert code != model.MID_CODE
    registers.skip_calibration = True
    registers.restart = True
    history = run(plant, sequence, 800, stop=lambda c: c.locked)
    assert history[-1].locked and sequence.pretrim_code == code
    assert all(c.dtrim == model.MID_CODE for c in history)


def test_pin_delay_is_three_reg_clk_edges():
    assert model.pin_delay(25e6) == near(120e-9, rel=1e-12)
    assert model.pin_delay() == near(120e-9, rel=1e-12)
    with pytest.raises(ModelError, match="reg_clk"):
        model.pin_delay(0.0)


def test_trim_ending_at_an_end_code_is_cal_fail():
    sequence = Sequence()
    controls = sequence.controls
    for _ in range(600):
        controls = sequence.step(scripted(controls, trim_high=True))
    assert controls.cal_fail and not controls.locked and controls.dtrim == 36


def run_scripted(sequence, observe, cycles, stop=None):
    controls = sequence.controls
    for _ in range(cycles):
        controls = sequence.step(observe(controls))
        if stop and stop(controls):
            break
    return controls


@pytest.mark.parametrize("high_cycles, stuck", [((7, 8, 9, 10), False), ((1, 2, 3, 4, 5, 6, 11, 12, 13), True)])
def test_window_reading_is_a_majority_after_blanking(high_cycles, stuck):
    # Votes are taken on cycles 7 to 13 after mon_sel changes, which is BLANK cycles less the
    # synchronisers' two, then VOTES.
    since = {"selection": None, "cycles": 0}

    def observe(controls):
        if controls.mon_sel != since["selection"]:
            since["selection"], since["cycles"] = controls.mon_sel, 0
        since["cycles"] += 1
        observed = scripted(controls)
        if controls.state == Step.STUCK_CHECK and controls.mon_sel == model.ACQUISITION_LOW:
            observed.comp_q = 1 if since["cycles"] in high_cycles else 0
        return observed

    sequence = Sequence()
    controls = run_scripted(sequence, observe, 600, stop=lambda c: c.mon_sel == model.ACQUISITION_HIGH or c.preset
                            and c.state == Step.STUCK_CHECK)
    assert controls.state == Step.STUCK_CHECK
    if stuck:
        assert controls.preset and controls.band == 3
    else:
        assert controls.mon_sel == model.ACQUISITION_HIGH and controls.band == 2


@pytest.mark.parametrize("s0, s180", [(0, 0), (1, 1), (1, 0)])
def test_phase_check_needs_s0_low_and_s180_high(s0, s180):
    sequence = Sequence()
    run_scripted(sequence, scripted, 600, stop=lambda c: c.locked)

    def observe(controls):
        observed = scripted(controls)
        observed.s0, observed.s180 = s0, s180
        return observed

    controls = run_scripted(sequence, observe, 100, stop=lambda c: c.lol)
    assert controls.lol and not controls.locked and sequence.last_failure == "phase"
    assert controls.state == Step.PRETRIM


def test_synchroniser_delays_observations_by_two_steps():
    # The reset synchroniser's two edges come first, and what the comparator gave then is lost.
    sequence = Sequence()
    seen = []
    sequence._phase = lambda observed: seen.append(observed.comp_q)
    outputs = [sequence.step(Observations(comp_q=value)) for value in (1, 1, 1, 0, 1, 1, 0)]
    assert seen == [0, 0, 1, 0, 1]
    assert all(controls == Controls() for controls in outputs[:RESET_SYNC])


def test_forced_codes_replace_search_and_trims(synthetic):
    registers = Registers(force_band=True, forced_band=4, force_dtrim=True, forced_dtrim=77)
    plant = Plant(synthetic, frequency=FREQUENCY)
    history = run(plant, Sequence(registers), 400, stop=lambda c: c.locked)
    # The forced codes replace the reset codes at the first step, which starts the bias wait again.
    assert history[-1].locked and len(history) == RESET_SYNC + 1 + 16 + 60 + 30 + 33
    assert all(c.band == 0 and c.dtrim == model.MID_CODE for c in history[:RESET_SYNC])
    assert all(c.band == 4 and c.dtrim == 77 for c in history[RESET_SYNC:])


def test_a_forced_band_locking_above_the_acquisition_window_is_search_fail(synthetic):
    # Band 5 locks at 0.67 VDD at 4 GHz, inside the loss window but over the acquisition top.
    registers = Registers(force_band=True, forced_band=5, skip_calibration=True)
    plant = Plant(synthetic, frequency=FREQUENCY)
    history = run(plant, Sequence(registers), 400, stop=lambda c: c.search_fail)
    assert history[-1].search_fail and history[-1].state == Step.RETRY
    assert len(history) == RESET_SYNC + 1 + 16 + 60 + 30
    assert not any(c.locked for c in history)


def test_a_forced_band_changed_in_the_lock_wait_starts_it_again(synthetic):
    registers = Registers(force_band=True, forced_band=5, skip_calibration=True)
    plant = Plant(synthetic, frequency=FREQUENCY)
    sequence = Sequence(registers)
    run(plant, sequence, 100, stop=lambda c: c.state == Step.LOCK)
    run(plant, sequence, 30)
    registers.forced_band = 6
    after = run(plant, sequence, 100, stop=lambda c: c.state == Step.STUCK_CHECK)
    assert after[0].band == 6 and after[0].state == Step.LOCK
    assert len(after) == model.LOCK_WAIT + 1


def test_a_forced_band_changed_in_the_retry_wait_leaves_it_alone(synthetic):
    registers = Registers(force_band=True, forced_band=0, skip_calibration=True)
    plant = Plant(synthetic, frequency=FREQUENCY)
    sequence = Sequence(registers)
    run(plant, sequence, 400, stop=lambda c: c.state == Step.RETRY)
    run(plant, sequence, 100)
    registers.forced_band = 3
    after = run(plant, sequence, 2 * model.RETRY_WAIT, stop=lambda c: c.state == Step.BIAS)
    assert after[0].band == 3 and len(after) == model.RETRY_WAIT - 100


def test_harmonic_start_locks_at_one_period(synthetic):
    plant = Plant(synthetic, frequency=FREQUENCY)
    plant.start(delay=2 * PERIOD)
    assert plant.pairing == 2
    history = run(plant, Sequence(), 600, stop=lambda c: c.locked)
    assert history[-1].locked
    assert plant.pairing == 1 and abs(plant.phase_error) < 1e-12


HARMONIC_FREQUENCY = 5.25e9


def test_harmonic_lock_is_rejected_by_the_phase_check(synthetic):
    # Band 7 at 5.25 GHz starts near 1.55 T, so the PFD pairs edges two periods apart, and D = 2 T
    # lies at 0.51 VDD, where the stuck check passes it.
    registers = Registers(force_band=True, forced_band=7, skip_calibration=True)
    plant = Plant(synthetic, frequency=HARMONIC_FREQUENCY)
    sequence = Sequence(registers)
    history = run(plant, sequence, 1000, stop=lambda c: c.loss_count == 3)
    assert history[-1].loss_count == 3 and sequence.last_failure == "phase"
    assert plant.pairing == 2 and abs(plant.delay - 2 / HARMONIC_FREQUENCY) < 1e-12
    assert not any(c.locked for c in history)

    # The phase watch ends every stay in step 7 at its second cycle out of the lock pattern,
    # before the first round of readings is over
    entries = [index for index, c in enumerate(history)
               if c.state == Step.LOCKED and history[index - 1].state != Step.LOCKED]
    losses = [index for index, c in enumerate(history) if c.loss_count > history[index - 1].loss_count]
    assert len(entries) == 3
    assert [loss - entry for entry, loss in zip(entries, losses)] == [2] * 3


def test_loss_in_a_forced_band_presets_then_locks_again(synthetic):
    registers = Registers(force_band=True, forced_band=7, skip_calibration=True)
    plant = Plant(synthetic, frequency=HARMONIC_FREQUENCY)
    history = run(plant, Sequence(registers), 1000, stop=lambda c: c.loss_count == 2)
    loss = next(index for index, c in enumerate(history) if c.loss_count)
    wait = history[loss:loss + model.PRESET_WAIT]
    assert all(c.state == Step.STUCK_CHECK and c.preset and not c.cp_en and c.band == 7 for c in wait)
    relock = history[loss + model.PRESET_WAIT]
    assert relock.state == Step.LOCK and not relock.preset and relock.cp_en and relock.lol


def test_stuck_band_is_left_by_the_stuck_check(synthetic):
    # At 44% duty s90 flips near 1.09 T, so the search starts in band 6, whose fast end
    # (259 ps) cannot reach 250 ps. The acquisition window's high edge moves the lock to band 5,
    # which locks at 0.67 VDD, and from there to band 4.
    plant = Plant(synthetic, frequency=FREQUENCY, duty=0.44)
    sequence = Sequence(Registers(skip_calibration=True))
    history = run(plant, sequence, 800, stop=lambda c: c.locked)
    assert history[-1].locked and plant.band == 4
    assert sequence.tried == {4, 5, 6}
    assert len(history) == RESET_SYNC + 16 + 12 * 8 + 60 + 30 + 2 * STUCK_MOVE + 33
    assert abs(plant.phase_error) < 1e-12


def test_cal_fail_for_a_duty_beyond_the_trim(synthetic):
    plant = Plant(synthetic, frequency=FREQUENCY, duty=0.25)
    history = run(plant, Sequence(), 900)
    last = history[-1]
    assert last.cal_fail == 1 and last.locked == 0 and last.state == Step.CAL_FAIL
    assert not any(c.locked for c in history)
    assert last.dtrim == 255 and last.cp_en == 1
    assert abs(plant.phase_error) < 1e-12


@pytest.mark.parametrize("frequency", [1.5e9, 10e9])
def test_search_fail_out_of_range(synthetic, frequency):
    plant = Plant(synthetic, frequency=frequency)
    history = run(plant, Sequence(), 1500, stop=lambda c: c.search_fail)
    assert history[-1].search_fail == 1 and history[-1].state == Step.RETRY
    assert not any(c.locked for c in history)
    with pytest.raises(ModelError, match="no lock"):
        model.run_to_lock(synthetic, frequency, 0.5, cycle_limit=1500)


def test_frequency_jump_raises_lol_and_returns_to_pretrim(synthetic):
    # Band 5, locked at 3.2 GHz, is 3% slower than 5 GHz at its fast end, so vctrl runs over the
    # loss window's high edge.
    plant = Plant(synthetic, frequency=3.2e9, duty=0.4)
    sequence = Sequence()
    run(plant, sequence, 800, stop=lambda c: c.locked)
    assert sequence.controls.locked and plant.band == 5
    plant.set_frequency(5e9)
    history = run(plant, sequence, 1000)
    lost = next(index for index, c in enumerate(history) if c.lol)
    assert history[lost].state == Step.PRETRIM and not history[lost].locked
    assert sequence.last_failure == "window high" and history[-1].loss_count == 1
    assert history[-1].locked and history[-1].lol == 0 and plant.band == 2
    assert all(0.48 <= duty <= 0.52 for duty in plant.output_duties())


def test_short_gap_is_caught_in_lock_and_a_long_one_by_the_monitor(synthetic):
    plant = Plant(synthetic, frequency=FREQUENCY)
    sequence = Sequence()
    run(plant, sequence, 600, stop=lambda c: c.locked)
    plant.gap(20e-9)
    assert not sequence.gap(20e-9, 8 / FREQUENCY)
    run(plant, sequence, 600, stop=lambda c: c.lol)
    assert sequence.last_failure == "phase"

    run(plant, sequence, 600, stop=lambda c: c.locked)
    plant.gap(1e-6)
    assert sequence.gap(1e-6, 8 / FREQUENCY)
    assert sequence.controls.lol and not sequence.controls.locked
    history = run(plant, sequence, RESET_SYNC + 2)
    assert [c.state for c in history[:RESET_SYNC + 1]] == [Step.LOCKED] * RESET_SYNC + [Step.BIAS]
    assert sequence.last_failure == "clock"
    assert history[-1].loss_count == 2


def test_short_gap_is_caught_by_the_phase_watch_when_vctrl_returns_at_once(synthetic):
    # A line that stops below 0.35 V, as the measured curves read outside the points run. The
    # pump holds up while the line passes no edges and brings vctrl back into the window
    # within two cycles, before any window reading could end.
    parameters = copy.deepcopy(synthetic)
    points = np.asarray(parameters.vctrl)
    parameters.delay = {key: np.where(points < 0.35, np.nan, np.asarray(table)).tolist()
                        for key, table in parameters.delay.items()}
    plant = Plant(parameters.check(), frequency=FREQUENCY)
    sequence = Sequence()
    run(plant, sequence, 600, stop=lambda c: c.locked)
    run(plant, sequence, 40)
    plant.gap(20e-9)
    assert plant.vctrl < 0.2 * synthetic.vdd and not sequence.gap(20e-9, 8 / FREQUENCY)
    low = 0.2 * synthetic.vdd
    levels = []
    history = run(plant, sequence, 40, stop=lambda c: levels.append(plant.vctrl) or c.lol)
    assert history[-1].lol and history[-1].state == Step.PRETRIM and sequence.last_failure == "phase"
    assert len(history) <= 6 and all(level >= low for level in levels[2:])


@pytest.mark.parametrize("reg_clk_period, clock_period, longest_unseen", [
    (5e-9, 2.5e-9, 45e-9),          # 17 cycles of 5 ns less 16 cycles of 2.5 ns
    (5e-9, 1.6e-9, 59.4e-9),
    (40e-9, 2.5e-9, 640e-9),
])
def test_monitor_sees_a_gap_from_one_reg_clk_cycle_over_its_limit(reg_clk_period, clock_period, longest_unseen):
    assert not Sequence(reg_clk_period=reg_clk_period).gap(longest_unseen * 0.99, clock_period)
    assert Sequence(reg_clk_period=reg_clk_period).gap(longest_unseen * 1.01, clock_period)


@pytest.mark.parametrize("period", [0.0, -1e-9, math.nan])
def test_gap_needs_a_clock_period(period):
    with pytest.raises(ModelError, match="ck_div period"):
        Sequence().gap(1e-6, period)


@pytest.mark.parametrize("frequency, duty, flag", [(FREQUENCY, 0.25, "cal_fail"), (1.5e9, 0.5, "search_fail")])
@pytest.mark.parametrize("source", ["register", "monitor"])
def test_every_restart_clears_cal_fail_and_search_fail(synthetic, frequency, duty, flag, source):
    registers = Registers()
    plant = Plant(synthetic, frequency=frequency, duty=duty)
    sequence = Sequence(registers)
    history = run(plant, sequence, 1500, stop=lambda c: getattr(c, flag))
    assert getattr(history[-1], flag)
    if source == "register":
        registers.restart = True
    else:
        assert sequence.gap(1e-6, 8 / frequency)
        for _ in range(RESET_SYNC):
            history.append(sequence.step(plant.cycle(history[-1])))
    controls = sequence.step(plant.cycle(history[-1]))
    assert controls.state == Step.BIAS and not registers.restart
    assert controls.cal_fail == 0 and controls.search_fail == 0
    assert controls.lol == (source == "monitor")


# RANDOM JITTER ESTIMATE
def test_white_noise_on_one_output_gives_its_rms(linear):
    band, vctrl = 5, lock_vctrl(linear)
    density, sensitivity = 4e-22, 3e-6
    for tap, name in ((1, "out90"), (3, "out270")):
        linear.noise = [white("single", "x.out", "line", density, [sensitivity if k == tap else 0.0 for k in range(5)])]
        worst, rms, shares = model.worst_output(model.jitter_variances(linear, FREQUENCY, band, vctrl))
        assert model.OUTPUTS[worst] == name
        assert rms == near(sensitivity * math.sqrt(density * 99e6), rel=1e-6)
        assert shares == {"single": 1.0}


def test_tap4_noise_reaches_the_outputs_through_the_loop(linear):
    band, vctrl = 5, lock_vctrl(linear)
    density, sensitivity = 1e-22, 2e-6
    linear.noise = [white("last", "x.s4", "line", density, [0, 0, 0, 0, sensitivity])]
    variances = model.jitter_variances(linear, FREQUENCY, band, vctrl)["last"]
    expected = sensitivity ** 2 * density * closed_form_power(LINEAR_GAIN, PERIOD, 1e6, 100e6)
    assert variances[3] == near(expected, rel=1e-4)
    assert variances[0] == near(expected / 16, rel=1e-4)


def test_current_on_vctrl_integrates(linear):
    # For tap k moved by (k + 1)/4 of the line's change, out_k is (k + 1)/4 (1 + g/4) / (z - 1 + g) a unit.
    band, vctrl = 5, lock_vctrl(linear)
    density, per_cycle = 1e-23, -2e-8
    pattern = [per_cycle * (k + 1) / 4 for k in range(5)]
    linear.noise = [white("pump", "xcore.vctrl", "control", density, pattern),
                    white("bias", "xcore.vbn", "control", density, pattern)]
    variances = model.jitter_variances(linear, FREQUENCY, band, vctrl)
    power = closed_form_power(LINEAR_GAIN, PERIOD, 1e6, 100e6) / LINEAR_GAIN ** 2
    expected = (per_cycle * (1 + LINEAR_GAIN / 4)) ** 2 * density * power
    assert variances["pump"][3] == near(expected, rel=1e-4)
    assert variances["pump"][0] == near(expected / 16, rel=1e-4)
    assert variances["pump"][3] > 10 * variances["bias"][3]


def test_white_noise_folds_through_the_mean_square_of_a_rectangular_sensitivity(linear):
    # White current of one-sided density S through a sensitivity of height h over a quarter
    # of the cycle gives S * T * h^2 * (T / 4) per hertz of edge time, where the cycle
    # average alone would give a quarter of that, half in rms.
    band, vctrl = 5, lock_vctrl(linear)
    density, height = 2e-22, 4e4
    linear.noise = [rectangle("pulse", [density, density], height, 5)]
    parts = model.jitter_parts(linear, FREQUENCY, band, vctrl)
    white, flicker = parts["pulse"]
    expected = density * PERIOD * height ** 2 * (PERIOD / 4) * 99e6
    assert white[2] == near(expected, rel=1e-6)
    assert flicker[2] == pytest.approx(0, abs=1e-9 * expected)
    assert white[[0, 1, 3]] == pytest.approx([0, 0, 0], abs=1e-40)
    _, rms, _ = model.worst_output(model.jitter_variances(linear, FREQUENCY, band, vctrl))
    assert rms == near(PERIOD * height * math.sqrt(density * 99e6 / 4), rel=1e-6)
    assert rms == near(2 * PERIOD * height / 4 * math.sqrt(density * 99e6), rel=1e-6)


def test_folded_white_noise_matches_a_sampled_white_current(linear):
    # Edge shifts of a line whose sensitivity is a rectangle, driven by a white current drawn
    # in time steps of a twentieth of the period; their variance is the model's edge density
    # over the band up to half the reference.
    band, vctrl = 5, lock_vctrl(linear)
    density, height, width, steps = 3e-22, 5e4, 3, 20
    linear.noise = [rectangle("pulse", [density, density], height, width, phases=steps)]
    white, _ = model.jitter_parts(linear, FREQUENCY, band, vctrl)["pulse"]
    edge_density = white[2] / 99e6
    generator = np.random.default_rng(7)
    step = PERIOD / steps
    current = generator.normal(0.0, math.sqrt(density / (2 * step)), size=(20000, steps))
    shifts = height * step * current[:, :width].sum(axis=1)
    assert np.var(shifts) == near(edge_density / (2 * PERIOD), rel=0.05)


def test_flicker_goes_through_the_cycle_average_alone(linear):
    band, vctrl = 5, lock_vctrl(linear)
    frequencies = np.geomspace(1e5, 1e9, 801)
    floor, corner, height = 1e-22, 5e6, 4e4
    density = floor * (1 + corner / frequencies)
    linear.noise = [rectangle("pulse", density, height, 5, frequencies=frequencies)]
    white, flicker = model.jitter_parts(linear, FREQUENCY, band, vctrl)["pulse"]
    lowest = density[-1]
    average = PERIOD * height / 4
    expected = average ** 2 * (floor * corner * math.log(100) - (lowest - floor) * 99e6)
    assert flicker[2] == near(expected, rel=2e-3)
    assert white[2] == near(lowest * 4 * average ** 2 * 99e6, rel=1e-6)


def test_block_shares_split_white_and_flicker(linear):
    band, vctrl = 5, lock_vctrl(linear)
    frequencies = np.geomspace(1e5, 1e9, 81)
    linear.noise = [rectangle("line_a", 1e-22 * (1 + 1e7 / frequencies), 4e4, 5, frequencies=frequencies),
                    rectangle("line_b", [1e-22, 1e-22], 4e4, 5),
                    rectangle("dca_c", [3e-22, 3e-22], 4e4, 20)]
    parts = model.jitter_parts(linear, FREQUENCY, band, vctrl)
    blocks = model.block_shares(parts, 2)
    assert set(blocks) == {"line", "dca"}
    assert sum(entry["white"] + entry["flicker"] for entry in blocks.values()) == near(1.0, rel=1e-9)
    assert blocks["dca"]["flicker"] == pytest.approx(0, abs=1e-9) and blocks["line"]["flicker"] > 0
    # the flat dca source folds nothing: its white power is its density times its squared mean
    assert parts["dca_c"][0][2] == near(3e-22 * (PERIOD * 4e4) ** 2 * 99e6, rel=1e-6)


def test_shares_split_the_power(linear):
    band, vctrl = 5, lock_vctrl(linear)
    linear.noise = [white("first", "x.a", "line", 1e-22, [0, 1e-6, 0, 0, 0]),
                    white("second", "x.b", "line", 3e-22, [0, 1e-6, 0, 0, 0])]
    _, _, shares = model.worst_output(model.jitter_variances(linear, FREQUENCY, band, vctrl))
    assert shares["first"] == near(0.25, rel=1e-6)
    assert shares["second"] == near(0.75, rel=1e-6)


def test_figures_on_the_synthetic_set(synthetic):
    result = model.figures(synthetic)
    assert 10 <= result["bandwidth_min_mhz"] <= result["bandwidth_max_mhz"] <= 40
    assert 0 < result["rj_rms_ps"] < 2.5
    assert result["lock_time_ns"] == near(705 * 2.5 + 120, rel=1e-12)
    assert set(result["parts"]) == {"3.2", "4.0", "5.0"}
    assert any("estimate" in line for line in model.summary(result))
    assert any("line 7" in line and "white folded" in line and "line_starving" in line for line in model.summary(result))


# MISSING AND GARBLED INPUTS
def test_garbled_and_missing_files_fail(cases, tmp_path):
    with pytest.raises(ParameterError):
        Parameters.from_json(tmp_path / "absent.json")
    garbled = tmp_path / "garbled.json"
    garbled.write_text((cases / "model_synthetic.json").read_text()[:5000])
    with pytest.raises(ParameterError):
        Parameters.from_json(garbled)
    data = json.loads((cases / "model_synthetic.json").read_text())
    del data["pfd_gain"]
    missing = tmp_path / "missing.json"
    missing.write_text(json.dumps(data))
    with pytest.raises(ParameterError):
        Parameters.from_json(missing)


def test_bad_parameters_fail_in_the_model(synthetic):
    with pytest.raises(ModelError):
        Plant({"vdd": 0.7})
    broken = copy.deepcopy(synthetic)
    broken.pump_up[3][2] = math.nan
    with pytest.raises(ParameterError):
        Plant(broken)
    with pytest.raises(ModelError):
        Plant(synthetic, offset_index=len(synthetic.comparator_offsets))
    with pytest.raises(ModelError):
        Plant(synthetic, frequency=-4e9)


def test_a_duty_adjust_code_without_an_edge_is_refused(synthetic, tmp_path):
    short = copy.deepcopy(synthetic)
    short.dca_fall_shift[-2:] = [math.nan, math.nan]
    short.to_json(tmp_path / "short.json")
    read = Parameters.from_json(tmp_path / "short.json")
    assert np.isnan(read.dca_fall_shift[-2:]).all()
    plant = Plant(read, frequency=FREQUENCY, duty=0.5)
    assert plant.output_duties(dtrim=192)[0] == near(0.5 + (2.24e-11 + read.dca_mid_duty_shift) / PERIOD, rel=1e-9)
    with pytest.raises(ModelError, match="beyond the last duty adjust code"):
        plant.output_duties(dtrim=193)


@pytest.mark.parametrize("missing", [[4], [2], [3, 8]])
def test_a_duty_adjust_curve_missing_its_middle_fails(synthetic, missing):
    broken = copy.deepcopy(synthetic)
    for index in missing:
        broken.dca_fall_shift[index] = math.nan
    with pytest.raises(ParameterError, match="code 128 or between"):
        broken.check()


def test_jitter_without_noise_or_band_coverage_fails(linear):
    with pytest.raises(ModelError, match="no noise source"):
        model.jitter_variances(linear, FREQUENCY, 5, lock_vctrl(linear))
    linear.noise = [NoiseSource("short", "x", "line", [1e7, 1e9], [1e-22, 1e-22], [0, 1e-6, 0, 0, 0],
                                [[0, 1e-6, 0, 0, 0]])]
    with pytest.raises(ModelError, match="cover"):
        model.jitter_variances(linear, FREQUENCY, 5, lock_vctrl(linear))


def test_jitter_without_a_sensitivity_against_phase_fails(linear):
    linear.noise = [NoiseSource("average", "x", "line", [1e5, 1e9], [1e-22, 1e-22], [0, 1e-6, 0, 0, 0])]
    with pytest.raises(ModelError, match="against the kick's phase"):
        model.jitter_variances(linear, FREQUENCY, 5, lock_vctrl(linear))


@pytest.mark.parametrize("rows, reason", [
    ([[0, 1e-6, 0, 0]] * 20, "five finite"),
    ([[0, 1e-6, 0, 0, math.nan]] * 20, "five finite"),
    ([[0, 1e-6, 0, 0, 0], [0, 1e-6, 0]], "not a table|five finite"),
    ([[0, 3e-6, 0, 0, 0]] * 20, "average"),
])
def test_garbled_phase_rows_fail(synthetic, tmp_path, rows, reason):
    data = json.loads((CASES / "model_synthetic.json").read_text())
    data["noise"][0]["phase_sensitivity"] = rows
    data["noise"][0]["sensitivity"] = [0, 1e-6, 0, 0, 0]
    garbled = tmp_path / "garbled.json"
    garbled.write_text(json.dumps(data))
    with pytest.raises(ParameterError, match=reason):
        Parameters.from_json(garbled)


def test_a_set_without_phase_rows_still_reads(tmp_path):
    data = json.loads((CASES / "model_synthetic.json").read_text())
    for source in data["noise"]:
        del source["phase_sensitivity"]
    older = tmp_path / "older.json"
    older.write_text(json.dumps(data))
    parameters = Parameters.from_json(older)
    assert all(source.phase_sensitivity == [] for source in parameters.noise)
    result = model.figures(parameters)
    assert "bandwidth_min_mhz" in result and "rj_rms_ps" not in result
    assert any("against the kick's phase" in failure for failure in result["failures"])


def test_band_that_cannot_reach_the_period_has_no_lock_point(synthetic):
    with pytest.raises(ModelError, match="no lock point"):
        model.lock_point(synthetic, FREQUENCY, 0)


def test_curve_that_does_not_fall_with_vctrl_fails(synthetic):
    points = np.asarray(synthetic.vctrl)
    row = np.asarray(synthetic.delay["4.0"][5])
    above, below = row[5], row[6]
    assert below < PERIOD < above
    control = model.solve_control(points, row, PERIOD)
    assert points[5] < control < points[6]
    assert model.line_delay(points, row, control) == near(PERIOD, rel=1e-12)
    assert model.solve_control(points, row, 1e-9) is None
    for broken in (row[::-1], np.where(np.arange(row.size) == 4, math.nan, row)):
        with pytest.raises(ModelError, match="fall with vctrl"):
            model.solve_control(points, broken, PERIOD)


def test_curves_interpolate_in_frequency_and_keep_nan(synthetic):
    table = model.delay_table(synthetic, 3.6e9)
    expected = (np.asarray(synthetic.delay["3.2"]) + np.asarray(synthetic.delay["4.0"])) / 2
    assert np.allclose(table, expected, rtol=1e-12)
    fast = model.delay_table(synthetic, 4.9e9)
    assert np.isnan(fast[7][0]) and np.isfinite(fast[0][0])
    assert np.array_equal(model.delay_table(synthetic, 1e9), np.asarray(synthetic.delay["3.2"]))


# SWEEP OVER THE RANGE
@pytest.fixture(scope="module")
def swept(synthetic):
    return model.sweep(synthetic)


def test_sweep_gives_every_frequency_and_its_extremes(synthetic, swept):
    result = swept
    grid = [f"{3.2 + 0.005 * k:.6f}" for k in range(361)]
    assert set(grid) <= set(result["parts"])
    assert list(result["parts"]) == sorted(result["parts"], key=float)
    bandwidths = [part["bandwidth_mhz"] for part in result["parts"].values()]
    assert result["sweep_bandwidth_min_mhz"] == min(bandwidths)
    assert result["sweep_bandwidth_max_mhz"] == max(bandwidths)
    assert min(bandwidths) < max(bandwidths)
    # the stuck check reads (vctrl + VDD)/2 against the acquisition level, so the comparator's
    # offset moves the edge that it holds vctrl inside by twice the offset
    reach = 2 * max(abs(offset) for offset in synthetic.comparator_offsets)
    low, high = (edge * synthetic.vdd for edge in model.ACQUISITION)
    for key, part in result["parts"].items():
        assert low - reach <= part["vctrl_lock_v"] <= high + reach
        assert part["band"] == model.lock_band(synthetic, float(key) * 1e9)[0]


def test_the_sweep_takes_the_first_frequency_past_every_band_change(synthetic, swept):
    result = swept
    keys = list(result["parts"])
    changes = [key for key in keys if "band_change" in result["parts"][key]]
    assert changes
    for key in changes:
        part = result["parts"][key]
        assert part["band"] != part["band_change"]
        # a step of the last halving below it still locks in the band it left
        below = float(key) * 1e9 - 5e6 / 2 ** model.SWEEP_HALVINGS
        assert model.lock_band(synthetic, below)[0] == part["band_change"]
    # every neighbouring pair that changes band has its change point between them
    grid = [key for key in keys if key not in changes]
    for low, high in zip(grid[:-1], grid[1:]):
        if result["parts"][low]["band"] != result["parts"][high]["band"]:
            assert any(float(low) < float(key) <= float(high) for key in changes)


def test_the_sweep_finds_the_dip_past_a_band_change_that_a_coarse_grid_misses(cases):
    # the ss set of commit 7a71793: band 2 leaves its window just above 3.21 GHz and band 1
    # holds the period low in its window, where the bandwidth is under 10 MHz up to 3.28 GHz
    dip = Parameters.from_json(cases / "model_parameters_ss_band_dip.json")
    result = model.sweep(dip, frequencies=(3.2e9, 3.3e9))
    assert result["parts"]["3.200000"]["bandwidth_mhz"] > 10 and result["parts"]["3.300000"]["bandwidth_mhz"] > 10
    past = [(key, part) for key, part in result["parts"].items() if "band_change" in part]
    assert [(part["band_change"], part["band"]) for _, part in past] == [(2, 1)]
    key, part = past[0]
    assert 3.21 < float(key) < 3.215
    assert part["bandwidth_mhz"] == result["sweep_bandwidth_min_mhz"] < 10
    # on the 5 MHz grid the dip shows at grid points too
    assert model.sweep(dip, frequencies=(3.215e9, 3.28e9))["sweep_bandwidth_max_mhz"] < 10


def test_sweep_bandwidth_is_the_first_order_loop_at_each_frequency(linear):
    for frequency in (3.2e9, 4.0e9, 5.0e9):
        part = model.sweep_part(linear, frequency)
        assert part["gain_per_cycle"] == near(LINEAR_GAIN, rel=1e-3)
        pole = math.exp(-2 * math.pi * linear.vbp_pole / frequency)
        assert part["bandwidth_mhz"] * 1e6 == near(model.three_db(LINEAR_GAIN, pole, 1 / frequency), rel=1e-3)
        # g / (2 pi T) for a small g, so a factor of 2 in the period or the gain shows
        assert part["bandwidth_mhz"] * 1e6 == near(LINEAR_GAIN * frequency / (2 * math.pi), rel=0.05)


def test_a_frequency_that_does_not_lock_fails_both_sweep_figures(synthetic):
    result = model.sweep(synthetic, frequencies=(4.0e9, 9.0e9))
    assert "4.000000" in result["parts"] and "9.000000" not in result["parts"]
    assert "sweep_bandwidth_min_mhz" not in result and "sweep_bandwidth_max_mhz" not in result
    assert any(failure.startswith("sweep at 9.000000 GHz") for failure in result["failures"])


def test_an_unstable_frequency_fails_both_sweep_figures(synthetic, monkeypatch):
    constants = model.loop_constants

    def unstable(parameters, frequency, band, vctrl):
        gain, pole, kdl, icp = constants(parameters, frequency, band, vctrl)
        return (10.0 if frequency > 4.5e9 else gain), pole, kdl, icp

    monkeypatch.setattr(model, "loop_constants", unstable)
    result = model.sweep(synthetic, frequencies=(3.2e9, 4.6e9))
    assert "sweep_bandwidth_min_mhz" not in result
    assert any("4.600000 GHz" in failure and "unstable" in failure for failure in result["failures"])


def test_the_model_figures_carry_the_sweep(synthetic):
    result = model.figures(synthetic)
    assert 10 <= result["sweep_bandwidth_min_mhz"] < result["sweep_bandwidth_max_mhz"] <= 40
    assert result["sweep_bandwidth_max_mhz"] == max(part["bandwidth_mhz"] for part in result["sweep"].values())
    lines = model.summary(result)
    assert sum(line.startswith("Sweep ") for line in lines) == len(result["sweep"])
    assert any(line.startswith("Sweep 4.000000 GHz: band") and "MHz" in line for line in lines)
    assert any("first past the change from band" in line for line in lines)


# A SET FOR THE LOOP BENCH
@pytest.fixture
def loop_set(synthetic):
    parameters = copy.deepcopy(synthetic)
    parameters.delay = {"4.0": parameters.delay["4.0"]}
    parameters.noise = []
    parameters.comparator_offsets = []
    parameters.comparator_balance = 0.4e-3
    parameters.unmeasured = ["band_curves", "noise", "comparator_offsets"]
    return parameters.check()


def test_a_loop_set_serves_its_own_frequency_only(loop_set, synthetic):
    assert np.array_equal(model.delay_table(loop_set, 4.0e9), np.asarray(synthetic.delay["4.0"]))
    with pytest.raises(ModelError, match="not measured"):
        model.delay_table(loop_set, 3.2e9)
    _, plant, _ = model.run_to_lock(loop_set, 4.0e9, 0.5)
    assert abs(plant.phase_error) < 5e-12


def test_a_loop_set_gives_no_figure_that_needs_a_part_it_lacks(loop_set):
    with pytest.raises(ModelError, match="not measured"):
        model.figures(loop_set)
    with pytest.raises(ModelError, match="not measured"):
        model.sweep(loop_set)
    with pytest.raises(ModelError, match="seeds were not measured"):
        model.lock_time(loop_set, 4.0e9, 0.4)
    with pytest.raises(ModelError, match="no noise source"):
        model.jitter_variances(loop_set, 4.0e9, 5, 0.33)
    with pytest.raises(ModelError, match="no seed"):
        Plant(loop_set, offset_index=0)


def test_the_comparator_of_a_loop_set_decides_at_its_balance(loop_set):
    assert Plant(loop_set).offset == -0.4e-3
    loop_set.comparator_balance = -0.7e-3
    assert Plant(loop_set).offset == 0.7e-3


def test_a_set_must_name_what_it_left_out(loop_set, tmp_path):
    path = tmp_path / "loop.json"
    loop_set.to_json(path)
    again = Parameters.from_json(path)
    assert again.unmeasured == loop_set.unmeasured and again.comparator_balance == loop_set.comparator_balance
    for part, change in (("band_curves", {}), ("comparator_offsets", {"comparator_balance": math.nan}),
                         ("noise", {"noise": [white("n", "x", "line", 1e-22, [0, 1e-6, 0, 0, 0])]})):
        broken = copy.deepcopy(loop_set)
        if part != "band_curves":
            for name, value in change.items():
                setattr(broken, name, value)
        else:
            broken.unmeasured = [name for name in broken.unmeasured if name != part]
        with pytest.raises(ParameterError):
            broken.check()
    broken = copy.deepcopy(loop_set)
    broken.unmeasured.append("walk")
    with pytest.raises(ParameterError, match="do not exist"):
        broken.check()


def test_the_head_stage_follows_the_frequency_of_its_run(synthetic):
    other = copy.deepcopy(synthetic)
    other.lock_frequency = 3.2e9
    first, second = Plant(synthetic, frequency=4e9).rises(), Plant(other, frequency=4e9).rises()
    for early, late in zip(first, second):
        assert late - early == near(-(312.5e-12 - 250e-12) / 4, rel=1e-9)
