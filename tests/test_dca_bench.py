import re
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))

import dca  # noqa: E402
from gelid_quad.measure import MeasurementError  # noqa: E402

PS = 1e-12


# CODE WAVEFORMS

def test_bit_points_follow_each_code_as_levels():
    codes = [128, 127, 128]
    times = dca.change_times(codes)
    assert dca.bit_points(codes, 7) == [(0.0, 1), (times[1], 1), (times[1] + dca.BIT_EDGE, 0),
                                        (times[2], 0), (times[2] + dca.BIT_EDGE, 1)]
    assert dca.bit_points(codes, 0) == [(0.0, 0), (times[1], 0), (times[1] + dca.BIT_EDGE, 1),
                                        (times[2], 1), (times[2] + dca.BIT_EDGE, 0)]


@pytest.mark.parametrize("period, duty", [(dca.PERIOD, 0.5)] + [case[1:3] for case in dca.REACH_CASES])
def test_codes_change_while_the_input_is_high(period, duty):
    for time in dca.change_times(list(range(6)), period, duty):
        phase = (time - dca.FIRST_RISE) % period
        assert 0 < phase < duty * period


def test_each_carry_is_stepped_in_one_run():
    sweep = dca.SWEEPS["carries"][1:]
    for lower, upper in dca.CARRIES:
        assert sweep[sweep.index(lower) + 1] == upper


# TRIM DECK

def test_trim_deck_drives_every_bit_through_a_kit_buffer(tmp_path, monkeypatch):
    header, netlist = tmp_path / "header.spice", tmp_path / "cells.spice"
    header.write_text("* tt\n")
    netlist.write_text("* cells\n")
    monkeypatch.setenv("SIGNOFF_HEADER", str(header))
    monkeypatch.setenv("SIGNOFF_NETLIST", str(netlist))
    deck = dca.trim_deck(tmp_path, [128, 127, 128], 0.7)
    for bit in range(dca.BITS):
        assert f"xtrim{bit}_buffer 0 vdd_bits trim{bit}_src dtrim{bit} {dca.decks.CLOCK_BUFFER}" in deck
    assert not re.search(r"(?m)^v\S* dtrim\d", deck)
    assert "integ i(vbits)" in deck


# REACH

def test_reach_run_returns_fall_less_rise(monkeypatch):
    monkeypatch.setattr(dca, "trim_run", lambda *args: ({255: 140 * PS}, {255: 90 * PS}, 0.0))
    assert dca.reach_run(None, 200 * PS, 0.4, 255, 0.7) == pytest.approx(50 * PS)


def test_reach_run_rejects_an_output_without_a_low_phase(monkeypatch):
    monkeypatch.setattr(dca, "trim_run", lambda *args: ({255: 215 * PS}, {255: 90 * PS}, 0.0))
    with pytest.raises(MeasurementError):
        dca.reach_run(None, 200 * PS, 0.4, 255, 0.7)
