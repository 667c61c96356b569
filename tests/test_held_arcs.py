import pytest

from apex_spread import liberty
from apex_spread.results import ResultsError

FA = "sky130_fd_sc_hd__fa_1"
KNOWN = {FA, "sky130_fd_sc_hd__inv_1"}
ROW = f"study:arc:{FA}/CIN-COUT/positive_unate   4.8 ps (5.9 %) at 1290 ps, 4.76 fF, run: study/state_switch.py"


def group(pin: str, output: str, sense: str, rise_states, fall_states) -> dict:
    return {"related_pin": pin, "output": output, "timing_sense": sense, "state_rise": rise_states,
            "state_fall": fall_states}


def pending(tmp_path, *rows: str):
    path = tmp_path / "pending"
    path.write_text("\n".join(["study:arc:*   arcs left out of the written library", *rows]) + "\n")
    return path


def test_arc_rows_are_read_and_the_class_row_is_not(tmp_path):
    held = liberty.pending_arcs(pending(tmp_path, ROW), KNOWN)
    assert held == {(FA, ("COUT", "CIN", "positive_unate")): f"study:arc:{FA}/CIN-COUT/positive_unate"}


@pytest.mark.parametrize("row, problem", [
    (f"study:arc:{FA}/CIN-COUT/both   4.8 ps, run: x", "garbled"),
    (f"study:arc:{FA}/CIN-COUT/positive_unate   4.8 ps", "garbled"),
    (f"study:arc:{FA}/CIN-COUT/positive_unate", "garbled"),
    ("study:arc:sky130_fd_sc_hd__nokit_1/A-Y/negative_unate   1 ps, run: x", "not a cell of the kit's library"),
])
def test_a_garbled_or_foreign_arc_row_fails(tmp_path, row, problem):
    with pytest.raises(ResultsError, match=problem):
        liberty.pending_arcs(pending(tmp_path, row), KNOWN)


def test_an_arc_row_listed_twice_fails(tmp_path):
    with pytest.raises(ResultsError, match="listed twice"):
        liberty.pending_arcs(pending(tmp_path, ROW, ROW), KNOWN)


def test_a_missing_pending_list_fails(tmp_path):
    with pytest.raises(ResultsError, match="pending list"):
        liberty.pending_arcs(tmp_path / "none", KNOWN)


@pytest.mark.parametrize("rise, fall", [([[0, 1], [1, 1]], [[0, 0], [0, 0]]), ([[0, 0], [0, 0]], [[1, 1], [1, 0]])])
def test_a_group_whose_slowest_state_switches_is_refused_unless_held(tmp_path, rise, fall):
    data = {"cell": FA, "groups": [group("CIN", "COUT", "positive_unate", rise, fall),
                                   group("A", "SUM", "positive_unate", [[0, 0], [0, 0]], [[1, 1], [1, 1]])]}
    path = pending(tmp_path)
    with pytest.raises(ResultsError, match=f"list it as study:arc:{FA}/CIN-COUT/positive_unate"):
        liberty.written_groups(data, {}, path)

    held = liberty.pending_arcs(pending(tmp_path, ROW), KNOWN)
    kept, rows = liberty.written_groups(data, held, path)
    assert [entry["related_pin"] for entry in kept["groups"]] == ["A"]
    assert rows == [f"study:arc:{FA}/CIN-COUT/positive_unate"]
    assert len(data["groups"]) == 2


def test_a_held_arc_that_the_cell_does_not_have_fails(tmp_path):
    data = {"cell": FA, "groups": [group("A", "SUM", "positive_unate", [[0]], [[0]])]}
    held = liberty.pending_arcs(pending(tmp_path, ROW), KNOWN)
    with pytest.raises(ResultsError, match="names no timing group"):
        liberty.written_groups(data, held, tmp_path / "pending")
    with pytest.raises(ResultsError, match="every timing group is held out"):
        liberty.written_groups({"cell": FA, "groups": [group("CIN", "COUT", "positive_unate", [[0]], [[0]])]},
                               held, tmp_path / "pending")
