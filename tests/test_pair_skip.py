import importlib.util
from pathlib import Path

import pytest

PATH = Path(__file__).resolve().parent.parent / "study" / "pair_skip.py"
SPEC = importlib.util.spec_from_file_location("pair_skip", PATH)
study = importlib.util.module_from_spec(SPEC)
SPEC.loader.exec_module(study)

PS = 1e-12


def point(small: float) -> dict:
    return {"output": "Y", "related_pin": "A", "timing_sense": "negative_unate", "table": "cell_fall",
            "kind": "grid", "slew": 1.0, "load": 2.0, "interval": None, "group": 0,
            "pairs": [{"parameter": "big", "S": 10 * PS}, {"parameter": "small", "S": small}]}


def sens(curvature: float) -> dict:
    return {"options": {"step": 0.5},
            "groups": [{"output": "Y", "related_pin": "A", "timing_sense": "negative_unate", "index_1": [1.0],
                        "index_2": [2.0], "unseen": [],
                        "cell_fall": {"curvatures": {"big": [[0.0]], "small": [[curvature]]}}}]}


def test_a_pair_is_dropped_just_within_the_share_and_the_bound_and_kept_just_past_either():
    # S² of small against the sum: 0.99 % and 1.01 %
    within = 10 * PS * (0.0099 / 0.9901) ** 0.5
    past = 10 * PS * (0.0101 / 0.9899) ** 0.5
    residual = 0.05 * PS / 0.25
    small = point(within)["pairs"][1]
    assert study.dropped(small, point(within), sens(0.999 * residual), 0.05 * PS)
    assert not study.dropped(small, point(within), sens(1.001 * residual), 0.05 * PS)
    assert not study.dropped(point(past)["pairs"][1], point(past), sens(0.0), 0.05 * PS)
    # the residual counts in size, either sign
    assert not study.dropped(small, point(within), sens(-1.001 * residual), 0.05 * PS)


def test_a_point_that_sens_does_not_hold_fails():
    missing = dict(point(PS), related_pin="B")
    with pytest.raises(study.StudyError, match="holds no cell_fall"):
        study.sens_residual(sens(0.0), missing, "small")


def test_the_delay_and_transition_of_one_edge_share_a_transient():
    rise = dict(point(PS), table="cell_rise")
    assert study.transient_key(rise) == study.transient_key(dict(rise, table="rise_transition"))
    assert study.transient_key(rise) != study.transient_key(dict(rise, table="cell_fall"))


def test_no_check_linear_results_fail(tmp_path):
    with pytest.raises(study.StudyError, match="holds no check-linear results"):
        study.study(tmp_path)
