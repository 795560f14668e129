"""Liberty Boolean functions"""

import pytest

from usher_tables.logic import Expression, LogicError, assignments, when_text


@pytest.mark.parametrize("text, values, expected", [
    ("!RESET_B", {"RESET_B": 0}, True),
    ("!RESET_B", {"RESET_B": 1}, False),
    ("(D&!SCE)|(SCD&SCE)", {"D": 1, "SCE": 0, "SCD": 0}, True),
    ("(D&!SCE)|(SCD&SCE)", {"D": 1, "SCE": 1, "SCD": 0}, False),
    ("A B + C'", {"A": 1, "B": 1, "C": 1}, True),
    ("A B + C'", {"A": 0, "B": 1, "C": 1}, False),
    ("A ^ B", {"A": 1, "B": 1}, False),
    ("!Q*Q_N", {"Q": 0, "Q_N": 1}, True),
])
def test_evaluate(text, values, expected):
    assert Expression(text).evaluate(values) is expected


@pytest.mark.parametrize("text, pin, sense", [
    ("!RESET_B", "RESET_B", "negative"),
    ("CLK", "CLK", "positive"),
    ("A ^ B", "A", "non"),
    ("A | B", "C", "none"),
])
def test_unateness(text, pin, sense):
    assert Expression(text).unateness(pin) == sense


@pytest.mark.parametrize("text", ["", "A &", "(A | B", "A $ B", "A | | B"])
def test_garbled_function_fails(text):
    with pytest.raises(LogicError):
        Expression(text)


def test_missing_value_fails():
    with pytest.raises(LogicError, match="no value for B"):
        Expression("A & B").evaluate({"A": 1})


def test_assignments_and_when():
    rows = list(assignments(["CLK", "D"]))
    assert rows == [{"CLK": 0, "D": 0}, {"CLK": 0, "D": 1}, {"CLK": 1, "D": 0}, {"CLK": 1, "D": 1}]
    assert when_text({"CLK": 1, "D": 0, "Q": 1}, ["CLK", "D", "Q"]) == "CLK&!D&Q"
