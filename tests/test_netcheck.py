"""Tests of the behavioural-element scan of the loop deck"""

from pathlib import Path

import pytest

from benches import netcheck

CASES = Path(__file__).parent / "cases" / "netcheck"

PLANTED = {
    "b_source.sp": "behavioural source",
    "controlled_source.sp": "controlled source",
    "xspice.sp": "XSPICE",
    "ideal_resistor.sp": "ideal resistor",
    "ideal_capacitor.sp": "no wire load",
    "source_in_cell.sp": "ideal voltage source",
    "inductor_outside_coil.sp": "inductor outside",
    "ideal_switch.sp": "ideal switch",
    "current_source.sp": "ideal current source",
    "hidden_expression.sp": "behavioural value",
}


def test_clean_deck_passes():
    assert netcheck.behavioural((CASES / "clean.sp").read_text()) == []


@pytest.mark.parametrize("name, words", sorted(PLANTED.items()))
def test_each_planted_element_is_found(name, words):
    found = netcheck.behavioural((CASES / name).read_text())
    assert len(found) == 1
    assert words in found[0]


def test_unclosed_cell_fails():
    with pytest.raises(ValueError):
        netcheck.behavioural((CASES / "unclosed.sp").read_text())


def test_stray_continuation_fails():
    with pytest.raises(ValueError):
        netcheck.behavioural("+ w=1u\n", title=False)


def test_title_line_is_no_element():
    deck = "Behavioural-free loop\nVdd vdd 0 1.2\n.end\n"
    assert netcheck.behavioural(deck) == []
    assert netcheck.behavioural(deck, title=False) != []


def cell_with(line):
    return f"Deck\n.subckt t a b vss\nX1 a b rppd l=10u w=0.5u b=0\n{line}\n.ends t\n.end\n"


def test_hold_of_a_resistor_body_node_passes():
    assert netcheck.behavioural(cell_with("Rfloat0 net_1_2 0 1e15")) == []


@pytest.mark.parametrize("line", ["Rfloat0 net_1_2 0 1e6", "Rfloat0 net_1_2 a 1e15", "Rload0 net_1_2 0 1e15",
                                  "Rfloat0 net_1_2 0 1e15x2"])
def test_a_resistor_that_only_looks_like_a_hold_is_found(line):
    found = netcheck.behavioural(cell_with(line))
    assert len(found) == 1 and "ideal resistor" in found[0]
