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
