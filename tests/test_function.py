import pytest

from birow.errors import BirowError
from birow.function import parse, states

WHERE = ("cells/x/logic.toml", "outputs.Y")


def table(text):
    """The function's value in every state of its pins, in counting order."""
    function = parse(text, WHERE)
    return [function.value(state) for state in states(function.pins)]


@pytest.mark.parametrize("text, pins, values", [
    ("A", ["A"], [0, 1]),
    ("!A", ["A"], [1, 0]),
    ("A & B", ["A", "B"], [0, 0, 0, 1]),
    ("A | B", ["A", "B"], [0, 1, 1, 1]),
    ("A ^ B", ["A", "B"], [0, 1, 1, 0]),
    ("!(A & B)", ["A", "B"], [1, 1, 1, 0]),
    ("!A&B", ["A", "B"], [0, 1, 0, 0]),     # states count with A as the high bit
    ("A & 1", ["A"], [0, 1]),
    ("A | 1", ["A"], [1, 1]),
    ("A & 0", ["A"], [0, 0]),
])
def test_evaluate(text, pins, values):
    assert parse(text, WHERE).pins == pins
    assert table(text) == values


def test_constants():
    assert parse("1", WHERE).value({}) == 1
    assert parse("0", WHERE).value({}) == 0
    assert parse("!0", WHERE).value({}) == 1


def test_or_binds_loosest_then_xor_then_and():
    assert parse("A | B ^ C & D", WHERE).tree == ("or", ("pin", "A"), ("xor", ("pin", "B"), ("and", ("pin", "C"), ("pin", "D"))))
    assert parse("A & B ^ C | D", WHERE).tree == ("or", ("xor", ("and", ("pin", "A"), ("pin", "B")), ("pin", "C")), ("pin", "D"))


def test_parentheses_override_precedence():
    assert parse("(A | B) & C", WHERE).tree == ("and", ("or", ("pin", "A"), ("pin", "B")), ("pin", "C"))
    # A=1, B=0, C=0: (A|B)&C is 0 while A|B&C is 1
    assert parse("(A | B) & C", WHERE).value({"A": 1, "B": 0, "C": 0}) == 0
    assert parse("A | B & C", WHERE).value({"A": 1, "B": 0, "C": 0}) == 1


def test_xor_of_three_is_parity():
    assert table("A ^ B ^ C") == [sum(state.values()) % 2 for state in states(["A", "B", "C"])]


def test_liberty_and_verilog_text():
    function = parse("!((S&A1)|(!S&A0))", WHERE)
    assert function.liberty() == "!((S & A1) | (!S & A0))"
    assert function.verilog() == "~((S & A1) | (~S & A0))"
    assert parse("A ^ B", WHERE).verilog() == "(A ^ B)"
    assert parse("1", WHERE).liberty() == "1"
    assert parse("1", WHERE).verilog() == "1'b1"


@pytest.mark.parametrize("text", ["!A", "A | B ^ C & D", "!((S&A1)|(!S&A0))", "(A | B) & !C", "A & 1 | 0"])
def test_liberty_text_reads_back_to_the_same_function(text):
    again = parse(parse(text, WHERE).liberty(), WHERE)
    assert again.pins == parse(text, WHERE).pins
    assert table(again.text) == table(text)


@pytest.mark.parametrize("text, words", [
    ("", "empty"),
    ("   ", "empty"),
    ("(A & B", "not closed"),
    ("A & B)", "unexpected ')'"),
    ("A B", "unexpected 'B'"),
    ("A &", "ends early"),
    ("& A", "unexpected '&'"),
    ("A $ B", "cannot read"),
    ("A + B", "cannot read"),
])
def test_garbled(text, words):
    with pytest.raises(BirowError) as error:
        parse(text, WHERE)
    message = str(error.value)
    assert "cells/x/logic.toml" in message
    assert "outputs.Y" in message
    assert words in message
