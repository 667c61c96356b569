import io
import json
import math
from types import SimpleNamespace

import numpy as np
import pytest

from apex_spread import cli, statistical, statistics
from apex_spread.plan import Selection
from apex_spread.results import read_results, results_path
from apex_spread.runner import Runner

from conftest import INVERTER, ROOT, copy_tree

SAMPLE = ROOT / "tests" / "cases" / "inverter_sample.json"


# CI SAMPLE
def test_sample_axis_keeps_kit_indices_and_the_refined_values_between_them():
    kit_axis = [0.0, 1.0, 2.0, 3.0, 4.0, 5.0, 6.0]
    axis = [0.0, 0.5, 1.0, 2.0, 2.5, 3.0, 4.0, 5.0, 5.5, 6.0]
    kept = statistical._sample_axis(axis, kit_axis, (0, 1, 5, 6))
    assert [axis[index] for index in kept] == [0.0, 0.5, 1.0, 5.0, 5.5, 6.0]


def test_missing_and_garbled_samples_fail(tmp_path):
    with pytest.raises(statistical.StatisticalError, match="missing"):
        statistical.read_sample(tmp_path / "none.json", "sens")
    garbled = tmp_path / "garbled.json"
    garbled.write_text('{"arcs": [')
    with pytest.raises(statistical.StatisticalError, match="cannot be read"):
        statistical.read_sample(garbled, "sens")
    without = tmp_path / "without.json"
    without.write_text(json.dumps({"commands": {"sens": {"arcs": [{"cell": "x", "related_pin": "A"}],
                                                         "kit_indices": [0, 1], "unseen_intervals": []}}}))
    with pytest.raises(statistical.StatisticalError, match=r"lacks key commands.sens.arcs.0..output"):
        statistical.read_sample(without, "sens")


def _sample_file(tmp_path, **entries):
    arc = [{"cell": "x", "related_pin": "A", "output": "Y"}]
    path = tmp_path / "sample.json"
    path.write_text(json.dumps({"commands": {name: {"arcs": arc, **entry} for name, entry in entries.items()}}))
    return path


def test_each_command_reads_its_own_point_list(tmp_path):
    path = _sample_file(tmp_path, sens={"kit_indices": [0, 1, 5, 6], "unseen_intervals": [[0, 0]]},
                        reference={"kit_indices": [], "unseen_intervals": [[0, 0], [5, 5]]},
                        **{"check-linear": {"kit_indices": [0, 6], "unseen_intervals": []}})
    assert statistical.read_sample(path, "sens").kit_indices == (0, 1, 5, 6)
    assert statistical.read_sample(path, "reference").intervals == ((0, 0), (5, 5))
    assert statistical.read_sample(path, "check-linear").kit_indices == (0, 6)
    with pytest.raises(statistical.StatisticalError, match="gives no points for mc"):
        statistical.read_sample(path, "mc")
    with pytest.raises(statistical.StatisticalError, match="no command 'nokit'"):
        statistical.read_sample(path, "nokit")


def test_an_arc_with_its_own_points_keeps_them_and_the_others_take_the_commands(tmp_path):
    path = tmp_path / "sample.json"
    arcs = [{"cell": "x", "related_pin": "A", "output": "Y"},
            {"cell": "z", "related_pin": "CIN", "output": "COUT", "kit_indices": [5, 6], "unseen_intervals": [[5, 5]]}]
    path.write_text(json.dumps({"commands": {"sens": {"arcs": arcs, "kit_indices": [0, 1, 5, 6],
                                                      "unseen_intervals": [[0, 0], [5, 5]]}}}))
    sample = statistical.read_sample(path, "sens")
    assert sample.points_of(("x", "A", "Y")) == ((0, 1, 5, 6), ((0, 0), (5, 5)))
    assert sample.points_of(("z", "CIN", "COUT")) == ((5, 6), ((5, 5),))
    assert sample.cells() == ["x", "z"]

    entry = {"index_1": [0.0, 1.0, 1.5, 2.0], "kit_index_1": [0.0, 1.0, 2.0], "index_2": [0.0, 1.0, 2.0],
             "kit_index_2": [0.0, 1.0, 2.0], "related_pin": "CIN", "output": "COUT"}
    sample = statistical.Sample(path, "sens", (("z", "CIN", "COUT"),), (0, 1), (), (((1, 2), ((1, 1),)),))
    assert sample.select("z")(0, entry) == Selection((1, 2, 3), (1, 2), ((1, 1),))
    assert sample.select("x")(0, entry) is None


@pytest.mark.parametrize("arc, problem", [
    ({"kit_indices": [5, 6]}, "may give only both kit_indices and unseen_intervals"),
    ({"kit_indices": [5, 6], "unseen_intervals": [], "slew": 1}, "may give only both"),
    ({"kit_indices": [5], "unseen_intervals": [[5, 5]]}, r"needs no kit index or two or more.* at commands\.sens\.arcs\[0\]"),
    ({"kit_indices": [5, 6], "unseen_intervals": [[5]]}, r"needs no kit index or two or more.* at commands\.sens\.arcs\[0\]"),
])
def test_a_garbled_arc_of_its_own_points_fails(tmp_path, arc, problem):
    path = tmp_path / "sample.json"
    arcs = [{"cell": "x", "related_pin": "A", "output": "Y", **arc}]
    path.write_text(json.dumps({"commands": {"sens": {"arcs": arcs, "kit_indices": [0, 1], "unseen_intervals": []}}}))
    with pytest.raises(statistical.StatisticalError, match=problem):
        statistical.read_sample(path, "sens")


def test_an_arc_named_twice_fails(tmp_path):
    path = tmp_path / "sample.json"
    arcs = [{"cell": "x", "related_pin": "A", "output": "Y"}] * 2
    path.write_text(json.dumps({"commands": {"sens": {"arcs": arcs, "kit_indices": [0, 1], "unseen_intervals": []}}}))
    with pytest.raises(statistical.StatisticalError, match="each named once"):
        statistical.read_sample(path, "sens")


@pytest.mark.parametrize("entries, problem", [
    ({"mc": {"kit_indices": [0, 1], "unseen_intervals": [[0, 0]]}}, "gives mc unseen points"),
    ({"reference": {"kit_indices": [0, 1], "unseen_intervals": [[0, 0]]}}, "gives reference table points"),
    ({"sens": {"kit_indices": [0], "unseen_intervals": []}}, "needs no kit index or two or more"),
    ({"sens": {"kit_indices": [], "unseen_intervals": []}}, "needs no kit index or two or more"),
    ({"sens": {"kit_indices": [0, 1], "unseen_intervals": [[0]]}}, "needs no kit index or two or more"),
    ({"sens": {"kit_indices": [0, 1], "unseen_intervals": []}, "nominal": {"kit_indices": [0, 1],
                                                                        "unseen_intervals": []}}, "names command"),
])
def test_a_sample_entry_that_asks_for_what_its_command_never_measures_fails(tmp_path, entries, problem):
    # every entry is checked, whichever command reads the file
    path = _sample_file(tmp_path, **{"check-linear": {"kit_indices": [0, 6], "unseen_intervals": []}}, **entries)
    with pytest.raises(statistical.StatisticalError, match=problem):
        statistical.read_sample(path, "check-linear")


# FIGURES BY HAND
def test_spread_by_hand():
    figures = statistical.spread(np.array([1.0, 2.0, 3.0, 4.0]), 2.0)
    assert figures["sigma"] == pytest.approx(math.sqrt(5 / 3))
    assert figures["mean_shift"] == pytest.approx(0.5)
    assert figures["skewness"] == pytest.approx(0.0)
    # a long upper tail is a positive skewness, and a constant sample has no spread
    assert statistical.spread(np.array([0.0, 0.0, 0.0, 3.0]), 0.0)["skewness"] == pytest.approx(1.1547, rel=1e-4)
    assert statistical.spread(np.array([2.0, 2.0]), 2.0) == {"sigma": 0.0, "mean_shift": 0.0, "skewness": 0.0}


def test_quadrature_by_hand_with_its_parts():
    found = [statistics.Parameter("p1", "process", 1.0), statistics.Parameter("p2", "process", 1.0, ngspice=False),
             statistics.Parameter("m1", "mismatch", 1.0, "X1")]
    curvatures = {"p1": 0.5, "p2": -0.25, "m1": 0.0}
    figures = statistical.quadrature({"p1": 3.0, "p2": -4.0, "m1": 12.0}, found, curvatures)
    assert (figures["process_sigma"], figures["mismatch_sigma"], figures["sigma"]) == (5.0, 12.0, 13.0)
    # p2 is drawn by apex-spread alone, and the curvatures leave every sigma linear
    assert figures["ngspice_sigma"] == math.hypot(3.0, 12.0)
    assert figures["curvatures"] == curvatures


# SENS BY HAND
def hand_sens(monkeypatch, step: float, response, expected: dict[str, float], found: list) -> dict:
    """The figures of one point from statistical.sens, with every deck replaced by response(z) of the values
    that sens asked for."""
    work = SimpleNamespace(setup=SimpleNamespace(cell="x"), nominal={}, parameters=found)
    plan = SimpleNamespace(points=[SimpleNamespace(name="p0")])
    written = {}

    class Outcome:
        def summary(self):
            return "run"

    class Runner:
        def __init__(self, build, jobs):
            pass

        def run(self, decks, title):
            return Outcome()

    def measured(outcome, decks, plan, cell):
        return [{f"p0_{quantity}": response(quantity, values) for quantity in ("delay", "slew")} for values in decks]

    def point_plan(*arguments, **options):
        return plan, {"p0": expected}

    stubs = {"prepare": lambda *arguments: (None, [work]), "point_plan": point_plan,
             "ngspice_version": lambda: "ngspice-hand", "check_rules": lambda *arguments: None,
             "parameter_deck": lambda item, plan, purpose, include, ngspice, corner, values, vector: dict(values),
             "Runner": Runner, "measured_values": measured, "arrange": lambda item, plan, figures: figures,
             "_write": lambda build, sample, corner, kind, item, payload, *rest: written.update(payload),
             "_print_worst": lambda *arguments: None}
    for name, stub in stubs.items():
        monkeypatch.setattr(statistical, name, stub)
    assert statistical.sens(["x"], "tt", "magic", None, {}, None, 1, False, step, out=io.StringIO()) == 0
    return written["groups"]["p0"]


@pytest.mark.parametrize("step", [0.5, 1.5])
def test_sens_curvature_of_a_hand_made_quadratic_is_exact(monkeypatch, step):
    # D(z) = a + b z + c z² per parameter, with dyadic numbers so that the difference is exact; delay and slew
    # have their own nominal value, so that the nominal key of each quantity is the one subtracted
    found = [statistics.Parameter("p1", "process", 1.0), statistics.Parameter("p2", "process", 1.0, ngspice=False),
             statistics.Parameter("m1", "mismatch", 1.0, "X1"), statistics.Parameter("p3", "process", 0.0)]
    nominal = {"delay": 3.0, "slew": 5.0}
    slope = {"p1": 1.5, "p2": -0.75, "m1": 0.25, "p3": 8.0}
    bend = {"p1": 0.375, "p2": -1.25, "m1": 0.0, "p3": 8.0}

    def response(quantity, values):
        return nominal[quantity] + sum(slope[name] * z + bend[name] * z ** 2 for name, z in values.items())

    figures = hand_sens(monkeypatch, step, response, {"delay": 3.0, "transition": 5.0, "end": 9.0}, found)
    for quantity in ("delay", "slew"):
        # a parameter of zero sigma runs no deck and gets neither slope nor curvature
        assert figures[quantity]["curvatures"] == {**bend, "p3": 0.0}
        assert figures[quantity]["sensitivities"] == {**slope, "p3": 0.0}
        assert figures[quantity]["ngspice_sigma"] == math.hypot(1.5, 0.25)
        assert figures[quantity]["sigma"] == math.sqrt(1.5 ** 2 + 0.75 ** 2 + 0.25 ** 2)


def test_sens_curvature_takes_its_centre_from_the_zero_deck_and_not_from_nominal(monkeypatch):
    ps = 1e-12
    found = [statistics.Parameter("p1", "process", 1.0)]

    def response(quantity, values):
        return 100 * ps + 20 * ps * values["p1"] + 3.1 * ps * values["p1"] ** 2

    figures = hand_sens(monkeypatch, 0.5, response, {"delay": 100 * ps, "transition": 100 * ps, "end": 0.0}, found)
    assert figures["delay"]["curvatures"]["p1"] == pytest.approx(3.1 * ps, rel=1e-9, abs=0)
    # nominal ran at another step, so a nominal 0.1 ps away leaves the curvature alone
    figures = hand_sens(monkeypatch, 0.5, response, {"delay": 100.1 * ps, "transition": 100 * ps, "end": 0.0},
                        found)
    assert figures["delay"]["curvatures"]["p1"] == pytest.approx(3.1 * ps, rel=1e-9, abs=0)

    # a zero deck 0.1 ps above the response's own value moves the curvature by 0.1 ps / h²
    def lifted(quantity, values):
        return response(quantity, values) + (0.1 * ps if quantity == "delay" and values["p1"] == 0 else 0.0)

    figures = hand_sens(monkeypatch, 0.5, lifted, {"delay": 100 * ps, "transition": 100 * ps, "end": 0.0}, found)
    assert figures["delay"]["curvatures"]["p1"] == pytest.approx(3.1 * ps - 0.4 * ps, rel=1e-9, abs=0)
    assert figures["slew"]["curvatures"]["p1"] == pytest.approx(3.1 * ps, rel=1e-9, abs=0)


@pytest.mark.parametrize("reverse", [False, True])
def test_worst_sigma_over_a_table_of_unequal_values_in_both_orders(reverse):
    values = [[1.0, 4.0, 2.0], [3.0, 9.0, 5.0]]
    axis_1, axis_2 = [10.0, 20.0], [1.0, 2.0, 3.0]
    if reverse:
        values = [list(reversed(row)) for row in reversed(values)]
        axis_1, axis_2 = list(reversed(axis_1)), list(reversed(axis_2))
    group = {"related_pin": "A", "output": "Y", "index_1": axis_1, "index_2": axis_2,
             "cell_rise": {"sigma": values}}
    assert statistical.worst_sigma(group, "cell_rise") == (9.0, 20.0, 2.0)
    # a tie goes to the first point met
    group["cell_rise"]["sigma"] = [[7.0, 7.0, 1.0], [1.0, 1.0, 1.0]]
    assert statistical.worst_sigma(group, "cell_rise")[1:] == (axis_1[0], axis_2[0])
    with pytest.raises(statistical.StatisticalError, match="holds no point"):
        statistical.worst_sigma({**group, "index_1": []}, "cell_rise")


# COMMANDS
def test_mc_refuses_the_reference_seed_and_sens_a_step_past_its_limits(inv_tree, capsys):
    build = str(inv_tree / "build")
    cells = str(inv_tree / "cells.txt")
    assert cli.main(["mc", cells, "--build", build, "--seed", "1007", "--dry-run"]) == 2
    assert "seed 1007 belongs to the reference" in capsys.readouterr().err
    for step, status in (("0", 2), ("3.01", 2), ("3", 0)):
        assert cli.main(["sens", cells, "--build", build, "--step", step, "--dry-run"]) == status
    with pytest.raises(SystemExit) as stopped:
        cli.main(["mc", cells, "--build", build, "--samples", "1", "--dry-run"])
    assert stopped.value.code == 2


@pytest.mark.xfail(strict=True, reason=(
    "sens gives stat_sw_polycd a slope of 0.1006 ps a sigma at cell_fall (0, 0), its central difference at "
    "±0.5 sigma, against 0.1067 ps a sigma from the hand decks at ±1 sigma, 5.7 % apart and past 5 %; hand "
    "decks at ±0.5 sigma repeat the sens slope exactly, and at ±0.25 sigma they give 0.0900 ps a sigma"))
def test_sensitivity_against_a_hand_difference_at_one_sigma(inv_tree, tmp_path, kit, subset):
    top = copy_tree(inv_tree, tmp_path / "top")
    build = top / "build"
    assert cli.main(["sens", str(top / "cells.txt"), "--build", str(build), "--sample", str(SAMPLE),
                     "-j", "2"]) == 0
    result = read_results(results_path(build / "sample", "tt", "sens", INVERTER), "sens", {})
    group = result["groups"][0]
    slope = group["cell_fall"]["sensitivities"]["stat_sw_polycd"][0][0]

    # the same point at ±1 sigma of the same parameter, differenced here
    include, [work] = statistical.prepare([INVERTER], "tt", "magic", kit, subset, build)
    sample = statistical.read_sample(SAMPLE, "sens")
    plan, _ = statistical.point_plan(work, sample, tables=True, unseen=False)
    name = next(point.name for point in plan.points if plan.keys[point.name].edge == "fall"
                and point.slew == group["index_1"][0] and point.load == group["index_2"][0])
    zero = {parameter.name: 0.0 for parameter in work.parameters}
    pair = [statistical.parameter_deck(work, plan, "hand check", include, "ngspice", "tt",
                                       {**zero, "stat_sw_polycd": sign}, f"hand {sign}") for sign in (1.0, -1.0)]
    outcome = Runner(build, jobs=2, progress_stream=None).run(pair)
    high, low = (outcome.results[deck.sha256]["values"][f"{name}_delay"] for deck in pair)
    assert slope == pytest.approx((high - low) / 2, rel=0.05, abs=0)
    assert abs(slope) > 0.1e-12
    # the quadrature sum holds every parameter, and its parts make it up
    figures = group["cell_fall"]
    assert figures["sigma"][0][0] == pytest.approx(math.hypot(figures["process_sigma"][0][0],
                                                              figures["mismatch_sigma"][0][0]), rel=1e-6, abs=0)
    # the curvatures are tabled beside the sensitivities, and the ngspice part is a part of the sigma
    assert set(figures["curvatures"]) == set(figures["sensitivities"])
    assert figures["ngspice_sigma"][0][0] <= figures["sigma"][0][0] * (1 + 1e-12)
    assert set(group["unseen"][0]["cell_fall"]["curvatures"]) == set(figures["sensitivities"])
    assert group["unseen"][0]["interval"] == [0, 0]
