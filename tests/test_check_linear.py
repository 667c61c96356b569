import json
import math

import pytest

from apex_spread import check_linear, cli
from apex_spread.results import results_path, write_results

from conftest import INVERTER, ROOT, copy_tree

SAMPLE = ROOT / "tests" / "cases" / "inverter_sample.json"


@pytest.fixture(scope="module")
def sens_tree(inv_tree, tmp_path_factory):
    """inv_1 with the sens result of the inverter sample."""
    top = copy_tree(inv_tree, tmp_path_factory.mktemp("linear") / "top")
    build = str(top / "build")
    assert cli.main(["sens", str(top / "cells.txt"), "--build", build, "--sample", str(SAMPLE), "-j", "2"]) == 0
    return top


def linear(top, *extra) -> int:
    return cli.main(["check-linear", str(top / "cells.txt"), "--build", str(top / "build"), "--sample", str(SAMPLE),
                     "-j", "1", *extra])


def reseal(path, change):
    data = json.loads(path.read_text())["payload"]
    change(data)
    data.pop("package")
    write_results(path, data)


# ARGUMENTS
@pytest.mark.parametrize("eps", ["0.1", "1,1", "1,0.1", "0.1,x", "0,1", "-0.1,1", "0.1,1,2", ""])
def test_eps_of_one_value_equal_values_or_garbled_fails(inv_tree, capsys, eps):
    with pytest.raises(SystemExit) as stop:
        linear(inv_tree, "--eps", eps, "--dry-run")
    assert stop.value.code == 2
    assert "--eps" in capsys.readouterr().err


def test_a_dry_run_counts_eighteen_decks_a_parameter_and_the_floor_decks(inv_tree, capsys):
    assert linear(inv_tree, "--dry-run") == 0
    printed = capsys.readouterr().out
    # inv_1: the 7 process terms that reach its devices and two devices, every one with a variance
    # per parameter 8 decks at the deck rules' step, 6 at the odd check's and 4 for its even floor; per floor
    # parameter 4 at each of the two varied odd steps, beside a zero deck at each varied 5 ps step and one at 1 ps
    assert f"{INVERTER}: {2 + 18 * 9 + 2 * (1 + 4 * 3)} decks of " in printed
    assert linear(inv_tree, "--dry-run", "--floor-parameters", "all") == 0
    assert f"{2 + 18 * 9 + 2 * (1 + 4 * 9)} decks" in capsys.readouterr().out


def test_a_floor_count_past_the_parameters_with_a_variance_fails_the_dry_run(inv_tree, capsys):
    assert linear(inv_tree, "--dry-run", "--floor-parameters", "9") == 0
    capsys.readouterr()
    assert linear(inv_tree, "--dry-run", "--floor-parameters", "10") == 2
    assert capsys.readouterr().err.splitlines() == [
        f"apex-spread: {INVERTER}: --floor-parameters 10 is more than the 9 parameters that have a variance; "
        f"give at most 9, or 'all' for every pair's own floors"]


def test_a_floor_count_past_the_moving_parameters_fails_before_any_deck(sens_tree, tmp_path, capsys):
    top = copy_tree(sens_tree, tmp_path / "top")
    assert linear(top, "--floor-parameters", "10") == 2
    printed = capsys.readouterr()
    assert "parameters that move a judged point; give at most" in printed.err
    assert "check-linear:" not in printed.out


@pytest.mark.parametrize("count, refused", [(None, False), (4, False), (5, True)])
def test_floor_count_just_past_the_parameters(count, refused):
    if refused:
        with pytest.raises(check_linear.StatisticalError, match="--floor-parameters 5 is more than the 4 "):
            check_linear.check_floor_count("cell", count, 4, "move a judged point")
    else:
        check_linear.check_floor_count("cell", count, 4, "move a judged point")


def test_a_second_step_not_past_the_sens_step_fails(sens_tree, capsys):
    assert linear(sens_tree, "--eps", "0.1,0.5") == 2
    assert "must lie below the second step" in capsys.readouterr().err


# INPUTS
def test_missing_sens_results_fail(inv_tree, tmp_path, capsys):
    top = copy_tree(inv_tree, tmp_path / "top")
    assert linear(top) == 2
    assert "sens" in capsys.readouterr().err


def test_garbled_sens_results_fail(sens_tree, tmp_path, capsys):
    top = copy_tree(sens_tree, tmp_path / "top")
    path = results_path(top / "build" / "sample", "tt", "sens", INVERTER)
    path.write_text(path.read_text()[:-40])
    assert linear(top) == 2
    assert "garbled" in capsys.readouterr().err


def test_sens_results_from_another_nominal_result_are_refused(sens_tree, tmp_path, capsys):
    top = copy_tree(sens_tree, tmp_path / "top")
    path = results_path(top / "build" / "sample", "tt", "sens", INVERTER)
    reseal(path, lambda data: data["provenance"]["nominal"].update(sha256="0" * 64))
    assert linear(top) == 2
    assert "was made from another nominal result" in capsys.readouterr().err


def test_sens_results_without_a_point_of_the_sample_are_refused(sens_tree, tmp_path, capsys):
    top = copy_tree(sens_tree, tmp_path / "top")
    path = results_path(top / "build" / "sample", "tt", "sens", INVERTER)
    reseal(path, lambda data: [group.update(unseen=[]) for group in data["groups"]])
    assert linear(top) == 2
    assert "holds no" in capsys.readouterr().err


# PARAMETERS
class Parameter:
    def __init__(self, name, sigma=1.0):
        self.name, self.sigma = name, sigma


@pytest.mark.parametrize("order", [1, -1])
def test_floor_parameters_are_those_of_largest_sum_of_squares_in_both_orders(order):
    names = ["a", "b", "c", "d"][::order]
    slopes = {"p0": {"a": 1.0, "b": -4.0, "c": 2.0, "d": 0.5},
              "p1": {"a": 1.0, "b": 0.0, "c": -2.0, "d": 2.5}}
    assert check_linear.floor_parameters(names, slopes, 2) == ["b", "c"]
    assert check_linear.floor_parameters(names, slopes, None) == names


def test_a_parameter_that_moves_no_judged_point_runs_no_deck():
    found = [Parameter("a"), Parameter("idle"), Parameter("zero", 0.0), Parameter("late")]
    slopes = {"p0": {"a": 1.0, "idle": 0.0, "zero": 0.0, "late": 0.0},
              "p1": {"a": 0.0, "idle": 0.0, "zero": 0.0, "late": -1e-18}}
    assert check_linear.effective(found, slopes) == (["a", "late"], ["idle"])


# REDUCTION BY HAND
def test_point_pairs_from_deck_values_by_hand():
    from apex_spread.decks import MAX_STEP
    from apex_spread.linearity import STEP_SPREAD, Steps

    steps = Steps(0.1, 1.0, 0.5)
    ps = 1e-12
    fine = check_linear.ODD_MAX_STEP
    shapes = {"a": lambda x: 4 * x + 0.3 * x * x, "b": lambda x: -2 * x + x ** 3}
    wobble = {STEP_SPREAD[0]: 0.002, STEP_SPREAD[1]: -0.001}   # ps on the +step decks of a, a step pattern

    values = {(None, 0.0, 1, fine): {"m": 100.0005 * ps}}     # the 1 ps step moves D0 by 0.5 fs
    values[(None, 0.0, 1, MAX_STEP)] = {"m": 100 * ps}
    for factor in STEP_SPREAD:
        values[(None, 0.0, 1, factor * MAX_STEP)] = {"m": 100 * ps}
    for name, shape in shapes.items():
        for sign in (1, -1):
            for step in steps.small_steps() + (steps.large,):
                values[(name, step, sign, MAX_STEP)] = {"m": (100 + shape(sign * step)) * ps}
            # the odd check's own step moves b's C(h) by 0.01 ps against sens, and every value by 0.5 fs
            for step in (steps.small, steps.large, steps.sens):
                moved = 0.01 * sign * step if name == "b" and step == steps.sens else 0.0
                values[(name, step, sign, fine)] = {"m": (100.0005 + shape(sign * step) + moved) * ps}
            for factor, shift in wobble.items():
                extra = shift if (name == "a" and sign == 1) else 0.0
                values[(name, steps.small, sign, factor * MAX_STEP)] = {
                    "m": (100 + shape(sign * steps.small) + extra) * ps}
                for step in (steps.large, steps.sens):
                    values[(name, step, sign, factor * fine)] = {"m": (100.0005 + shape(sign * step) + extra) * ps}
    slopes = {"a": (shapes["a"](0.5) - shapes["a"](-0.5)) * ps, "b": (shapes["b"](0.5) - shapes["b"](-0.5)) * ps}
    pairs, figures = check_linear.point_pairs(values, "m", slopes, ["a", "b"], ["a"], steps)
    a, b = pairs

    # S from sens, C(1) and C(h) from the odd check's decks, R(0.1) at the deck rules' step and R(1) at the odd
    # check's, each against its own zero deck
    assert a.S == pytest.approx(4 * ps, rel=1e-6, abs=0) and b.S == pytest.approx(-1.75 * ps, rel=1e-6, abs=0)
    assert a.C == pytest.approx(4 * ps, rel=1e-6, abs=0) and b.C == pytest.approx(-1 * ps, rel=1e-6, abs=0)
    assert b.S_odd == pytest.approx(-1.74 * ps, rel=1e-6, abs=0)
    assert figures["extra"]["b"]["S_step_error"] == pytest.approx(0.01 * ps, rel=1e-6, abs=0)
    assert b.odd_part() == pytest.approx(0.74 * ps, rel=1e-6, abs=0)
    assert a.R1 == pytest.approx(0.003 * ps, rel=1e-6, abs=0) and a.R2 == pytest.approx(0.3 * ps, rel=1e-6, abs=0)
    assert b.R1 == pytest.approx(0.0, abs=1e-25) and b.R2 == pytest.approx(0.0, abs=1e-25)

    # at a varied step R(0.1) of a moves by half the pattern, and C(1) − C(h) by half of it less all of it
    assert a.F == pytest.approx((0.001 - (-0.0005)) * ps, rel=1e-6, abs=0)
    assert figures["extra"]["a"]["own_G"] == pytest.approx((0.0005 - (-0.001)) * ps, rel=1e-6, abs=0)

    # every pair has its own even floor; b is no floor parameter, so it takes the odd floor of those that are
    assert b.F == pytest.approx(0.0, abs=1e-24)
    assert figures["floor"] == {"G": pytest.approx(0.0015 * ps, rel=1e-6, abs=0), "parameters": ["a"]}
    assert b.G == pytest.approx(0.0015 * ps, rel=1e-6, abs=0)


# QUADRATURE
def _node_values(shape, name="a", scale=1e-12):
    from numpy.polynomial.hermite_e import hermegauss
    nodes, _ = hermegauss(check_linear.QUADRATURE_NODES)
    values = {}
    for node in nodes:
        key = (None, 0.0, 1, check_linear.ODD_MAX_STEP) if node == 0.0 else \
            (name, abs(float(node)), 1 if node > 0 else -1, check_linear.ODD_MAX_STEP)
        values[key] = {"m": shape(float(node)) * scale}
    return values


def test_node_variance_is_exact_for_a_quartic():
    # Var of D1 x + D2 x² + D3 x³ + D4 x⁴ for a unit normal x, by its moments
    d1, d2, d3, d4 = 3.0, 0.5, 0.2, 0.1
    values = _node_values(lambda x: 7 + d1 * x + d2 * x ** 2 + d3 * x ** 3 + d4 * x ** 4, scale=1.0)
    exact = d1 ** 2 + 6 * d1 * d3 + 15 * d3 ** 2 + 2 * d2 ** 2 + 24 * d2 * d4 + 96 * d4 ** 2
    assert check_linear.node_variance(values, "a", "m") == pytest.approx(exact, rel=1e-12)


def test_quadrature_figures_by_hand():
    from apex_spread.linearity import Pair
    ps = 1e-12
    # a: S_odd 3 ps with a cubic that the quadrature sees; b: S_odd 4 ps taken as linear; sens slopes 3.1 and 4
    pairs = [Pair("a", 3.1 * ps, 0.0, 0.0, 0.0, 0.0, 0.0, 3.0 * ps), Pair("b", 4.0 * ps, 0.0, 0.0, 0.0, 0.0, 0.0, 4.0 * ps)]
    values = _node_values(lambda x: 2.9 * x + 0.1 * x ** 3)
    figures = check_linear.quadrature_figures(pairs, values, "m", ["a"])
    variance = 2.9 ** 2 + 6 * 2.9 * 0.1 + 15 * 0.1 ** 2
    assert figures["quadrature"]["a"]["sigma"] / ps == pytest.approx(math.sqrt(variance))
    assert figures["quadrature_shift"] / ps == pytest.approx(math.sqrt(variance + 16) - 5.0)
    assert figures["step_shift"] / ps == pytest.approx(5.0 - math.sqrt(3.1 ** 2 + 16))


@pytest.mark.parametrize("order", [1, -1])
def test_quadrature_takes_every_parameter_that_departs_or_stays_unresolved(order):
    points = [{"pairs": [{"parameter": "a", "class": "linear"}, {"parameter": "b", "class": "departs"}]},
              {"pairs": [{"parameter": "a", "class": "unresolved"}, {"parameter": "c", "class": "quadratic"},
                         {"parameter": "d", "class": "departs (odd part)"}]}][::order]
    assert check_linear.needs_quadrature(points, ["a", "b", "c", "d"]) == ["a", "b", "d"]


# PARAMETERS DROPPED
def _idle_values(moved: float):
    from apex_spread.linearity import Steps
    steps = Steps(0.1, 1.0, 0.5)
    fine = check_linear.ODD_MAX_STEP
    values = {(None, 0.0, 1, fine): {"p0_delay": 1e-10, "p0_slew": 2e-11},
              ("quiet", 1.0, 1, fine): {"p0_delay": 1e-10, "p0_slew": 2e-11},
              ("even", 1.0, 1, fine): {"p0_delay": 1e-10, "p0_slew": 2e-11 + moved}}
    return values, steps


def test_a_dropped_parameter_that_moves_a_value_at_the_large_step_stops_the_run():
    values, steps = _idle_values(1e-18)
    check_linear.check_idle(values, ["quiet"], steps, "cell")
    with pytest.raises(check_linear.StatisticalError, match="even moves p0_slew|may be even"):
        check_linear.check_idle(values, ["quiet", "even"], steps, "cell")
