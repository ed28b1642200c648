import pytest

from rimtas import RimtasError
from rimtas.netlist import logical_lines, spice_number, subckt

CARDS = """* title
.subckt cell a b
R1 a b 2meg $ one strip
+ tc1=0
.ends cell
"""


def test_cards_joined():
    assert logical_lines(CARDS) == [".subckt cell a b", "R1 a b 2meg tc1=0", ".ends cell"]


def test_numbers():
    assert spice_number("2meg") == pytest.approx(2e6)
    assert spice_number("2M") == pytest.approx(2e-3)
    assert spice_number("0.13u") == pytest.approx(1.3e-7)


def test_garbled_number():
    with pytest.raises(RimtasError, match="not a SPICE number"):
        spice_number("1..3u")


def test_orphan_continuation():
    with pytest.raises(RimtasError, match="continuation line"):
        logical_lines("+ w=1u\n")


def test_subckt_without_ends():
    with pytest.raises(RimtasError, match="has no .ends"):
        subckt(CARDS.replace(".ends cell\n", ""), "cell")
    assert subckt(CARDS, "CELL") == (["a", "b"], ["R1 a b 2meg tc1=0"])
