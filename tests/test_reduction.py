import pytest

from apex_spread import arcs, liberty, nominal
from apex_spread.netlists import Subckt

AXIS_1 = [1e-11, 2e-11]
AXIS_2 = [1e-15, 4e-15]


def two_state_setup():
    group = arcs.TimingGroup("Y", "A", "negative_unate", ((("B", 0),), (("B", 1),)))
    setup = nominal.CellSetup("cell", ["A", "B"], ["Y"], {"Y": "!(A&B)"},
                              [nominal.GroupSetup(group, AXIS_1, AXIS_2)],
                              Subckt("cell", (), (), ""), None, 0.0)
    return setup


@pytest.mark.parametrize("order", [(0, 1), (1, 0)])
def test_slowest_state_takes_its_own_transition(order):
    measured = nominal.Measured(two_state_setup())
    slow, fast = order
    for edge in nominal.EDGES:
        for state, delay, transition, end in ((slow, 30e-12, 5e-12, 70e-12), (fast, 20e-12, 9e-12, 80e-12)):
            measured.arcs[(0, state, edge)] = {(x, y): (delay + x, transition, end + x)
                                               for x in AXIS_1 for y in AXIS_2}
    tables = measured.tables_on(0, AXIS_1, AXIS_2)
    assert tables["state_rise"] == [[slow, slow], [slow, slow]]
    assert tables["cell_fall"][1][0] == pytest.approx(30e-12 + 2e-11, rel=1e-6, abs=0)
    # the transition is the slow state's, although the other state's is larger
    assert tables["rise_transition"][0][1] == pytest.approx(5e-12, rel=1e-6, abs=0)
    # and so is the far crossing, from which decks rendered later take their stop time
    assert tables["end_fall"][1][1] == pytest.approx(70e-12 + 2e-11, rel=1e-6, abs=0)


@pytest.mark.parametrize("order", [(0, 1), (1, 0)])
def test_slowest_state_of_each_sense_of_a_non_unate_input(order):
    # Y = A ^ B ^ C: A has a positive_unate and a negative_unate group, each with two side states
    groups = arcs.timing_groups(["A", "B", "C"], {"Y": "A^B^C"})
    senses = [group for group in groups if group.related_pin == "A"]
    assert [group.timing_sense for group in senses] == ["positive_unate", "negative_unate"]
    assert [len(group.states) for group in senses] == [2, 2]
    setup = nominal.CellSetup("cell", ["A", "B", "C"], ["Y"], {"Y": "A^B^C"},
                              [nominal.GroupSetup(group, AXIS_1, AXIS_2) for group in senses],
                              Subckt("cell", (), (), ""), None, 0.0)
    measured = nominal.Measured(setup)
    slow, fast = order
    for index in range(2):
        # the positive group is slowest in one state, the negative group in the other
        first, second = (slow, fast) if index == 0 else (fast, slow)
        for edge in nominal.EDGES:
            for state, delay, transition in ((first, 40e-12, 6e-12), (second, 25e-12, 8e-12)):
                measured.arcs[(index, state, edge)] = {(x, y): (delay + x, transition, 90e-12 + x)
                                                       for x in AXIS_1 for y in AXIS_2}
    positive, negative = (measured.tables_on(index, AXIS_1, AXIS_2) for index in range(2))
    assert positive["state_rise"] == [[slow, slow], [slow, slow]]
    assert negative["state_fall"] == [[fast, fast], [fast, fast]]
    assert positive["rise_transition"][1][1] == negative["fall_transition"][0][0] \
        == pytest.approx(6e-12, rel=1e-6, abs=0)


@pytest.mark.parametrize("loads", [([1e-15, 2e-15], [1e-15, 9e-15]), ([1e-15, 9e-15], [1e-15, 2e-15])])
def test_max_capacitance_is_the_largest_load_of_either_group(loads):
    groups = []
    for related, index_2 in zip("AB", loads):
        group = {"output": "Y", "related_pin": related, "timing_sense": "negative_unate",
                 "timing_type": "combinational", "index_1": AXIS_1, "index_2": index_2}
        group.update({table: [[1e-11, 1e-11], [1e-11, 1e-11]] for table in liberty.TABLES})
        groups.append(group)
    data = {"cell": "cell", "area": 1.0, "groups": groups,
            "pins": {"Y": {"direction": "output", "function": "!(A&B)"}}}
    assert "max_capacitance : 0.0090000000;" in liberty.cell(data, None)
