from pathlib import Path

import pytest

from gelid_quad import decks

CASES = Path(__file__).parent / "cases"


def test_count_through_levels_and_continuations():
    text = (CASES / "count_cells.sp").read_text()
    assert decks.transistor_count([text], "inverter") == 2
    assert decks.transistor_count([text], "buffer") == 4
    assert decks.transistor_count([text], "CHAIN") == 9


def test_deck_counts_top_level_and_includes():
    # chain 9, inverter 2, one device at the top
    assert decks.deck_transistors(CASES / "count_deck.sp") == 12


def test_missing_subcircuit_fails():
    text = (CASES / "count_cells.sp").read_text().replace(".subckt inverter", ".subckt renamed")
    with pytest.raises(ValueError):
        decks.transistor_count([text], "buffer")
    with pytest.raises(ValueError):
        decks.transistor_count([text], "nothing")


def test_missing_include_fails(tmp_path):
    deck = tmp_path / "deck.sp"
    deck.write_text("* deck\n.include absent.sp\nx1 a b absent\n.end\n")
    with pytest.raises(FileNotFoundError):
        decks.deck_transistors(deck)


def test_buffered_source_chains_its_buffers_onto_the_net():
    points = [(0.0, 0), (1e-10, 1)]
    single = decks.buffered_source("ck", "ck_in", points).splitlines()
    assert single[1].split()[3:5] == ["ck_src", "ck_in"]
    chained = decks.buffered_source("ck", "ck_in", points, stages=2).splitlines()
    assert len(chained) == 3
    assert chained[1].split()[3:5] == ["ck_src", "ck_pre1"]
    assert chained[2].split()[3:5] == ["ck_pre1", "ck_in"]
    assert all(line.split()[-1] == decks.CLOCK_BUFFER for line in chained[1:])
