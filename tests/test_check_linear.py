import json

import pytest

from apex_spread import check_linear, cli
from apex_spread.results import results_path, write_results

from conftest import INVERTER, ROOT, copy_tree

SAMPLE = ROOT / "tests" / "cases" / "inverter_sample.json"


@pytest.fixture(scope="module")
def sens_tree(inv_tree, tmp_path_factory):
    """inv_1 with its second pass and the sens result of the inverter sample."""
    top = copy_tree(inv_tree, tmp_path_factory.mktemp("linear") / "top")
    build = str(top / "build")
    assert cli.main(["second-pass", str(top / "cells.txt"), "--build", build, "-j", "2"]) == 0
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


def test_a_dry_run_counts_eight_decks_a_parameter_and_the_floor_decks(inv_tree, capsys):
    assert linear(inv_tree, "--dry-run") == 0
    printed = capsys.readouterr().out
    # inv_1: 8 process terms and two devices, every one with a variance
    assert f"{INVERTER}: {8 * 10 + 2 * (1 + 6 * 3)} decks of " in printed
    assert linear(inv_tree, "--dry-run", "--floor-parameters", "all") == 0
    assert f"{8 * 10 + 2 * (1 + 6 * 10)} decks" in capsys.readouterr().out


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


def test_a_second_pass_that_missed_nominal_by_any_amount_is_refused(sens_tree, tmp_path, capsys):
    top = copy_tree(sens_tree, tmp_path / "top")
    path = results_path(top / "build", "tt", "second-pass", INVERTER)
    reseal(path, lambda data: [row.update(delay=1e-18) for row in data["rows"]])
    assert linear(top) == 2
    assert "bit for bit" in capsys.readouterr().err


def test_missing_second_pass_fails(sens_tree, tmp_path, capsys):
    top = copy_tree(sens_tree, tmp_path / "top")
    results_path(top / "build", "tt", "second-pass", INVERTER).unlink()
    assert linear(top) == 2
    assert "second-pass" in capsys.readouterr().err


# FLOOR PARAMETERS
class Parameter:
    def __init__(self, name, sigma=1.0):
        self.name, self.sigma = name, sigma


@pytest.mark.parametrize("order", [1, -1])
def test_floor_parameters_are_those_of_largest_sum_of_squares_in_both_orders(order):
    found = [Parameter(name) for name in ("a", "b", "c", "d")][::order] + [Parameter("zero", 0.0)]
    slopes = {"p0": {"a": 1.0, "b": -4.0, "c": 2.0, "d": 0.5, "zero": 0.0},
              "p1": {"a": 1.0, "b": 0.0, "c": -2.0, "d": 2.5, "zero": 0.0}}
    assert check_linear.floor_parameters(found, slopes, 2) == ["b", "c"]
    assert sorted(check_linear.floor_parameters(found, slopes, None)) == ["a", "b", "c", "d"]


# REDUCTION BY HAND
def test_point_pairs_from_deck_values_by_hand():
    from apex_spread.decks import MAX_STEP
    from apex_spread.linearity import STEP_SPREAD, Steps

    steps = Steps(0.1, 1.0, 0.5)
    ps = 1e-12
    shapes = {"a": lambda x: 4 * x + 0.3 * x * x, "b": lambda x: -2 * x + x ** 3}
    wobble = {STEP_SPREAD[0] * MAX_STEP: 0.002, STEP_SPREAD[1] * MAX_STEP: -0.001}   # ps, a step pattern

    values = {}
    for max_step, shift in wobble.items():
        values[(None, 0.0, 1, max_step)] = {"m": 100 * ps}
    for name, shape in shapes.items():
        for step in steps.small_steps() + (steps.large,):
            for sign in (1, -1):
                values[(name, step, sign, MAX_STEP)] = {"m": (100 + shape(sign * step)) * ps}
        for max_step, shift in wobble.items():
            for step in (steps.small, steps.large, steps.sens):
                for sign in (1, -1):
                    # the pattern moves the +step of a only
                    extra = shift if (name == "a" and sign == 1) else 0.0
                    values[(name, step, sign, max_step)] = {"m": (100 + shape(sign * step) + extra) * ps}
    slopes = {"a": (shapes["a"](0.5) - shapes["a"](-0.5)) * ps, "b": (shapes["b"](0.5) - shapes["b"](-0.5)) * ps}
    pairs, figures = check_linear.point_pairs(values, "m", 100 * ps, slopes, ["a", "b"], ["a", "b"], steps)
    a, b = pairs

    # S = C(0.5), C(1), R(0.1) and R(1) of each shape
    assert a.S == pytest.approx(4 * ps) and b.S == pytest.approx(-2 * ps + 0.25 * ps)
    assert a.C == pytest.approx(4 * ps) and b.C == pytest.approx(-1 * ps)
    assert a.R1 == pytest.approx(0.003 * ps) and a.R2 == pytest.approx(0.3 * ps)
    assert b.R1 == pytest.approx(0.0, abs=1e-25) and b.R2 == pytest.approx(0.0, abs=1e-25)

    # at a varied step, R(e) of a moves by half the pattern, C(1) by half of it and S = C(0.5) by all of it
    own = figures["extra"]["a"]
    assert own["own_F_step"] == pytest.approx((0.001 - (-0.0005)) * ps)
    assert own["own_G"] == pytest.approx((0.0005 - (-0.001)) * ps)
    assert figures["extra"]["b"]["own_F_step"] == pytest.approx(0.0, abs=1e-24)

    # the point's floors are the largest over the floor parameters, and each pair takes them
    assert figures["floor"]["F_step"] == pytest.approx(0.0015 * ps)
    assert figures["floor"]["G"] == pytest.approx(0.0015 * ps)
    assert a.F == pytest.approx(0.0015 * ps) and b.G == pytest.approx(0.0015 * ps)
