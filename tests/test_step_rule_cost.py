import importlib.util
import json
import math

import pytest

from conftest import ROOT

SPEC = importlib.util.spec_from_file_location("step_rule_cost", ROOT / "study" / "step_rule_cost.py")
step_rule_cost = importlib.util.module_from_spec(SPEC)
SPEC.loader.exec_module(step_rule_cost)
PS = 1e-12


@pytest.mark.parametrize("step, rate", [(5 * PS, 1.0), (3 * PS, 1.6), (2 * PS, 2.2), (1 * PS, 4.3), (0.25 * PS, 14.8)])
def test_cost_at_each_measured_step_is_the_measured_rate(step, rate):
    assert step_rule_cost.relative_cost(step) == pytest.approx(rate, rel=1e-12, abs=0)


def test_cost_between_and_below_the_measured_steps():
    # halfway in log step between 1 and 0.25 ps the cost is the geometric mean of their rates
    assert step_rule_cost.relative_cost(0.5 * PS) == pytest.approx(math.sqrt(4.3 * 14.8), rel=1e-12, abs=0)
    costs = [step_rule_cost.relative_cost(step * PS) for step in (5, 4, 2.5, 1.5, 0.6, 0.25, 0.1)]
    assert costs == sorted(costs)
    assert step_rule_cost.relative_cost(0.125 * PS) == pytest.approx(14.8 * (14.8 / 4.3) ** 0.5, rel=1e-12, abs=0)


@pytest.mark.parametrize("step", [0.0, -PS, 5.01 * PS])
def test_a_step_outside_the_rule_fails(step):
    with pytest.raises(step_rule_cost.StudyError, match="outside"):
        step_rule_cost.relative_cost(step)


def test_transitions_of_a_results_file_and_a_garbled_one(tmp_path):
    good = tmp_path / "cell.json"
    good.write_text(json.dumps({"payload": {"groups": [{
        "rise_transition": [[1.0, 2.0]], "fall_transition": [[3.0, 4.0]],
        "unseen": [{"rise": {"transition": 5.0}, "fall": {"transition": 6.0}}]}]}}))
    assert sorted(step_rule_cost.transitions(good)) == [1.0, 2.0, 3.0, 4.0, 5.0, 6.0]
    garbled = tmp_path / "garbled.json"
    garbled.write_text(good.read_text()[:40])
    with pytest.raises(step_rule_cost.StudyError, match="cannot be read"):
        step_rule_cost.transitions(garbled)
    with pytest.raises(step_rule_cost.StudyError, match="cannot be read"):
        step_rule_cost.transitions(tmp_path / "missing.json")
    lacking = tmp_path / "lacking.json"
    lacking.write_text(json.dumps({"payload": {"groups": [{"rise_transition": [[1.0]], "unseen": []}]}}))
    with pytest.raises(step_rule_cost.StudyError, match="lack a transition"):
        step_rule_cost.transitions(lacking)
    empty = tmp_path / "empty.json"
    empty.write_text(json.dumps({"payload": {"groups": []}}))
    with pytest.raises(step_rule_cost.StudyError, match="hold no point"):
        step_rule_cost.transitions(empty)
