import sys

import pytest

from gelid_quad.spice import ROOT

sys.path.insert(0, str(ROOT / "benches"))

import reset  # noqa: E402


def test_clean_reset(cases):
    text = (cases / "logic_reset_clean.txt").read_text()
    assert reset.figures(text) == {"unknown_outputs": 0, "checked_bits": 29}


def test_unknown_bits_count_once_each(cases):
    # eight read-data bits unknown in two phases, and the top bit in a third
    text = (cases / "logic_reset_unknown.txt").read_text()
    assert reset.figures(text) == {"unknown_outputs": 9, "checked_bits": 29}


def test_phase_order_does_not_matter(cases):
    lines = (cases / "logic_reset_unknown.txt").read_text().splitlines()
    text = "\n".join(lines[3::-1] + lines[4:])
    assert reset.figures(text)["unknown_outputs"] == 9


@pytest.mark.parametrize("edit", [
    lambda text: text.replace("END\n", ""),
    lambda text: text.replace("OUTPUT_BITS 29\n", ""),
    lambda text: text.replace("RESULT phase=released", "RESULT phase=spare"),
    lambda text: "\n".join(line for line in text.splitlines() if "ck_div_still" not in line) + "\n",
    lambda text: text.replace("samples=667 unknown=0000", "samples=667 unknown=000"),
    lambda text: text.replace("samples=33 ", "samples=0 "),
    lambda text: text.replace("unknown=1000", "unknown=x000"),
    lambda text: text + "RESULT phase=released samples=1 unknown=" + "0" * 29 + "\n",
    lambda text: "",
])
def test_garbled_output_fails(cases, edit):
    text = edit((cases / "logic_reset_unknown.txt").read_text())
    with pytest.raises(reset.ResetTestError):
        reset.figures(text)
