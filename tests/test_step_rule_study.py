import importlib.util
import math
from pathlib import Path

import pytest

PATH = Path(__file__).resolve().parent.parent / "study" / "step_rule_study.py"
SPEC = importlib.util.spec_from_file_location("step_rule_study", PATH)
study = importlib.util.module_from_spec(SPEC)
SPEC.loader.exec_module(study)

PS = 1e-12
STEPS = (5 * PS, 1 * PS, 0.25 * PS)


# SENS SIGMA
def test_sens_sigma_is_the_root_sum_of_squares_of_the_central_differences():
    plus = {"a": 10.3 * PS, "b": 20.0 * PS}
    minus = {"a": 10.0 * PS, "b": 20.4 * PS}
    # slopes 0.3 and -0.4 ps a sigma at a step of 0.5 sigma
    assert study.sens_sigma(plus, minus, 0.5) == pytest.approx(0.5 * PS, rel=1e-9, abs=0)


def test_sens_sigma_refuses_a_parameter_without_its_minus_run():
    with pytest.raises(study.StudyError, match="b lacks its minus run"):
        study.sens_sigma({"a": 1.0, "b": 2.0}, {"a": 1.0}, 0.5)


def test_sens_sigma_refuses_a_value_that_is_not_a_number():
    with pytest.raises(study.StudyError, match="not a finite number"):
        study.sens_sigma({"a": math.nan}, {"a": 1.0}, 0.5)


# MC SIGMA
def test_mc_sigma_uses_ddof_1_and_gives_its_standard_error():
    sigma, error = study.mc_sigma([1.0, 2.0, 3.0, 4.0, 5.0])
    assert sigma == pytest.approx(math.sqrt(2.5))
    assert error == pytest.approx(math.sqrt(2.5) / math.sqrt(8))


@pytest.mark.parametrize("values", [[1.0], [1.0, None], [1.0, math.inf]])
def test_mc_sigma_refuses_too_few_or_garbled_samples(values):
    with pytest.raises(study.StudyError):
        study.mc_sigma(values)


def test_within_holds_at_exactly_three_standard_errors_and_not_past_them():
    assert study.within(1.3, 1.0, 0.1 + 1e-12)
    assert not study.within(1.31, 1.0, 0.1)
    assert not study.within(0.69, 1.0, 0.1)


# SETTLING
@pytest.mark.parametrize("reverse", [False, True])
def test_settle_step_is_the_same_whichever_order_the_steps_come_in(reverse):
    values = {5 * PS: 0.43 * PS, 1 * PS: 0.66 * PS, 0.25 * PS: 0.65 * PS}
    if reverse:
        values = dict(reversed(list(values.items())))
    assert study.settle_step(values, 0.05 * PS) == 1 * PS


@pytest.mark.parametrize("coarse", [0.68, 0.62])
def test_settle_step_accepts_a_coarse_value_above_or_below_the_finest(coarse):
    values = {5 * PS: coarse * PS, 1 * PS: 0.64 * PS, 0.25 * PS: 0.65 * PS}
    assert study.settle_step(values, 0.05 * PS) == 5 * PS


def test_settle_step_needs_every_finer_step_inside_the_tolerance():
    # the 5 ps value returns near the finest one, but the 1 ps value lies outside
    values = {5 * PS: 0.65 * PS, 1 * PS: 0.90 * PS, 0.25 * PS: 0.65 * PS}
    assert study.settle_step(values, 0.05 * PS) == 0.25 * PS


def test_settle_step_refuses_a_single_step_and_a_missing_value():
    with pytest.raises(study.StudyError, match="1 step"):
        study.settle_step({PS: 1.0}, 0.05 * PS)
    with pytest.raises(study.StudyError, match="not a finite number"):
        study.settle_step({PS: 1.0, 5 * PS: None}, 0.05 * PS)


# STEP RULE
@pytest.mark.parametrize("reverse", [False, True])
def test_rule_fraction_takes_the_smallest_settled_ratio_in_either_order(reverse):
    entries = [("slow", 50 * PS, 1 * PS), ("fast", 16 * PS, 0.25 * PS), ("easy", 17 * PS, 5 * PS)]
    if reverse:
        entries.reverse()
    sufficient, failing = study.rule_fraction(entries, STEPS)
    assert sufficient == (pytest.approx(0.25 / 16), "fast")
    assert failing == (pytest.approx(1 / 16), "fast")


def test_rule_fraction_is_unlimited_where_every_point_settles_at_the_coarsest_step():
    assert study.rule_fraction([("easy", 17 * PS, 5 * PS)], STEPS) == (None, None)


def test_rule_fraction_refuses_a_settle_step_that_was_not_run():
    with pytest.raises(study.StudyError, match="none of the steps run"):
        study.rule_fraction([("odd", 17 * PS, 2 * PS)], STEPS)


# STEP ERROR
def test_step_error_gives_the_mean_and_spread_of_the_per_deck_differences():
    mean, spread = study.step_error([10.5 * PS, 11.0 * PS, 12.3 * PS], [10.0 * PS, 10.8 * PS, 12.0 * PS])
    assert mean == pytest.approx(1.0 / 3 * PS, rel=1e-6, abs=0)
    assert spread == pytest.approx(math.sqrt(((0.5 - 1 / 3) ** 2 + (0.2 - 1 / 3) ** 2 + (0.3 - 1 / 3) ** 2) / 2) * PS,
                                   rel=1e-6, abs=0)


def test_step_error_refuses_unmatched_decks():
    with pytest.raises(study.StudyError, match="2 decks against 3"):
        study.step_error([1.0, 2.0], [1.0, 2.0, 3.0])
