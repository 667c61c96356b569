import importlib.util
import math
from pathlib import Path

import pytest

PATH = Path(__file__).resolve().parent.parent / "study" / "floor_study.py"
SPEC = importlib.util.spec_from_file_location("floor_study", PATH)
floor_study = importlib.util.module_from_spec(SPEC)
SPEC.loader.exec_module(floor_study)

PS = 1e-12


def pair(name: str, odd: float) -> dict:
    return {"parameter": name, "own_G": odd * PS}


# ESTIMATE
@pytest.mark.parametrize("reverse", [False, True])
def test_estimate_is_the_largest_g_of_the_chosen_parameters_in_either_order(reverse):
    pairs = [pair("a", 1.0), pair("b", 3.0), pair("c", 9.0)]
    if reverse:
        pairs.reverse()
    assert floor_study.estimate(pairs, ["a", "b"]) == 3.0 * PS


def test_estimate_refuses_a_point_without_a_chosen_parameter():
    with pytest.raises(floor_study.StudyError, match="1 of the 2 chosen"):
        floor_study.estimate([pair("a", 1.0)], ["a", "b"])


# UNBOUNDED PAIRS
def test_a_g_just_past_the_estimate_is_listed_and_one_equal_to_it_is_not():
    bound = 3.0 * PS
    past = math.nextafter(bound, math.inf)
    pairs = [{"parameter": "equal", "own_G": bound},
             {"parameter": "inside", "own_G": math.nextafter(bound, 0.0)},
             {"parameter": "past", "own_G": past}]
    assert floor_study.unbounded(pairs, bound) == [("past", past, bound)]


# QUARTIC PAIR
CELL = "cell"
STEPS = floor_study.Steps(0.1, 1.0, 0.5)


def quartic_point(interval: list[int]) -> dict:
    # X5 departs on its own F; the floor parameter X9 has an F_step whose three floors cover the departure
    own = {"parameter": f"{CELL}/X5/mismatch_z", "S": 1e-12, "C": 1e-12, "S_odd": 1e-12, "R1": 5e-15,
           "R2": 1e-13, "F": 1e-17, "F_step": 1e-17, "F_pattern": 0.0, "G": 0.0}
    figures = floor_study.linearity.Pair(own["parameter"], own["S"], own["C"], own["R1"], own["R2"], own["F"],
                                         own["G"], own["S_odd"])
    own.update({"class": floor_study.linearity.classify(figures, STEPS)[0], "shift": figures.shift(STEPS)})
    chosen = {"parameter": f"{CELL}/X9/mismatch_z", "F_step": 2e-15}
    return {"table": "fall_transition", "interval": interval, "slew": 1e-11, "load": 1e-15, "flagged": True,
            "pairs": [own, chosen]}


def test_the_quartic_pair_departs_on_its_own_f_and_is_negligible_on_the_largest_f_of_the_floor_parameters():
    found = floor_study.quartic_pair(CELL, [quartic_point([0, 0])], [f"{CELL}/X9/mismatch_z"], STEPS)
    assert found["class"] == floor_study.linearity.DEPARTS
    assert found["estimate"] == 2e-15
    assert found["estimate_class"] == floor_study.linearity.NEGLIGIBLE
    assert found["flagged"]


def test_a_sample_without_the_quartic_point_is_refused():
    with pytest.raises(floor_study.StudyError, match="interval"):
        floor_study.quartic_pair(CELL, [quartic_point([1, 0])], [f"{CELL}/X9/mismatch_z"], STEPS)


# COST
def test_cost_rules_on_the_ci_sample():
    default = floor_study.default_cost(12, 12)
    assert default.decks == {"5 ps": 146, "1 ps": 72}
    assert default.transients == {"5 ps": 1752, "1 ps": 864}
    every = floor_study.per_pair_cost(12, 12)
    assert every.decks == {"5 ps": 146, "1 ps": 144}
    assert sum(default.decks.values()) == floor_study.check_linear.deck_count(12, 3) == 218
    assert sum(every.decks.values()) == floor_study.check_linear.deck_count(12, 12) == 290


def test_cost_of_a_pair_and_of_a_point_beyond_sens():
    # 12 transients at 5 ps and 4 at 1 ps a pair; 2 at 5 ps and 24 at 1 ps a point
    one, two = floor_study.default_cost(1, 5), floor_study.default_cost(1, 6)
    assert {name: two.decks[name] - one.decks[name] for name in floor_study.RESOLUTIONS} == {"5 ps": 12, "1 ps": 4}
    assert floor_study.default_cost(1, 5).decks == {"5 ps": 12 * 5 + 2, "1 ps": 4 * 5 + 24}


def test_a_cell_with_fewer_parameters_than_floor_parameters_varies_the_step_for_each_of_them_only():
    assert sum(floor_study.default_cost(1, 2).decks.values()) == floor_study.check_linear.deck_count(2, 2)


def test_core_hours_apply_each_resolution_its_own_rates():
    rates = {"5 ps": floor_study.Measured(10, 100, 4.0, 5.0, 0), "1 ps": floor_study.Measured(4, 40, 8.0, 2.0, 0)}
    cost = floor_study.default_cost(3, 1) + floor_study.default_cost(2, 1)
    assert cost.decks == {"5 ps": 2 * (12 + 2), "1 ps": 2 * (4 + 2 * 4)}
    expected = (14 * 5 * 0.04 + 28 * 0.5 + 12 * 5 * 0.2 + 24 * 0.5) / 3600
    assert cost.core_hours(rates) == pytest.approx(expected)


@pytest.mark.parametrize("picoseconds, name", [(4.5, "5 ps"), (5.0, "5 ps"), (5.5, "5 ps"), (0.9, "1 ps"),
                                               (1.0, "1 ps"), (1.1, "1 ps")])
def test_a_deck_key_falls_to_the_step_that_its_maximum_step_varies(picoseconds, name):
    assert floor_study.resolution(("name", 1.0, 1, picoseconds * PS)) == name
