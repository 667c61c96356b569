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


# STEP ERROR
CELL = "cell"
STEPS = floor_study.Steps(0.1, 1.0, 0.5)
X5 = f"{CELL}/X5/mismatch_z"


def entry(name: str, r1: float, r2: float, coarse: float, f_step: float, f_fine: float) -> dict:
    figures = floor_study.linearity.Pair(name, 1e-12, 1e-12, r1, r2, max(f_step, f_fine), 0.0, 1e-12)
    return {"parameter": name, "S": 1e-12, "C": 1e-12, "S_odd": 1e-12, "R1": r1, "R2": r2, "R2_coarse": coarse,
            "F": max(f_step, f_fine), "F_step": f_step, "F_pattern": 0.0, "F_fine": f_fine, "G": 0.0,
            "class": floor_study.linearity.classify(figures, STEPS)[0], "shift": figures.shift(STEPS)}


def quartic_point(interval: list[int]) -> dict:
    # R(1) at 5 ps is twice its 1 ps value, so R(0.1) departs from it; at 1 ps the residual is quadratic
    return {"table": "fall_transition", "interval": interval, "slew": 1e-11, "load": 1e-15, "flagged": False,
            "pairs": [entry(X5, 2e-15, 2e-13, 4e-13, 1e-17, 1e-18)]}


def test_the_quartic_pair_departs_on_the_coarse_r1_and_is_quadratic_on_the_fine_one():
    found = floor_study.quartic_pair(CELL, [quartic_point([0, 0])], STEPS)
    assert found["coarse_class"] == floor_study.linearity.DEPARTS
    assert found["class"] == floor_study.linearity.QUADRATIC
    assert found["coarse_departure"] == pytest.approx(2e-15, rel=1e-6, abs=0)
    assert found["departure"] == pytest.approx(0.0, abs=1e-30)


def test_a_sample_without_the_quartic_point_is_refused():
    with pytest.raises(floor_study.StudyError, match="interval"):
        floor_study.quartic_pair(CELL, [quartic_point([1, 0])], STEPS)


def test_f_fine_clears_a_pair_that_departs_on_both_r1_and_is_counted_apart():
    # R(0.1) moves by 3 fs between 5 ps and 1 ps, which covers its departure of 1 fs from R(1)/100
    widened = entry(f"{CELL}/X9/mismatch_z", 3e-15, 2e-13, 2e-13, 1e-17, 3e-15)
    point = {**quartic_point([0, 0]), "pairs": [quartic_point([0, 0])["pairs"][0], widened]}
    found = floor_study.coarse_departures(CELL, [point], STEPS)
    assert [item["parameter"] for item in found] == ["X5/mismatch_z", "X9/mismatch_z"]
    assert [item["fine"][0] for item in found] == [floor_study.linearity.QUADRATIC, floor_study.linearity.DEPARTS]
    assert found[1]["now"][0] != floor_study.linearity.DEPARTS
    assert floor_study.coarse_classes([point], STEPS)[floor_study.linearity.DEPARTS] == 2


def test_finer_figures_take_the_residuals_against_the_finer_zero_deck():
    step = floor_study.FINER_MAX_STEP
    pair = entry(X5, 2e-15, 2e-13, 4e-13, 1e-17, 1e-18)
    values = {(None, 0.0, 1, step): {"m": 1e-9}, (X5, 0.1, 1, step): {"m": 1e-9 + 1e-13 + 2e-15},
              (X5, 0.1, -1, step): {"m": 1e-9 - 1e-13 + 2e-15}, (X5, 1.0, 1, step): {"m": 1e-9 + 1e-12 + 2e-13},
              (X5, 1.0, -1, step): {"m": 1e-9 - 1e-12 + 2e-13}}
    found = floor_study.finer_figures(pair, values, "m", STEPS)
    assert found["R1"] == pytest.approx(2e-15, rel=1e-3, abs=0)
    assert found["R2"] == pytest.approx(2e-13, rel=1e-6, abs=0)
    assert found["class"] == floor_study.linearity.QUADRATIC


# REPRODUCTION
def test_points_compare_without_the_wording_of_their_reasons_but_with_every_figure():
    point = {"flagged": True, "reasons": [{"parameter": "a", "reason": "its own sigma shift is +1 ps"}]}
    reworded = {**point, "reasons": [{"parameter": "a", "reason": "its sigma shift is +1 ps"}]}
    other = {**point, "reasons": [{"parameter": "b", "reason": "its own sigma shift is +1 ps"}]}
    assert floor_study.figures_only([point]) == floor_study.figures_only([reworded])
    assert floor_study.figures_only([point]) != floor_study.figures_only([other])


# COST
def test_cost_rules_on_the_ci_sample():
    default = floor_study.default_cost(12, 12, quadrature=1)
    assert default.decks == {"5 ps": 147, "1 ps": 103}
    assert default.transients == {"5 ps": 1764, "1 ps": 1236}
    every = floor_study.per_pair_cost(12, 12, quadrature=1)
    assert every.decks == {"5 ps": 147, "1 ps": 175}
    assert sum(default.decks.values()) == floor_study.check_linear.deck_count(12, 3) + 6 == 250
    assert sum(every.decks.values()) == floor_study.check_linear.deck_count(12, 12) + 6 == 322


def test_cost_of_a_pair_of_a_point_and_of_the_second_round_beyond_sens():
    # 12 transients at 5 ps and 6 at 1 ps a pair; 2 at 5 ps and 1 + 24 at 1 ps a point; 6 at 1 ps a node set
    one, two = floor_study.default_cost(1, 5), floor_study.default_cost(1, 6)
    assert {name: two.decks[name] - one.decks[name] for name in floor_study.RESOLUTIONS} == {"5 ps": 12, "1 ps": 6}
    assert floor_study.default_cost(1, 5).decks == {"5 ps": 12 * 5 + 3, "1 ps": 6 * 5 + 1 + 24}
    second = floor_study.default_cost(1, 5, quadrature=2)
    assert {name: second.decks[name] - one.decks[name] for name in floor_study.RESOLUTIONS} == {"5 ps": 0,
                                                                                                "1 ps": 12}
    assert floor_study.NODE_DECKS == 6


def test_a_cell_with_fewer_parameters_than_floor_parameters_varies_the_step_for_each_of_them_only():
    assert sum(floor_study.default_cost(1, 2).decks.values()) == floor_study.check_linear.deck_count(2, 2)


def test_core_hours_apply_each_resolution_its_own_rates():
    rates = {"5 ps": floor_study.Measured(10, 100, 4.0, 5.0, 0), "1 ps": floor_study.Measured(4, 40, 8.0, 2.0, 0)}
    cost = floor_study.default_cost(3, 1) + floor_study.default_cost(2, 1)
    assert cost.decks == {"5 ps": 2 * (12 + 3), "1 ps": 2 * (6 + 1 + 2 * 4)}
    expected = (15 * 5 * 0.04 + 30 * 0.5 + 15 * 5 * 0.2 + 30 * 0.5) / 3600
    assert cost.core_hours(rates) == pytest.approx(expected)


def test_totals_count_each_cell_with_its_own_second_round():
    counts = [floor_study.CellCount("a", 10, 2, 4, 1), floor_study.CellCount("b", 20, 2, 4, 0)]
    cost = floor_study.total(counts, floor_study.default_cost)
    assert cost.transients["1 ps"] == 10 * (6 * 4 + 25 + 6) + 20 * (6 * 4 + 25)


@pytest.mark.parametrize("picoseconds, name", [(4.5, "5 ps"), (5.0, "5 ps"), (5.5, "5 ps"), (0.9, "1 ps"),
                                               (1.0, "1 ps"), (1.1, "1 ps")])
def test_a_deck_key_falls_to_the_step_that_its_maximum_step_varies(picoseconds, name):
    assert floor_study.resolution(("name", 1.0, 1, picoseconds * PS)) == name
