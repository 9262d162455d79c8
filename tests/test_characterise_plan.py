import copy
import math
from pathlib import Path

import numpy as np
import pytest

from gelid_quad import characterise as ch
from gelid_quad import model
from gelid_quad.measure import MeasurementError
from gelid_quad.parameters import Parameters
from gelid_quad.spice import SimulationError

PS = 1e-12
VDD = 0.7
CASES = Path(__file__).parent / "cases"


# CURVE POINTS
def test_the_preset_level_joins_the_points():
    points, top = ch.curve_points(VDD, 0.5)
    assert points[top] == 0.5
    assert points[0] == pytest.approx(0.2 * VDD) and points[-1] == pytest.approx(0.8 * VDD)
    assert np.all(np.diff(points) > 0)
    assert len(points) == len(ch.VCTRL_SHARES) + 1


def test_a_preset_near_an_inner_point_takes_its_place():
    points, top = ch.curve_points(VDD, 0.65 * VDD + 0.003)
    assert len(points) == len(ch.VCTRL_SHARES)
    assert points[top] == pytest.approx(0.65 * VDD + 0.003)


def test_a_preset_just_under_the_window_top_moves_the_top_up():
    points, top = ch.curve_points(VDD, 0.8 * VDD - 0.002)
    assert top == len(points) - 2
    assert points[-1] == pytest.approx(0.8 * VDD - 0.002 + ch.TOP_GAP * VDD)
    assert points[0] == pytest.approx(0.2 * VDD)


# SEARCH AND LOCK BAND
def curve(fast, slope, points):
    """1/D linear in vctrl."""
    return list(1 / (fast + slope * np.asarray(points)))


def measured_lines(points, curves, keys=("3.2", "4.0", "5.0"), bands=None):
    measured = {}
    for band, row in enumerate(curves):
        if bands is not None and band not in bands:
            continue
        for k, value in enumerate(row):
            measured[(band, k)] = {"delay": {key: value for key in keys}, "walk": {}, "settle": 0.0}
    return measured


POINTS = [0.14, 0.245, 0.35, 0.455, 0.55, 0.56]
TOP = 4
# each band 15% slower than the one before: at the preset 123, 142, 163, 187, 215, 248, 285
# and 328 ps, and from 314 ps upward at 0.2 VDD
CURVES = [curve(1.5e9 / 1.15 ** band, 12e9 / 1.15 ** band, POINTS) for band in range(8)]


def test_search_starts_below_the_first_band_slower_than_the_period():
    assert ch.search_start(CURVES, TOP, 250 * PS) == 5
    assert ch.search_start(CURVES, TOP, 200 * PS) == 3
    assert ch.search_start(CURVES, TOP, 400 * PS) == 7
    stopped = [list(row) for row in CURVES]
    stopped[0][TOP] = math.nan
    assert ch.search_start(stopped, TOP, 250 * PS) == 0


def test_only_the_preset_points_ask_for_the_lock_bands():
    measured = measured_lines(POINTS, CURVES, bands=set(range(8)))
    measured = {(band, k): entry for (band, k), entry in measured.items() if k == TOP}
    needs = ch.line_needs(POINTS, TOP, measured)
    expected = {}
    for key in ("3.2", "4.0", "5.0"):
        band = ch.search_start(CURVES, TOP, 1 / (float(key) * 1e9))
        for k in (TOP - 1, TOP - 2, len(POINTS) - 1):
            expected.setdefault((band, k), set()).add(key)
    assert needs == expected


def test_a_band_is_measured_down_to_a_point_slower_than_the_period():
    measured = {(band, TOP): {"delay": {key: CURVES[band][TOP] for key in ("3.2", "4.0", "5.0")},
                              "walk": {}, "settle": 0.0} for band in range(8)}
    # band 5 at 4 GHz: 248 ps at the preset, then 264 ps and 291 ps below
    for k in (TOP - 1, len(POINTS) - 1):
        measured[(5, k)] = {"delay": {"4.0": CURVES[5][k]}, "walk": {}, "settle": 0.0}
    needs = {point: keys for point, keys in ch.line_needs(POINTS, TOP, measured).items() if "4.0" in keys}
    assert CURVES[5][TOP - 1] > 250 * PS * (1 + ch.LOCK_MARGIN)
    assert needs == {}
    # were TOP - 1 faster than the period, the next point down would be asked for
    measured[(5, TOP - 1)]["delay"]["4.0"] = 245 * PS
    needs = {point: keys for point, keys in ch.line_needs(POINTS, TOP, measured).items() if "4.0" in keys}
    assert needs == {(5, TOP - 2): {"4.0"}}


def test_a_lock_band_that_spans_the_period_ends_the_plan():
    measured = measured_lines(POINTS, CURVES)
    assert ch.line_needs(POINTS, TOP, measured) == {}
    band, vctrl, kdl = ch.lock_point(POINTS, [row for row in CURVES], 250 * PS, TOP)
    assert band == 5
    assert 1 / np.interp(vctrl, POINTS, 1 / np.array(CURVES[5])) == pytest.approx(250 * PS, rel=1e-9)
    assert kdl > 0


def test_a_band_that_cannot_reach_the_period_asks_for_its_neighbour():
    short = [list(row) for row in CURVES]
    # band 5, where the search starts at 4 GHz, now stays faster than 250 ps over the window
    short[5] = [value * 0.3 for value in short[5]]
    measured = measured_lines(POINTS, short, keys=("4.0",), bands={5})
    for band in range(8):
        measured.setdefault((band, TOP), {"delay": {}, "walk": {}, "settle": 0.0})
        for key in ("3.2", "4.0", "5.0"):
            measured[(band, TOP)]["delay"].setdefault(key, short[band][TOP])
    assert ch.search_start(ch.line_table(POINTS, measured, "4.0"), TOP, 250 * PS) == 5
    needs = ch.line_needs(POINTS, TOP, measured)
    assert "4.0" in needs[(4, TOP - 1)] and "4.0" in needs[(4, TOP - 2)]
    assert all(band != 5 for band, _ in needs)


def test_no_band_at_the_period_anywhere_fails():
    fast = [[100 * PS] * len(POINTS) for _ in range(8)]
    with pytest.raises(SimulationError, match="no band"):
        ch.line_needs(POINTS, TOP, measured_lines(POINTS, fast))


def test_the_table_marks_points_not_run():
    measured = measured_lines(POINTS, CURVES, keys=("4.0",), bands={5})
    table = ch.line_table(POINTS, measured, "4.0")
    assert table[5] == CURVES[5]
    assert all(math.isnan(value) for value in table[4])
    assert all(math.isnan(value) for value in ch.line_table(POINTS, measured, "3.2")[5])


def test_segments_keep_their_order_and_settle_first():
    assert ch.line_segments({"4.0"}) == ((4.0e9, 3),)
    assert ch.line_segments({"4.0", "5.0"}) == ((5.0e9, 3), (4.0e9, 2))
    assert ch.line_segments({"3.2", "4.0", "5.0"}) == ch.SEGMENTS
    with pytest.raises(SimulationError):
        ch.line_segments({"6.0"})


# SCHEDULE
def test_a_spawned_job_runs_before_those_waiting_and_feeds_its_dependants():
    seen = []

    def grow(results):
        return ch.Spawn(1, {"late": ((), lambda r: seen.append("late") or 5)})

    jobs = {"grow": ((), grow), "other": ((), lambda r: seen.append("other") or 0),
            "last": (("late", "grow"), lambda r: r["late"] + r["grow"])}
    results = ch.run_graph(jobs, ["grow", "other", "last"], 1)
    assert results["grow"] == 1 and results["last"] == 6
    assert seen == ["late", "other"]
    with pytest.raises(SimulationError, match="exist"):
        ch.run_graph({"a": ((), lambda r: ch.Spawn(0, {"a": ((), lambda r: 0)}))}, ["a"], 1)


# MODEL FIGURES WITH A FAILING CASE
@pytest.fixture(scope="module")
def synthetic():
    return Parameters.from_json(CASES / "model_synthetic.json")


def test_a_case_that_does_not_lock_leaves_only_its_figures_out(synthetic):
    narrow = copy.deepcopy(synthetic)
    # a duty adjust of a tenth of the reach cannot trim a 40% input
    narrow.dca_fall_shift = [value / 10 for value in synthetic.dca_fall_shift]
    result = model.figures(narrow)
    assert "lock_time_ns" not in result
    assert {"bandwidth_min_mhz", "bandwidth_max_mhz", "rj_rms_ps"} <= set(result)
    assert any("40% input" in failure for failure in result["failures"])
    lines = model.summary(result)
    assert any(line.startswith("Case failed") and "40% input" in line for line in lines)


def test_every_figure_of_a_clean_set_is_given(synthetic):
    result = model.figures(synthetic)
    assert result["failures"] == []
    assert {"bandwidth_min_mhz", "bandwidth_max_mhz", "rj_rms_ps", "lock_time_ns"} <= set(result)


def test_a_band_the_model_runs_the_loop_in_is_measured_down_from_the_preset():
    measured = {(band, TOP): {"delay": {key: CURVES[band][TOP] for key in ("3.2", "4.0", "5.0")},
                              "walk": {}, "settle": 0.0} for band in range(8)}
    needs = ch.model_needs(POINTS, TOP, measured, {(4, "4.0"), (6, "3.2")})
    assert needs == {(4, TOP - 1): {"4.0"}, (4, TOP - 2): {"4.0"}, (4, len(POINTS) - 1): {"4.0"},
                     (6, TOP - 1): {"3.2"}, (6, TOP - 2): {"3.2"}, (6, len(POINTS) - 1): {"3.2"}}
    done = measured_lines(POINTS, CURVES, keys=("4.0",), bands={4})
    assert ch.model_needs(POINTS, TOP, done, {(4, "4.0")}) == {}


def test_the_model_runs_the_loop_in_the_bands_of_a_clean_set(synthetic):
    used = ch.model_bands(synthetic)
    assert {key for _, key in used} == {"3.2", "4.0", "5.0"}
    for frequency in (3.2e9, 4.0e9, 5.0e9):
        band, _ = model.lock_band(synthetic, frequency)
        assert (band, f"{frequency / 1e9:.1f}") in used


def test_a_curve_measured_at_one_frequency_serves_there(synthetic):
    partial = copy.deepcopy(synthetic)
    partial.delay["3.2"] = [[math.nan] * len(row) for row in partial.delay["3.2"]]
    assert np.array_equal(model.delay_table(partial, 4.0e9), np.asarray(synthetic.delay["4.0"]))
    assert np.all(np.isnan(model.delay_table(partial, 3.6e9)))
