import pytest

from ucan import ROOT, library, logic

# (cell, output): pins of the function, and the function in plain Python
REFERENCES = {
    ("ucan_maj3_1", "X"): ({"A", "B", "C"}, lambda p: int(p["A"] + p["B"] + p["C"] >= 2)),
    ("ucan_fa_1", "CO"): ({"A", "B", "CI"}, lambda p: int(p["A"] + p["B"] + p["CI"] >= 2)),
    ("ucan_fa_1", "S"): ({"A", "B", "CI"}, lambda p: (p["A"] + p["B"] + p["CI"]) % 2),
    ("ucan_fa14_1", "CO"): ({"A", "B", "CI"}, lambda p: int(p["A"] + p["B"] + p["CI"] >= 2)),
    ("ucan_fa14_1", "S"): ({"A", "B", "CI"}, lambda p: (p["A"] + p["B"] + p["CI"]) % 2),
    ("ucan_ha_1", "CO"): ({"A", "B"}, lambda p: p["A"] & p["B"]),
    ("ucan_ha_1", "S"): ({"A", "B"}, lambda p: p["A"] ^ p["B"]),
}


def every_function():
    return [(cell, output, text)
            for cell, (_, functions) in library.CELLS.items() for output, text in functions.items()]


def test_every_function_has_a_reference():
    assert {(cell, output) for cell, output, _ in every_function()} == set(REFERENCES)


@pytest.mark.parametrize("cell, output, text", every_function())
def test_function_matches_reference_in_every_state(cell, output, text):
    pins, reference = REFERENCES[(cell, output)]
    tree = logic.parse(text)
    assert logic.names(tree) == pins

    for state in logic.states(sorted(pins)):
        assert logic.evaluate(tree, state) == reference(state), state


@pytest.mark.parametrize("name", sorted(library.CELLS))
def test_loaded_cell_values(name):
    cell = library.load(name, ROOT / "cells" / name / f"{name}.cdl")
    for output in cell.outputs:
        _, reference = REFERENCES[(name, output)]
        for state in logic.states(cell.inputs):
            assert cell.value(output, state) == reference(state), (output, state)


# PRECEDENCE

@pytest.mark.parametrize("text, tree", [
    ("!A&B", ("&", ("!", ("name", "A")), ("name", "B"))),
    ("A&B^C", ("&", ("name", "A"), ("^", ("name", "B"), ("name", "C")))),
    ("A^B&C", ("&", ("^", ("name", "A"), ("name", "B")), ("name", "C"))),
    ("A^B|C", ("|", ("^", ("name", "A"), ("name", "B")), ("name", "C"))),
    ("A|B^C", ("|", ("name", "A"), ("^", ("name", "B"), ("name", "C")))),
    ("A|B&C", ("|", ("name", "A"), ("&", ("name", "B"), ("name", "C")))),
    ("!(A|B)", ("!", ("|", ("name", "A"), ("name", "B")))),
    ("A&B&C", ("&", ("name", "A"), ("name", "B"), ("name", "C"))),
])
def test_precedence_tree(text, tree):
    assert logic.parse(text) == tree


@pytest.mark.parametrize("text, reference", [
    ("!A&B", lambda p: (1 - p["A"]) & p["B"]),
    ("A&B^C", lambda p: p["A"] & (p["B"] ^ p["C"])),
    ("A^B&C", lambda p: (p["A"] ^ p["B"]) & p["C"]),
    ("A^B|C", lambda p: (p["A"] ^ p["B"]) | p["C"]),
    ("A|B&C", lambda p: p["A"] | (p["B"] & p["C"])),
    ("!A^B|C&!C", lambda p: ((1 - p["A"]) ^ p["B"]) | (p["C"] & (1 - p["C"]))),
    ("A*B+C", lambda p: (p["A"] & p["B"]) | p["C"]),
    ("A+B*C", lambda p: p["A"] | (p["B"] & p["C"])),
    ("!!A", lambda p: p["A"]),
    ("A&1|0", lambda p: p["A"]),
])
def test_precedence_values(text, reference):
    tree = logic.parse(text)
    for state in logic.states(["A", "B", "C"]):
        assert logic.evaluate(tree, state) == reference(state), state


def test_star_and_plus_are_and_and_or():
    assert logic.parse("A*B+C") == logic.parse("A&B|C")
    assert logic.parse("(A + B) * C") == logic.parse("(A|B)&C")


def test_evaluate_needs_every_pin():
    with pytest.raises(logic.LogicError, match="no value for pin B"):
        logic.evaluate(logic.parse("A&B"), {"A": 1})


# VERILOG FORM

@pytest.mark.parametrize("text, expected", [
    ("(A&B)|(A&C)|(B&C)", "(A & B) | (A & C) | (B & C)"),
    ("A^B^CI", "A ^ B ^ CI"),
    ("A&B", "A & B"),
    ("!(A&B)", "~(A & B)"),
    ("!A&B", "~A & B"),
    ("A|B&C", "A | (B & C)"),
    ("A&B^C", "A & (B ^ C)"),
    ("A*B+1", "(A & B) | 1'b1"),
])
def test_verilog(text, expected):
    assert logic.verilog(logic.parse(text)) == expected


# STATES AND CONDITIONS

def test_states_first_pin_most_significant():
    assert logic.states(["A", "B"]) == [{"A": 0, "B": 0}, {"A": 0, "B": 1}, {"A": 1, "B": 0}, {"A": 1, "B": 1}]
    assert logic.states([]) == [{}]


def test_when_and_sdf_cond():
    state = {"B": 0, "CI": 1}
    assert logic.when(state) == "!B&CI"
    assert logic.sdf_cond(state) == "B == 1'b0 && CI == 1'b1"
    assert logic.when({"A": 1}) == "A"
    assert logic.sdf_cond({"A": 1}) == "A == 1'b1"


# GARBLED FUNCTIONS

@pytest.mark.parametrize("text, message", [
    ("", "empty function"),
    ("   ", "empty function"),
    ("A&", "ends early"),
    ("(A", "missing '\\)'"),
    ("A)", "unexpected '\\)'"),
    ("A $ B", "cannot read .* in function 'A \\$ B'"),
    ("A B", "unexpected 'B'"),
    ("&A", "unexpected '&'"),
    ("A&()", "unexpected '\\)'"),
])
def test_garbled_function_fails(text, message):
    with pytest.raises(logic.LogicError, match=message):
        logic.parse(text)


@pytest.mark.parametrize("functions, message", [
    ({"CO": "A&D", "S": "A^B"}, "ucan_ha_1.CO: function names D, which are not inputs"),
    ({"CO": "A&", "S": "A^B"}, "ucan_ha_1.CO: function 'A&' ends early"),
    ({"CO": "A&B"}, "the CDL's outputs"),
])
def test_load_refuses_bad_function(monkeypatch, functions, message):
    monkeypatch.setitem(library.CELLS, "ucan_ha_1", ("Half adder", functions))
    with pytest.raises(library.LibraryError, match=message):
        library.load("ucan_ha_1", ROOT / "cells" / "ucan_ha_1" / "ucan_ha_1.cdl")
