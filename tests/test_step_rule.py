import math
import re

import pytest

from apex_spread import decks, statistical
from apex_spread.nominal import ngspice_version
from apex_spread.plan import plan_from_nominal
from apex_spread.runner import Runner

from conftest import INVERTER, ROOT

PS = 1e-12
THRESHOLD = decks.MAX_STEP / decks.STEP_SHARE     # the nominal transition where the rule meets the cap
SAMPLE = ROOT / "tests" / "cases" / "inverter_sample.json"
TERM = "stat_sw_vth0_sky130_fd_pr__pfet_01v8_hvt_mc"


# RULE
@pytest.mark.parametrize("transition, expected", [
    (THRESHOLD * (1 + 1e-9), decks.MAX_STEP),
    (THRESHOLD, decks.MAX_STEP),
    (THRESHOLD * (1 - 1e-9), decks.STEP_SHARE * THRESHOLD * (1 - 1e-9)),
    (16.2 * PS, decks.STEP_SHARE * 16.2 * PS),
    (1e-9, decks.MAX_STEP),
])
def test_step_on_both_sides_of_the_cap(transition, expected):
    assert decks.statistical_step(transition) == pytest.approx(expected, rel=1e-15, abs=0)
    assert decks.statistical_step(transition) <= decks.MAX_STEP


def test_cap_sits_at_125_ps_and_a_light_load_edge_steps_below_a_picosecond():
    assert THRESHOLD == pytest.approx(125 * PS, rel=1e-12, abs=0)
    assert decks.statistical_step(17 * PS) == pytest.approx(0.68 * PS, rel=1e-12, abs=0)


@pytest.mark.parametrize("transition", [0.0, -1 * PS, math.nan, math.inf])
def test_a_transition_that_gives_no_step_fails(transition):
    with pytest.raises(ValueError, match="gives no maximum step"):
        decks.statistical_step(transition)


# PLANS AND DECKS
@pytest.fixture(scope="module")
def work(inv_tree, kit, subset):
    include, cells = statistical.prepare([INVERTER], "tt", "magic", kit, subset, inv_tree / "build")
    return include, cells[0]


def tran_steps(text: str) -> list[float]:
    return [float(step) for step in re.findall(r"^tran \S+ \S+ 0 (\S+)", text, re.M)]


def test_statistical_plan_scales_each_point_and_the_second_pass_keeps_five_picoseconds(work):
    include, item = work
    plan, expected = statistical.point_plan(item, statistical.read_sample(SAMPLE, "sens"), True, True)
    second, _ = plan_from_nominal(item.setup, item.nominal)
    assert len(plan.points) == 20 and len(second.points) > len(plan.points)
    assert all(point.step_scale == 1.0 for point in second.points)
    zero = {parameter.name: 0.0 for parameter in item.parameters}
    deck = statistical.parameter_deck(item, plan, "rule check", include, "ngspice", "tt", zero, "zero")
    steps = tran_steps(deck.text)
    assert len(steps) == len(plan.points)
    for point, step in zip(plan.points, steps):
        rule = decks.statistical_step(expected[point.name]["transition"])
        assert point.step_scale == pytest.approx(rule / decks.MAX_STEP, rel=1e-12, abs=0)
        # the deck prints four digits
        assert step == pytest.approx(rule, rel=1e-3, abs=0)
    # inv_1 at the two lightest kit loads has edges well below 125 ps, so every point steps finer than 5 ps
    assert max(steps) < decks.MAX_STEP

    # a varied deck step scales every point alike, as the linearity floors need
    varied = statistical.parameter_deck(item, plan, "rule check", include, "ngspice", "tt", zero, "zero",
                                        0.9 * decks.MAX_STEP)
    assert tran_steps(varied.text) == pytest.approx([0.9 * step for step in steps], rel=2e-3, abs=0)


def test_a_nominal_transition_that_gives_no_step_stops_the_plan(work):
    _, item = work
    broken = {**item.nominal, "groups": [dict(group) for group in item.nominal["groups"]]}
    group = broken["groups"][0]
    group["rise_transition"] = [[0.0 for _ in row] for row in group["rise_transition"]]
    with pytest.raises(Exception, match="gives no maximum step"):
        plan_from_nominal(item.setup, broken, statistical=True)


# ONE STEP FOR EVERY DIFFERENCED VALUE
def unseen_plan(item):
    return statistical.point_plan(item, statistical.read_sample(SAMPLE, "reference"), False, True)


def run(decks_by_key: dict, folder) -> dict:
    outcome = Runner(folder, jobs=2, progress_stream=None).run(list(decks_by_key.values()))
    assert not outcome.failures, outcome.report()
    return {key: outcome.results[deck.sha256]["values"] for key, deck in decks_by_key.items()}


def test_even_residual_at_a_tenth_of_a_sigma_stays_at_the_femtosecond_level(work, tmp_path):
    # the unseen point of interval (0,0) has edges of 19 and 8 ps, which the rule steps at 0.77 and 0.32 ps
    include, item = work
    plan, expected = unseen_plan(item)
    zero = {parameter.name: 0.0 for parameter in item.parameters}
    ngspice = ngspice_version()

    def deck(value: float, max_step: float):
        return statistical.parameter_deck(item, plan, "rule check", include, ngspice, "tt",
                                          {**zero, TERM: value}, f"{TERM} {value:+g}", max_step)

    rendered = {(value, step): deck(value, step) for value in (0.0, 0.1, -0.1) for step in (decks.MAX_STEP,)}
    values = run(rendered, tmp_path)
    for point in plan.points:
        assert point.step_scale < 0.5
        for quantity, key in (("delay", "delay"), ("slew", "transition")):
            name = f"{point.name}_{quantity}"
            centre = values[(0.0, decks.MAX_STEP)][name]
            residual = values[(0.1, decks.MAX_STEP)][name] + values[(-0.1, decks.MAX_STEP)][name] - 2 * centre
            assert abs(residual) <= 0.01 * PS, (name, residual)

            # nominal's own value, at 5 ps everywhere, would carry the step's error into the residual
            mixed = values[(0.1, decks.MAX_STEP)][name] + values[(-0.1, decks.MAX_STEP)][name] \
                - 2 * expected[point.name][key]
            assert abs(mixed) > 10 * max(abs(residual), 0.001 * PS), (name, mixed, residual)


def test_sens_sigma_at_the_rule_step_against_a_step_four_times_finer(work, tmp_path):
    include, item = work
    plan, _ = unseen_plan(item)
    zero = {parameter.name: 0.0 for parameter in item.parameters}
    ngspice = ngspice_version()
    rendered = {(parameter.name, sign, scale): statistical.parameter_deck(
        item, plan, "rule check", include, ngspice, "tt", {**zero, parameter.name: 0.5 * sign},
        f"{parameter.name} {0.5 * sign:+g}", scale * decks.MAX_STEP)
        for parameter in item.parameters for sign in (1, -1) for scale in (1.0, 0.25)}
    values = run(rendered, tmp_path)
    for point in plan.points:
        for quantity in ("delay", "slew"):
            name = f"{point.name}_{quantity}"
            sigma = {scale: math.sqrt(sum(((values[(parameter.name, 1, scale)][name]
                                            - values[(parameter.name, -1, scale)][name]) / 1.0) ** 2
                                          for parameter in item.parameters))
                     for scale in (1.0, 0.25)}
            assert sigma[1.0] == pytest.approx(sigma[0.25], rel=0.05, abs=0), (name, sigma)
