import pytest

from isopitch.characterise.logic import Function, LogicError, states


def table(text, names):
    function = Function(text)
    return [function(values) for values in states(names)]


# OPERATORS

@pytest.mark.parametrize("text, expected", [
    ("!A", [1, 0]),
    ("A", [0, 1]),
    ("!!A", [0, 1]),
    ("A & 1", [0, 1]),
    ("A | 0", [0, 1]),
    ("A ^ 1", [1, 0]),
])
def test_one_input(text, expected):
    assert table(text, ["A"]) == expected


@pytest.mark.parametrize("text, expected", [
    ("A&B", [0, 0, 0, 1]),
    ("A*B", [0, 0, 0, 1]),
    ("A|B", [0, 1, 1, 1]),
    ("A+B", [0, 1, 1, 1]),
    ("A^B", [0, 1, 1, 0]),
    ("!(A&B)", [1, 1, 1, 0]),
    ("!A&B", [0, 1, 0, 0]),
])
def test_two_inputs(text, expected):
    # states() counts with the last name fastest: A B = 00, 01, 10, 11
    assert table(text, ["A", "B"]) == expected


# PRECEDENCE

@pytest.mark.parametrize("text, right, wrong", [
    ("A | B & C", "A | (B & C)", "(A | B) & C"),
    ("A & B | C", "(A & B) | C", "A & (B | C)"),
    ("A & B ^ C", "A & (B ^ C)", "(A & B) ^ C"),
    ("A ^ B & C", "(A ^ B) & C", "A ^ (B & C)"),
    ("A + B ^ C", "A + (B ^ C)", "(A + B) ^ C"),
    ("!A & B", "(!A) & B", "!(A & B)"),
    ("!A | B", "(!A) | B", "!(A | B)"),
])
def test_precedence(text, right, wrong):
    names = ["A", "B", "C"]
    assert table(text, names) == table(right, names)
    assert table(text, names) != table(wrong, names)


def test_names_and_assignments():
    function = Function("!(TE_B | A) ^ B")
    assert function.names == ["A", "B", "TE_B"]
    assert function.assignments() == [
        {"A": 0, "B": 0, "TE_B": 0},
        {"A": 0, "B": 1, "TE_B": 1},
        {"A": 1, "B": 1, "TE_B": 0},
        {"A": 1, "B": 1, "TE_B": 1},
    ]


def test_states_hold_fixed_names():
    assert list(states(["D", "GATE"], {"GATE": 1})) == [{"GATE": 1, "D": 0}, {"GATE": 1, "D": 1}]


# GARBLED FUNCTIONS

@pytest.mark.parametrize("text", ["(A & B", "A & B)", "((A)", "A $ B", "A & ~B", "", "   ", "A &", "& A", "()"])
def test_garbled_function_fails(text):
    with pytest.raises(LogicError):
        Function(text)


def test_missing_value_fails():
    with pytest.raises(LogicError, match="no value for B"):
        Function("A & B")({"A": 1})
