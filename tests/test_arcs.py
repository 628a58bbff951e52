import pytest

from clover_sigma import arcs
from clover_sigma.errors import InputError
from conftest import made_cell


@pytest.mark.parametrize("text, levels, value", [
    ("(!A) | (!B) | (!C)", {"A": 1, "B": 1, "C": 1}, False),
    ("(!A) | (!B) | (!C)", {"A": 1, "B": 0, "C": 1}, True),
    ("(B&C)", {"B": 1, "C": 0}, False),
    ("A B + C'", {"A": 1, "B": 1, "C": 1}, True),
    ("A B + C'", {"A": 0, "B": 1, "C": 1}, False),
    ("(A^B)", {"A": 1, "B": 0}, True),
    ("!(A1&A2) & !B1", {"A1": 0, "A2": 1, "B1": 0}, True),
])
def test_expression(text, levels, value):
    assert arcs.Expression(text)(levels) is value


@pytest.mark.parametrize("text", ["(A&B", "A &", "A % B", "A)"])
def test_garbled_expression_fails(text):
    with pytest.raises(InputError, match="cell.lib:12"):
        arcs.Expression(text, "cell.lib:12")


def test_nand3_side_states_follow_when():
    grid = [0.01, 0.1]
    cell = made_cell("nand3", ["A", "B", "C"], "(!A) | (!B) | (!C)",
                     [("A", "negative_unate", "(B&C)"), ("B", "negative_unate", "(A&C)"), ("C", "negative_unate", "(A&B)")],
                     grid, grid)
    found = arcs.segments(cell)
    assert [(segment.related_pin, segment.side, segment.output_on_rise) for segment in found] == [
        ("A", (("B", 1), ("C", 1)), "fall"), ("B", (("A", 1), ("C", 1)), "fall"), ("C", (("A", 1), ("B", 1)), "fall")]


def test_group_without_when_takes_every_sensitising_state():
    grid = [0.01, 0.1]
    cell = made_cell("a21oi", ["A1", "A2", "B1"], "(!A1&!B1) | (!A2&!B1)", [("A1", "negative_unate", "")], grid, grid)
    sides = [segment.side for segment in arcs.segments(cell)]
    assert sides == [(("A2", 1), ("B1", 0))]


def test_xor_gives_both_senses():
    grid = [0.01, 0.1]
    cell = made_cell("xor2", ["A", "B"], "(A&!B) | (!A&B)", [("A", "non_unate", "")], grid, grid)
    assert [(segment.side, segment.output_on_rise) for segment in arcs.segments(cell)] == [
        ((("B", 0),), "rise"), ((("B", 1),), "fall")]


def test_group_that_nothing_sensitises_fails():
    grid = [0.01, 0.1]
    cell = made_cell("and2", ["A", "B"], "A&B", [("A", "positive_unate", "!B")], grid, grid)
    with pytest.raises(InputError, match="no side state"):
        arcs.segments(cell)
