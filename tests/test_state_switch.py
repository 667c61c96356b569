import importlib.util
import os
import json
from pathlib import Path

import pytest

from apex_spread.results import FORMAT, ResultsError
from apex_spread.store import write_sealed

PATH = Path(__file__).resolve().parent.parent / "study" / "state_switch.py"
SPEC = importlib.util.spec_from_file_location("state_switch", PATH)
study = importlib.util.module_from_spec(SPEC)
SPEC.loader.exec_module(study)

PS = 1e-12
FF = 1e-15


# MIXED CELLS
def test_mixed_cells_are_those_around_a_changed_corner():
    states = [[0, 0, 0],
              [0, 0, 1],
              [0, 0, 1]]
    assert study.mixed_cells(states) == [(0, 1), (1, 1)]


def test_a_table_of_one_state_has_no_mixed_cell():
    assert study.mixed_cells([[1, 1], [1, 1], [1, 1]]) == []


def test_mixed_cells_refuse_a_ragged_table():
    with pytest.raises(study.StudyError, match="rectangle"):
        study.mixed_cells([[0, 1], [0]])


def test_switching_arcs_name_each_table_of_more_than_one_state_unless_held():
    arc = {"output": "COUT", "timing_sense": "positive_unate"}
    payload = {"cell": "fa", "groups": [{**arc, "related_pin": "B", "state_rise": [[0, 0], [0, 0]],
                                         "state_fall": [[0, 1], [0, 0]]},
                                        {**arc, "related_pin": "CIN", "state_rise": [[1, 1], [0, 1]],
                                         "state_fall": [[1, 1], [1, 1]]}]}
    assert study.switching_arcs(payload) == [(0, "fall"), (1, "rise")]
    held = {("fa", ("COUT", "CIN", "positive_unate")): "study:arc:fa/CIN-COUT/positive_unate"}
    assert study.switching_arcs(payload, held) == [(0, "fall")]


# POINTS
def test_cell_points_are_the_centre_the_thirds_and_a_point_near_each_corner():
    points = study.cell_points([0.0, 3.0, 9.0], [10.0, 16.0, 22.0], (1, 0))
    expected = [(6.0, 13.0), (5.0, 12.0), (5.0, 14.0), (7.0, 12.0), (7.0, 14.0),
                (3.6, 10.6), (3.6, 15.4), (8.4, 10.6), (8.4, 15.4)]
    assert len(points) == 9
    for (x, y), (ex, ey) in zip(points, expected):
        assert x == pytest.approx(ex, rel=1e-15) and y == pytest.approx(ey, rel=1e-15)


def test_cell_points_refuse_a_cell_outside_the_grid():
    with pytest.raises(study.StudyError, match="outside"):
        study.cell_points([0.0, 1.0], [0.0, 1.0], (1, 0))


# BOUND
@pytest.mark.parametrize("simulated, bound", [(100 * PS, 5 * PS), (20 * PS, 2 * PS)])
def test_the_bound_is_five_percent_or_two_ps_whichever_is_larger(simulated, bound):
    assert study.bound(simulated) == pytest.approx(bound, rel=1e-12)
    for sign in (1, -1):
        past = study.Error(0.0, 0.0, simulated + sign * (bound + 0.001 * PS), simulated)
        within = study.Error(0.0, 0.0, simulated + sign * (bound - 0.001 * PS), simulated)
        assert past.missed
        assert not within.missed


def test_the_percent_is_signed_against_ngspice():
    error = study.Error(0.0, 0.0, 84.8 * PS, 80.0 * PS)
    assert error.error == pytest.approx(4.8 * PS, rel=1e-9)
    assert error.percent == pytest.approx(6.0, rel=1e-9)


# WORST
def test_worst_takes_the_largest_share_of_the_bound_in_either_order():
    small = study.Error(1.0, 1.0, 101 * PS, 100 * PS)      # 1 ps of a 5 ps bound
    large = study.Error(2.0, 2.0, 21.5 * PS, 20 * PS)      # 1.5 ps of a 2 ps bound
    assert study.worst([small, large]) is large
    assert study.worst([large, small]) is large


def test_worst_takes_a_larger_negative_error():
    above = study.Error(1.0, 1.0, 103 * PS, 100 * PS)
    below = study.Error(2.0, 2.0, 96 * PS, 100 * PS)
    assert study.worst([above, below]) is below
    assert study.worst([below, above]) is below


def test_worst_of_no_points_fails():
    with pytest.raises(study.StudyError, match="no points"):
        study.worst([])


# COMPARISON
def switching_group() -> dict:
    """Two states on a 2 x 2 grid whose corners all differ; state 1 has the larger transition everywhere."""
    return {"states": [{"A": 0}, {"A": 1}], "related_pin": "B", "output": "Y", "timing_sense": "positive_unate",
            "index_1": [0.0, 2 * PS], "index_2": [0.0, 2 * FF],
            "cell_rise": [[10 * PS, 20 * PS], [30 * PS, 40 * PS]],
            "rise_transition": [[50 * PS, 60 * PS], [70 * PS, 80 * PS]],
            "state_tables": [{"cell_rise": [[10 * PS, 20 * PS], [30 * PS, 40 * PS]],
                              "rise_transition": [[50 * PS, 60 * PS], [70 * PS, 80 * PS]],
                              "cell_fall": [[1 * PS, 1 * PS], [1 * PS, 1 * PS]],
                              "fall_transition": [[1 * PS, 1 * PS], [1 * PS, 1 * PS]]},
                             {"cell_rise": [[8 * PS, 18 * PS], [28 * PS, 38 * PS]],
                              "rise_transition": [[54 * PS, 66 * PS], [74 * PS, 82 * PS]],
                              "cell_fall": [[1 * PS, 1 * PS], [1 * PS, 1 * PS]],
                              "fall_transition": [[1 * PS, 1 * PS], [1 * PS, 1 * PS]]}],
            "cell_fall": [[1 * PS, 1 * PS], [1 * PS, 1 * PS]], "fall_transition": [[1 * PS, 1 * PS], [1 * PS, 1 * PS]]}


@pytest.mark.parametrize("slow", [0, 1])
def test_compare_judges_each_table_of_the_rule_against_its_own_ngspice_value(slow):
    group = switching_group()
    delays = [26 * PS, 24 * PS] if slow == 0 else [24 * PS, 26 * PS]
    transitions = [60 * PS, 70 * PS]
    verdict = study.compare(group, "rise", 1 * PS, 1 * FF, delays, transitions)
    assert verdict.state == slow
    # the default delay (25 ps at the centre) against the slowest state's, whichever state that is
    assert verdict.delay.table == pytest.approx(25 * PS, rel=1e-12) and verdict.delay.simulated == 26 * PS
    # the default transition is the envelope (state 1's 69 ps at the centre) against the larger ngspice value
    assert verdict.transition.table == pytest.approx(69 * PS, rel=1e-12)
    assert verdict.transition.simulated == 70 * PS
    # the table written without the rule, against the slowest state's own transition
    assert verdict.single.table == pytest.approx(65 * PS, rel=1e-12)
    assert verdict.single.simulated == transitions[slow]
    # each when group against its own state
    assert [error.table for error in verdict.state_delays] == pytest.approx([25 * PS, 23 * PS], rel=1e-12)
    assert [error.simulated for error in verdict.state_delays] == delays
    assert [error.table for error in verdict.state_transitions] == pytest.approx([65 * PS, 69 * PS], rel=1e-12)
    assert [error.simulated for error in verdict.state_transitions] == transitions


def test_compare_refuses_values_for_another_count_of_states():
    group = switching_group()
    with pytest.raises(study.StudyError, match="2 states"):
        study.compare(group, "rise", 0.0, 0.0, [1 * PS], [1 * PS])


def test_compare_refuses_a_group_without_its_states_tables():
    group = switching_group()
    group.pop("state_tables")
    with pytest.raises(study.StudyError, match="no tables of its states"):
        study.compare(group, "rise", 1 * PS, 1 * FF, [1 * PS, 2 * PS], [1 * PS, 2 * PS])


def arc_of(states: list[int], errors: list[float]) -> study.Arc:
    arc = study.Arc("cell", 0, "rise", switching_group(), [(0, 0)])
    for state, error in zip(states, errors):
        exact = study.Error(0.0, 0.0, 100 * PS, 100 * PS)
        verdict = study.Verdict(state, exact, study.Error(0.0, 0.0, 100 * PS + error, 100 * PS), exact,
                                [exact, exact], [exact, exact])
        arc.samples.append(study.Sample((0, 0), 0.0, 0.0, [], verdict=verdict))
    return arc


def test_both_sides_needs_two_slowest_states_among_the_points():
    assert study.both_sides(arc_of([0, 1, 0], [0.0] * 3))
    assert not study.both_sides(arc_of([1, 1], [0.0] * 2))
    assert arc_of([1, 0, 1], [0.0] * 3).slowest_counts() == {0: 1, 1: 2}


def test_misses_are_the_errors_just_past_the_bound():
    arc = arc_of([0, 1], [5.001 * PS, 4.999 * PS])
    assert [sample.verdict.state for sample, _ in arc.misses()] == [0]
    arc = arc_of([0, 1], [-4.999 * PS, -5.001 * PS])
    assert [sample.verdict.state for sample, _ in arc.misses()] == [1]


# RESULTS FILE
def test_a_missing_results_file_fails(tmp_path):
    with pytest.raises(ResultsError, match="is missing"):
        study.read_nominal_file(tmp_path / "sky130_fd_sc_hd__fa_1.json", {})


def test_a_garbled_results_file_fails(tmp_path):
    path = tmp_path / "sky130_fd_sc_hd__fa_1.json"
    path.write_text('{"format": "apex-spread results 3", "sha256": ')
    with pytest.raises(ResultsError, match="garbled"):
        study.read_nominal_file(path, {})


def test_an_edited_results_file_fails(tmp_path):
    path = tmp_path / "sky130_fd_sc_hd__fa_1.json"
    write_sealed(path, FORMAT, {"kind": "nominal", "cell": "sky130_fd_sc_hd__fa_1", "area": 20.0})
    data = json.loads(path.read_text())
    data["payload"]["area"] = 21.0
    path.write_text(json.dumps(data))
    with pytest.raises(ResultsError, match="does not match its own sha256"):
        study.read_nominal_file(path, {})


# REAL RESULTS
@pytest.mark.slow
def test_every_switching_group_of_the_nominal_results_holds_on_both_sides_of_its_change(tmp_path):
    """The study's own points, run on the nominal results that CI has just built: every table that the Liberty
    writer makes of a switching group lies within 5 % or 2 ps of ngspice at points where each of two states is
    the slowest."""
    build = Path(__file__).resolve().parent.parent / "build"
    path = build / "results" / "tt" / "nominal" / "sky130_fd_sc_hd__fa_1.json"
    if not path.exists():
        if os.environ.get("APEX_REAL_RESULTS") == "1":
            pytest.fail(f"APEX_REAL_RESULTS=1, but the nominal results lack {path}")
        pytest.skip(f"no nominal results in build/ (missing {path}); set APEX_REAL_RESULTS=1 to require them")
    arcs, _, deck_list, _ = study.plan_arcs(build, tmp_path)
    assert arcs, "fa_1 switches state inside its grid, so the study must find a switching group"
    study.run(arcs, deck_list, tmp_path, jobs=2)
    for arc in arcs:
        assert study.both_sides(arc), study.summary_line(arc)
        assert not arc.misses(), study.summary_line(arc)
