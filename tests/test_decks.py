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


# CODE BITS

@pytest.mark.parametrize("value, width, rails", [
    (5, 3, "vdd vss vdd"),
    (6, 3, "vdd vdd vss"),
    (1, 3, "vss vss vdd"),
    (0, 3, "vss vss vss"),
    (7, 3, "vdd vdd vdd"),
    (1, 8, "vss vss vss vss vss vss vss vdd"),
    (128, 8, "vdd vss vss vss vss vss vss vss"),
    (255, 8, "vdd vdd vdd vdd vdd vdd vdd vdd"),
])
def test_bits_are_msb_first(value, width, rails):
    assert decks.bits(value, width) == rails


@pytest.mark.parametrize("value, width", [(8, 3), (-1, 3), (256, 8), (1, 0)])
def test_bits_refuse_a_code_out_of_range(value, width):
    with pytest.raises(ValueError):
        decks.bits(value, width)


def test_bits_refuse_a_code_that_is_not_whole():
    with pytest.raises((ValueError, TypeError)):
        decks.bits(2.5, 3)


def core_ports():
    text = (Path(__file__).resolve().parent.parent / "spice" / "gq_core.sp").read_text()
    header = text.split(".subckt", 1)[1].split("\n")
    words = header[0].split()
    for line in header[1:]:
        if not line.startswith("+"):
            break
        words += line[1:].split()
    assert words[0] == "gq_core"
    return words[1:]


def core_nets(band, dtrim, mon_sel=0):
    words = decks.core_instance(band, dtrim, mon_sel).replace("\n+", " ").split()
    assert words[0] == "xcore" and words[-1] == "gq_core"
    ports = core_ports()
    assert len(words[1:-1]) == len(ports)
    return dict(zip(ports, words[1:-1]))


@pytest.mark.parametrize("band, dtrim, mon_sel", [(6, 1, 3), (1, 128, 4), (3, 0b10110001, 6)])
def test_core_instance_puts_each_code_bit_on_its_port(band, dtrim, mon_sel):
    nets = core_nets(band, dtrim, mon_sel)
    for name, code, width in (("band", band, 3), ("dtrim", dtrim, 8), ("mon_sel", mon_sel, 3)):
        for bit in range(width):
            assert nets[f"{name}{bit}"] == ("vdd" if code >> bit & 1 else "vss"), f"{name}{bit}"
    assert nets["ck_in"] == "ck_in" and nets["bias_en"] == "vdd"
    assert nets["vdd"] == "vdd" and nets["vss"] == "vss"
    assert [nets[name] for name in ("out0", "out90", "out180", "out270")] == ["out0", "out90", "out180", "out270"]


def test_core_instance_refuses_codes_out_of_range():
    with pytest.raises(ValueError):
        decks.core_instance(8, 128)
    with pytest.raises(ValueError):
        decks.core_instance(3, 256)
    with pytest.raises(ValueError):
        decks.core_instance(3, 128, mon_sel=8)
