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


def test_a_lock_band_that_spans_the_period_is_taken():
    band, vctrl, kdl = ch.lock_point(POINTS, [row for row in CURVES], 250 * PS, TOP)
    assert band == 5
    assert 1 / np.interp(vctrl, POINTS, 1 / np.array(CURVES[5])) == pytest.approx(250 * PS, rel=1e-9)
    assert kdl > 0


def test_a_band_that_cannot_reach_the_period_hands_over_to_its_neighbour():
    short = [list(row) for row in CURVES]
    short[5] = [value * 0.3 for value in short[5]]
    short[5][TOP] = CURVES[5][TOP]
    band, _, _ = ch.lock_point(POINTS, short, 250 * PS, TOP)
    assert band == 4


def test_no_band_at_the_period_anywhere_fails():
    fast = [[100 * PS] * len(POINTS) for _ in range(8)]
    with pytest.raises(SimulationError, match="no band"):
        ch.lock_point(POINTS, fast, 250 * PS, TOP)


# WHOLE-WINDOW JOBS
def fake_line(calls, table):
    """A line_job stand-in that records its calls and gives the table's delays at 3.2 to 5.0 GHz."""
    def line_job(folder, vdd, name, band, vctrl, keys, costs, tail=ch.LINE_TAIL):
        calls.append((name, band, vctrl, tail))
        value = table[band][POINTS.index(vctrl)]
        return {"delay": {key: value for key in keys}, "walk": {key: 0.0 for key in keys}, "settle": 0.001}
    return line_job


def test_every_point_of_a_band_runs_from_the_fastest_down(monkeypatch):
    calls = []
    monkeypatch.setattr(ch, "line_job", fake_line(calls, CURVES))
    measured = {}
    jobs, merge = ch.window_jobs(Path("unused"), VDD, POINTS, [2, 6], {"3.2", "4.0", "5.0"}, measured, None)
    assert jobs["line_b2_p5"][0] == () and jobs["line_b2_p0"][0] == ("line_b2_p1",)
    results = ch.run_graph(jobs, list(jobs), 1)
    table = merge(results)
    assert [name for name, *_ in calls if name.startswith("line_b6")] == [f"line_b6_p{k}" for k in range(5, -1, -1)]
    assert ch.line_table(POINTS, table, "4.0")[6] == CURVES[6]
    assert all(math.isnan(value) for value in ch.line_table(POINTS, table, "4.0")[3])


def test_points_already_run_are_not_run_again(monkeypatch):
    calls = []
    monkeypatch.setattr(ch, "line_job", fake_line(calls, CURVES))
    measured = measured_lines(POINTS, CURVES, keys=("4.0",), bands={1})
    measured = {key: entry for key, entry in measured.items() if key[1] == TOP}
    jobs, merge = ch.window_jobs(Path("unused"), VDD, POINTS, [1], {"4.0"}, measured, None)
    assert "line_b1_p4" not in jobs and jobs["line_b1_p3"][0] == ()
    merge(ch.run_graph(jobs, list(jobs), 1))
    assert len(calls) == len(POINTS) - 1
    # the point below the one already run takes its tail from it
    assert dict((name, tail) for name, _, _, tail in calls)["line_b1_p3"] == ch.line_tail(
        measured[(1, TOP)], ch.line_segments({"4.0"}))


def test_a_point_below_a_stop_at_every_frequency_is_not_run(monkeypatch):
    calls = []
    table = [list(row) for row in CURVES]
    table[7][2] = math.nan
    table[7][1] = 400 * PS  # would pass, but lies below a stop
    monkeypatch.setattr(ch, "line_job", fake_line(calls, table))
    measured = {}
    jobs, merge = ch.window_jobs(Path("unused"), VDD, POINTS, [7], {"3.2", "4.0", "5.0"}, measured, None)
    merge(ch.run_graph(jobs, list(jobs), 1))
    assert [name for name, *_ in calls] == [f"line_b7_p{k}" for k in range(5, 1, -1)]
    row = ch.line_table(POINTS, measured, "4.0")[7]
    assert all(math.isnan(value) for value in row[:3]) and row[3:] == CURVES[7][3:]
    # a stop at one frequency alone leaves the next point to run
    assert not ch.stopped({"delay": {"3.2": 300 * PS, "4.0": math.nan}}, {"3.2", "4.0"})
    assert ch.stopped({"delay": {"3.2": math.nan, "4.0": math.nan}}, {"3.2", "4.0"})
    assert not ch.stopped(None, {"4.0"})


def test_the_tail_covers_a_slower_neighbour():
    segments = ch.line_segments({"3.2", "4.0", "5.0"})
    assert ch.line_tail(None, segments) == ch.LINE_TAIL
    assert ch.line_tail({"delay": {"4.0": 200 * PS}}, segments) == ch.LINE_TAIL
    assert ch.line_tail({"delay": {"4.0": math.nan}}, segments) == ch.LINE_TAIL
    slow = 500 * PS
    tail = ch.line_tail({"delay": {"4.0": slow}}, segments)
    # the next point's edge, up to TAIL_GROWTH slower with the head stage ahead, reaches tap4 before the stop
    assert 250 * PS + tail == pytest.approx(ch.HEAD_SHARE * ch.TAIL_GROWTH * slow + ch.TAIL_MARGIN)
    assert tail > 2 * ch.LINE_TAIL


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
    assert ch.line_segments({"4.5"}) == ((4.5e9, 3),)
    assert ch.line_segments({"4.5", "4.0"}) == ((4.5e9, 3), (4.0e9, 2))
    with pytest.raises(SimulationError):
        ch.line_segments(set())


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


def test_a_failed_job_names_the_measurement_that_stopped_the_run():
    def broken(results):
        raise MeasurementError("no clock edge at the line input")

    jobs = {"preset": ((), lambda r: 0.35), "line_b3_p2": (("preset",), broken), "after": (("line_b3_p2",), len)}
    with pytest.raises(MeasurementError, match="stopped at line_b3_p2: no clock edge"):
        ch.run_graph(jobs, list(jobs), 2)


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


def test_the_loop_bench_runs_the_bands_the_sequence_locks_in(synthetic):
    for frequency in (3.2e9, 4.0e9, 5.0e9):
        band, _ = model.lock_band(synthetic, frequency)
        used = ch.loop_bands(synthetic, frequency)
        assert band in used


def test_the_loop_frequency_comes_from_the_corner(monkeypatch):
    monkeypatch.delenv("SIGNOFF_FIN_GHZ", raising=False)
    assert ch.loop_frequency() == 4e9
    monkeypatch.setenv("SIGNOFF_FIN_GHZ", "3.2")
    assert ch.loop_frequency() == pytest.approx(3.2e9)
    monkeypatch.setenv("SIGNOFF_FIN_GHZ", "fast")
    with pytest.raises(SimulationError, match="not a frequency"):
        ch.loop_frequency()


def test_an_unknown_purpose_fails(tmp_path):
    with pytest.raises(SimulationError, match="purpose"):
        ch.characterise(tmp_path, purpose="range")


def test_a_curve_measured_at_one_frequency_serves_there(synthetic):
    partial = copy.deepcopy(synthetic)
    partial.delay["3.2"] = [[math.nan] * len(row) for row in partial.delay["3.2"]]
    assert np.array_equal(model.delay_table(partial, 4.0e9), np.asarray(synthetic.delay["4.0"]))
    assert np.all(np.isnan(model.delay_table(partial, 3.6e9)))


# ASSEMBLY FOR EACH PURPOSE
def block_results(keys):
    points = POINTS
    measured = measured_lines(points, CURVES, keys=keys)
    for entry in measured.values():
        entry["walk"] = {key: 0.001 for key in keys}
    results = {
        "grid": {"points": points, "top": TOP},
        "curves": measured,
        "lock": {"band": 5, "vctrl": 0.3, "kdl": 400 * PS},
        "dca": {"fall": {code: (code - 128) * 0.3 * PS for code in ch.DCA_CODES}, "rise": {128: -2 * PS},
                "head": 60 * PS, "lead": 11 * PS, "paths": {}},
        "pfd": {"gain": 0.95, "offset": 0.3 * PS, "blind": 20 * PS, "reset": 18 * PS},
        "bias": {"capacitance": [290e-15] * len(points), "poles": [(500e6, 600e6)] * len(points)},
        "preset": points[TOP],
        "detector": {"gain": 0.35, "tau": 1.2e-9},
        "mux": {"tau": 1.5e-9, "taus": [1.5e-9]},
        "comparator_centre": {"balance": 2.5e-3, "slowest": 300 * PS, "slowest_input": 1e-3},
    }
    for band in range(8):
        results[f"pump_b{band}"] = {"up": [20e-6] * len(points), "down": [20e-6] * len(points)}
    return results


def test_a_loop_set_names_what_it_left_out(monkeypatch):
    monkeypatch.setenv("SIGNOFF_TEMP", "25")
    monkeypatch.setenv("SIGNOFF_CORNER", "tt")
    parameters = ch.assemble(block_results({"3.2"}), VDD, "loop", 3.2e9)
    assert sorted(parameters.delay) == ["3.2"] and parameters.lock_frequency == 3.2e9
    assert set(parameters.unmeasured) == {"band_curves", "noise", "comparator_offsets"}
    assert parameters.noise == [] and parameters.comparator_offsets == []
    assert parameters.comparator_balance == 2.5e-3 and parameters.source["purpose"] == "loop"
    assert model.Plant(parameters, frequency=3.2e9).offset == -2.5e-3
    with pytest.raises(model.ModelError, match="not measured"):
        model.figures(parameters)
