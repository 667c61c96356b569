import importlib.util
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


def test_switching_arcs_name_each_table_of_more_than_one_state():
    payload = {"groups": [{"state_rise": [[0, 0], [0, 0]], "state_fall": [[0, 1], [0, 0]]},
                          {"state_rise": [[1, 1], [0, 1]], "state_fall": [[1, 1], [1, 1]]}]}
    assert study.switching_arcs(payload) == [(0, "fall"), (1, "rise")]


# POINTS
def test_cell_points_are_the_centre_and_the_thirds_of_both_axes():
    points = study.cell_points([0.0, 3.0, 9.0], [10.0, 16.0, 22.0], (1, 0))
    expected = [(6.0, 13.0), (5.0, 12.0), (5.0, 14.0), (7.0, 12.0), (7.0, 14.0)]
    assert len(points) == 5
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
def test_compare_takes_the_slowest_state_against_the_bilinear_tables():
    group = {"states": [{"A": 0}, {"A": 1}], "index_1": [0.0, 2 * PS], "index_2": [0.0, 2 * FF],
             "cell_rise": [[10 * PS, 20 * PS], [30 * PS, 40 * PS]],
             "rise_transition": [[50 * PS, 60 * PS], [70 * PS, 80 * PS]]}
    state, delay, transition = study.compare(group, "rise", 1 * PS, 1 * FF, [24 * PS, 26 * PS], [60 * PS, 66 * PS])
    assert state == 1
    assert delay.table == pytest.approx(25 * PS, rel=1e-12) and delay.simulated == 26 * PS
    assert transition.table == pytest.approx(65 * PS, rel=1e-12) and transition.simulated == 66 * PS


def test_compare_refuses_values_for_another_count_of_states():
    group = {"states": [{"A": 0}, {"A": 1}]}
    with pytest.raises(study.StudyError, match="2 states"):
        study.compare(group, "rise", 0.0, 0.0, [1 * PS], [1 * PS])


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
