import itertools
import re

import pytest

from apex_spread.arcs import ArcError, function_inputs, parse_function, timing_groups


def truth_table(function, pins):
    return [function(dict(zip(pins, bits))) for bits in itertools.product((0, 1), repeat=len(pins))]


def expected_table(reference, pins):
    return [int(bool(reference(*bits))) for bits in itertools.product((0, 1), repeat=len(pins))]


def summary(groups):
    return [(group.label(), len(group.states)) for group in groups]


# KIT CELLS

def test_a2111oi():
    inputs = ["A1", "A2", "B1", "C1", "D1"]
    groups = timing_groups(inputs, {"Y": "(!A1&!B1&!C1&!D1) | (!A2&!B1&!C1&!D1)"})

    assert len(groups) == 5
    assert all(group.timing_sense == "negative_unate" for group in groups)
    assert all(group.timing_type == "combinational" for group in groups)
    assert [(group.related_pin, len(group.states)) for group in groups] == [
        ("A1", 1), ("A2", 1), ("B1", 3), ("C1", 3), ("D1", 3)]
    assert sum(len(group.states) for group in groups) == 11
    assert groups[0].label() == "Y:A1:negative_unate"
    assert groups[0].states == ((("A2", 1), ("B1", 0), ("C1", 0), ("D1", 0)),)


def test_xor3_splits_every_input():
    function = "(A&!B&!C) | (!A&B&!C) | (!A&!B&C) | (A&B&C)"
    groups = timing_groups(["A", "B", "C"], {"X": function})

    assert summary(groups) == [
        ("X:A:positive_unate", 2), ("X:A:negative_unate", 2),
        ("X:B:positive_unate", 2), ("X:B:negative_unate", 2),
        ("X:C:positive_unate", 2), ("X:C:negative_unate", 2)]
    assert groups[0].states == ((("B", 0), ("C", 0)), (("B", 1), ("C", 1)))
    assert groups[1].states == ((("B", 0), ("C", 1)), (("B", 1), ("C", 0)))


@pytest.mark.parametrize("inputs, functions, expected", [
    (["A0", "A1", "S"], {"Y": "(!A0&!S) | (!A1&S)"},
     [("Y:A0:negative_unate", 2), ("Y:A1:negative_unate", 2),
      ("Y:S:positive_unate", 1), ("Y:S:negative_unate", 1)]),
    (["A", "B", "CIN"],
     {"COUT": "(A&B) | (A&CIN) | (B&CIN)",
      "SUM": "(A&!B&!CIN) | (!A&B&!CIN) | (!A&!B&CIN) | (A&B&CIN)"},
     [("COUT:A:positive_unate", 2), ("COUT:B:positive_unate", 2), ("COUT:CIN:positive_unate", 2),
      ("SUM:A:positive_unate", 2), ("SUM:A:negative_unate", 2),
      ("SUM:B:positive_unate", 2), ("SUM:B:negative_unate", 2),
      ("SUM:CIN:positive_unate", 2), ("SUM:CIN:negative_unate", 2)]),
    (["A", "B", "C", "D_N"], {"Y": "(!A&!B&!C&D_N)"},
     [("Y:A:negative_unate", 1), ("Y:B:negative_unate", 1),
      ("Y:C:negative_unate", 1), ("Y:D_N:positive_unate", 1)]),
    (["A"], {"X": "(A)"}, [("X:A:positive_unate", 1)]),
], ids=["mux2i_2", "fa_1", "nor4b_4", "clkbuf_8"])
def test_kit_cells(inputs, functions, expected):
    assert summary(timing_groups(inputs, functions)) == expected


def test_empty_state_for_single_input():
    (group,) = timing_groups(["A"], {"X": "(A)"})
    assert group.states == ((),)


def test_input_without_effect_gives_no_group():
    groups = timing_groups(["A", "B", "C"], {"X": "A&B"})
    assert [group.related_pin for group in groups] == ["A", "B"]
    assert groups[0].states == ((("B", 1), ("C", 0)), (("B", 1), ("C", 1)))


# OPERATORS AND PRECEDENCE

@pytest.mark.parametrize("text, pins, reference", [
    ("A'", ["A"], lambda a: not a),
    ("!A", ["A"], lambda a: not a),
    ("(A&B)'", ["A", "B"], lambda a, b: not (a and b)),
    ("A B", ["A", "B"], lambda a, b: a and b),
    ("A B' C", ["A", "B", "C"], lambda a, b, c: a and not b and c),
    ("A*B+C", ["A", "B", "C"], lambda a, b, c: (a and b) or c),
    ("A^B", ["A", "B"], lambda a, b: a != b),
    ("A|0", ["A"], lambda a: a),
    ("A&1", ["A"], lambda a: a),
    ("1", ["A"], lambda a: 1),
    ("0", ["A"], lambda a: 0),
    ("A|B&C", ["A", "B", "C"], lambda a, b, c: a or (b and c)),
    ("A&B|C", ["A", "B", "C"], lambda a, b, c: (a and b) or c),
    ("A^B&C", ["A", "B", "C"], lambda a, b, c: (a != b) and c),
    ("A&B^C", ["A", "B", "C"], lambda a, b, c: a and (b != c)),
    ("A^B|C", ["A", "B", "C"], lambda a, b, c: (a != b) or c),
    ("!A^B", ["A", "B"], lambda a, b: (not a) != b),
    ("A B^C", ["A", "B", "C"], lambda a, b, c: a and (b != c)),
])
def test_truth_table(text, pins, reference):
    assert truth_table(parse_function(text), pins) == expected_table(reference, pins)


def test_function_inputs_in_first_use_order():
    assert function_inputs("(!A2&B1) | (A1&!B1) | A2") == ["A2", "B1", "A1"]
    assert function_inputs("1") == []


# GARBLED FUNCTIONS

@pytest.mark.parametrize("text", ["(A&B", "A&", "", "   ", "A&&B", "A)", "|A", "A$B", "A&2", "()"])
def test_garbled_function_fails(text):
    with pytest.raises(ArcError, match=re.escape(repr(text))):
        parse_function(text)


def test_unknown_pin_fails():
    with pytest.raises(ArcError, match="C"):
        timing_groups(["A", "B"], {"Y": "A&C"})


def test_constant_output_fails():
    with pytest.raises(ArcError, match="constant"):
        timing_groups(["A"], {"Y": "A&!A"})
