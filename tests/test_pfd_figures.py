import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))

import pfd  # noqa: E402
from gelid_quad.measure import MeasurementError  # noqa: E402

PS = 1e-12
VDD = 0.7
STEP = 0.25 * PS
RAMP = 10 * PS
DELAY = 12 * PS                     # clock edge to the start of its pulse
RESET = 20 * PS                     # both pulses high
ICP = 20e-6
SUPPLY = -30e-6


def trapezoid(time, intervals, ramp=RAMP):
    """Pulses from 0 to 1 with their ramps centred on each (rise, fall) crossing."""
    wave = np.zeros_like(time)
    for rise, fall in intervals:
        wave += np.clip((time - rise) / ramp + 0.5, 0, 1) - np.clip((time - fall) / ramp + 0.5, 0, 1)
    return wave


def clock(time, first, stop):
    rises = np.arange(first, stop, pfd.PERIOD)
    return trapezoid(time, [(rise, rise + pfd.PERIOD / 2) for rise in rises])


def shifted(intervals, skew):
    return [(rise + skew, fall + skew) for rise, fall in intervals]


# OFFSET SWEEP

def detector_run(offset_ps, up_skew=0.0, dn_skew=0.0):
    """An ideal detector: each pulse starts DELAY after its clock, both end RESET after the later start.

    upb and dnb are the complements of up and dn, late by their skews.
    """
    stop = pfd.FIRST + pfd.SWEEP_CYCLES * pfd.PERIOD + pfd.PERIOD / 2
    time = np.arange(round(stop / STEP) + 1) * STEP
    offset = offset_ps * PS
    up, dn = [], []
    for cycle in range(pfd.SWEEP_CYCLES + 1):
        ref = pfd.FIRST + cycle * pfd.PERIOD
        fb = ref + offset
        reset = max(ref, fb) + DELAY + RESET
        up.append((ref + DELAY, reset))
        dn.append((fb + DELAY, reset))
    up_wave, dn_wave = trapezoid(time, up), trapezoid(time, dn)
    waves = {
        "ref": VDD * clock(time, pfd.FIRST, stop),
        "fb": VDD * clock(time, pfd.FIRST + offset, stop),
        "up": VDD * up_wave,
        "upb": VDD * (1 - trapezoid(time, shifted(up, up_skew))),
        "dn": VDD * dn_wave,
        "dnb": VDD * (1 - trapezoid(time, shifted(dn, dn_skew))),
        "supply": np.full_like(time, SUPPLY),
        "ictrl": ICP * (up_wave - dn_wave),
    }
    assert set(waves) == set(pfd.WAVES)
    return time, waves


def sweep(up_skew=0.0, dn_skew=0.0):
    return {offset: detector_run(offset, up_skew, dn_skew) for offset in pfd.SWEEP_OFFSETS_PS}


def test_sweep_figures_of_an_ideal_detector():
    figures, slope = pfd.sweep_figures(sweep(), VDD, ICP)
    assert figures["reset_pulse_ps"] == pytest.approx(RESET / PS)
    assert figures["blind_zone_ps"] == pytest.approx(RESET / PS)
    assert figures["gain_ps_per_ps"] == pytest.approx(1.0)
    assert figures["small_offset_gain"] == pytest.approx(1.0)
    assert figures["offset_ps"] == pytest.approx(0.0, abs=1e-6)
    assert figures["charge_offset_ps"] == pytest.approx(0.0, abs=1e-6)
    assert figures["double_sets"] == 0
    assert figures["complement_skew_ps"] == pytest.approx(0.0, abs=1e-6)
    assert figures["input_skew_ps"] == pytest.approx(0.0, abs=1e-6)
    assert slope == pytest.approx(VDD / RAMP)
    assert figures["power_uw"] == pytest.approx(-SUPPLY * VDD / 1e-6)


@pytest.mark.parametrize("up_skew, dn_skew, worst", [(3, -2, -3), (-2, 3, -3), (-3, 2, 3), (2, -3, 3)])
def test_worst_complement_skew_by_magnitude_in_either_order(up_skew, dn_skew, worst):
    figures, _ = pfd.sweep_figures(sweep(up_skew * PS, dn_skew * PS), VDD, ICP)
    assert figures["complement_skew_ps"] == pytest.approx(worst, rel=1e-4)
    assert figures["gain_ps_per_ps"] == pytest.approx(1.0)


def test_swapped_up_and_dn_fail():
    runs = {}
    for offset, (time, waves) in sweep().items():
        swapped = dict(waves, up=waves["dn"], upb=waves["dnb"], dn=waves["up"], dnb=waves["upb"])
        runs[offset] = (time, swapped)
    with pytest.raises(MeasurementError):
        pfd.sweep_figures(runs, VDD, ICP)


def test_a_garbled_run_fails():
    runs = sweep()
    time, waves = runs[0]
    waves["ref"][len(time) // 2] = np.nan
    with pytest.raises(MeasurementError):
        pfd.sweep_figures(runs, VDD, ICP)


# ENABLE RELEASE

def bump(time, centre, height):
    """A flat-topped glitch of the given height, 4 ps wide at the top."""
    return height * trapezoid(time, [(centre - 5 * PS, centre + 5 * PS)], ramp=6 * PS)


def enable_run(sign, glitches=(), against=False):
    """The enable cases of one sign with a 30 ps comparison pulse after each release.

    glitches holds (case, wave, height in VDD) put on up or dn 25 ps before that case's
    release. against puts each comparison on the wrong output.
    """
    cases = pfd.enable_cases(sign)
    stop = cases[-1]["release"] + pfd.ENABLE_HIGH + pfd.PERIOD
    time = np.arange(round(stop / STEP) + 1) * STEP
    pulses = [(case["release"] + 100 * PS, case["release"] + 130 * PS) for case in cases]
    compared = "dn" if (sign > 0) == against else "up"
    logic = {"up": np.zeros_like(time), "dn": np.zeros_like(time)}
    logic[compared] += trapezoid(time, pulses)
    for case, wave, height in glitches:
        logic[wave] += bump(time, cases[case]["release"] - 25 * PS, height)
    waves = {"ref": VDD * clock(time, pfd.FIRST, stop), "up": VDD * logic["up"], "upb": VDD * (1 - logic["up"]),
             "dn": VDD * logic["dn"], "dnb": VDD * (1 - logic["dn"])}
    return cases, (time, waves)


def test_enable_figures_of_a_clean_release():
    figures = pfd.enable_figures([enable_run(1), enable_run(-1)], VDD)
    assert figures == {"enable_wrong_pairs": 0, "enable_cases": 2 * pfd.ENABLE_PHASES, "held_pulses": 0,
                       "held_peak_pct": pytest.approx(0.0, abs=1e-9)}


@pytest.mark.parametrize("worst_first", [True, False])
def test_held_peak_is_the_largest_in_either_order(worst_first):
    last = pfd.ENABLE_PHASES - 1
    large, small = 0.3, 0.1
    first_glitch = [(0, "up", large if worst_first else small)]
    last_glitch = [(last, "dn", small if worst_first else large)]
    runs = [enable_run(1, first_glitch), enable_run(-1, last_glitch)]
    figures = pfd.enable_figures(runs, VDD)
    assert figures["held_peak_pct"] == pytest.approx(100 * large)
    assert figures["held_pulses"] == 0 and figures["enable_wrong_pairs"] == 0


def test_a_glitch_past_half_vdd_is_a_held_pulse():
    runs = [enable_run(1, [(3, "dn", 0.8)]), enable_run(-1)]
    figures = pfd.enable_figures(runs, VDD)
    assert figures["held_pulses"] == 1
    assert figures["held_peak_pct"] == pytest.approx(80.0)


def test_comparisons_on_the_wrong_output_are_counted():
    figures = pfd.enable_figures([enable_run(1, against=True), enable_run(-1)], VDD)
    assert figures["enable_wrong_pairs"] == pfd.ENABLE_PHASES


def test_an_enable_run_without_ref_falls_fails():
    cases, (time, waves) = enable_run(1)
    waves["ref"] = np.zeros_like(time)
    with pytest.raises(MeasurementError):
        pfd.enable_figures([(cases, (time, waves))], VDD)
