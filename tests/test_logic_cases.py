import dataclasses
import json
import math
import sys

import numpy as np
import pytest

from gelid_quad import model
from gelid_quad.parameters import Parameters
from gelid_quad.spice import ROOT

sys.path.insert(0, str(ROOT / "benches"))

import logic_cases  # noqa: E402


@pytest.fixture
def parameters(cases):
    return Parameters.from_json(cases / "model_synthetic.json")


@pytest.fixture
def sparse(parameters):
    """The synthetic set measured as the characterisation does: every band at the preset level,
    and over the window only in the lock bands, band 7 at 3.2 GHz, 5 at 4.0 GHz and 4 at 5.0 GHz."""
    preset = parameters.vctrl.index(parameters.preset_level)
    kept = {"3.2": 7, "4.0": 5, "5.0": 4}
    delay = {key: [[value if k == preset or band == kept[key] else math.nan for k, value in enumerate(row)]
                   for band, row in enumerate(table)] for key, table in parameters.delay.items()}
    return dataclasses.replace(parameters, delay=delay).check()


@pytest.fixture
def results(tmp_path, monkeypatch):
    monkeypatch.setenv("LOGIC_RESULTS", str(tmp_path / "results.jsonl"))
    return logic_cases.Results("case")


def driver_with(parameters, flags, step=2e-9):
    """A driver whose trace holds one cycle a flag value, 2 ns apart."""
    driver = logic_cases.Driver(parameters, 4e9, 0.5, None, 1, logic_cases.REG_CLK)
    for index, flag in enumerate(flags):
        driver.trace.append(logic_cases.Cycle(locked=flag, sequence_locked=flag, elapsed=(index + 1) * step,
                                              band=5, dtrim=119, state=7 if flag else 4, lol=0, cal_fail=0,
                                              search_fail=0))
    return driver


def records(results):
    return [json.loads(line) for line in results.path.read_text().splitlines()]


# TRACES
def test_rise_finds_the_first_rising_edge_from_start(parameters):
    driver = driver_with(parameters, [0, 0, 1, 1, 0, 0, 1, 1])
    assert driver.rise("locked") == 2
    assert driver.rise("locked", 3) == 6
    assert driver.rise("locked", 7) is None


def test_a_flag_high_from_the_first_cycle_is_no_rise(parameters):
    assert driver_with(parameters, [1, 1, 1]).rise("locked") is None


def test_time_since_a_start(parameters):
    driver = driver_with(parameters, [0, 0, 0, 1])
    assert logic_cases.since(driver, 0, 3) == pytest.approx(8e-9)
    assert logic_cases.since(driver, 2, 3) == pytest.approx(4e-9)


# COMPARISON WITH THE MODEL
@pytest.mark.parametrize("ours, theirs, passed", [
    ([0] * 10 + [1] * 5, [0] * 10 + [1] * 5, True),      # the same cycle
    ([0] * 9 + [1] * 6, [0] * 8 + [1] * 7, False),       # one cycle apart, either way round
    ([0] * 8 + [1] * 7, [0] * 9 + [1] * 6, False),
    ([0] * 13 + [1] * 2, [0] * 8 + [1] * 7, False),
])
def test_lock_time_against_the_model(parameters, results, ours, theirs, passed):
    logic_cases.compare(results, driver_with(parameters, ours), driver_with(parameters, theirs))
    checks = {record["check"]: record["passed"] for record in records(results) if record["event"] == "check"}
    assert checks["model lock time"] is passed


@pytest.mark.parametrize("shift, passed", [(0, True), (1, False), (-1, False), (2, False)])
def test_codes_against_the_model(parameters, results, shift, passed):
    rtl, twin = driver_with(parameters, [0, 0, 1, 1]), driver_with(parameters, [0, 0, 1, 1])
    twin.trace[2]["dtrim"] += shift
    logic_cases.compare(results, rtl, twin)
    checks = {record["check"]: record["passed"] for record in records(results) if record["event"] == "check"}
    assert checks["model codes at lock"] is passed and checks["model flags"]


def test_a_lock_that_only_one_copy_reaches_fails(parameters, results):
    logic_cases.compare(results, driver_with(parameters, [0, 0, 1]), driver_with(parameters, [0, 0, 0]))
    checks = {record["check"]: record["passed"] for record in records(results) if record["event"] == "check"}
    assert checks == {"model lock": False, "model flags": False}


# RECORDS
def test_a_failed_check_fails_the_case_and_is_recorded(results):
    results.check("passes", True, "1")
    results.check("fails", False, "0")
    with pytest.raises(AssertionError, match="fails: 0"):
        results.end()
    assert [record["event"] for record in records(results)] == ["start", "check", "check", "end"]


# CASE SET-UPS
def s90_at_preset(parameters, frequency, band):
    plant = model.Plant(parameters, frequency=frequency)
    delay = logic_cases.preset_delay(parameters, frequency, band)
    lags = [rise - parameters.sampler_lead for rise in plant.rises(delay)]
    return model.sample_levels(lags, [0.5] * 4, 1 / frequency)[1]


def test_stuck_setup_starts_the_search_in_a_band_that_cannot_reach_the_period(parameters):
    skewed, frequency, bands = logic_cases.stuck_setup(parameters)
    band = bands[0]
    assert frequency in logic_cases.FREQUENCIES
    delay = logic_cases.preset_delay(parameters, frequency, band)
    assert delay - 1 / frequency >= logic_cases.STUCK_MARGIN
    assert not logic_cases.reachable(parameters, frequency, band)
    assert bands == list(range(band, band - len(bands), -1))
    shares = [logic_cases.lock_share(parameters, frequency, other) for other in bands[1:]]
    assert all(share > 0.55 for share in shares[:-1]) and 0.25 < shares[-1] < 0.55
    assert [s90_at_preset(skewed, frequency, other) for other in (band, band + 1)] == [0, 1]
    assert skewed.delay == parameters.delay


def test_stuck_setup_takes_the_widest_margin(parameters):
    # Band 5 at 5 GHz starts 1.115 T at the preset and band 6 at 4 GHz 1.036 T. Below band 5 the
    # locks lie at 0.76 VDD (band 4), 0.60 VDD (band 3) and 0.45 VDD (band 2).
    _, frequency, bands = logic_cases.stuck_setup(parameters)
    assert (frequency, bands) == (5.0e9, [5, 4, 3, 2])


def test_stuck_setup_without_a_band_below_fails(sparse):
    # The sparse set holds one band over the window at each frequency, so no band below a stuck
    # one can show its lock point.
    assert logic_cases.stuck_setup(sparse)[1:] == (None, None)
    delay = {key: [[math.nan if k != sparse.vctrl.index(sparse.preset_level) else value
                    for k, value in enumerate(row)] for row in table] for key, table in sparse.delay.items()}
    assert logic_cases.stuck_setup(dataclasses.replace(sparse, delay=delay))[1:] == (None, None)


def test_stuck_choice_falls_back_to_the_synthetic_set(monkeypatch, tmp_path, sparse, parameters):
    use_sets(monkeypatch, tmp_path, sparse)
    name, _, frequency, bands, note = logic_cases.stuck_choice()
    assert (name, frequency, bands) == ("synthetic", 5.0e9, [5, 4, 3, 2]) and "synthetic" in note
    use_sets(monkeypatch, tmp_path, parameters)
    assert logic_cases.stuck_choice()[0] == "tt"


# HIGH LOCK CASE
@pytest.mark.parametrize("frequency, bands", [(4.0e9, [5, 4]), (3.2e9, [7, 6, 5]), (5.0e9, [4, 3, 2]),
                                              (4.6e9, [4, 3])])
def test_descent_steps_down_to_a_lock_inside_the_acquisition_window(parameters, frequency, bands):
    # Bands 15% apart lock at 0.67 VDD (band 5) and 0.52 VDD (band 4) at 4 GHz.
    assert logic_cases.descent(parameters, frequency, bands[0]) == bands


def test_descent_needs_the_curves_below(sparse, parameters):
    assert logic_cases.descent(sparse, 4.0e9, 5) is None
    # Band 0 at 5 GHz locks at 0.22 VDD, under the acquisition window
    assert logic_cases.descent(parameters, 5.0e9, 1) is None


@pytest.mark.parametrize("frequency, band", [(3.2e9, 7), (5.0e9, 4), (4.65e9, 4), (4.0e9, None)])
def test_search_band_follows_the_s90_flip(parameters, frequency, band):
    # Band 6 at 4 GHz starts 1.036 T at the preset, too near the flip to tell.
    assert logic_cases.search_band(parameters, frequency) == band


def test_high_lock_point_prefers_one_move(parameters):
    # Band 4 at 4.65 GHz locks at 0.68 VDD and band 3 at 0.52 VDD. Two moves at 3.2 and 5 GHz,
    # from 0.751 and 0.759 VDD.
    assert logic_cases.high_lock_point(parameters, [5.0e9, 3.2e9, 4.65e9]) == (4.65e9, [4, 3])
    assert logic_cases.high_lock_point(parameters, [5.0e9, 3.2e9]) == (3.2e9, [7, 6, 5])
    assert logic_cases.high_lock_point(parameters, [5.0e9]) == (5.0e9, [4, 3, 2])
    assert logic_cases.high_lock_point(parameters, [3.3e9, 4.0e9]) == (None, None)


@pytest.mark.parametrize("frequency", [3.2e9, 4.65e9, 5.0e9])
def test_high_lock_point_is_where_the_search_lands(parameters, frequency):
    _, bands = logic_cases.high_lock_point(parameters, [frequency])
    plant, sequence = model.Plant(parameters, frequency=frequency), model.Sequence()
    controls = sequence.outputs
    tried = []
    for _ in range(1500):
        controls = sequence.step(plant.cycle(controls))
        if controls.state == model.Step.LOCK and (not tried or tried[-1] != controls.band):
            tried.append(controls.band)
        if controls.locked:
            break
    assert controls.locked and tried == bands


def test_high_lock_setup_takes_a_measured_set_first(monkeypatch, tmp_path, parameters, sparse):
    use_sets(monkeypatch, tmp_path, parameters)
    name, _, frequency, bands, note = logic_cases.high_lock_setup()
    assert (name, frequency, bands, note) == ("tt", 3.2e9, [7, 6, 5], "tt set")
    use_sets(monkeypatch, tmp_path, sparse)
    name, chosen, frequency, bands, note = logic_cases.high_lock_setup()
    assert (name, frequency, bands) == ("synthetic", pytest.approx(4.65e9), [4, 3]) and "synthetic set serves" in note
    assert chosen.delay == parameters.delay


def test_attempts_and_the_expected_moves(parameters, results):
    driver = traced(parameters, [3, 4, 4, 5, 5, 4, 4, 5, 7], locked=[0] * 8 + [1])
    for index, band in enumerate([0, 5, 5, 5, 4, 4, 4, 4, 4]):
        driver.trace[index]["band"] = band
    assert logic_cases.attempts(driver) == [(5, 1), (4, 5)]
    logic_cases.moved_as_expected(results, driver, [5, 4])
    logic_cases.moved_as_expected(results, driver, [5, 4, 3])
    logic_cases.moved_as_expected(results, driver, [4])
    assert [record["passed"] for record in records(results) if record["event"] == "check"] == [True, False, False]


def search_without_lock(parameters, frequency, cycles=1500):
    """The model's sequence until search_fail or the cycle count, with locked low in every cycle."""
    plant, sequence = model.Plant(parameters, frequency=frequency), model.Sequence()
    controls = sequence.outputs
    for _ in range(cycles):
        controls = sequence.step(plant.cycle(controls))
        assert not controls.locked
        if controls.search_fail:
            break
    return controls, sequence


@pytest.mark.parametrize("set_name", ["parameters", "sparse"])
def test_out_of_range_ends_in_search_fail(request, set_name):
    parameters = request.getfixturevalue(set_name)
    frequency = logic_cases.above_range(parameters)
    fastest = logic_cases.preset_delay(parameters, 5.0e9, 0)
    assert fastest * frequency == pytest.approx(logic_cases.OUT_OF_RANGE_SHARE)
    controls, sequence = search_without_lock(parameters, frequency)
    assert controls.search_fail and controls.state == model.Step.RETRY and sequence.tried == {0}


def test_jump_pair_leaves_the_lock_band(parameters):
    first, second = logic_cases.jump_pair(parameters)
    band, _ = model.lock_band(parameters, first)
    assert not logic_cases.reachable(parameters, second, band)


def test_jump_pair_passes_over_a_frequency_without_lock(parameters, monkeypatch):
    lock_band = model.lock_band

    def no_lock_at_5ghz(chosen, frequency):
        if frequency == 5.0e9:
            raise model.ModelError("no lock")
        return lock_band(chosen, frequency)

    monkeypatch.setattr(logic_cases.model, "lock_band", no_lock_at_5ghz)
    assert logic_cases.jump_pair(parameters)[0] != 5.0e9


def test_window_edges(parameters):
    low, high = 0.2 * parameters.vdd, 0.8 * parameters.vdd
    assert logic_cases.in_window(parameters, low) and logic_cases.in_window(parameters, high)
    assert not logic_cases.in_window(parameters, np.nextafter(low, 0))
    assert not logic_cases.in_window(parameters, np.nextafter(high, 1))
    top = 0.55 * parameters.vdd
    assert logic_cases.in_window(parameters, top, logic_cases.ACQUISITION)
    assert not logic_cases.in_window(parameters, top + 1e-3, logic_cases.ACQUISITION)
    assert logic_cases.in_window(parameters, top + 1e-3, logic_cases.ACQUISITION, 1.1e-3)
    assert not logic_cases.in_window(parameters, 0.25 * parameters.vdd - 1e-3, logic_cases.ACQUISITION, 0.9e-3)


@pytest.mark.parametrize("offset_index", [0, 3])
def test_acquisition_edges_move_by_twice_the_offset(parameters, offset_index):
    # offsets 0.2 mV and -1.1 mV; either sign widens the window by twice its size
    plant = model.Plant(parameters, offset_index=offset_index)
    shift = 2 * abs(plant.offset)
    top = 0.55 * parameters.vdd
    assert logic_cases.in_acquisition(plant, top + 0.99 * shift)
    assert not logic_cases.in_acquisition(plant, top + 1.01 * shift)


def test_missing_parameter_file_fails(monkeypatch):
    monkeypatch.delenv("LOGIC_PARAMETERS_TT", raising=False)
    with pytest.raises(RuntimeError, match="LOGIC_PARAMETERS_TT"):
        logic_cases.parameters_for("tt")
    monkeypatch.setenv("LOGIC_PARAMETERS_TT", str(ROOT / "tests" / "cases" / "absent.json"))
    with pytest.raises(Exception, match="not found"):
        logic_cases.parameters_for("tt")


# HARMONIC CASES
def test_harmonic_point_picks_a_band_reaching_two_periods_inside_the_window(parameters):
    frequency, band, vctrl = logic_cases.harmonic_point(parameters)
    assert frequency == 5.0e9 and band == 7
    points = np.asarray(parameters.vctrl)
    row = model.delay_table(parameters, frequency)[band]
    assert model.line_delay(points, row, vctrl) == pytest.approx(2 / frequency)
    margin = logic_cases.HARMONIC_MARGIN
    assert (0.2 + margin) * parameters.vdd <= vctrl <= (0.8 - margin) * parameters.vdd


def test_harmonic_point_without_a_band_fails(parameters):
    fast = dataclasses.replace(parameters, delay={key: (np.asarray(table) * 0.3).tolist()
                                                  for key, table in parameters.delay.items()})
    assert logic_cases.harmonic_point(fast) == (None, None, None)


def use_sets(monkeypatch, tmp_path, parameters):
    path = tmp_path / "set.json"
    parameters.to_json(path)
    for corner in logic_cases.CORNERS:
        monkeypatch.setenv(f"LOGIC_PARAMETERS_{corner.upper()}", str(path))


def test_harmonic_setup_takes_a_measured_set_that_reaches_two_periods(monkeypatch, tmp_path, parameters):
    use_sets(monkeypatch, tmp_path, parameters)
    name, _, frequency, band, _, note = logic_cases.harmonic_setup()
    assert (name, frequency, band, note) == ("tt", 5.0e9, 7, "tt set")


def test_harmonic_setup_falls_back_to_the_synthetic_set(monkeypatch, tmp_path, sparse):
    use_sets(monkeypatch, tmp_path, sparse)
    name, parameters, frequency, band, _, note = logic_cases.harmonic_setup()
    assert (name, frequency, band) == ("synthetic", 5.0e9, 7)
    assert parameters.delay == Parameters.from_json(logic_cases.SYNTHETIC).delay
    assert "at most 1.80 T, tt at 5.0 GHz in band 4" in note


def test_longest_delay_keeps_to_the_window(sparse):
    # The lock band at 5 GHz runs slowest at 0.2 VDD; its point at 0.1 VDD lies outside the window.
    ratio, frequency, band = logic_cases.longest_delay(sparse)
    row = sparse.delay["5.0"][4]
    assert (frequency, band) == (5.0e9, 4) and ratio == pytest.approx(row[1] * 5e9)
    assert row[0] > row[1]


def test_phase_samples_pass_at_one_period_and_fail_at_two(parameters):
    plant = model.Plant(parameters, frequency=4e9)
    assert logic_cases.phase_samples(plant, logic_cases.Cycle(delay=250e-12, dtrim=128)) == (0, 1)
    assert logic_cases.phase_samples(plant, logic_cases.Cycle(delay=500e-12, dtrim=128)) != (0, 1)


def traced(parameters, states, checks=None, delays=None, locked=None):
    driver = logic_cases.Driver(parameters, 5e9, 0.5, None, 1, logic_cases.REG_CLK)
    for index, state in enumerate(states):
        flag = bool(locked[index]) if locked else False
        driver.trace.append(logic_cases.Cycle(
            state=state, check=(checks or {}).get(index, "window low"), delay=(delays or {}).get(index, 400e-12),
            dtrim=119, locked=flag, sequence_locked=flag, lol=index >= 3, cal_fail=False, search_fail=False))
    return driver


def test_losses_leave_out_restarts(parameters):
    driver = traced(parameters, [7, 7, 5, 5, 4, 7, 7, 1, 1, 7, 2])
    assert logic_cases.losses(driver) == [2, 10]
    assert logic_cases.losses(driver, 3) == [10]


@pytest.mark.parametrize("check, passed", [("phase", True), ("window low", False), ("window high", False)])
def test_harmonic_loss_must_come_from_the_phase_check(parameters, results, check, passed):
    rtl = traced(parameters, [7, 7, 5, 5], checks={2: check})
    twin = traced(parameters, [7, 7, 5, 5], checks={2: "phase"})
    logic_cases.check_harmonic_loss(results, rtl, twin, 2, 2, 0, 0)
    checks = {record["check"]: record["passed"] for record in records(results) if record["event"] == "check"}
    assert checks["RTL lol from the phase check"] is passed
    assert checks["model lol from the phase check"] and checks["RTL never locked on the harmonic"]


def test_locked_on_the_harmonic_fails(parameters, results):
    rtl = traced(parameters, [7, 7, 5, 5, 7], checks={2: "phase"}, locked=[0, 0, 0, 0, 1])
    twin = traced(parameters, [7, 7, 5, 5, 7], checks={2: "phase"}, locked=[0, 0, 0, 0, 1], delays={4: 200e-12})
    logic_cases.check_harmonic_loss(results, rtl, twin, 2, 2, 0, 0)
    checks = {record["check"]: record["passed"] for record in records(results) if record["event"] == "check"}
    assert checks["RTL never locked on the harmonic"] is False
    assert checks["model never locked on the harmonic"] is True


def test_a_missing_harmonic_loss_fails(parameters, results):
    rtl, twin = traced(parameters, [7, 7, 7]), traced(parameters, [7, 7, 7])
    logic_cases.check_harmonic_loss(results, rtl, twin, None, None, 0, 0)
    checks = {record["check"]: record["passed"] for record in records(results) if record["event"] == "check"}
    assert not checks["RTL lol from the phase check"] and not checks["model lol from the phase check"]


# CLOCK MONITOR CASES
def test_gap_lengths():
    assert logic_cases.long_gap(25e6) == pytest.approx(3 * 16 * 40e-9)
    assert logic_cases.short_gap(200e6, 5e9) == pytest.approx(0.6 * (80e-9 - 25.6e-9))
    assert logic_cases.short_gap(200e6, 3.2e9) == pytest.approx(0.6 * (80e-9 - 40e-9))


@pytest.mark.parametrize("reg_clk, frequency", logic_cases.MONITOR_PAIRS)
def test_model_monitor_misses_the_short_gap_and_sees_the_long_one(reg_clk, frequency):
    period = model.DIVIDE / frequency
    assert not model.Sequence(reg_clk_period=1 / reg_clk).gap(logic_cases.short_gap(reg_clk, frequency), period)
    assert model.Sequence(reg_clk_period=1 / reg_clk).gap(logic_cases.long_gap(reg_clk), period)


def test_monitor_cases_cover_both_host_clocks_and_both_ends_of_ck_div():
    assert set(logic_cases.MONITOR_PAIRS) == {(25e6, 3.2e9), (25e6, 5.0e9), (200e6, 3.2e9), (200e6, 5.0e9)}
    for name in ("gap_long", "gap_short", "steady_clock"):
        assert {case for case in logic_cases.CASES if case.startswith(name)} == {
            f"{name}_25mhz_3.2ghz", f"{name}_25mhz_5.0ghz", f"{name}_200mhz_3.2ghz", f"{name}_200mhz_5.0ghz"}
    assert len(set(logic_cases.CASES)) == len(logic_cases.CASES) == 40


# HARMONIC AT THE SEARCH
def test_slowed_line_puts_band_0_at_the_share_of_the_period(parameters):
    slowed = logic_cases.slowed_line(parameters, 5e9, 1.95)
    assert logic_cases.preset_delay(slowed, 5e9, 0) * 5e9 == pytest.approx(1.95, rel=1e-9)
    ratio = logic_cases.preset_delay(slowed, 4e9, 3) / logic_cases.preset_delay(parameters, 4e9, 3)
    assert ratio == pytest.approx(1.95 / 5e9 / logic_cases.preset_delay(parameters, 5e9, 0), rel=1e-9)


def test_harmonic_search_setup_reaches_two_periods_in_band_0(monkeypatch, parameters):
    monkeypatch.setattr(logic_cases, "parameters_for", lambda corner: parameters)
    name, slowed, vctrl = logic_cases.harmonic_search_setup()
    assert name == "tt" and vctrl is not None and logic_cases.in_window(slowed, vctrl)
    row = model.delay_table(slowed, 5e9)[0]
    assert model.line_delay(np.asarray(slowed.vctrl), row, vctrl) == pytest.approx(2 / 5e9, rel=1e-6)


def test_search_on_the_slowed_line_never_locks(parameters):
    # The model's own answer to the case: band 0 pulled onto 2 T, then search_fail.
    controls, sequence = search_without_lock(logic_cases.slowed_line(parameters, 5e9), 5e9)
    assert controls.search_fail and sequence.tried == {0}


# FAR JUMP
@pytest.mark.parametrize("frequency, duty", [(3.2e9, 0.4), (5e9, 0.6), (4e9, 0.5)])
def test_needed_code_brings_the_duty_to_half(parameters, frequency, duty):
    code = logic_cases.needed_code(parameters, frequency, duty)
    shift = np.interp(code, parameters.dca_codes, parameters.dca_fall_shift) + parameters.dca_mid_duty_shift
    assert duty + shift * frequency == pytest.approx(0.5, abs=1e-9)
    assert (code > model.MID_CODE) == (duty < 0.5 - parameters.dca_mid_duty_shift * frequency)


def test_far_jump_leaves_the_band_and_the_trims_reach(parameters):
    first, duty, second, new_duty, pretrim, code = logic_cases.far_jump(parameters)
    assert new_duty == pytest.approx(1 - duty)
    band, _ = model.lock_band(parameters, first)
    assert not logic_cases.reachable(parameters, second, band)
    assert abs(code - pretrim) > logic_cases.TRIM_HALF_SPAN + logic_cases.FAR_CODE_MARGIN


def test_far_jump_without_a_pair_is_none(parameters, monkeypatch):
    monkeypatch.setattr(logic_cases, "reachable", lambda *arguments: True)
    assert logic_cases.far_jump(parameters) is None


def test_new_cases_are_listed():
    for case in ("harmonic_search", "jump_far_code", "tracking_past_trim", "forced_write_sweep",
                 "pin_lock_ss_3.2_25mhz"):
        assert case in logic_cases.CASES
    assert logic_cases.SWEEP_REG_CLK_PS % 2 == 0
    assert logic_cases.SWEEP_REG_CLK_PS % round(8e12 / 4e9) not in (0, round(8e12 / 4e9) // 2)
