import sys
from pathlib import Path
from types import SimpleNamespace

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))

import cells  # noqa: E402
from gelid_quad import cells_measure  # noqa: E402
from gelid_quad.measure import MeasurementError  # noqa: E402

PS = 1e-12
VDD = 0.7
STEP = 0.25 * PS
RAMP = 4 * PS
FIRST_LAST = [("first", "last"), ("last", "first")]
WINDOW_KEYS = list(cells.WINDOW_SELECTS)


# BENCH FIGURES

def bench_figures(monkeypatch, duties=None, trips=None):
    """cells.figures with each measurement replaced by a known result.

    duties maps a divider frequency to its cycle duties in percent, trips maps a window
    select to its (rising, falling) trips in volts.
    """
    duties = duties or {}
    trips = trips or {}

    def divider_cycles(time, clock, out, vdd, settle, count):
        return np.full(count, 8), np.asarray(duties.get(time, [50.0] * count))

    monkeypatch.setattr(cells, "cells_measure", SimpleNamespace(
        divider_cycles=divider_cycles,
        offset_sensitivity=lambda *_: 1.0,
        device_sigma=cells_measure.device_sigma,
        resolutions=lambda *_: (0, 120 * PS)))
    monkeypatch.setattr(cells, "measure", SimpleNamespace(
        edges=lambda *_, **__: np.arange(1, 30) * 1e-9, supply_power=lambda *_: 2e-6))
    monkeypatch.setattr(cells, "ramp_trips", lambda *_: (0.4e-3, -0.2e-3))
    monkeypatch.setattr(cells, "comparator_sizes", lambda: {"input_p": 8.0, "latch_np": 4.0, "latch_pp": 4.0})
    shares = {share: key for key, (_, _, share) in cells.WINDOW_SELECTS.items()}
    monkeypatch.setattr(cells, "window_trips",
                        lambda vdd, share, time, waves, ramp: trips.get(shares[share], (1e-3, 0.0)))
    monkeypatch.setattr(cells, "sampler_window_errors", lambda *_: 0)
    monkeypatch.setattr(cells, "vernier_window", lambda *_: (3 * PS, 2 * PS))

    # Each divider run's time stands for its frequency, so the stand-in knows which run it reads.
    results = {f"divider_{frequency / 1e9:.1f}": (frequency, {"in": None, "out": None})
               for frequency, _ in cells.DIVIDER_RUNS}
    names = (["divider_power", "comparator_ramp", "comparator_modes", "sampler_vernier"]
             + [f"comparator_linear_{device}" for device in ("input",) + cells.MATCHED_PAIRS]
             + [f"mux_{key}" for key in cells.WINDOW_SELECTS]
             + [f"sampler_{frequency / 1e9:.1f}" for frequency in cells.SAMPLER_FREQUENCIES])
    waves = {name: np.zeros(3) for name in ("out", "i(vdivider)", "clk", "q", "latch_p", "latch_n")}
    results.update({name: (np.zeros(3), waves) for name in names})
    planned = [(10e-9, fraction, 1) for fraction in cells.COMMON_MODES]
    return cells.figures(VDD, results, None, planned)


def test_bench_figures_of_known_cells(monkeypatch):
    found = bench_figures(monkeypatch)
    assert found["divider_duty_error_3p2ghz_pct"] == pytest.approx(0.0, abs=1e-9)
    assert found["divider_wrong_cycles_5p0ghz"] == 0
    assert found["comparator_trip_mv"] == pytest.approx(0.1)
    assert found["comparator_hysteresis_mv"] == pytest.approx(0.6)
    assert found["mux_window_level_error_pct"] == pytest.approx(100 * 0.5e-3 / VDD)
    assert found["mux_window_hysteresis_mv"] == pytest.approx(1.0)
    assert found["sampler_window_ps"] == pytest.approx(5.0)


@pytest.mark.parametrize("worst, other", FIRST_LAST)
def test_worst_divider_cycle_by_magnitude_in_either_order(monkeypatch, worst, other):
    cycles = [50.0] * cells.DIVIDER_CYCLES
    cycles[0 if worst == "first" else -1] = 46.0
    cycles[0 if other == "first" else -1] = 53.0
    found = bench_figures(monkeypatch, duties={3.2e9: cycles})
    assert found["divider_duty_error_3p2ghz_pct"] == pytest.approx(4.0)
    assert found["divider_duty_error_5p0ghz_pct"] == pytest.approx(0.0, abs=1e-9)


@pytest.mark.parametrize("worst, other", FIRST_LAST)
def test_worst_window_level_by_magnitude_in_either_order(monkeypatch, worst, other):
    keys = {"first": WINDOW_KEYS[0], "last": WINDOW_KEYS[-1]}
    trips = {keys[worst]: (-7e-3, -7e-3), keys[other]: (5e-3, 5e-3)}
    found = bench_figures(monkeypatch, trips=trips)
    assert found[f"mux_{keys[worst]}_error_pct"] == pytest.approx(-100 * 7e-3 / VDD)
    assert found["mux_window_level_error_pct"] == pytest.approx(100 * 7e-3 / VDD)


@pytest.mark.parametrize("worst, other", FIRST_LAST)
def test_worst_window_hysteresis_by_magnitude_in_either_order(monkeypatch, worst, other):
    keys = {"first": WINDOW_KEYS[0], "last": WINDOW_KEYS[-1]}
    trips = {keys[worst]: (-1e-3, 2e-3), keys[other]: (2e-3, 0.0)}
    found = bench_figures(monkeypatch, trips=trips)
    assert found["mux_window_hysteresis_mv"] == pytest.approx(3.0)


# SAMPLER APERTURE

def trapezoid(time, intervals):
    wave = np.zeros_like(time)
    for rise, fall in intervals:
        wave += np.clip((time - rise) / RAMP + 0.5, 0, 1) - np.clip((time - fall) / RAMP + 0.5, 0, 1)
    return wave


def vernier_run(setups_ps, holds_ps, inverted=()):
    """Flops that take new data up to their setup before clk and keep the old from their hold after it.

    Between the two a flop rests at half VDD, which is neither value. A flop in inverted
    stores the complement of its data.
    """
    period = 1 / cells.VERNIER_FREQUENCY
    stop = cells.SAMPLER_FIRST + cells.VERNIER_CYCLES * period
    time = np.arange(round(stop / STEP) + 1) * STEP
    count = cells.VERNIER_CYCLES + 1
    clocks = cells.SAMPLER_FIRST + period * np.arange(count)
    data_rises = cells.SAMPLER_FIRST + cells.VERNIER_START + (period + cells.VERNIER_STEP) * np.arange(count)
    rising_data = trapezoid(time, [(rise, rise + period / 2) for rise in data_rises])
    waves = {"clk": VDD * trapezoid(time, [(clock, clock + period / 2) for clock in clocks])}
    slot = np.clip(np.floor((time - clocks[0] - 0.2 * period) / period).astype(int), 0, count - 1)
    for flop in range(4):
        rising = flop % 2 == 0
        waves[f"d{flop}"] = VDD * (rising_data if rising else 1 - rising_data)
        offsets = data_rises - clocks
        new, old = (VDD, 0.0) if rising else (0.0, VDD)
        levels = np.where(offsets < -setups_ps[flop] * PS, new,
                          np.where(offsets > holds_ps[flop] * PS, old, VDD / 2))
        if flop in inverted:
            levels = VDD - levels
        waves[f"s{flop}"] = levels[slot]
    return time, waves


def test_aperture_of_four_matched_flops():
    time, waves = vernier_run([1.2] * 4, [0.7] * 4)
    setup, hold = cells.vernier_window(VDD, cells.VERNIER_FREQUENCY, time, waves)
    # The sweep steps by 0.5 ps from -20 ps, so the edges land on the next step outwards.
    assert setup / PS == pytest.approx(1.5, rel=1e-4)
    assert hold / PS == pytest.approx(1.0, rel=1e-4)


@pytest.mark.parametrize("worst, other", FIRST_LAST)
def test_worst_flop_aperture_in_either_order(worst, other):
    setups = [1.2] * 4
    holds = [0.7] * 4
    setups[0 if worst == "first" else -1] = 3.2
    holds[0 if worst == "first" else -1] = 2.2
    time, waves = vernier_run(setups, holds)
    setup, hold = cells.vernier_window(VDD, cells.VERNIER_FREQUENCY, time, waves)
    assert setup / PS == pytest.approx(3.5, rel=1e-4)
    assert hold / PS == pytest.approx(2.5, rel=1e-4)


@pytest.mark.parametrize("flop", [0, 3])
def test_a_negative_setup_is_not_the_worst(flop):
    # A flop that takes data arriving 4 ps after clk has the easiest setup, so the largest signed
    # setup is kept rather than the largest in size.
    setups = [1.2] * 4
    holds = [0.7] * 4
    setups[flop], holds[flop] = -4.2, 6.2
    time, waves = vernier_run(setups, holds)
    setup, hold = cells.vernier_window(VDD, cells.VERNIER_FREQUENCY, time, waves)
    assert setup / PS == pytest.approx(1.5, rel=1e-4)
    assert hold / PS == pytest.approx(6.5, rel=1e-4)


@pytest.mark.parametrize("flop", [0, 1])
def test_a_flop_storing_the_complement_fails(flop):
    time, waves = vernier_run([1.2] * 4, [0.7] * 4, inverted=(flop,))
    with pytest.raises(MeasurementError):
        cells.vernier_window(VDD, cells.VERNIER_FREQUENCY, time, waves)


def test_a_garbled_clock_fails():
    time, waves = vernier_run([1.2] * 4, [0.7] * 4)
    waves["clk"][1000] = np.nan
    with pytest.raises(MeasurementError):
        cells.vernier_window(VDD, cells.VERNIER_FREQUENCY, time, waves)
