import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))

import quadrature  # noqa: E402
from gelid_quad import quadrature_measure as qm  # noqa: E402
from gelid_quad.measure import MeasurementError  # noqa: E402

PS = 1e-12
T = 312.5 * PS
CYCLES = 8
VDD = 0.7
ERRORS = np.array([0.4, -0.3, 0.2, -0.3]) * PS  # the four spacing errors, which add to zero
DUTIES = np.array([0.498, 0.503, 0.501, 0.495])


def edges(errors=ERRORS, duties=DUTIES, cycles=CYCLES + 2, start=1e-9):
    offsets = np.concatenate(([0.0], np.cumsum(T / 4 + errors[:3])))
    rises = [start + offset + T * np.arange(cycles) for offset in offsets]
    falls = [rise + duty * T for rise, duty in zip(rises, duties)]
    return rises, falls


# SPACINGS

def test_known_spacings_and_duties():
    rises, falls = edges()
    spacings = qm.cycle_spacings(rises, T, CYCLES)
    assert spacings.shape == (CYCLES, 4)
    assert qm.spacing_errors(spacings, T) == pytest.approx(ERRORS, abs=1e-6 * PS)
    assert [qm.duty(rise, fall, CYCLES) for rise, fall in zip(rises, falls)] == pytest.approx(DUTIES, abs=1e-9)


def test_the_last_spacing_runs_to_the_next_cycle():
    # out270 late by 1 ps lengthens 180-270 and shortens 270-0 of the next cycle
    rises, _ = edges(errors=np.zeros(4))
    rises[3] = rises[3] + 1 * PS
    assert qm.spacing_errors(qm.cycle_spacings(rises, T, CYCLES), T) == pytest.approx(
        np.array([0, 0, 1, -1]) * PS, abs=1e-6 * PS)


def test_a_late_phase_has_the_sign_of_its_delay():
    rises, _ = edges(errors=np.zeros(4))
    rises[1] = rises[1] + 0.5 * PS
    assert qm.spacing_errors(qm.cycle_spacings(rises, T, CYCLES), T) == pytest.approx(
        np.array([0.5, -0.5, 0, 0]) * PS, abs=1e-6 * PS)


def test_swapped_outputs_fail():
    rises, _ = edges()
    with pytest.raises(MeasurementError):
        qm.cycle_spacings([rises[0], rises[2], rises[1], rises[3]], T, CYCLES)


def test_falling_edges_in_place_of_rising_ones_fail():
    rises, falls = edges()
    with pytest.raises(MeasurementError):
        qm.cycle_spacings([rises[0], falls[1], rises[2], rises[3]], T, CYCLES)


def test_a_missing_edge_fails():
    rises, _ = edges()
    rises[2] = np.delete(rises[2], 4)
    with pytest.raises(MeasurementError):
        qm.cycle_spacings(rises, T, CYCLES)


@pytest.mark.parametrize("output", [0, 3])
def test_truncated_edges_fail(output):
    rises, _ = edges(cycles=CYCLES)
    with pytest.raises(MeasurementError):
        qm.cycle_spacings(rises if output == 0 else [*rises[:3], rises[3][:-1]], T, CYCLES)


@pytest.mark.parametrize("garble", ["nan", "unsorted", "empty"])
def test_garbled_edges_fail(garble):
    rises, _ = edges()
    if garble == "nan":
        rises[1][3] = np.nan
    elif garble == "unsorted":
        rises[1][[3, 4]] = rises[1][[4, 3]]
    else:
        rises[2] = np.array([])
    with pytest.raises(MeasurementError):
        qm.cycle_spacings(rises, T, CYCLES)


def test_a_wrong_output_count_fails():
    rises, _ = edges()
    with pytest.raises(MeasurementError):
        qm.cycle_spacings(rises[:3], T, CYCLES)


def test_duty_with_a_missing_or_extra_fall_fails():
    rises, falls = edges()
    with pytest.raises(MeasurementError):
        qm.duty(rises[0], np.delete(falls[0], 2), CYCLES)
    with pytest.raises(MeasurementError):
        qm.duty(rises[0], np.sort(np.append(falls[0], falls[0][2] + 10 * PS)), CYCLES)


# STATIC ERROR

@pytest.mark.parametrize("phi", [0.35 * PS, -0.6 * PS])
def test_static_error_is_fb_less_ref_less_a_period(phi):
    ref = 1e-9 + T * np.arange(12)
    fb = ref + T + phi
    assert qm.static_errors(ref[:CYCLES], fb, T) == pytest.approx(np.full(CYCLES, phi), abs=1e-6 * PS)


def test_a_fb_edge_far_from_its_place_fails():
    ref = 1e-9 + T * np.arange(12)
    with pytest.raises(MeasurementError):
        qm.static_errors(ref[:CYCLES], ref + T / 2, T)


def test_phi_split_gives_phi_its_share():
    # a line locked at D = T + phi with equal stages spaces its outputs (T + phi)/4 apart
    phi = 0.8 * PS
    errors = np.array([phi / 4, phi / 4, phi / 4, -3 * phi / 4])
    share, rest = qm.phi_split(errors, phi)
    assert share == pytest.approx(errors, abs=1e-9 * PS)
    assert rest == pytest.approx(np.zeros(4), abs=1e-9 * PS)


def test_halves_drift():
    values = np.concatenate((np.zeros(4), np.full(4, 0.2 * PS)))
    assert qm.halves_drift(values) == pytest.approx(0.2 * PS, abs=1e-9 * PS)
    with pytest.raises(MeasurementError):
        qm.halves_drift([np.nan, 1.0])


# ZERO CHARGE

def test_zero_charge_between_two_levels():
    index, weight = qm.zero_charge([0.30, 0.31, 0.32], [4.0, 1.0, -2.0])
    assert (index, weight) == (1, pytest.approx(1 / 3))


@pytest.mark.parametrize("levels, charges", [
    ([0.30, 0.31], [1.0, 2.0]),  # one sign
    ([0.31, 0.30], [1.0, -1.0]),  # falling levels
    ([0.30], [0.0]),  # one run
    ([0.30, 0.31], [1.0, np.nan]),
])
def test_zero_charge_refusals(levels, charges):
    with pytest.raises(MeasurementError):
        qm.zero_charge(levels, charges)


def test_next_level_reaches_past_the_zero():
    # charge 1 - 100 (v - 0.30) is zero at 0.31; the spacing is 4 mV, so one more run at 0.312
    assert qm.next_level([0.296, 0.300], [1.4, 1.0], 0.02) == pytest.approx(0.312)
    assert qm.next_level([0.320, 0.324], [-1.0, -1.4], 0.02) == pytest.approx(0.308)
    with pytest.raises(MeasurementError):
        qm.next_level([0.296, 0.300], [1.4, 1.0], 0.005)


def test_settled_charge_ends_a_geometric_tail():
    charges = -14.6e-18 + 7e-18 * 0.84 ** np.arange(9)
    value, tail = qm.settled_charge(charges, 0.05e-18, 10e-18)
    assert value == pytest.approx(-14.6e-18, rel=1e-9)
    assert tail == pytest.approx(-14.6e-18 - charges.mean(), rel=1e-9)


def test_a_settled_charge_is_its_last_block():
    charges = np.array([1.0, 1.1, 1.0, 1.02, 1.0, 1.01, 1.01, 1.0, 1.02]) * 1e-18
    value, _ = qm.settled_charge(charges, 0.05e-18, 10e-18)
    assert value == pytest.approx(np.mean(charges[6:]))


def test_scatter_under_the_floor_counts_as_settled():
    # block means +70.06, +70.24 and +70.49 aC, from a settled run at 5.0 GHz
    charges = np.repeat([70.06, 70.24, 70.49], 3) * 1e-18
    value, _ = qm.settled_charge(charges, 0.5e-18, 10e-18)
    assert value == pytest.approx(70.49e-18)


def test_a_long_tail_counts_as_unsettled():
    charges = 60e-18 * 0.8 ** np.arange(9)
    with pytest.raises(qm.Unsettled, match="more than 10 aC"):
        qm.settled_charge(charges, 0.05e-18, 10e-18)


@pytest.mark.parametrize("charges", [
    np.arange(9) * 1e-18,  # a steady ramp
    np.array([0, 1, 0, 1, 0, 1, 0, 1, 0]) * 1e-18 + np.repeat([0, 2, 1], 3) * 1e-18,  # swings
])
def test_a_charge_that_does_not_settle_is_unsettled(charges):
    with pytest.raises(qm.Unsettled):
        qm.settled_charge(charges, 0.05e-18, 10e-18)


@pytest.mark.parametrize("charges", [np.ones(8) * 1e-18, np.append(np.ones(8), np.nan) * 1e-18])
def test_garbled_charges_fail(charges):
    with pytest.raises(MeasurementError) as caught:
        qm.settled_charge(charges, 0.05e-18, 10e-18)
    assert not isinstance(caught.value, qm.Unsettled)


def test_interpolated_figures():
    first = {"phi": 1.0, "duties": np.array([0.5, 0.4])}
    second = {"phi": 3.0, "duties": np.array([0.7, 0.4])}
    middle = qm.interpolated(first, second, 0.25)
    assert middle["phi"] == pytest.approx(1.5)
    assert middle["duties"] == pytest.approx([0.55, 0.4])
    with pytest.raises(MeasurementError):
        qm.interpolated(first, second, 1.5)
    with pytest.raises(MeasurementError):
        qm.interpolated(first, {"phi": 3.0}, 0.5)


def test_pfd_offset_known_answer():
    # net width 1.2 (e - 0.3 ps)
    errors = np.array([-2.0, 1.0, 4.0]) * PS
    offset, gain = qm.pfd_offset(errors, 1.2 * (errors - 0.3 * PS))
    assert offset == pytest.approx(0.3 * PS, abs=1e-6 * PS)
    assert gain == pytest.approx(1.2)
    with pytest.raises(MeasurementError):
        qm.pfd_offset(errors, -errors)
    with pytest.raises(MeasurementError):
        qm.pfd_offset(errors[:1], errors[:1])


def test_linearity_of_the_inner_run():
    assert qm.linearity([0.0, 1.0, 2.0], [0.0, 1.1, 2.0]) == pytest.approx(0.1)


# SUMMARY

def results():
    return [{"seed": seed, "spacing_errors": np.array(errors) * PS}
            for seed, errors in ((1, [0.1, -0.2, 0.3, -0.2]), (2, [-1.3, 0.4, 0.4, 0.5]), (3, [0.2, 0.9, -0.6, -0.5]))]


def test_worst_spacing_and_seeds():
    worst, index = qm.worst_spacing(results())
    assert (worst["seed"], index) == (2, 0)
    assert qm.worst_seeds(results(), 2) == [2, 3]
    with pytest.raises(MeasurementError):
        qm.worst_seeds(results(), 4)


def test_duty_spread():
    assert qm.duty_spread(DUTIES) == pytest.approx(0.008)
    with pytest.raises(MeasurementError):
        qm.duty_spread(DUTIES[:3])


# THE BENCH'S MEASUREMENT OF ONE RUN

def trapezoids(time, rises, falls, edge=10 * PS):
    points = [(0.0, 0.0)]
    for rise, fall in zip(rises, falls):
        points += [(rise - edge / 2, 0.0), (rise + edge / 2, VDD), (fall - edge / 2, VDD), (fall + edge / 2, 0.0)]
    times, levels = zip(*points)
    return np.interp(time, times, levels)


def run_waves(phi=0.25 * PS, up_width=20 * PS, dn_width=18 * PS, current=2e-6, drift=0.0, decay=0.0):
    start = quadrature.FIRST + quadrature.SETTLE - 0.4 * T
    time = np.arange(0, start + 14 * T, 0.25 * PS)
    count = 13
    ref = start + T * np.arange(count)
    fb = ref + phi  # tap4 from the edge one period earlier lands phi after ref
    fb = fb + drift * np.arange(count)
    rises, falls = edges(start=start + 25 * PS, cycles=count)
    waves = {"tap0": trapezoids(time, ref, ref + T / 2), "tap4": trapezoids(time, fb, fb + T / 2)}
    waves.update({name: trapezoids(time, rise, fall) for name, rise, fall in zip(qm.OUTPUTS, rises, falls)})
    waves["up"] = trapezoids(time, ref + 30 * PS, ref + 30 * PS + up_width)
    waves["dn"] = trapezoids(time, fb + 30 * PS, fb + 30 * PS + dn_width)
    waves["upb"] = VDD - waves["up"]
    waves["dnb"] = VDD - waves["dn"]
    waves["ictrl"] = current + decay * np.exp(-(time - start) / (1.7e-9))
    waves["vbuf"] = np.full(time.size, 0.35)
    return time, waves


def test_one_run_known_answer():
    time, waves = run_waves()
    figures = quadrature.measured(time, waves, T, VDD, 0.35)
    assert figures["phi"] == pytest.approx(0.25 * PS, abs=1e-3 * PS)
    assert figures["net"] == pytest.approx(2 * PS, abs=1e-3 * PS)
    assert figures["charge"] == pytest.approx(2e-6 * T, rel=1e-6)
    assert figures["spacing_errors"] == pytest.approx(ERRORS, abs=1e-3 * PS)
    assert figures["duties"] == pytest.approx(DUTIES, abs=1e-5)
    assert figures["level"] == 0.35


def test_the_pump_charge_is_taken_at_the_end_of_its_tail():
    time, waves = run_waves(decay=0.04e-6)
    figures = quadrature.measured(time, waves, T, VDD, 0.35)
    assert figures["charge"] == pytest.approx(2e-6 * T, rel=1e-3)
    assert figures["tail"] < 0


def test_a_drifting_run_fails():
    time, waves = run_waves(drift=0.05 * PS)
    with pytest.raises(MeasurementError, match="moves"):
        quadrature.measured(time, waves, T, VDD, 0.35)


def test_a_run_that_ends_early_fails():
    time, waves = run_waves()
    keep = time < quadrature.FIRST + quadrature.SETTLE + 5 * T
    with pytest.raises(MeasurementError):
        quadrature.measured(time[keep], {name: wave[keep] for name, wave in waves.items()}, T, VDD, 0.35)


# BRACKETS AND THE ZERO-CHARGE POINT

def fake_run(zero, slope=-1e-13):
    """A run whose charge is slope (v - zero) a cycle and whose figures move linearly with v."""
    def run(key, level):
        offset = level - zero
        return {"level": level, "charge": slope * offset, "phi": -0.6e-9 * offset + 0.2 * PS,
                "net": -0.72e-9 * offset, "spacing_errors": ERRORS + offset * 1e-10 * np.array([1, 1, 1, -3]),
                "duties": DUTIES + offset, "drift": 0.0}
    return run


def test_the_zero_charge_point_and_its_figures():
    with ThreadPoolExecutor(max_workers=2) as pool:
        runs, unsettled = quadrature.runs_to_zero(pool, fake_run(0.352), {(3.2e9, 1): [0.348, 0.356]})
    assert unsettled == {}
    result = quadrature.at_zero(1, 3.2e9, runs[3.2e9, 1])
    assert result["vctrl"] == pytest.approx(0.352)
    assert result["phi"] == pytest.approx(0.2 * PS, abs=1e-6 * PS)
    assert result["spacing_errors"] == pytest.approx(ERRORS, abs=1e-6 * PS)
    assert result["duties"] == pytest.approx(DUTIES)
    # net = 1.2 (phi - 0.2 ps), so the PFD's own zero lies at 0.2 ps
    assert result["pfd_offset"] == pytest.approx(0.2 * PS, abs=1e-6 * PS)
    assert result["runs"] == 2


def test_a_seed_outside_its_bracket_adds_runs():
    with ThreadPoolExecutor(max_workers=2) as pool:
        runs, _ = quadrature.runs_to_zero(pool, fake_run(0.361), {(3.2e9, 4): [0.348, 0.356]})
    levels = [run["level"] for run in runs[3.2e9, 4]]
    assert len(levels) == 3 and levels[-1] > 0.361
    assert quadrature.at_zero(4, 3.2e9, runs[3.2e9, 4])["vctrl"] == pytest.approx(0.361)


def test_an_unsettled_seed_is_listed_and_takes_no_more_runs():
    settled = fake_run(0.352)
    calls = []

    def run(key, level):
        calls.append(key)
        if key[1] == 7:
            raise qm.Unsettled("seed 7: the charge a cycle is not settling")
        return settled(key, level)

    with ThreadPoolExecutor(max_workers=2) as pool:
        runs, unsettled = quadrature.runs_to_zero(pool, run, {(3.2e9, 7): [0.348, 0.356], (3.2e9, 8): [0.348, 0.356]})
    assert list(runs) == [(3.2e9, 8)]
    assert list(unsettled) == [(3.2e9, 7)] and "not settling" in unsettled[3.2e9, 7]
    assert calls.count((3.2e9, 7)) == 2


def test_a_measured_run_with_a_wandering_charge_is_unsettled():
    time, waves = run_waves(decay=40e-6)
    with pytest.raises(qm.Unsettled, match="vbuf"):
        quadrature.measured(time, waves, T, VDD, 0.35)


def test_a_seed_far_outside_its_bracket_fails():
    with ThreadPoolExecutor(max_workers=2) as pool:
        with pytest.raises(MeasurementError):
            quadrature.runs_to_zero(pool, fake_run(0.5), {(3.2e9, 4): [0.348, 0.356]})
