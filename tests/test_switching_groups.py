"""Groups whose slowest side state changes inside the grid: each state's own tables, the refinement that
judges them, the default group's envelope and the when groups that the Liberty writer adds."""
import copy
import re

import pytest

from apex_spread import arcs, liberty, nominal
from apex_spread.netlists import Subckt
from apex_spread.results import ResultsError, check_state_tables
from apex_spread.store import Shape

PS = 1e-12
FF = 1e-15
AXIS_1 = [10 * PS, 40 * PS, 70 * PS]
AXIS_2 = [1 * FF, 4 * FF, 7 * FF]


def setup_of() -> nominal.CellSetup:
    group = arcs.TimingGroup("COUT", "CIN", "positive_unate", ((("A", 0), ("B", 1)), (("A", 1), ("B", 0))))
    return nominal.CellSetup("cell", ["A", "B", "CIN"], ["COUT"], {"COUT": "(A&B)|(A&CIN)|(B&CIN)"},
                             [nominal.GroupSetup(group, AXIS_1, AXIS_2)], Subckt("cell", (), (), ""), None, 0.0)


def fill(measured: nominal.Measured, delay, transition):
    """delay(state, x, y) and transition(state, x, y) on the grid and at every interval centre."""
    states = range(2)
    mids_1, mids_2 = nominal.tables.centres(AXIS_1), nominal.tables.centres(AXIS_2)
    for state in states:
        for edge in nominal.EDGES:
            grid = {(x, y): (delay(state, x, y), transition(state, x, y), 1e-6) for x in AXIS_1 for y in AXIS_2}
            centres = {(i, j): (delay(state, x, y), transition(state, x, y), 1e-6)
                       for i, x in enumerate(mids_1) for j, y in enumerate(mids_2)}
            measured.arcs[(0, state, edge)] = grid
            measured.centres[(0, state, edge)] = centres


def linear(a, b, c):
    return lambda x, y: a + b * x / PS * PS + c * y / FF * PS


# ENVELOPE
@pytest.mark.parametrize("order", [(0, 1), (1, 0)])
def test_envelope_takes_the_larger_value_of_either_table_in_either_order(order):
    first = [[1.0, 5.0], [3.0, 2.0]]
    second = [[2.0, 4.0], [3.5, 1.0]]
    tables_of = [first, second] if order == (0, 1) else [second, first]
    assert nominal.envelope(tables_of) == [[2.0, 5.0], [3.5, 2.0]]


@pytest.mark.parametrize("tables_of", [[], [[[1.0, 2.0]], [[1.0]]], [[[1.0]], [[1.0], [2.0]]]])
def test_envelope_refuses_no_tables_or_tables_of_two_shapes(tables_of):
    with pytest.raises(nominal.NominalError, match="one shape"):
        nominal.envelope(tables_of)


# SWITCH AND REFINEMENT
def crossing_delay(state, x, y):
    # state 0 is slower at light loads, state 1 past 4 fF
    return 100 * PS + x + (5 * PS if (state == 0) == (y < 4 * FF) else 0.0)


def test_a_group_whose_slowest_state_changes_switches_and_keeps_each_states_tables():
    measured = nominal.Measured(setup_of())
    fill(measured, crossing_delay, lambda state, x, y: (20 + 10 * state) * PS + 0.5 * x)
    assert measured.switches(0)
    per_state = measured.state_tables(0, AXIS_1, AXIS_2)
    assert per_state[1]["rise_transition"][2][0] == pytest.approx(30 * PS + 35 * PS, rel=1e-12, abs=0)
    assert per_state[0]["cell_fall"][0][0] == pytest.approx(115 * PS, rel=1e-12, abs=0)
    chosen = measured.tables_on(0, AXIS_1, AXIS_2)["state_rise"]
    assert chosen == [[0, 1, 1]] * 3


def test_a_group_with_one_slowest_state_does_not_switch():
    measured = nominal.Measured(setup_of())
    fill(measured, lambda state, x, y: 100 * PS + x + 5 * PS * state, lambda state, x, y: 20 * PS)
    assert not measured.switches(0)


def test_a_switch_seen_only_at_an_interval_centre_counts():
    measured = nominal.Measured(setup_of())
    fill(measured, lambda state, x, y: 100 * PS + x + 5 * PS * state, lambda state, x, y: 20 * PS)
    for edge in nominal.EDGES:
        delay, transition, end = measured.centres[(0, 0, edge)][(1, 1)]
        measured.centres[(0, 0, edge)][(1, 1)] = (delay + 10 * PS, transition, end)
    assert measured.switches(0)


def late_crossing_delay(state, x, y):
    # state 0 is slower below 5.5 fF, state 1 above: the change lies in the last load interval
    return 100 * PS + x + (5 * PS if (state == 0) == (y < 5.5 * FF) else 0.0)


def test_refinement_judges_a_states_own_table_where_the_slowest_tables_are_linear():
    """State 1's transition bows at the centre of interval (1, 0), where state 0 is the slowest and has the
    larger transition, so the slowest state's tables and the envelope stay linear there and only the per-state
    judgement finds that interval. The last load interval misses in any case: the slowest state's transition
    jumps there."""
    measured = nominal.Measured(setup_of())

    def transition(state, x, y):
        return 60 * PS + 0.1 * x if state == 0 else 20 * PS + 0.1 * x

    fill(measured, late_crossing_delay, transition)
    assert measured.misses(0) == [(0, 1), (1, 1)]
    for share, found in ((1.031, [(0, 1), (1, 0), (1, 1)]), (1.029, [(0, 1), (1, 1)])):
        fill(measured, late_crossing_delay, transition)
        for edge in nominal.EDGES:
            delay, slew, end = measured.centres[(0, 1, edge)][(1, 0)]
            measured.centres[(0, 1, edge)][(1, 0)] = (delay, slew * share, end)
        assert measured.misses(0) == found


def test_refinement_judges_the_largest_transition_where_no_state_table_misses():
    """Each state's transition is linear, but the larger of the two changes from state 0 to state 1 inside
    interval (1, 0), so only the envelope bows at that centre."""
    measured = nominal.Measured(setup_of())

    def transition(state, x, y):
        return (60 * PS - 0.2 * x) if state == 0 else (40 * PS + 0.2 * x)

    fill(measured, late_crossing_delay, transition)
    per_state = measured.misses(0)
    assert (1, 0) in per_state
    for state in range(2):
        for edge in nominal.EDGES:
            centres = {coordinate: pair[1] for coordinate, pair in measured.centres[(0, state, edge)].items()}
            grid = measured.state_tables(0, AXIS_1, AXIS_2)[state][f"{edge}_transition"]
            assert (1, 0) not in nominal.tables.centre_misses(AXIS_1, AXIS_2, grid, centres)


def test_a_multi_state_group_that_never_switches_keeps_no_state_tables():
    measured = nominal.Measured(setup_of())
    fill(measured, lambda state, x, y: 100 * PS + x + 5 * PS * state, lambda state, x, y: 20 * PS)
    assert not measured.switches(0)
    assert measured.misses(0) == []


def test_a_switch_on_the_fall_edge_alone_counts():
    measured = nominal.Measured(setup_of())
    fill(measured, lambda state, x, y: 100 * PS + x + 5 * PS * state, lambda state, x, y: 20 * PS)
    for state in range(2):
        measured.arcs[(0, state, "fall")] = {(x, y): (crossing_delay(state, x, y), 20 * PS, 1e-6)
                                             for x in AXIS_1 for y in AXIS_2}
    assert measured.switches(0)


def test_a_switch_seen_only_at_a_refined_point_keeps_the_states_tables_or_stops():
    """State 0 is slowest by 1 ps at every first-round point, and state 1 by 0.1 ps at one refined point."""
    measured = nominal.Measured(setup_of())

    def transition(state, x, y):
        return 60 * PS + 0.1 * x if state == 0 else 20 * PS + 0.1 * x

    fill(measured, lambda state, x, y: 100 * PS + x + (1 * PS if state == 0 else 0.0), transition)
    assert not measured.switches(0)
    for load in AXIS_2:
        refined = (25 * PS, load)
        for state in range(2):
            delay = 125 * PS + (1 * PS if state == 0 else 0.0)
            if load == 4 * FF:
                delay = 125 * PS + (0.1 * PS if state == 1 else 0.0)
            for edge in nominal.EDGES:
                measured.arcs[(0, state, edge)][refined] = (delay, transition(state, *refined), 1e-6)
    axis_1 = sorted(AXIS_1 + [25 * PS])
    chosen = measured.tables_on(0, axis_1, AXIS_2)
    assert chosen["state_rise"][1][1] == 1
    per_state = measured.written_states(0, [], axis_1, AXIS_2, chosen)
    assert per_state[1]["cell_rise"][1][1] == pytest.approx(125.1 * PS, rel=1e-12, abs=0)

    # a bow in state 1's transition at a centre that no refinement took
    for edge in nominal.EDGES:
        delay, slew, end = measured.centres[(0, 1, edge)][(1, 1)]
        measured.centres[(0, 1, edge)][(1, 1)] = (delay, slew * 1.05, end)
    with pytest.raises(nominal.NominalError, match="changes only at a refined point"):
        measured.written_states(0, [], axis_1, AXIS_2, chosen)


def test_a_group_that_never_switches_writes_no_state_tables():
    measured = nominal.Measured(setup_of())
    fill(measured, lambda state, x, y: 100 * PS + x + 5 * PS * state, lambda state, x, y: 20 * PS)
    chosen = measured.tables_on(0, AXIS_1, AXIS_2)
    assert measured.written_states(0, [], AXIS_1, AXIS_2, chosen) is None


# RESULTS
def group_of(transition) -> dict:
    """The nominal group of setup_of with crossing delays and the given transition(state, x, y)."""
    measured = nominal.Measured(setup_of())
    fill(measured, crossing_delay, transition)
    group = {"states": [{"A": 0, "B": 1}, {"A": 1, "B": 0}], "index_1": AXIS_1, "index_2": AXIS_2,
             "output": "COUT", "related_pin": "CIN", "timing_sense": "positive_unate",
             "timing_type": "combinational"}
    group.update(measured.tables_on(0, AXIS_1, AXIS_2))
    group["state_tables"] = measured.state_tables(0, AXIS_1, AXIS_2)
    return group


def group_with_states() -> dict:
    return group_of(lambda state, x, y: (20 + 10 * state) * PS + 0.5 * x + 2 * y / FF * PS)


def refuse(message):
    return ResultsError(message)


def check(group):
    check_state_tables(Shape(refuse), group, 2, 3, 3, "groups[0].")


def test_state_tables_of_the_nominal_result_pass():
    check(group_with_states())


@pytest.mark.parametrize("damage, message", [
    (lambda group: group["state_tables"].pop(), "1 entries at groups\\[0\\].state_tables, where 2 states"),
    (lambda group: group["state_tables"][1].pop("rise_transition"), "rise_transition"),
    (lambda group: group["state_tables"][0]["cell_rise"].pop(), "2 rows at groups\\[0\\].state_tables\\[0\\]"),
    (lambda group: group["state_tables"][0]["cell_fall"][1].__setitem__(1, -1 * PS), "not positive"),
    (lambda group: group["state_tables"][0]["cell_rise"][1].__setitem__(0, "fast"), "state_tables\\[0\\]"),
    (lambda group: group["state_tables"][1]["cell_rise"][0].__setitem__(2, 1 * PS), "not the delay of state 1"),
    (lambda group: group["state_tables"][group["state_fall"][2][2]]["cell_fall"][2].__setitem__(2, 1 * PS),
     "cell_fall\\[2\\]\\[2\\], which is not the delay"),
])
def test_damaged_state_tables_fail(damage, message):
    group = group_with_states()
    damage(group)
    with pytest.raises(ResultsError, match=message):
        check(group)


# LIBERTY
def test_when_and_sdf_cond_name_every_side_input_by_its_level():
    assert liberty.when({"A": 0, "B": 1}) == "!A&B"
    assert liberty.sdf_cond({"A": 0, "B": 1}) == "A == 1'b0 && B == 1'b1"
    assert liberty.when({"A": 1, "CIN": 0}) == "A&!CIN"
    for function in (liberty.when, liberty.sdf_cond):
        with pytest.raises(ResultsError, match="no pins"):
            function({})


def test_default_tables_keep_the_slowest_delay_and_take_the_largest_transition():
    group = group_with_states()
    default = liberty.default_tables(group)
    assert default["cell_rise"] is group["cell_rise"]
    # at 70 ps and 7 fF state 1 is the slowest and its transition is the larger one
    assert default["rise_transition"][2][2] == group["state_tables"][1]["rise_transition"][2][2]
    # at 10 ps and 1 fF state 0 is the slowest, and the transition is still state 1's larger one
    assert group["state_rise"][0][0] == 0
    assert default["fall_transition"][0][0] == group["state_tables"][1]["fall_transition"][0][0] \
        > group["fall_transition"][0][0]


def test_a_group_without_state_tables_keeps_its_own_tables():
    group = group_with_states()
    group.pop("state_tables")
    default = liberty.default_tables(group)
    assert default["rise_transition"] is group["rise_transition"]


def cell_data(group) -> dict:
    return {"cell": "sky130_fd_sc_hd__fa_1", "area": 20.0, "groups": [group],
            "pins": {"A": {"direction": "input", "rise_capacitance": 3 * FF, "fall_capacitance": 3 * FF},
                     "B": {"direction": "input", "rise_capacitance": 3 * FF, "fall_capacitance": 3 * FF},
                     "CIN": {"direction": "input", "rise_capacitance": 2 * FF, "fall_capacitance": 2 * FF},
                     "COUT": {"direction": "output", "function": "(A&B)|(A&CIN)|(B&CIN)"}}}


def timing_blocks(text: str) -> list[str]:
    return text.split("timing () {")[1:]


def crossing_group() -> dict:
    """Two states whose transitions cross: state 0's is larger at light loads, state 1's at heavy ones."""
    return group_of(lambda state, x, y: (30 * PS + 0.5 * x + (4 * PS if (state == 0) == (y < 4 * FF) else 0.0)
                                         + (1 + state) * PS * y / FF))


def table_values(block: str, table: str) -> list[list[float]]:
    body = block.split(f"{table} (")[1].split("values (")[1].split(");")[0]
    return [[float(value) for value in row.split(",")] for row in re.findall(r'"([^"]+)"', body)]


def test_every_table_of_each_when_group_is_its_own_states():
    group = crossing_group()
    blocks = timing_blocks(liberty.cell(cell_data(group), None))
    default = liberty.default_tables(group)
    for state, block in enumerate(blocks[1:]):
        for table in liberty.TABLES:
            own = [[value * 1e9 for value in row] for row in group["state_tables"][state][table]]
            flat = [value for row in table_values(block, table) for value in row]
            assert flat == pytest.approx([value for row in own for value in row], rel=1e-6, abs=0)
    # the states' transitions cross, so neither when group's transition table is the default's
    for state in range(2):
        assert group["state_tables"][state]["rise_transition"] != default["rise_transition"]


def test_the_cell_holds_a_default_group_and_one_when_group_per_state():
    group = group_with_states()
    blocks = timing_blocks(liberty.cell(cell_data(group), None))
    assert len(blocks) == 3
    assert "when :" not in blocks[0] and "sdf_cond" not in blocks[0]
    assert "largest transition" in re.sub(r"\s+", " ", blocks[0])
    assert 'when : "!A&B";' in blocks[1] and 'sdf_cond : "A == 1\'b0 && B == 1\'b1";' in blocks[1]
    assert 'when : "A&!B";' in blocks[2]
    # the when group of state 1 holds state 1's own rise transition at 10 ps and 1 fF, in ns
    row = blocks[2].split("rise_transition (")[1].split("values (")[1].split('"')[1]
    assert float(row.split(",")[0]) == pytest.approx(group["state_tables"][1]["rise_transition"][0][0] * 1e9,
                                                     rel=1e-5, abs=0)


def sigma_entry(group) -> dict:
    return {"index_1": group["index_1"], "index_2": group["index_2"],
            **{table: {"sigma": [[1 * PS] * 3] * 3} for table in liberty.TABLES}}


def test_a_switching_group_carries_delay_sigma_only_and_no_when_groups_in_a_sigma_library():
    group = group_with_states()
    key = liberty.group_key(group)
    blocks = timing_blocks(liberty.cell(cell_data(group), None, {key: sigma_entry(group)}))
    assert len(blocks) == 1
    assert "ocv_sigma_cell_rise" in blocks[0] and "ocv_sigma_cell_fall" in blocks[0]
    assert "ocv_sigma_rise_transition" not in blocks[0] and "ocv_sigma_fall_transition" not in blocks[0]
    assert "when :" not in blocks[0]
    plain = copy.deepcopy(group)
    plain.pop("state_tables")
    plain["state_rise"] = [[0] * 3] * 3
    plain["state_fall"] = [[0] * 3] * 3
    [block] = timing_blocks(liberty.cell(cell_data(plain), None, {key: sigma_entry(plain)}))
    assert "ocv_sigma_rise_transition" in block


def test_a_switching_group_without_state_tables_is_refused_unless_held(tmp_path):
    group = group_with_states()
    pending = tmp_path / "pending"
    pending.write_text("study:arc:*   arcs left out of the written library\n")
    kept, rows = liberty.written_groups(cell_data(group), {}, pending)
    assert rows == [] and kept["groups"] == [group]
    group.pop("state_tables")
    with pytest.raises(ResultsError, match="hold no tables of its states"):
        liberty.written_groups(cell_data(group), {}, pending)


@pytest.mark.xfail(strict=True, reason="study:miss:switching-group-sigma: mc and sens measure only the slowest "
                                       "state, so the envelope transition and the when groups have no sigma")
def test_a_sigma_library_holds_every_group_of_a_switching_arc_with_all_four_sigma_tables():
    group = group_with_states()
    key = liberty.group_key(group)
    blocks = timing_blocks(liberty.cell(cell_data(group), None, {key: sigma_entry(group)}))
    assert len(blocks) == 1 + len(group["states"])
    for block in blocks:
        for table in liberty.TABLES:
            assert f"ocv_sigma_{table}" in block
