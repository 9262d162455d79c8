import re
from pathlib import Path

import numpy as np
import pytest

from gelid_quad import decks, mismatch
from gelid_quad.mismatch import MismatchError

ROOT = Path(__file__).resolve().parent.parent
PARENTS = ("gq_delay_stage", "gq_pfd", "gq_charge_pump")
LEAVES = ("gq_band_cap", "gq_replica_bias", "gq_out_buffer", "gq_edge_pulse", "gq_clock_dummy", "gq_cp_amp",
          "gq_monitor_mux")


@pytest.fixture
def library(cases):
    return [(cases / "mismatch_cells.sp").read_text()]


@pytest.fixture
def deck(cases):
    return (cases / "mismatch_deck.sp").read_text()


def values(text):
    """{copy: {device: delvtrand}} of a copies file."""
    found, name = {}, None
    for line in mismatch.logical_lines(text):
        words = line.split()
        if words[0].lower() == ".subckt":
            name = words[1]
            found[name] = {}
        elif words[0][0].lower() == "n":
            match = re.search(r"delvtrand=(\S+)", line)
            assert match, f"{words[0]} in {name} has no delvtrand"
            found[name][words[0]] = float(match.group(1))
    return found


# SIGMA

@pytest.mark.parametrize("line, expected", [
    ("Nleaf_p out in vdd vdd pmos_rvt l=20n nfin=4", 15e-3 / 2),
    ("Nleaf_n out in vss vss nmos_slvt l=40n nfin=16 nf=2", 15e-3 / 8),
    ("Nstarvep1 psource1 vbp vdd vdd pmos_lvt l=200n nfin=40", 0.75e-3),
    ("Nminimum a b c d nmos_rvt l=20n nfin=1", 15e-3),
])
def test_sigma_of_a_known_device(line, expected):
    _, _, fins, fingers, length = mismatch.device(line)
    assert mismatch.sigma(fins, fingers, length) == pytest.approx(expected)


def test_device_kind_from_its_model():
    assert mismatch.device("Na d g s b nmos_lvt l=20n nfin=2")[1] == "n"
    assert mismatch.device("Na d g s b pmos_sram l=20n nfin=2")[1] == "p"


def test_each_copy_records_its_own_sigma(deck, library):
    _, draws = mismatch.copies(deck, library, 3)
    spreads = {(copy, name): spread for copy, name, spread, _ in draws}
    assert spreads["test_parent__one", "Nhead_p"] == pytest.approx(0.75e-3)
    assert spreads["test_leaf__one_xfirst", "Nleaf_n"] == pytest.approx(15e-3 / 8)


# COPIES

def test_every_instance_gets_its_own_copy(deck, library):
    text, draws = mismatch.copies(deck, library, 5)
    copies = values(text)
    assert sorted(copies) == sorted([
        "test_parent__one", "test_leaf__one_xfirst", "test_leaf__one_xsecond",
        "test_parent__two", "test_leaf__two_xfirst", "test_leaf__two_xsecond", "test_leaf__lone"])
    assert len(draws) == 2 * 2 + 5 * 2
    assert "Xfirst mid inner vdd vss test_leaf__one_xfirst width=2" in text
    assert ".subckt test_leaf__lone in out vdd vss width=1" in text
    assert "Rload out vss {10k*res_scale}" in text


def test_values_are_independent_per_instance(deck, library):
    copies = values(mismatch.copies(deck, library, 11)[0])
    leaves = [copies[name]["Nleaf_p"] for name in copies if name.startswith("test_leaf")]
    assert len(set(leaves)) == len(leaves)
    assert copies["test_parent__one"]["Nhead_p"] != copies["test_parent__two"]["Nhead_p"]


def test_values_spread_by_their_sigma_and_do_not_correlate(library):
    count = 400
    many = "\n".join(f"x{k} a b vdd 0 test_leaf__i{k}" for k in range(count))
    copies = values(mismatch.copies(many, library, 2)[0])
    pulls = np.array([copies[f"test_leaf__i{k}"]["Nleaf_p"] for k in range(count)])
    pushes = np.array([copies[f"test_leaf__i{k}"]["Nleaf_n"] for k in range(count)])
    assert np.std(pulls) == pytest.approx(7.5e-3, rel=0.1)
    assert np.std(pushes) == pytest.approx(15e-3 / 8, rel=0.1)
    assert abs(np.mean(pulls)) < 3 * 7.5e-3 / np.sqrt(count)
    assert abs(np.corrcoef(pulls, pushes)[0, 1]) < 0.15


def test_same_seed_gives_the_same_file(deck, library, tmp_path):
    mismatch.write(tmp_path / "first.sp", deck, library, 9)
    mismatch.write(tmp_path / "second.sp", deck, library, 9)
    assert (tmp_path / "first.sp").read_bytes() == (tmp_path / "second.sp").read_bytes()


def test_different_seeds_differ(deck, library):
    first = values(mismatch.copies(deck, library, 1)[0])
    second = values(mismatch.copies(deck, library, 2)[0])
    assert all(first[copy][name] != second[copy][name] for copy in first for name in first[copy])


def test_seed_zero_has_no_mismatch(deck, library):
    copies = values(mismatch.copies(deck, library, 0)[0])
    assert all(value == 0 for devices in copies.values() for value in devices.values())


def test_delvtrand_is_the_negative_of_the_threshold_rise(deck, library):
    text, draws = mismatch.copies(deck, library, 4)
    copies = values(text)
    for copy, name, _, shift in draws:
        assert copies[copy][name] == pytest.approx(-shift, rel=1e-6)


# REFUSALS

@pytest.mark.parametrize("old, new", [
    ("l=40n nfin=16 nf=2", "l=40n nf=2"),  # no fins
    ("pmos_rvt l=20n", "resistor_rvt l=20n"),  # neither n nor p
    ("nfin=16 nf=2", "nfin=16 nf=2 m=2"),  # a multiplier
    ("nfin=16 nf=2", "nfin=16 nf=2 delvtrand=1m"),  # already set
    ("nfin=16 nf=2", "nfin=16 nf=2 fast"),  # a word without a value
    ("nfin=16 nf=2", "nfin=sixteen nf=2"),  # not a number
    ("Nleaf_n out in vss vss nmos_slvt", "Nleaf_n out in nmos_slvt"),  # too few nodes
])
def test_a_device_line_it_cannot_read_fails(deck, library, old, new):
    broken = [library[0].replace(old, new, 1)]
    assert broken != library
    with pytest.raises(MismatchError):
        mismatch.copies(deck, broken, 1)


def test_an_untagged_instance_fails(deck, library):
    with pytest.raises(MismatchError, match="without a tag"):
        mismatch.copies(deck.replace("test_parent__two", "test_parent"), library, 1)


def test_an_unknown_cell_fails(deck, library):
    with pytest.raises(MismatchError):
        mismatch.copies(deck.replace("test_leaf__lone", "nokit_leaf__lone"), library, 1)
    with pytest.raises(MismatchError):
        mismatch.copies(deck, [library[0].replace("Xsecond inner out vdd vss test_leaf", "Xsecond inner out vdd vss nokit_leaf")], 1)


def test_an_m_device_fails(deck, library):
    with pytest.raises(MismatchError):
        mismatch.copies(deck, [library[0].replace("Nhead_n mid", "Mhead_n mid")], 1)


def test_a_cell_without_its_end_fails(deck, library):
    with pytest.raises(MismatchError):
        mismatch.copies(deck, [library[0].replace(".ends test_parent", "")], 1)


def test_a_bad_seed_fails(deck, library):
    for seed in (-1, 1.5, "1"):
        with pytest.raises(MismatchError):
            mismatch.copies(deck, library, seed)


# THE BENCH'S OWN DECK

def test_every_device_of_the_quadrature_deck_gets_a_value(tmp_path):
    listing = tmp_path / "cells.spice"
    listing.write_text("\n".join(f'.include "{ROOT / "spice" / f"{leaf}.sp"}"' for leaf in LEAVES) + "\n")
    library = mismatch.library_texts(listing, PARENTS, ROOT)
    deck = (ROOT / "benches" / "quadrature.sp").read_text()
    text, draws = mismatch.copies(deck, library, 1)
    devices = [line for line in mismatch.logical_lines(text) if line[0].lower() == "n"]
    assert len(devices) == len(draws)
    assert all("delvtrand=" in line for line in devices)
    expected = sum(decks.transistor_count(library, base) for base, _, _ in mismatch.tagged_instances(deck))
    assert len(draws) == expected
    assert {base for base, _, _ in mismatch.tagged_instances(deck)} == {
        "gq_delay_stage", "gq_out_buffer", "gq_pfd", "gq_edge_pulse", "gq_clock_dummy", "gq_charge_pump",
        "gq_replica_bias", "gq_monitor_mux"}


def test_a_missing_cell_file_fails(tmp_path):
    listing = tmp_path / "cells.spice"
    listing.write_text('.include "/nonexistent/nokit_cell.sp"\n')
    with pytest.raises(MismatchError):
        mismatch.library_texts(listing, PARENTS, ROOT)
