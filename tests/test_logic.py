import pytest

from ubdiff import logic
from ubdiff.logic import build_tree, check_function, function_check, parse, structure_check

XOR_TRUE = "A & B_N | A_N & B"
XOR_FALSE = "A & B | A_N & B_N"

CARRY_INPUTS = ["P0", "P1", "P2", "P3", "G0", "G1", "G2", "G3"]
CARRY_LEGAL = "!(P0&G0) & !(P1&G1) & !(P2&G2) & !(P3&G3)"
CARRY_FUNCTION = "G3 | P3&G2 | P3&P2&G1 | P3&P2&P1&G0"
CARRY_TRUE = "G3 | P3 & (G2 | P2 & (G1 | P1 & G0))"
CARRY_FALSE = "P3_N & G3_N | P3 & (P2_N & G2_N | P2 & (P1_N & G1_N | P1 & G0_N))"


# parser

def test_parse_precedence():
    expr = parse("!A & B ^ C | D")
    values = {"A": True, "B": True, "C": False, "D": False}
    assert logic.evaluate(expr, values) is False
    assert logic.evaluate(parse("A | B & 0"), {"A": False, "B": True}) is False
    assert logic.evaluate(parse("(A ^ 1)"), {"A": False}) is True
    assert logic.literals(parse("P3 & (G2 | !P2_N)")) == {"P3", "G2", "P2_N"}


@pytest.mark.parametrize("text, column", [
    ("A &", 4), ("(A | B", 7), ("A $ B", 3), ("A B", 3), ("", 1), ("A | )", 5), ("2A", 1),
])
def test_parse_errors(text, column):
    with pytest.raises(logic.LogicError, match=f"column {column}") as caught:
        parse(text)
    assert caught.value.column == column


# tree building

def test_xor_tree():
    tree = build_tree(XOR_TRUE, XOR_FALSE)
    rows = [(d.gate, d.drain, d.source) for d in tree.devices]
    assert rows == [
        ("A", "n0", "VSS"), ("B_N", "xt", "n0"), ("B", "xf", "n0"),
        ("A_N", "n1", "VSS"), ("B", "xt", "n1"), ("B_N", "xf", "n1"),
    ]
    assert function_check(tree, "A ^ B", ["A", "B"]) == []
    assert structure_check(tree.devices) == []


def test_carry_tree():
    tree = build_tree(CARRY_TRUE, CARRY_FALSE, prefix="y_")
    assert len(tree.devices) == 14
    assert tree.height == 4
    assert (tree.xt, tree.xf) == ("y_xt", "y_xf")
    for gate in ("P3", "P2", "P1"):
        assert [d.gate for d in tree.devices].count(gate) == 1
    assert function_check(tree, CARRY_FUNCTION, CARRY_INPUTS, CARRY_LEGAL) == []
    assert structure_check(tree.devices) == []


def test_carry_legal_vectors():
    legal = parse(CARRY_LEGAL)
    count = 0
    for bits in range(2 ** len(CARRY_INPUTS)):
        values = logic.rail_values(CARRY_INPUTS, [bits >> i & 1 for i in range(len(CARRY_INPUTS))])
        count += logic.evaluate(legal, values)
    assert count == 81


@pytest.mark.parametrize("true, false", [
    ("A | A & B", "A_N & B_N"),
    ("A & B", "A & B | A_N"),
    ("A ^ B", "A_N"),
    ("1", "A"),
])
def test_tree_build_errors(true, false):
    with pytest.raises(logic.LogicError):
        build_tree(true, false)


# function check

def test_swapped_sides_fail():
    tree = build_tree(XOR_FALSE, XOR_TRUE)
    problems = function_check(tree, "A ^ B", ["A", "B"])
    assert len(problems) == 4
    assert "tree gives 1 but function gives 0 at A=0 B=0" in problems


def test_swapped_literal_fails():
    tree = build_tree(XOR_TRUE, "A & B | A_N & A")
    problems = function_check(tree, "A ^ B", ["A", "B"])
    # A=1 B=1 conducts both ways: XT reaches VSS back through the new XF branch.
    assert problems == ["neither side conducts at A=0 B=0", "both sides conduct at A=1 B=1"]


def test_both_sides_conduct():
    with pytest.raises(logic.LogicError, match="both end at B"):
        build_tree("A | B", "A_N | B")

    tree = build_tree("A | B", "A_N | B_N")
    problems = function_check(tree, "A | B", ["A", "B"])
    assert any(problem.startswith("both sides conduct") for problem in problems)
    with pytest.raises(logic.LogicError, match="xor2: both"):
        check_function(tree, "A | B", ["A", "B"], cell="xor2")


def test_carry_with_swapped_bit_fails():
    swap = {"P1": "G1", "G1": "P1", "P1_N": "G1_N", "G1_N": "P1_N"}
    true, false = (" ".join(swap.get(word, word) for word in side.replace("(", "( ").split())
                   for side in (CARRY_TRUE, CARRY_FALSE))
    tree = build_tree(true, false)
    assert function_check(tree, CARRY_FUNCTION, CARRY_INPUTS, CARRY_LEGAL)
    with pytest.raises(logic.LogicError, match="carry: "):
        check_function(tree, CARRY_FUNCTION, CARRY_INPUTS, CARRY_LEGAL, cell="carry")


def test_unknown_gate():
    tree = build_tree("A & C", "A_N")
    assert function_check(tree, "A", ["A", "B"]) == ["gate C is not an input rail"]


# structure check

def test_split_carry_tree_fails():
    true_side = build_tree(CARRY_TRUE, "0", prefix="t_")
    false_side = build_tree("0", CARRY_FALSE, prefix="f_")
    devices = true_side.devices + false_side.devices
    problems = structure_check(devices)
    assert any("gate P3 on VSS" in problem for problem in problems)


def test_floating_branch():
    devices = [("A", "n0", "VSS"), ("B", "xt", "n0"), ("B_N", "xf", "n7")]
    assert structure_check(devices) == ["branch at n7 floats: no device drives it"]
