import math
import re

import numpy as np
import pytest

from gelid_quad import characterise as ch
from gelid_quad.measure import MeasurementError
from gelid_quad.spice import SimulationError

PS = 1e-12
NS = 1e-9
VDD = 0.7

STAGE = """.subckt stage in out vbn vbp vdd vss
Nstarvep psource vbp vdd vdd pmos_rvt l=200n nfin=30 $ starving
Nswitchp mid in psource vdd pmos_slvt l=20n nfin=8
Nswitchn mid in nsource vss nmos_slvt l=20n nfin=8
Nstarven nsource vbn vss vss nmos_rvt l=300n nfin=20
Nrestorep out mid vdd vdd pmos_slvt l=20n nfin=8
Nrestoren out mid vss vss nmos_slvt l=20n nfin=8
Rkeep out spare {10k*res_scale}
Cwmid mid vss {0.15f*wire_scale}
Xband mid band vdd vss gq_band_cap weight=4
.ends stage"""


# NETLISTS
def test_elements_ports_and_inner_nodes():
    elements, nodes = ch.subckt_elements(STAGE)
    names = [element.name for element in elements]
    assert names == ["nstarvep", "nswitchp", "nswitchn", "nstarven", "nrestorep", "nrestoren", "rkeep"]
    assert elements[0].kind == "p" and elements[3].kind == "n" and elements[-1].kind == "r"
    assert ch.subckt_ports(STAGE) == ["in", "out", "vbn", "vbp", "vdd", "vss"]
    assert ch.inner_nodes(STAGE) == ["band", "mid", "nsource", "psource", "spare"]
    assert "$" not in elements[0].line


def levels(table):
    return lambda node, moment: table[node]


def test_rising_path_walks_back_from_the_output():
    elements, _ = ch.subckt_elements(STAGE)
    # in rose, mid fell and out rose; the gates hold these levels when mid and out cross
    crossings = {"mid": (False, 10 * PS), "out": (True, 20 * PS)}
    gates = {"in": 1.0, "mid": 0.2, "vbn": 0.7, "vbp": 0.35, "out": 0.6}
    nodes, devices = ch.rising_path(elements, crossings, levels(gates), {"vdd", "vss"})
    assert set(nodes) == {"out", "mid", "nsource", "spare"}
    assert nodes["nsource"] == (False, 10 * PS)
    assert [device.name for device, _ in devices] == ["nrestorep", "nstarven", "nswitchn", "rkeep"]
    assert dict((device.name, moment) for device, moment in devices)["nstarven"] == 10 * PS


def test_a_device_held_off_is_not_on_the_path():
    elements, _ = ch.subckt_elements(STAGE)
    crossings = {"mid": (False, 10 * PS), "out": (True, 20 * PS)}
    gates = {"in": 1.0, "mid": 0.2, "vbn": 0.2, "vbp": 0.35}
    nodes, devices = ch.rising_path(elements, crossings, levels(gates), {"vdd", "vss"})
    assert "nstarven" not in [device.name for device, _ in devices]
    assert "nswitchn" in [device.name for device, _ in devices]


def test_a_gate_that_crossed_late_does_not_join_the_path():
    elements, _ = ch.subckt_elements(STAGE)
    crossings = {"mid": (False, 30 * PS), "out": (True, 20 * PS)}
    gates = {"in": 1.0, "mid": 0.2, "vbn": 0.7, "vbp": 0.35}
    nodes, _ = ch.rising_path(elements, crossings, levels(gates), {"vdd", "vss"})
    assert "mid" not in nodes


def test_loads_on_a_node_skip_the_named_cells():
    core = """.subckt core a vdd vss
xs1 a b vdd vss gq_delay_stage
xb1 b out outb vdd vss gq_out_buffer
xep1 b pulse vdd vss gq_edge_pulse
xd1 b vdd vss gq_clock_dummy
xs2 b c vdd vss gq_delay_stage
.ends core"""
    assert ch.subckt_loads(core, "b", ("gq_delay_stage",)) == ["gq_clock_dummy", "gq_edge_pulse",
                                                                "gq_out_buffer"]


def test_the_decks_load_their_taps_as_the_core_does():
    ch.check_tap_load()


def test_port_map_sets_levels_and_parents():
    mapped = ch.port_map(STAGE, ["tap0", "tap1", "vbn", "vbp", "vdd", "vss"], {"vdd": VDD, "vss": 0.0})
    assert mapped["in"] == "tap0" and mapped["vdd"] == VDD and mapped["vss"] == 0.0
    with pytest.raises(SimulationError, match="ports"):
        ch.port_map(STAGE, ["tap0"], {})


def test_si_values():
    assert ch.si_value("40n") == pytest.approx(40e-9)
    assert ch.si_value("2e-08") == pytest.approx(20e-9)
    assert ch.si_value("3meg") == pytest.approx(3e6)
    with pytest.raises(SimulationError):
        ch.si_value("{2*weight}")


# COMPARATOR MISMATCH
def test_mismatch_shifts_are_fixed_by_seed_and_scale_with_area():
    text = """.subckt pair a b
Nsmall a b 0 0 nmos_lvt l=20n nfin=1
Nlarge a b 0 0 nmos_lvt l=120n nfin=20 nf=40
.ends pair"""
    first = ch.comparator_shifts(text, 7)
    assert first == ch.comparator_shifts(text, 7)
    assert first != ch.comparator_shifts(text, 8)
    many = [ch.comparator_shifts(text, seed) for seed in range(1, 401)]
    small = np.std([shift["nsmall"] for shift in many])
    large = np.std([shift["nlarge"] for shift in many])
    assert small == pytest.approx(15e-3, rel=0.15)
    assert large == pytest.approx(15e-3 / math.sqrt(4800), rel=0.15)


def test_mismatched_copy_reverses_the_shift_sign():
    text = """.subckt pair a b
Nsmall a b 0 0 nmos_lvt l=20n nfin=1 $ note
.ends pair"""
    copy = ch.mismatched_comparator(text, "pair_seed1", {"nsmall": 2e-3})
    assert copy.splitlines()[0] == ".subckt pair_seed1 a b"
    assert "delvtrand=-2.000000e-03" in copy
    assert "note" not in copy


# WAVEFORMS
def test_clock_points_rise_and_fall_at_the_duty():
    points = ch.clock_points([0.1 * NS, 0.35 * NS, 0.6 * NS], [0.5, 0.6], edge=10 * PS)
    times = [point[0] for point in points[1:5]]
    assert times == pytest.approx([0.1 * NS, 0.11 * NS, 0.225 * NS, 0.235 * NS])
    assert [point[1] for point in points[1:5]] == [0, 1, 1, 0]
    assert points[-2][0] == pytest.approx(0.35 * NS + 0.6 * 0.25 * NS)


def test_phase_points_start_inside_a_cycle():
    period = 250 * PS
    high = ch.phase_points(0.0, period, lambda rise: 0.5, 1 * NS)
    low = ch.phase_points(period / 2, period, lambda rise: 0.5, 1 * NS)
    assert high[0] == (0.0, 1) and low[0] == (0.0, 0)
    falls = [when for (when, level), (_, after) in zip(high[:-1], high[1:]) if level == 1 and after == 0]
    assert falls[0] == pytest.approx(period / 2)


def test_level_points_change_only_on_a_new_level():
    points = ch.level_points([(1 * NS, 1), (2 * NS, 1), (3 * NS, 0)], 0, edge=10 * PS)
    assert points == [(0.0, 0), (1 * NS, 0), (1 * NS + 10 * PS, 1), (3 * NS, 1), (3 * NS + 10 * PS, 0)]


def test_kicks_cover_one_period_once():
    period = 250 * PS
    charge = 0.01e-15
    points = ch.kick_points((1 * NS, 1.25 * NS), period, charge)
    times = np.array([point[0] for point in points])
    values = np.array([point[1] for point in points])
    assert np.trapezoid(values, times) == pytest.approx(ch.KICKS * charge)
    peaks = times[values > 0]
    phases = np.sort(np.mod(peaks - 1 * NS, period))
    assert np.diff(phases) == pytest.approx([period / ch.KICKS] * (ch.KICKS - 1))
    assert np.all(np.diff(times) >= 0)


def test_line_kicks_take_a_cycle_each_with_the_phase_ascending():
    period = 250 * PS
    starts = tuple(1 * NS + period * np.arange(ch.LINE_KICK_CYCLES))
    points = ch.kick_points(starts, period, 0.01e-15)
    peaks = np.array([time for time, value in points if value > 0])
    assert peaks.size == ch.KICKS
    cycles = np.floor((peaks - 1 * NS) / period).astype(int)
    assert list(cycles) == list(range(ch.KICKS))
    phases = peaks - 1 * NS - cycles * period
    assert phases == pytest.approx((np.arange(ch.KICKS) + 0.5) * period / ch.KICKS)


def phase_block(passage, responses, first=2, columns=2):
    """Shifts of a line block whose kick p moves edge p before the passage phase and edge p + 1 after it."""
    shifts = np.full((first + ch.KICKS + 4, columns), 0.1 * PS)
    for phase, response in enumerate(responses):
        shifts[first + phase + (phase >= passage)] += response
    return shifts


def test_phase_rows_read_each_kick_on_its_own():
    period, charge = 250 * PS, 1e-17
    rows = np.zeros((ch.KICKS, 2))
    rows[5:11, 1] = [0.1, 0.4, 0.8, 0.3, -0.2, 0.05]
    rows[:, 0] = 0.01
    block = ch.Block("a", "x.a", "xkick", charge, "line", 2, ch.LINE_KICK_CYCLES + 1)
    for passage in (0, 9, 12, ch.KICKS):
        shifts = phase_block(passage, rows * PS)
        measured = ch.phase_rows(shifts, block, period)
        assert measured == pytest.approx(period * rows * PS / charge, rel=1e-9, abs=1e-12)
        assert measured.mean(axis=0) == pytest.approx(ch.block_sensitivity(shifts, block, period, 0.0), rel=1e-9)


def test_phase_rows_refuse_a_garbled_or_short_block():
    period, charge = 250 * PS, 1e-17
    block = ch.Block("a", "x.a", "xkick", charge, "line", 2, ch.LINE_KICK_CYCLES + 1)
    shifts = phase_block(9, np.full((ch.KICKS, 2), 0.2 * PS))
    shifts[12, 1] = np.nan
    with pytest.raises(MeasurementError, match="missing"):
        ch.phase_rows(shifts, block, period)
    with pytest.raises(MeasurementError, match="missing"):
        ch.phase_rows(shifts[:15], block, period)
    with pytest.raises(MeasurementError, match="against phase"):
        ch.phase_rows(phase_block(9, np.zeros((ch.KICKS, 2))), ch.Block("a", "x.a", "xkick", charge, "line", 2, 2),
                      period)


def test_noise_sources_need_every_node_against_phase():
    noise = {"sensitivity": {"xs1.a": np.zeros(6)}, "phases": {}}
    with pytest.raises(MeasurementError, match="against phase"):
        ch.kicked_rows(noise, ["xs1.a"])
    noise["phases"]["xs1.a"] = np.ones((ch.KICKS, 6))
    assert list(ch.kicked_rows(noise, ["xs1.a"])) == ["a"]


def test_kick_blocks_follow_one_another_in_each_copy():
    sources = [("a", "x.a", "xkick", 1e-17, "line"), ("b", "x.b", "xkick", 1e-17, "line"),
               ("vctrl", "vctrl", "xkick", 1e-16, "vctrl"), ("vbn", "vbn", "xkick_vbn", 1e-18, "bias")]
    blocks, cycles = ch.noise_blocks(sources, 6)
    first = ch.NOISE_SETTLE_CYCLES
    line, kick = ch.LINE_KICK_CYCLES, ch.KICK_CYCLES
    clear = ch.LINE_CLEAR_CYCLES
    assert clear >= 1
    assert [block.first for block in blocks] == [first, first + line + 1, first + 2 * line + 2 + clear, first]
    assert [block.length for block in blocks] == [line + 1, line + 1, kick + 6, kick + 6]
    assert cycles == first + 2 * line + clear + kick + 8 + 1


def test_block_sensitivity_sums_kicks_and_reads_a_settled_vctrl():
    period = 250 * PS
    charge = 1e-17
    # the copies start 0.1 ps apart, which does not count
    shifts = np.full((20, 2), 0.1 * PS)
    line = ch.Block("a", "x.a", "xkick", charge, "line", 2, 3)
    shifts[2, 1], shifts[3, 1] = 0.4 * PS, 0.3 * PS
    values = ch.block_sensitivity(shifts, line, period, 0.0)
    assert values == pytest.approx([0.0, period * 0.5 * PS / (ch.KICKS * charge)], abs=1e-12)
    ratio = 0.5
    bias = ch.Block("vbn", "vbn", "xkick_vbn", charge, "bias", 2, 3)
    tailing = np.zeros((20, 1))
    tailing[2:20, 0] = PS * ratio ** np.arange(18)
    assert ch.block_sensitivity(tailing, bias, period, ratio)[0] == pytest.approx(
        period * 2 * PS / (ch.KICKS * charge), rel=1e-9)
    held = ch.Block("vctrl", "vctrl", "xkick", charge, "vctrl", 8, 8)
    settled = 2 * PS
    rising = np.zeros((20, 1))
    rising[8:16, 0] = settled * (1 - ratio ** np.arange(1, 9))
    assert ch.block_sensitivity(rising, held, period, ratio)[0] == pytest.approx(
        period * settled / (ch.KICKS * charge), rel=1e-9)
    broken = np.full((20, 1), np.nan)
    with pytest.raises(MeasurementError, match="missing"):
        ch.block_sensitivity(broken, line, period, 0.0)
    with pytest.raises(MeasurementError, match="missing"):
        ch.block_sensitivity(shifts, ch.Block("a", "x.a", "xkick", charge, "line", 0, 3), period, 0.0)


# LINE
def line_waves(delays, period=250 * PS, cycles=16, stop_tap=None):
    time = np.arange(0, cycles * period, 0.5 * PS)
    waves = {"ck_in": clock(time, period, 50 * PS)}
    start = 50 * PS
    for tap, delay in enumerate(delays):
        start += delay
        wave = clock(time, period, start)
        if stop_tap is not None and tap >= stop_tap:
            wave = np.zeros_like(time)
        waves[f"tap{tap}"] = wave
    return time, waves


def clock(time, period, delay, duty=0.5, edge=10 * PS):
    phase = np.mod(time - delay, period)
    high = duty * period
    wave = np.where(phase < edge, phase / edge, np.where(phase < high, 1.0,
                    np.where(phase < high + edge, 1 - (phase - high) / edge, 0.0)))
    return VDD * np.where(time >= delay, np.clip(wave, 0, 1), 0.0)


def single_segment(monkeypatch, cycles):
    monkeypatch.setattr(ch, "SEGMENTS", ((4.0e9, cycles),))


def test_line_delay_of_a_clean_line(monkeypatch):
    single_segment(monkeypatch, 6)
    time, waves = line_waves([60 * PS, 70 * PS, 70 * PS, 70 * PS, 70 * PS])
    rises = 50 * PS + 250 * PS * np.arange(8)
    result = ch.line_delays(time, waves, rises - 5 * PS, np.array([0] * 6 + [1, 1]), VDD)
    assert result["delay"][0] == pytest.approx(280 * PS, abs=0.2 * PS)
    assert result["walk"][0] == pytest.approx(0.0, abs=1e-3)


def test_a_line_that_stops_gets_nan(monkeypatch):
    single_segment(monkeypatch, 6)
    time, waves = line_waves([60 * PS, 70 * PS, 70 * PS, 70 * PS, 70 * PS], stop_tap=3)
    rises = 50 * PS + 250 * PS * np.arange(8)
    result = ch.line_delays(time, waves, rises - 5 * PS, np.array([0] * 6 + [1, 1]), VDD)
    assert math.isnan(result["delay"][0])


def test_a_run_too_short_for_the_last_edge_asks_for_more(monkeypatch):
    single_segment(monkeypatch, 6)
    time, waves = line_waves([60 * PS, 100 * PS, 100 * PS, 100 * PS, 100 * PS], cycles=7)
    rises = 50 * PS + 250 * PS * np.arange(7)
    assert ch.line_delays(time, waves, rises - 5 * PS, np.array([0] * 6 + [1]), VDD) is None


def test_lock_point_follows_the_band_search():
    points = np.array([0.14, 0.21, 0.28, 0.35, 0.42, 0.49, 0.56])
    # 1/D linear in vctrl, so the lock point and Kdl are known exactly; band 0 spans the
    # period at its slow end, but the search starts below the first band slower than T
    curves = [1 / (3.9e9 + 2.0e9 * points), 1 / (2.6e9 + 4e9 * points), 1 / (1.5e9 + 3e9 * points)]
    curves += [1 / (1.0e9 + 2e9 * points)] * 5
    band, vctrl, kdl = ch.lock_point(points, curves, 250 * PS)
    assert band == 1
    assert vctrl == pytest.approx((4e9 - 2.6e9) / 4e9)
    assert kdl == pytest.approx(4e9 * (250 * PS) ** 2)


def test_no_band_at_the_period_fails():
    points = [0.14, 0.21, 0.28]
    curves = [[200 * PS, 190 * PS, 180 * PS]] * 8
    with pytest.raises(SimulationError, match="no band"):
        ch.lock_point(points, curves, 250 * PS)


# NOISE ASSEMBLY
def test_stage_vectors_move_along_the_taps():
    values = np.array([0.0, 1.0, 1.1, 1.2, 1.3, 1.4])
    assert ch.stage_vector(values, 1) == [0.0, 1.0, 1.1, 1.2, 1.3]
    assert ch.stage_vector(values, 3) == [0.0, 0.0, 0.0, 1.0, 1.1]
    assert ch.stage_vector(values, 0) == [1.0, 1.1, 1.2, 1.3, 1.4]


def test_device_sensitivity_is_drain_less_source():
    elements, _ = ch.subckt_elements(STAGE)
    isf = {"mid": np.array([0.0, 2.0]), "nsource": np.array([0.0, 0.5])}
    switch = next(element for element in elements if element.name == "nswitchn")
    starving = next(element for element in elements if element.name == "nstarven")
    assert list(ch.device_sensitivity(isf, switch)) == [0.0, 1.5]
    assert list(ch.device_sensitivity(isf, starving)) == [0.0, 0.5]


def test_fixture_copies_a_device_at_its_bias_point():
    elements, _ = ch.subckt_elements(STAGE)
    terminals = {"drain": 0.1, "gate": 0.45, "source": 0.0, "bulk": 0.0}
    lines = ch.fixture_lines(3, elements[3], terminals)
    assert "nfixture3 drain3 gate3 source3 bulk3 nmos_rvt l=300n nfin=20" in lines
    assert "vfeed3 feed3 0 0.100000" in lines
    resistor = ch.fixture_lines(4, elements[-1], {"drain": 0.7, "source": 0.6})
    assert "rfixture4 drain4 source4 {10k*res_scale}" in resistor


def test_schedule_runs_dependencies_first_and_stops_on_failure():
    seen = []
    jobs = {"a": ((), lambda r: seen.append("a") or 1), "b": (("a",), lambda r: r["a"] + 1),
            "c": (("b",), lambda r: r["b"] * 10)}
    results = ch.run_graph(jobs, ["c", "b", "a"], 2)
    assert results == {"a": 1, "b": 2, "c": 20}

    def broken(results):
        raise MeasurementError("no edge")

    with pytest.raises(MeasurementError, match="no edge"):
        ch.run_graph({"a": ((), broken), "b": (("a",), lambda r: 0)}, ["a", "b"], 2)
    with pytest.raises(SimulationError, match="wait"):
        ch.run_graph({"a": (("b",), lambda r: 0), "b": (("a",), lambda r: 0)}, ["a", "b"], 2)


# DUTY PATH AND DETECTOR FIGURES
def test_detector_figures_from_a_known_first_order_step():
    period = 250 * PS
    tau = 1.0 * NS
    time = np.arange(0, 14 * NS, 1 * PS)
    step_after = 2.125 * NS
    duty = np.where(time > 2.25 * NS, 0.53, 0.5)
    out0 = clock(time, period, 0.0, duty=0.5)
    later = time > 2.25 * NS
    out0[later] = clock(time[later], period, 0.0, duty=0.53)
    out180 = clock(time, period, period / 2, duty=0.5)
    out180[later] = clock(time[later], period, period / 2, duty=0.53)
    # dd_a follows the average of the two outputs' duties through one pole
    step = 0.35 * 0.06
    start = 2.25 * NS + 0.53 * period
    dd_a = VDD / 2 + np.where(time > start, step * (1 - np.exp(-(time - start) / tau)), 0.0)
    waves = {"out0": out0, "out180": out180, "dd_a": dd_a, "dd_ref": np.full_like(time, VDD / 2)}
    figures = ch.detector_figures(time, waves, step_after, period, VDD)
    assert figures["gain"] == pytest.approx(0.35, rel=0.02)
    assert figures["tau"] == pytest.approx(tau, rel=0.03)


def test_detector_without_a_step_fails():
    period = 250 * PS
    time = np.arange(0, 4 * NS, 1 * PS)
    waves = {"out0": clock(time, period, 0.0), "out180": clock(time, period, period / 2),
             "dd_a": np.full_like(time, VDD / 2), "dd_ref": np.full_like(time, VDD / 2)}
    with pytest.raises(MeasurementError):
        ch.detector_figures(time, waves, 2.125 * NS, period, VDD)


def test_mux_time_constants_at_the_decisions():
    period = 2 * NS
    time = np.arange(0, 30 * NS, 5 * PS)
    taus = (1.5 * NS, 0.6 * NS)
    changes = (5.1 * NS, 17.1 * NS)
    levels = (0.0, 0.08, -0.02)
    difference = np.full_like(time, levels[0])
    select = np.zeros_like(time)
    for index, (change, tau) in enumerate(zip(changes, taus)):
        after = time >= change + 20 * PS
        start = levels[index]
        difference[after] = levels[index + 1] + (start - levels[index + 1]) * np.exp(
            -(time[after] - change - 20 * PS) / tau)
        select[after] = VDD * ((index + 1) % 2)
    comparator = clock(time, period, 50 * PS)
    waves = {"inp": VDD / 2 + difference / 2, "inn": VDD / 2 - difference / 2, "comp_clk": comparator,
             "mon_sel1": select, "mon_sel0": np.zeros_like(time)}
    found = ch.mux_taus(time, waves, [change - 10 * PS for change in changes], period, VDD)
    assert found == pytest.approx(list(taus), rel=0.03)


def pfd_waves(offsets, rises, period, reset=15 * PS, gain=1.0):
    time = np.arange(0, rises[-1] + period, 0.5 * PS)
    ref = np.zeros_like(time)
    fb = np.zeros_like(time)
    up = np.zeros_like(time)
    dn = np.zeros_like(time)
    for rise, offset in zip(rises[:-1], offsets[:-1]):
        ref += clock(time - rise, period * 100, 40 * PS, duty=0.004) * (time >= rise)
        fb += clock(time - rise - offset, period * 100, 40 * PS, duty=0.004) * (time >= rise + offset)
        first = rise + 40 * PS + min(0.0, offset)
        up += VDD * ((time > rise + 40 * PS) & (time < first + abs(offset) * gain + reset + (offset < 0) * 0))
        dn += VDD * ((time > rise + 40 * PS + offset) & (time < first + abs(offset) * gain + reset))
    return time, {"ref": np.clip(ref, 0, VDD), "fb": np.clip(fb, 0, VDD), "up": np.clip(up, 0, VDD),
                  "upb": VDD - np.clip(up, 0, VDD), "dn": np.clip(dn, 0, VDD), "dnb": VDD - np.clip(dn, 0, VDD)}


def test_pfd_figures_of_a_known_detector():
    period = 250 * PS
    rises, offsets, segments, _ = ch.pfd_schedule(period)
    time, waves = pfd_waves(offsets, rises, period)
    figures = ch.pfd_figures(time, waves, rises, offsets, segments, period, VDD)
    assert figures["gain"] == pytest.approx(1.0, abs=0.03)
    assert figures["offset"] == pytest.approx(0.0, abs=0.3 * PS)
    assert figures["reset"] == pytest.approx(15 * PS, abs=0.5 * PS)
    assert figures["blind"] == pytest.approx(15 * PS, abs=1 * PS)


def test_swapped_up_and_dn_fail():
    period = 250 * PS
    rises, offsets, segments, _ = ch.pfd_schedule(period)
    time, waves = pfd_waves(offsets, rises, period)
    swapped = dict(waves, up=waves["dn"], upb=waves["dnb"], dn=waves["up"], dnb=waves["upb"])
    with pytest.raises(MeasurementError, match="sign"):
        ch.pfd_figures(time, swapped, rises, offsets, segments, period, VDD)


# SOLVER LOGS
def test_a_singular_step_inside_source_stepping_is_accepted(cases):
    assert ch.stepped_through_singular(cases / "characterise_singular_stepped.log")


def test_a_singular_first_try_of_a_dc_point_solved_by_stepping_is_accepted(tmp_path):
    log = tmp_path / "pump.log"
    log.write_text("Note: Starting source stepping\nNote: Source stepping completed\n"
                   "Warning: singular matrix:  check nodes n.xpreset.ngatep#di and vpreset#branch\n"
                   "Note: Starting source stepping\nNote: Source stepping completed\n"
                   "Note: Simulation executed from .control section\n")
    assert ch.stepped_through_singular(log)


def test_a_singular_matrix_elsewhere_or_a_failed_run_is_not(cases, tmp_path):
    text = (cases / "characterise_singular_stepped.log").read_text()
    late = tmp_path / "late.log"
    late.write_text(text + "Warning: singular matrix:  check node xs1.mid1\n")
    assert not ch.stepped_through_singular(late)
    failed = tmp_path / "failed.log"
    failed.write_text(text.replace("Note: Source stepping completed", "Warning: source stepping failed"))
    assert not ch.stepped_through_singular(failed)
    aborted = tmp_path / "aborted.log"
    aborted.write_text(text + "doAnalyses: TRAN:  Timestep too small\n")
    assert not ch.stepped_through_singular(aborted)
    assert not ch.stepped_through_singular(tmp_path / "none.log")


# COLD START
def test_a_cold_start_holds_back_every_setup_waveform():
    setup = (".param vctrl=0.3\nvclock clock 0 pwl(0 {0*vdd} 50p {1*vdd})\n"
             "ikick0 0 xkick.mid pwl(0 0 10e-12 1e-6 20e-12 0)\n")
    cold = ch.cold_start(setup, 2.5 * NS)
    lines = cold.splitlines()
    assert lines[0] == ".param vctrl=0.3"
    assert lines[1].endswith(") td=2.500000e-09") and "td" not in lines[2]
    assert lines[2] == "ikick0 0 xkick.mid pwl(0 0 2.500000e-09 0 2.510000e-09 1e-6 2.520000e-09 0)"
    assert "cold_start=1" in lines[3] and "start_delay=2.500000e-09" in lines[3]
    warm = ch.cold_start(setup, 0.0)
    assert "td=" not in warm and "cold_start=0" in warm and "start_delay=0.000000e+00" in warm


def test_a_cold_run_drops_its_settling(tmp_path):
    table = tmp_path / "run.dat"
    table.write_text(" time v(tap0) time\n" + "".join(f" {k * 1e-10:.6e} {k * 0.1:.6e} {k * 1e-10:.6e}\n"
                                                     for k in range(10)))
    time, waves = ch.read_run(table, ("tap0",), 0.35 * NS)
    assert time[0] == pytest.approx(0.05 * NS) and time[-1] == pytest.approx(0.55 * NS)
    assert waves["tap0"][0] == pytest.approx(0.4) and waves["tap0"].size == time.size == 6
    time, waves = ch.read_run(table, ("tap0",), 0.0)
    assert time.size == 10
    with pytest.raises(MeasurementError, match="ends before"):
        ch.read_run(table, ("tap0",), 2 * NS)


def fake_runs(monkeypatch, failing):
    """run_deck that fails with an operating point error unless the setup starts cold."""
    texts = []

    def run_deck(folder, deck, name, setup, costs):
        text = setup(folder)
        texts.append(text)
        if failing and "cold_start=1" not in text:
            raise SimulationError(f"{name}: 'Error: Transient op failed, timestep too small' in {name}.log")

    monkeypatch.setattr(ch, "run_deck", run_deck)
    return texts


def test_a_line_deck_without_an_operating_point_starts_cold(monkeypatch, tmp_path):
    texts = fake_runs(monkeypatch, True)
    costs = ch.Costs()
    assert ch.run_transient(tmp_path, "line", "line_b0", lambda path, step: "", costs) == ch.COLD_SETTLE
    assert len(texts) == 2 and "cold_start=0" in texts[0] and "cold_start=1" in texts[1]
    assert ch.run_transient(tmp_path, "dca", "dca", lambda path, step: "", costs) == ch.COLD_SETTLE
    assert len(texts) == 3 and "cold_start=1" in texts[2]
    held = ".ic v(xref.vctrl)=0.300000"
    ch.run_transient(tmp_path, "noise_line", "noise_line", lambda path, step: "", costs, [held])
    assert held in texts[-1]


def test_a_deck_with_an_operating_point_or_outside_the_line_stays_warm(monkeypatch, tmp_path):
    texts = fake_runs(monkeypatch, False)
    held = ".ic v(xref.vctrl)=0.300000"
    assert ch.run_transient(tmp_path, "noise_line", "noise_line", lambda path, step: "", ch.Costs(), [held]) == 0.0
    assert "cold_start=0" in texts[-1] and held not in texts[-1]
    texts = fake_runs(monkeypatch, True)
    with pytest.raises(SimulationError, match="no run completes"):
        ch.run_transient(tmp_path, "mux", "mux", lambda path, step: "", ch.Costs())
    assert len(texts) == len(ch.SOLVER_OPTIONS) and not any("cold_start" in text for text in texts)


def test_kicks_split_so_that_both_copies_end_together():
    # eight line nodes of 21 cycles, bias and vctrl blocks of four and a quiet cycle before
    # them: four line nodes move, so xkick ends after 4 * 21 + 1 + 4 cycles with vctrl and
    # xkick_bias after 4 * 21 + 1 + 8
    assert ch.LINE_KICK_CYCLES + 1 == 21 and ch.LINE_CLEAR_CYCLES == 1
    assert ch.kick_split(8, 3) == 4
    # with two line nodes one moves, 22 + 7 against 22 + 14, where none would give 43 + 7
    assert ch.kick_split(2, 6) == 1
    assert ch.kick_split(0, 6) == 0


def test_a_cold_deck_that_stalls_runs_with_a_tighter_charge_tolerance(monkeypatch, tmp_path):
    texts = []

    def run_deck(folder, deck, name, setup, costs):
        texts.append(setup(folder))
        if ch.TIGHT not in texts[-1]:
            raise SimulationError(f"{name}: 'Timestep too small; time = 3.5e-09' in {name}.log")

    monkeypatch.setattr(ch, "run_deck", run_deck)
    costs = ch.Costs(cold=True)
    assert ch.run_transient(tmp_path, "line", "line_b1", lambda path, step: "", costs) == ch.COLD_SETTLE
    assert len(texts) == len(ch.STEPS) + 1 and all("cold_start=1" in text for text in texts)


def test_a_deck_that_keeps_stalling_starts_later_runs_at_the_finer_step(monkeypatch, tmp_path):
    steps = []

    def run_deck(folder, deck, name, setup, costs):
        steps.append((deck, float(re.search(r"step=(\S+)", setup(folder)).group(1))))
        if deck == "line" and steps[-1][1] > 0.6 * PS:
            raise SimulationError(f"{name}: 'Timestep too small; time = 1.7e-10' in {name}.log")

    monkeypatch.setattr(ch, "run_deck", run_deck)
    costs = ch.Costs()

    def setup(path, step):
        return f".param step={step:g}\n"

    for run in range(ch.STALLS_BEFORE_FINER):
        ch.run_transient(tmp_path, "line", f"line_b{run}", setup, costs)
    assert [step for _, step in steps] == [2e-12, 1.25e-12, 0.5e-12] * ch.STALLS_BEFORE_FINER
    steps.clear()
    ch.run_transient(tmp_path, "line", "line_b7", setup, costs)
    assert steps == [("line", 0.5e-12)]
    # another deck keeps its own count
    ch.run_transient(tmp_path, "dca", "dca", setup, costs)
    assert steps[-1] == ("dca", 2e-12)


def test_impulse_deck_at_the_lock_point_gives_its_delay():
    full = np.array([249.0e-12, 251.0e-12, math.nan, 250.0e-12])
    assert ch.at_lock_point(full, 250e-12) == pytest.approx(250.0e-12, rel=1e-12, abs=0)


def test_impulse_deck_away_from_the_lock_point_fails():
    with pytest.raises(MeasurementError, match="away from the lock point"):
        ch.at_lock_point(np.array([358e-12, 360e-12]), 250e-12)
    with pytest.raises(MeasurementError, match="away from the lock point"):
        ch.at_lock_point(np.array([230e-12, 231e-12]), 250e-12)


def test_impulse_deck_without_a_delay_fails():
    with pytest.raises(MeasurementError, match="no tap0 to tap4 delay"):
        ch.at_lock_point(np.array([math.nan, math.nan]), 250e-12)
    with pytest.raises(MeasurementError, match="no tap0 to tap4 delay"):
        ch.at_lock_point(np.array([]), 250e-12)


def test_impulse_parts_take_every_node_once_in_runs_of_nearly_equal_size():
    nodes = [(f"n{k}", "xs1") for k in range(8)]
    assert [len(ch.part_nodes(nodes, part, 2)) for part in range(2)] == [4, 4]
    assert [len(ch.part_nodes(nodes[:7], part, 2)) for part in range(2)] == [4, 3]
    assert sum((ch.part_nodes(nodes, part, 3) for part in range(3)), []) == nodes
    with pytest.raises(SimulationError, match="cannot fill"):
        ch.part_nodes(nodes[:1], 1, 2)


def test_impulse_parts_merge_and_refuse_a_source_kicked_twice():
    first = {"sensitivity": {"a": 1.0}, "phases": {"a": 2.0}, "full_line_delay": 249e-12, "floor": 0.01e-12}
    second = {"sensitivity": {"b": 3.0}, "phases": {}, "full_line_delay": 251e-12, "floor": 0.03e-12}
    merged = ch.merged_noise([first, second])
    assert merged["sensitivity"] == {"a": 1.0, "b": 3.0} and merged["phases"] == {"a": 2.0}
    assert merged["full_line_delay"] == pytest.approx(250e-12) and merged["floor"] == pytest.approx(0.03e-12)
    merged = ch.merged_noise([second, first])
    assert merged["full_line_delay"] == pytest.approx(250e-12) and merged["floor"] == pytest.approx(0.03e-12)
    with pytest.raises(MeasurementError, match="same sources"):
        ch.merged_noise([first, first])
    head = ch.merged_noise([{"sensitivity": {"x": 1.0}, "phases": {}}, {"sensitivity": {"y": 2.0}, "phases": {}}])
    assert "full_line_delay" not in head and set(head["sensitivity"]) == {"x", "y"}
