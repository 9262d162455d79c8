import math
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))

import pump  # noqa: E402
from gelid_quad import spice  # noqa: E402
from gelid_quad.measure import MeasurementError  # noqa: E402

MEAN = 20e-6
VDD = 0.7
FIRST_LAST = [("first", "last"), ("last", "first")]


def pair(mismatch, mean=MEAN):
    """Up and down currents of the given mismatch in percent around mean."""
    return mean * (1 + mismatch / 200), mean * (1 - mismatch / 200)


def currents(changes=None, means=None):
    """By band and level, matched at MEAN unless changes names a mismatch for (band, level)."""
    changes = changes or {}
    means = means or {}
    return {band: {key: pair(changes.get((band, key), 0.0), means.get(band, MEAN)) for key in pump.LEVELS}
            for band in pump.BANDS}


def idle_readings(changes=None):
    values = {band: {**{f"idle_{key}": 0.05e-9 for key in pump.IDLE_LEVELS},
                     **{f"vbuf_{key}": 0.1e-3 for key in pump.IDLE_LEVELS}, "disabled": 0.02e-9}
              for band in pump.IDLE_BANDS}
    for (band, name), value in (changes or {}).items():
        values[band][name] = value
    return values


def ends(order, choices):
    """The first choice for first, the last for last."""
    return choices[0] if order == "first" else choices[-1]


# STATIC FIGURES

def test_static_figures_of_matched_currents():
    means = {band: MEAN * 1.2 ** (7 - band) for band in pump.BANDS}
    figures = pump.static_figures(currents(means=means), idle_readings())
    assert figures["mismatch_pct"] == pytest.approx(0.0, abs=1e-9)
    assert figures["icp_band0_ua"] == pytest.approx(MEAN * 1.2 ** 7 / 1e-6)
    assert figures["icp_ua"] == pytest.approx(figures[f"icp_band{pump.PULSE_BAND}_ua"])
    assert figures["band_ratio"] == pytest.approx(1.2 ** 7)
    assert figures["iup_ua_at_05"] == pytest.approx(figures["idn_ua_at_05"])
    assert figures["idle_na"] == pytest.approx(0.05)
    assert figures["disabled_na"] == pytest.approx(0.02)
    assert figures["vbuf_error_mv"] == pytest.approx(0.1)


@pytest.mark.parametrize("worst, other", FIRST_LAST)
def test_worst_band_mismatch_keeps_its_sign_in_either_order(worst, other):
    bands = {"first": pump.BANDS[0], "last": pump.BANDS[-1]}
    figures = pump.static_figures(currents({(bands[worst], "05"): -3.0, (bands[other], "05"): 2.0}),
                                  idle_readings())
    assert figures["mismatch_pct_at_05"] == pytest.approx(-3.0)
    assert figures["mismatch_pct"] == pytest.approx(3.0)
    assert figures["mismatch_pct_at_02"] == pytest.approx(0.0, abs=1e-9)


@pytest.mark.parametrize("worst, other", FIRST_LAST)
def test_worst_level_mismatch_in_either_order(worst, other):
    levels = {"first": "02", "last": "08"}
    figures = pump.static_figures(currents({(4, levels[worst]): 2.5, (4, levels[other]): -1.5}), idle_readings())
    assert figures["mismatch_pct"] == pytest.approx(2.5)
    assert figures[f"mismatch_pct_at_{levels[worst]}"] == pytest.approx(2.5)
    assert figures[f"mismatch_pct_at_{levels[other]}"] == pytest.approx(-1.5)


@pytest.mark.parametrize("worst, other", FIRST_LAST)
def test_idle_disabled_and_vbuf_worst_by_magnitude_in_either_order(worst, other):
    bands = {"first": pump.IDLE_BANDS[0], "last": pump.IDLE_BANDS[-1]}
    levels = {"first": pump.IDLE_LEVELS[0], "last": pump.IDLE_LEVELS[-1]}
    changes = {
        (bands[worst], f"idle_{levels[worst]}"): -0.4e-9, (bands[other], f"idle_{levels[other]}"): 0.3e-9,
        (bands[worst], "disabled"): -0.2e-9, (bands[other], "disabled"): 0.1e-9,
        (bands[worst], f"vbuf_{levels[worst]}"): -2e-3, (bands[other], f"vbuf_{levels[other]}"): 1e-3,
    }
    figures = pump.static_figures(currents(), idle_readings(changes))
    assert figures["idle_na"] == pytest.approx(0.4)
    assert figures["disabled_na"] == pytest.approx(0.2)
    assert figures["vbuf_error_mv"] == pytest.approx(2.0)


def test_reversed_or_garbled_currents_fail():
    reversed_band = currents()
    up, down = reversed_band[5]["05"]
    reversed_band[5]["05"] = (up, -down)
    with pytest.raises(MeasurementError):
        pump.static_figures(reversed_band, idle_readings())
    garbled = currents()
    garbled[2]["08"] = (math.nan, MEAN)
    with pytest.raises(MeasurementError):
        pump.static_figures(garbled, idle_readings())
    missing = currents()
    del missing[7]
    with pytest.raises(KeyError):
        pump.static_figures(missing, idle_readings())


@pytest.mark.parametrize("name", [f"idle_{pump.IDLE_LEVELS[-1]}", "disabled", f"vbuf_{pump.IDLE_LEVELS[-1]}"])
def test_a_reading_that_is_not_a_number_fails(name):
    with pytest.raises((MeasurementError, ValueError)):
        pump.static_figures(currents(), idle_readings({(pump.IDLE_BANDS[-1], name): math.nan}))


# BENCH FIGURES ACROSS BANDS AND LEVELS

def bench_figures(monkeypatch, capsys, tmp_path, offsets, overshoots, settles):
    """The figures main prints, with every simulation replaced by a known result.

    offsets maps (level, band) to the pulse offset in ps, overshoots and settles map
    a level to the vbuf and servo step figures.
    """
    monkeypatch.setattr(spice, "run_folder", lambda: tmp_path)
    monkeypatch.setattr(spice, "corner_value", lambda name: VDD)
    by_band = currents()
    monkeypatch.setattr(pump, "currents", lambda folder, band: by_band[band])
    monkeypatch.setattr(pump, "idle", lambda folder, band: idle_readings()[band])
    cycles = pump.PULSE_CYCLES - 1

    def pulsed(folder, key, vdd, band):
        return {"charge": offsets.get((key, band), 0.1) * pump.PS * cycles * MEAN, "supply_current": -50e-6}

    monkeypatch.setattr(pump, "pulsed", pulsed)
    monkeypatch.setattr(pump, "step", lambda folder, key, vdd: (key, None))

    def step_figures(key, waves, vdd, same_key):
        assert same_key == key
        return {f"{label}_{kind}_at_{key}": value
                for label in ("vbuf", "servo")
                for kind, value in (("overshoot_pct", overshoots.get(key, 1.0)), ("settle_ns", settles.get(key, 2.0)))}

    monkeypatch.setattr(pump, "step_figures", step_figures)
    monkeypatch.setattr(pump, "preset", lambda folder: (None, None, None))
    monkeypatch.setattr(pump, "preset_figures", lambda *_: {"preset_level_pct": 50.0})
    monkeypatch.setattr(pump, "window", lambda folder: None)
    monkeypatch.setattr(pump, "window_figures", lambda *_: {"window_level_error_pct": 0.1})
    pump.main()
    return spice.parse_measures(capsys.readouterr().out)


def test_bench_figures_of_a_known_pump(monkeypatch, capsys, tmp_path):
    figures = bench_figures(monkeypatch, capsys, tmp_path, {}, {}, {})
    assert figures["pulse_offset_ps"] == pytest.approx(0.1)
    assert figures["power_uw"] == pytest.approx(50e-6 * VDD / 1e-6)
    assert figures["vbuf_overshoot_pct"] == pytest.approx(1.0)
    assert figures["servo_settle_ns"] == pytest.approx(2.0)
    assert figures["mismatch_pct"] == pytest.approx(0.0, abs=1e-9)


@pytest.mark.parametrize("worst, other", FIRST_LAST)
def test_worst_pulse_offset_band_keeps_its_sign_in_either_order(monkeypatch, capsys, tmp_path, worst, other):
    bands = {"first": pump.OFFSET_BANDS[0], "last": pump.OFFSET_BANDS[-1]}
    offsets = {("05", bands[worst]): -1.5, ("05", bands[other]): 1.0}
    figures = bench_figures(monkeypatch, capsys, tmp_path, offsets, {}, {})
    assert figures["pulse_offset_ps_at_05"] == pytest.approx(-1.5)
    assert figures["pulse_offset_ps"] == pytest.approx(-1.5)
    assert figures["pulse_offset_ps_at_02"] == pytest.approx(0.1)


@pytest.mark.parametrize("worst, other", FIRST_LAST)
def test_worst_pulse_offset_level_keeps_its_sign_in_either_order(monkeypatch, capsys, tmp_path, worst, other):
    levels = {"first": "02", "last": "08"}
    offsets = {(levels[worst], 7): 2.0, (levels[other], 3): -1.2}
    figures = bench_figures(monkeypatch, capsys, tmp_path, offsets, {}, {})
    assert figures["pulse_offset_ps"] == pytest.approx(2.0)
    assert figures[f"pulse_offset_ps_at_{levels[other]}"] == pytest.approx(-1.2)


@pytest.mark.parametrize("worst, other", FIRST_LAST)
def test_worst_step_level_in_either_order(monkeypatch, capsys, tmp_path, worst, other):
    levels = {"first": "02", "last": "08"}
    figures = bench_figures(monkeypatch, capsys, tmp_path, {},
                            {levels[worst]: 12.0, levels[other]: 4.0}, {levels[worst]: 9.0, levels[other]: 3.0})
    for label in ("vbuf", "servo"):
        assert figures[f"{label}_overshoot_pct"] == pytest.approx(12.0)
        assert figures[f"{label}_settle_ns"] == pytest.approx(9.0)
