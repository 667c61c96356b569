import importlib.util
import math
from pathlib import Path

import pytest

PATH = Path(__file__).resolve().parent.parent / "study" / "floor_study.py"
SPEC = importlib.util.spec_from_file_location("floor_study", PATH)
floor_study = importlib.util.module_from_spec(SPEC)
SPEC.loader.exec_module(floor_study)

PS = 1e-12


def pair(name: str, step: float, odd: float) -> dict:
    return {"parameter": name, "own_F_step": step * PS, "own_G": odd * PS}


# ESTIMATE
@pytest.mark.parametrize("reverse", [False, True])
def test_estimate_is_the_largest_floor_of_the_chosen_parameters_in_either_order(reverse):
    pairs = [pair("a", 2.0, 1.0), pair("b", 1.0, 3.0), pair("c", 9.0, 9.0)]
    if reverse:
        pairs.reverse()
    assert floor_study.estimate(pairs, ["a", "b"]) == {"F_step": 2.0 * PS, "G": 3.0 * PS}


def test_estimate_refuses_a_point_without_a_chosen_parameter():
    with pytest.raises(floor_study.StudyError, match="1 of the 2 chosen"):
        floor_study.estimate([pair("a", 1.0, 1.0)], ["a", "b"])


# UNBOUNDED PAIRS
def test_a_floor_just_past_the_estimate_is_listed_and_one_equal_to_it_is_not():
    bound = {"F_step": 2.0 * PS, "G": 3.0 * PS}
    past = math.nextafter(bound["F_step"], math.inf)
    pairs = [{"parameter": "equal", "own_F_step": bound["F_step"], "own_G": bound["G"]},
             {"parameter": "inside", "own_F_step": math.nextafter(bound["F_step"], 0.0), "own_G": 0.0},
             {"parameter": "past", "own_F_step": past, "own_G": bound["G"]}]
    assert floor_study.unbounded(pairs, bound) == [("past", "F_step", past, bound["F_step"])]


@pytest.mark.parametrize("reverse", [False, True])
def test_each_floor_is_judged_against_its_own_estimate_in_either_order(reverse):
    # F_step of b and G of a lie above the estimate; G of b would pass against F_step's estimate
    bound = {"F_step": 2.0 * PS, "G": 5.0 * PS}
    pairs = [pair("a", 1.0, 6.0), pair("b", 4.0, 3.0)]
    if reverse:
        pairs.reverse()
    found = sorted(floor_study.unbounded(pairs, bound))
    assert found == [("a", "G", 6.0 * PS, 5.0 * PS), ("b", "F_step", 4.0 * PS, 2.0 * PS)]


# COST
def test_cost_rules_on_the_ci_sample():
    default = floor_study.default_cost(12, 12)
    assert default.decks == {"5 ps": 110, "1 ps": 72}
    assert default.transients == {"5 ps": 1320, "1 ps": 864}
    every = floor_study.per_pair_cost(12, 12)
    assert every.decks == {"5 ps": 146, "1 ps": 144}
    assert sum(default.decks.values()) == floor_study.check_linear.deck_count(12, 3) == 182
    assert sum(every.decks.values()) == floor_study.check_linear.deck_count(12, 12) == 290


def test_a_cell_with_fewer_parameters_than_floor_parameters_varies_the_step_for_each_of_them_only():
    assert sum(floor_study.default_cost(1, 2).decks.values()) == floor_study.check_linear.deck_count(2, 2)


def test_core_hours_apply_each_resolution_its_own_rates():
    rates = {"5 ps": floor_study.Measured(10, 100, 4.0, 5.0, 0), "1 ps": floor_study.Measured(4, 40, 8.0, 2.0, 0)}
    cost = floor_study.default_cost(3, 1) + floor_study.default_cost(2, 1)
    assert cost.decks == {"5 ps": 2 * (8 + 2 * 3), "1 ps": 2 * (4 + 2 * 4)}
    expected = (14 * 5 * 0.04 + 28 * 0.5 + 12 * 5 * 0.2 + 24 * 0.5) / 3600
    assert cost.core_hours(rates) == pytest.approx(expected)


@pytest.mark.parametrize("picoseconds, name", [(4.5, "5 ps"), (5.0, "5 ps"), (5.5, "5 ps"), (0.9, "1 ps"),
                                               (1.0, "1 ps"), (1.1, "1 ps")])
def test_a_deck_key_falls_to_the_step_that_its_maximum_step_varies(picoseconds, name):
    assert floor_study.resolution(("name", 1.0, 1, picoseconds * PS)) == name
