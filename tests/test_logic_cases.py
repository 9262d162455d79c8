import json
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
def results(tmp_path, monkeypatch):
    monkeypatch.setenv("LOGIC_RESULTS", str(tmp_path / "results.jsonl"))
    return logic_cases.Results("case")


def driver_with(parameters, flags, step=2e-9):
    """A driver whose trace holds one cycle a flag value, 2 ns apart."""
    driver = logic_cases.Driver(parameters, 4e9, 0.5, None, 1)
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
    ([0] * 10 + [1] * 5, [0] * 8 + [1] * 7, True),       # two cycles apart
    ([0] * 8 + [1] * 7, [0] * 10 + [1] * 5, True),
    ([0] * 13 + [1] * 2, [0] * 8 + [1] * 7, False),      # five cycles apart, either way round
    ([0] * 8 + [1] * 7, [0] * 13 + [1] * 2, False),
])
def test_lock_time_against_the_model(parameters, results, ours, theirs, passed):
    logic_cases.compare(results, driver_with(parameters, ours), driver_with(parameters, theirs))
    checks = {record["check"]: record["passed"] for record in records(results) if record["event"] == "check"}
    assert checks["model lock time"] is passed


@pytest.mark.parametrize("shift, passed", [(1, True), (-1, True), (2, False), (-2, False)])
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
def test_stuck_setup_puts_the_first_band_tried_above_the_period(parameters):
    skewed, frequency, band = logic_cases.stuck_setup(parameters)
    assert 3.2e9 <= frequency <= 5.0e9
    assert skewed.sampler_lead == pytest.approx(parameters.sampler_lead + logic_cases.SAMPLER_SKEW)
    delay = logic_cases.preset_delay(parameters, frequency, band)
    assert delay - 1 / frequency == pytest.approx(logic_cases.STUCK_MARGIN, rel=1e-3)
    assert not logic_cases.reachable(parameters, frequency, band)
    assert logic_cases.reachable(parameters, frequency, band - 1)


def test_jump_pair_leaves_the_lock_band(parameters):
    first, second = logic_cases.jump_pair(parameters)
    band, _ = model.lock_band(parameters, first)
    assert not logic_cases.reachable(parameters, second, band)


def test_window_edges(parameters):
    low, high = 0.2 * parameters.vdd, 0.8 * parameters.vdd
    assert logic_cases.in_window(parameters, low) and logic_cases.in_window(parameters, high)
    assert not logic_cases.in_window(parameters, np.nextafter(low, 0))
    assert not logic_cases.in_window(parameters, np.nextafter(high, 1))


def test_missing_parameter_file_fails(monkeypatch):
    monkeypatch.delenv("LOGIC_PARAMETERS_TT", raising=False)
    with pytest.raises(RuntimeError, match="LOGIC_PARAMETERS_TT"):
        logic_cases.parameters_for("tt")
    monkeypatch.setenv("LOGIC_PARAMETERS_TT", str(ROOT / "tests" / "cases" / "absent.json"))
    with pytest.raises(Exception, match="not found"):
        logic_cases.parameters_for("tt")
