import io
import json
import math
import os
from pathlib import Path

import numpy as np
import pytest

from apex_spread import cli, compare, gate, kit as kitmodule
from apex_spread.compare import CompareError, TablePoint
from apex_spread.results import TABLES, ResultsError, results_path, write_results
from apex_spread.store import write_sealed
from apex_spread.tables import unseen_points

ROOT = Path(__file__).resolve().parent.parent
PS = 1e-12
FF = 1e-15
CELL = "sky130_fd_sc_hd__a2111oi_1"
OTHER = "sky130_fd_sc_hd__clkbuf_8"
KIT_1 = [10 * PS * 2 ** i for i in range(7)]
KIT_2 = [FF * 2 ** i for i in range(7)]
INPUTS = {"netlist": "n1", "model_include": "m1"}
SE_200 = 1 / math.sqrt(2 * 199)      # standard error of a 200-sample sigma, per unit of sigma


# SYNTHETIC RESULTS
def weights(cell: str) -> dict[str, float]:
    return {"stat_tox": 0.6, "stat_vth": 0.48, f"{cell}/M1/mismatch_z": 0.64}    # squares sum to one


def true_sigma(table: str, slew: float, load: float) -> float:
    """Bilinear in slew and load, so that the tables interpolate it exactly at the unseen points."""
    return (1 + 0.1 * TABLES.index(table)) * (2 * PS + 0.02 * slew + 0.3 * PS * load / FF)


def unseen_sigma(table: str, interval: tuple[int, int]) -> float:
    _, slew, load = next(point for point in unseen_points(KIT_1, KIT_2) if point[0] == interval)
    return true_sigma(table, slew, load)


def reference_draws(count: int = 200) -> np.ndarray:
    """Unit normal draws whitened to a sample covariance of exactly one, so that s²(L) = Σ S²."""
    draws = np.random.default_rng(11).standard_normal((3, count))
    draws -= draws.mean(axis=1, keepdims=True)
    return np.linalg.solve(np.linalg.cholesky(draws @ draws.T / (count - 1)), draws)


def nominal_payload(cell: str) -> dict:
    def square(value):
        return [[value] * len(KIT_2) for _ in KIT_1]
    group = {"output": "Y", "related_pin": "A1", "timing_sense": "negative_unate", "timing_type": "combinational",
             "states": [{}], "index_1": KIT_1, "index_2": KIT_2, "kit_index_1": KIT_1, "kit_index_2": KIT_2,
             "unseen": []}
    for edge in ("rise", "fall"):
        group.update({f"cell_{edge}": square(50 * PS), f"{edge}_transition": square(40 * PS),
                      f"state_{edge}": square(0), f"end_{edge}": square(5e-9)})
    return {"kind": "nominal", "cell": cell, "corner": "tt", "area": 1.0,
            "pins": {"A1": {"direction": "input", "rise_capacitance": FF, "fall_capacitance": FF},
                     "Y": {"direction": "output", "function": "!A1"}},
            "groups": [group], "provenance": {"inputs": INPUTS}}


def statistical_payloads(cell: str, nominal_sha256: str) -> dict[str, dict]:
    """sens, mc and reference of one arc whose delay is linear in its parameters, so that every method agrees."""
    shares = weights(cell)
    head = {"output": "Y", "related_pin": "A1", "timing_sense": "negative_unate", "timing_type": "combinational"}
    draws = reference_draws()
    sens = dict(head, index_1=KIT_1, index_2=KIT_2, unseen=[])
    mc = dict(head, index_1=KIT_1, index_2=KIT_2, unseen=[])
    reference = dict(head, index_1=[], index_2=[], unseen=[])
    for table in TABLES:
        grid = [[true_sigma(table, slew, load) for load in KIT_2] for slew in KIT_1]
        sens[table] = {"sigma": grid, "sensitivities": {name: [[value * share for value in row] for row in grid]
                                                        for name, share in shares.items()}}
        mc[table] = {"sigma": [list(row) for row in grid]}
    for interval, slew, load in unseen_points(KIT_1, KIT_2):
        sens_point = {"interval": list(interval), "slew": slew, "load": load}
        reference_point = dict(sens_point)
        for table in TABLES:
            sigma = true_sigma(table, slew, load)
            sens_point[table] = {"sigma": sigma, "process_sigma": sigma * math.hypot(0.6, 0.48),
                                 "mismatch_sigma": sigma * 0.64, "ngspice_sigma": sigma,
                                 "sensitivities": {name: sigma * share for name, share in shares.items()},
                                 "curvatures": dict.fromkeys(shares, 0.0)}
            values = 100 * PS + sigma * np.array(list(shares.values())) @ draws
            reference_point[table] = {"values": values.tolist(), "nominal": 100 * PS}
        sens["unseen"].append(sens_point)
        reference["unseen"].append(reference_point)
    parameters = [{"name": name, "kind": "mismatch" if "mismatch" in name else "process", "sigma": 1.0,
                   "device": "M1" if "mismatch" in name else "", "ngspice": True, "chain": []} for name in shares]
    common = {"cell": cell, "corner": "tt", "parameters": parameters}

    def provenance():
        return {"inputs": dict(INPUTS), "nominal": {"sha256": nominal_sha256}}
    return {"sens": dict(common, kind="sens", options={"step": 0.5}, groups=[sens], provenance=provenance()),
            "mc": dict(common, kind="mc", options={"seed": 7, "samples": 200}, groups=[mc], provenance=provenance()),
            "reference": dict(common, kind="reference", options={"seed": 1007, "samples": 200}, groups=[reference],
                              provenance=provenance(), draws={name: row.tolist() for name, row in zip(shares, draws)})}


def verdict(table: str, i: int, j: int, flagged: bool, reasons=None, kind="grid", quadrature_shift=0.0,
            step_shift=0.0) -> dict:
    if reasons is None:
        reasons = [{"parameter": "stat_tox", "class": "departs", "rule": "rule", "ratio": 31.0, "shift": 0.2 * PS,
                    "share": 0.5, "reason": "stat_tox departs: its own sigma shift is 0.2 ps"}] if flagged else []
    point = {"output": "Y", "related_pin": "A1", "timing_sense": "negative_unate", "table": table, "kind": kind,
             "slew": KIT_1[i], "load": KIT_2[j], "interval": None, "flagged": flagged, "reasons": reasons,
             "quadrature": {}, "quadrature_shift": quadrature_shift, "step_shift": step_shift}
    if kind == "unseen":
        point.update(interval=[i, j], slew=KIT_1[i] + (KIT_1[i + 1] - KIT_1[i]) / 3,
                     load=KIT_2[j] + (KIT_2[j + 1] - KIT_2[j]) / 3)
    return point


def sealed(path: Path) -> str:
    return json.loads(path.read_text())["sha256"]


def build(tmp_path, cells=(CELL,), verdicts=None, sens_values=None, mc_values=None, linear=None,
          reference_values=None) -> Path:
    """Writes the results of the cells under tmp_path/build. verdicts: check-linear points per cell, and no
    check-linear file for a cell that has none; sens_values and mc_values: (table, i, j) to sigma, per cell;
    reference_values: (table, interval) to a function of the reference values there, per cell."""
    root = tmp_path / "build"
    verdicts = {CELL: [verdict("cell_rise", 0, 0, False)]} if verdicts is None else verdicts
    for cell in cells:
        nominal = results_path(root, "tt", "nominal", cell)
        write_results(nominal, nominal_payload(cell))
        files = statistical_payloads(cell, sealed(nominal))
        for kind, changes in (("sens", sens_values), ("mc", mc_values)):
            for (table, i, j), value in (changes or {}).get(cell, {}).items():
                files[kind]["groups"][0][table]["sigma"][i][j] = value
        for (table, interval), change in (reference_values or {}).get(cell, {}).items():
            point = next(point for point in files["reference"]["groups"][0]["unseen"]
                         if tuple(point["interval"]) == interval)
            point[table]["values"] = [float(value) for value in change(np.array(point[table]["values"]))]
        for kind, payload in files.items():
            write_results(results_path(root, "tt", kind, cell), payload)
        if cell in verdicts:
            sens = sealed(results_path(root, "tt", "sens", cell))
            payload = {"kind": "check-linear", "cell": cell, "corner": "tt", "options": {"expected_ratio": 100.0},
                       "points": verdicts[cell],
                       "provenance": {"inputs": dict(INPUTS), "nominal": {"sha256": sealed(nominal)},
                                      "sens": {"sha256": sens if linear is None else linear}}}
            write_results(results_path(root, "tt", "check-linear", cell), payload)
    return root


def collect(root: Path, cells=(CELL,), linear_cells=None) -> compare.Comparison:
    return compare.collect(root, root, "tt", list(cells), linear_cells)


def find(comparison, table: str, i: int, j: int, cell=CELL) -> TablePoint:
    return next(point for point in comparison.points
                if (point.cell, point.table, point.slew, point.load) == (cell, table, KIT_1[i], KIT_2[j]))


def unseen(comparison, table: str, interval: tuple[int, int]) -> compare.UnseenPoint:
    return next(point for point in comparison.unseen
                if (point.row.cell, point.row.table, point.row.interval) == (CELL, table, interval))


# GATED REFERENCE
def gated_figures(values, sigma: float) -> tuple[float, float]:
    """gated − sens and the standard error of the gated sigma, from the gate's own estimate."""
    shares = weights(CELL)
    estimate = gate.control_variate(values, dict(zip(shares, reference_draws())),
                                    {name: sigma * share for name, share in shares.items()})
    return estimate.sigma - sigma, estimate.sigma_error


def at_ratio(values, sigma: float, ratio: float):
    """values(a) at the a in [0, 1] where |gated − sens| is ratio times max(0.15 ps, 3 SE), by bisection."""
    def excess(a):
        error, standard_error = gated_figures(values(a), sigma)
        return abs(error) / max(compare.FLAG, 3 * standard_error) - ratio

    low, high = 0.0, 1.0
    assert excess(low) < 0 < excess(high)
    for _ in range(80):
        middle = (low + high) / 2
        low, high = (middle, high) if excess(middle) < 0 else (low, middle)
    return values(high)


def widened(table: str, interval: tuple[int, int], ratio: float):
    """Reference values with noise of their own sigma added, uncorrelated with the linear part, so that 3 SE
    outgrows 0.15 ps before gated − sens reaches it."""
    sigma = unseen_sigma(table, interval)

    def change(values):
        centred = values - values.mean()
        noise = np.random.default_rng(5).standard_normal(len(values))
        noise -= noise.mean()
        noise -= (noise @ centred) / (centred @ centred) * centred
        noise *= sigma / noise.std(ddof=1)
        return at_ratio(lambda a: values + a * noise, sigma, ratio)
    return change


def narrowed(table: str, interval: tuple[int, int], ratio: float):
    """Reference values scaled down about their mean, so that gated < sens and 3 SE stays below 0.15 ps."""
    sigma = unseen_sigma(table, interval)

    def change(values):
        return at_ratio(lambda a: values.mean() + (1 - 0.2 * a) * (values - values.mean()), sigma, ratio)
    return change


# REGIONS
def test_region_on_both_sides_of_the_middle_kit_value_and_in_the_last_interval(tmp_path):
    middle = KIT_1[3]
    assert compare.kit_interval(KIT_1, math.nextafter(middle, 0)) == 2
    assert compare.kit_interval(KIT_1, middle) == 3
    assert compare.kit_interval(KIT_1, math.nextafter(KIT_1[6], 0)) == 5
    assert compare.kit_interval(KIT_1, KIT_1[6]) == 5
    assert compare.kit_interval(KIT_1, KIT_1[0]) == 0
    for outside in (math.nextafter(KIT_1[0], 0), math.nextafter(KIT_1[6], 1)):
        with pytest.raises(CompareError, match="outside the kit axis"):
            compare.kit_interval(KIT_1, outside)

    comparison = collect(build(tmp_path))
    assert find(comparison, "cell_rise", 2, 2).region == "fast slew, light load"
    assert find(comparison, "cell_rise", 3, 2).region == "slow slew, light load"
    assert find(comparison, "cell_rise", 2, 3).region == "fast slew, heavy load"
    assert find(comparison, "cell_rise", 6, 6).interval == (5, 5)
    assert find(comparison, "cell_rise", 6, 6).region == "slow slew, heavy load"
    assert {compare.region(row.interval) for row in comparison.rows} == set(compare.REGIONS)


# CONFUSION TABLE
def test_hand_calculation_of_one_difference_and_its_standard_error(tmp_path):
    # SE = 9.5 ps / sqrt(2 · 199) = 9.5 / 19.94994 = 0.476192 ps, and 3 SE = 1.428577 ps > 0.5 ps
    root = build(tmp_path, sens_values={CELL: {("cell_fall", 4, 1): 10 * PS}},
                 mc_values={CELL: {("cell_fall", 4, 1): 9.5 * PS}})
    point = find(collect(root), "cell_fall", 4, 1)
    assert point.error == pytest.approx(0.5 * PS, rel=1e-12, abs=0)
    assert point.standard_error == pytest.approx(0.476192 * PS, rel=1e-6, abs=0)
    assert not point.above


def test_confusion_table_just_past_and_just_inside_three_standard_errors(tmp_path):
    mc = 20 * PS
    past, inside = mc + 3 * mc * SE_200 * (1 + 1e-6), mc + 3 * mc * SE_200 * (1 - 1e-6)
    below = mc - 3 * mc * SE_200 * (1 + 1e-6)
    places = {("cell_rise", 1, 1): (past, True), ("cell_rise", 1, 2): (inside, True),
              ("cell_fall", 1, 1): (below, False), ("cell_fall", 1, 2): (inside, False),
              ("rise_transition", 5, 5): (past, None), ("rise_transition", 5, 4): (inside, None)}
    root = build(tmp_path, verdicts={CELL: [verdict(*place, flag) for place, (_, flag) in places.items()
                                            if flag is not None]},
                 sens_values={CELL: {place: value for place, (value, _) in places.items()}},
                 mc_values={CELL: {place: mc for place in places}})
    comparison = collect(root)
    assert [find(comparison, *place).above for place in places] == [True, False, True, False, True, False]
    assert comparison.confusion() == {"flagged": (1, 1), "unflagged": (1, 1),
                                      "not checked": (1, 4 * 49 - 5)}


def test_hand_calculation_of_one_gated_minus_sens_figure(tmp_path):
    # sens at cell_fall (0,0), 13.333 ps and 1.3333 fF: 1.1 (2 + 0.02 · 13.333 + 0.3 · 1.3333) ps = 2.93333 ps.
    # A reference spread 1.1 times as wide, on draws of unit sample covariance, gives V = 1.21 · 2.93333² ps²,
    # so gated − sens = 0.1 · 2.93333 ps = 0.293333 ps, past 0.15 ps.
    root = build(tmp_path, verdicts={CELL: [verdict("cell_fall", 0, 0, False, kind="unseen")]},
                 reference_values={CELL: {("cell_fall", (0, 0)):
                                          lambda values: values.mean() + 1.1 * (values - values.mean())}})
    point = unseen(collect(root), "cell_fall", (0, 0))
    assert point.sens == pytest.approx(2.93333 * PS, rel=1e-5, abs=0)
    assert point.gated == pytest.approx(3.22667 * PS, rel=1e-5, abs=0)
    assert point.error == pytest.approx(0.293333 * PS, rel=1e-5, abs=0)
    assert point.limit == compare.FLAG and point.above and point.flagged is False


def test_gated_confusion_just_past_and_just_inside_either_limit(tmp_path):
    past, inside = 1 + 1e-6, 1 - 1e-6
    places = {("cell_rise", (5, 5)): (widened, past, True), ("cell_fall", (5, 5)): (widened, inside, False),
              ("cell_rise", (0, 0)): (narrowed, past, False), ("cell_fall", (0, 0)): (narrowed, inside, True)}
    root = build(tmp_path, verdicts={CELL: [verdict(table, *interval, flag, kind="unseen")
                                            for (table, interval), (_, _, flag) in places.items()]},
                 reference_values={CELL: {place: make(*place, ratio) for place, (make, ratio, _) in places.items()}})
    comparison = collect(root)
    points = [unseen(comparison, *place) for place in places]
    assert [point.above for point in points] == [True, False, True, False]
    # 3 SE is the larger limit at (5,5) and 0.15 ps at (0,0), with gated − sens of either sign
    assert [3 * point.standard_error > compare.FLAG for point in points] == [True, True, False, False]
    assert [point.error > 0 for point in points] == [True, True, False, False]
    assert points[1].error > compare.FLAG
    assert comparison.gated_confusion() == {"flagged": (1, 1), "unflagged": (1, 1), "not checked": (0, 20 - 4)}


def test_point_without_a_verdict_is_not_checked_and_never_unflagged(tmp_path):
    # OTHER's own file judges every point unflagged, but OTHER is not among the check-linear cells
    everything = [verdict(table, i, j, False) for table in TABLES for i in range(7) for j in range(7)]
    root = build(tmp_path, cells=(CELL, OTHER), verdicts={CELL: [verdict("cell_rise", 0, 0, False),
                                                                 verdict("cell_rise", 0, 1, True)],
                                                          OTHER: everything})
    comparison = collect(root, (CELL, OTHER), linear_cells=[CELL])
    assert find(comparison, "cell_rise", 0, 2).flagged is None
    assert find(comparison, "cell_rise", 0, 0, OTHER).flagged is None
    assert comparison.confusion() == {"flagged": (0, 1), "unflagged": (0, 1), "not checked": (0, 2 * 4 * 49 - 2)}
    assert comparison.linear == {CELL: True, OTHER: False}
    assert comparison.gated_confusion() == {"flagged": (0, 0), "unflagged": (0, 0), "not checked": (0, 2 * 20)}

    out = io.StringIO()
    compare.run(root, root, "tt", [CELL, OTHER], tmp_path / "report", out, linear_cells=[CELL])
    text = (tmp_path / "report" / "compare.md").read_text()
    assert f"No check-linear verdict was read for {OTHER}" in text
    assert "| not checked | 0 | 390 | 390 |" in text


def test_check_linear_results_are_required_of_the_listed_cells(tmp_path):
    root = build(tmp_path, cells=(CELL, OTHER))
    path = results_path(root, "tt", "check-linear", OTHER)
    with pytest.raises(ResultsError, match=f"{path} is missing"):
        collect(root, (CELL, OTHER))
    with pytest.raises(ResultsError, match=f"{path} is missing"):
        collect(root, (CELL, OTHER), linear_cells=[OTHER])
    assert collect(root, (CELL, OTHER), linear_cells=[CELL]).linear == {CELL: True, OTHER: False}
    with pytest.raises(CompareError, match="not among the cells compared"):
        collect(root, (CELL,), linear_cells=[OTHER])


# REFUSALS
@pytest.mark.parametrize("kind", ["nominal", "sens", "mc", "reference", "check-linear"])
def test_missing_and_garbled_results_files_fail(tmp_path, kind):
    root = build(tmp_path)
    path = results_path(root, "tt", kind, CELL)
    text = path.read_text()
    path.unlink()
    with pytest.raises(ResultsError, match=f"{path} is missing"):
        collect(root)
    path.write_text(text[:-40])
    with pytest.raises(ResultsError, match=f"{path} is garbled"):
        collect(root)
    data = json.loads(text)
    data["payload"]["cell"] = OTHER
    path.write_text(json.dumps(data))
    with pytest.raises(ResultsError, match="does not match its own sha256"):
        collect(root)


def test_results_of_different_nominal_results_are_refused(tmp_path):
    root = build(tmp_path)
    path = results_path(root, "tt", "mc", CELL)
    data = json.loads(path.read_text())["payload"]
    data.pop("package")
    data["provenance"]["nominal"]["sha256"] = "0" * 64
    write_results(path, data)
    with pytest.raises(CompareError, match=f"{CELL}: sens was made from nominal result .* and mc from 000000000000"):
        collect(root)


def test_check_linear_of_another_sens_result_is_refused(tmp_path):
    root = build(tmp_path, linear="1" * 64)
    with pytest.raises(CompareError, match="check-linear judged sens result 111111111111"):
        collect(root)


def test_check_linear_point_outside_the_tables_is_refused(tmp_path):
    stray = dict(verdict("cell_rise", 0, 0, False), slew=KIT_1[0] * 1.5)
    with pytest.raises(CompareError, match="which sens and mc do not hold"):
        collect(build(tmp_path, verdicts={CELL: [stray]}))


@pytest.mark.parametrize("key", ["quadrature_shift", "step_shift"])
def test_check_linear_point_without_its_measured_shifts_is_refused(tmp_path, key):
    older = verdict("cell_rise", 0, 1, True)
    older.pop(key)
    root = build(tmp_path, verdicts={CELL: [verdict("cell_rise", 0, 0, False), older]})
    with pytest.raises(ResultsError, match=rf"lacks key points\[1\]\.{key}; rerun apex-spread check-linear"):
        collect(root)


def test_check_linear_unseen_point_that_sens_does_not_hold_is_refused(tmp_path):
    moved = dict(verdict("cell_rise", 5, 5, False, kind="unseen"), load=KIT_2[5] * 1.5)
    with pytest.raises(CompareError, match="where sens places it at"):
        collect(build(tmp_path / "moved", verdicts={CELL: [moved]}))
    with pytest.raises(CompareError, match=r"at interval \(2,3\), which sens and the reference do not hold"):
        collect(build(tmp_path / "stray", verdicts={CELL: [verdict("cell_rise", 2, 3, False, kind="unseen")]}))


# STEP ERROR
def test_step_error_of_sens_is_listed_from_0_15_ps_either_way(tmp_path):
    below = math.nextafter(compare.FLAG, 0)
    shifts = {(0, 0): compare.FLAG, (0, 1): -compare.FLAG, (0, 5): below, (0, 6): -below}
    root = build(tmp_path, verdicts={CELL: [verdict("cell_rise", i, j, False, step_shift=shift)
                                            for (i, j), shift in shifts.items()]})
    out = io.StringIO()
    compare.run(root, root, "tt", [CELL], tmp_path / "report", out)
    assert [(point.load, point.step_shift) for point in collect(root).step_errors()] == \
        [(KIT_2[0], compare.FLAG), (KIT_2[1], -compare.FLAG)]
    assert "step error of sens, step shift of 0.15 ps or more: 2\n" in out.getvalue()
    assert f"  {CELL} A1 to Y negative_unate cell_rise table at 10 ps and 2 fF: step shift -0.150 ps" in out.getvalue()
    text = (tmp_path / "report" / "compare.md").read_text()
    assert f"| {CELL} | Y | A1 | negative_unate | cell_rise | table | 10 | 1 | no | +0.150 |" in text
    assert "| unflagged | 0 | 4 | 4 |" in text


# LARGEST
@pytest.mark.parametrize("order", [1, -1])
def test_largest_error_in_either_order(order):
    items = [("small", 1.0 * PS), ("large", -2.0 * PS), ("middle", 1.5 * PS)][::order]
    assert compare.largest(items, lambda item: item[1])[0] == "large"
    figures = compare.spread(items, lambda item: item[1], lambda item: item[0])
    assert (figures.count, figures.largest, figures.where) == (3, -2.0 * PS, "large")
    assert figures.median == pytest.approx(1.0 * PS, rel=1e-6, abs=0)


@pytest.mark.parametrize("order", [1, -1])
def test_largest_sens_mc_in_the_summary_in_either_order(tmp_path, order):
    places = [("cell_rise", 1, 1), ("cell_rise", 5, 5)]
    errors = [2.0 * PS, -3.0 * PS][::order]
    root = build(tmp_path, sens_values={CELL: {place: 20 * PS + error for place, error in zip(places, errors)}},
                 mc_values={CELL: {place: 20 * PS for place in places}})
    compare.run(root, root, "tt", [CELL], tmp_path / "report", io.StringIO())
    text = (tmp_path / "report" / "compare.md").read_text()
    _, i, j = places[errors.index(-3.0 * PS)]
    assert (f"| every point | sens − mc | 196 | +0.000 | -3.000 | {CELL} A1-Y/negative_unate cell_rise at "
            f"{KIT_1[i] / PS:.4g} ps, {KIT_2[j] / FF:.4g} fF |") in text


@pytest.mark.parametrize("order", [1, -1])
def test_largest_step_shift_and_the_mc_span_in_either_order(tmp_path, order):
    places = [("cell_rise", 1, 1, 0.05 * PS), ("cell_fall", 5, 5, -0.08 * PS)][::order]
    root = build(tmp_path, verdicts={CELL: [verdict(table, i, j, False, step_shift=shift)
                                            for table, i, j, shift in places]})
    compare.run(root, root, "tt", [CELL], tmp_path / "report", io.StringIO())
    text = (tmp_path / "report" / "compare.md").read_text()
    assert (f"None of the 2 judged points reaches 0.15 ps. The largest step shift is -0.080 ps, at {CELL} A1 to Y "
            f"negative_unate cell_fall table at 320 ps and 32 fF.") in text
    spread = sorted(3 * SE_200 * true_sigma(table, KIT_1[i], KIT_2[j]) / PS for table, i, j, _ in places)
    assert f"3 standard errors of the mc sigma run from {spread[0]:.3g} ps to {spread[1]:.3g} ps" in text


# REPORT
def test_report_names_its_run_and_lists_the_failing_points(tmp_path):
    reasons = [
        {"parameter": "stat_vth", "class": "unresolved", "rule": "rule", "ratio": None, "shift": 0.01 * PS,
         "share": 0.3, "reason": "stat_vth unresolved: it carries 30 % of the point's sum of S² + 2R²"},
        {"parameter": None, "class": None, "rule": None, "ratio": None, "shift": 0.2 * PS, "share": None,
         "reason": "the pairs that flag nothing may together hide a sigma shift of 0.2 ps"}]
    root = build(tmp_path, verdicts={CELL: [verdict("cell_rise", 0, 0, True, quadrature_shift=0.031 * PS),
                                            verdict("fall_transition", 5, 5, True, reasons, kind="unseen",
                                                    quadrature_shift=-0.012 * PS, step_shift=0.004 * PS)]})
    report = tmp_path / "report"
    out = io.StringIO()
    assert compare.run(root, root, "tt", [CELL], report, out, command="apex-spread compare cells.txt") == 0
    text = (report / "compare.md").read_text()
    assert text.splitlines()[0].startswith("Generated by apex-spread compare.")
    assert "| Command | `apex-spread compare cells.txt` |" in text
    for kind in ("nominal", "sens", "mc", "reference", "check-linear"):
        path = results_path(root, "tt", kind, CELL)
        assert f"| {path} | {sealed(path)[:12]} |" in text
    assert text.count("Run `apex-spread compare cells.txt` at commit") == 4

    printed = out.getvalue()
    assert (f"{CELL} A1 to Y negative_unate cell_rise table at 10 ps and 1 fF: stat_tox departs, ratio 31, "
            f"polynomial estimate 0.2 ps, measured change of the point +0.031 ps: its own sigma shift is 0.2 ps") \
        in printed
    assert ("stat_vth unresolved, ratio none, polynomial estimate 0.01 ps, measured change of the point -0.012 ps: "
            "it carries 30 %") in printed
    assert "fall_transition unseen (5,5)" in printed
    assert (f"  {CELL} A1 to Y negative_unate fall_transition unseen (5,5) at 426.7 ps and 42.67 fF: flagged, "
            f"quadrature shift -0.012 ps, step shift +0.004 ps, gated - sens ") in printed
    assert "| A1 to Y | negative_unate | fall_transition | (5,5) | yes | -0.012 | +0.004 |" in text
    assert "This table is context only and does not judge a flag." in text
    departing = text.index("### Departing pairs")
    unresolved = text.index("### Unresolved pairs")
    together = text.index("### Passing pairs together")
    assert departing < text.index("| stat_tox | departs | 31 | 0.2 | +0.031 |") < unresolved
    assert unresolved < text.index("| stat_vth | unresolved | none |") < together
    assert together < text.index("| passing pairs | together | none | 0.2 | -0.012 |")

    # the figures carry no time stamp, so a second run writes the same bytes
    pictures = {path.name: path.read_bytes() for path in report.glob("*.png")}
    assert sorted(pictures) == ["reference_class.png", "reference_region.png", "sens_mc_class.png",
                                "sens_mc_region.png"]
    assert all(data.startswith(b"\x89PNG") for data in pictures.values())
    compare.run(root, root, "tt", [CELL], report, io.StringIO(), command="apex-spread compare cells.txt")
    assert {path.name: path.read_bytes() for path in report.glob("*.png")} == pictures


# REAL RESULTS
@pytest.mark.slow
def test_compare_on_the_real_sample_results(tmp_path):
    sample = ROOT / "tests" / "cases" / "ci_sample.json"
    needed = [ROOT / "build" / "results" / "tt" / "nominal" / f"{cell}.json" for cell in (CELL, OTHER)]
    needed += [ROOT / "build" / "sample" / "results" / "tt" / kind / f"{cell}.json"
               for kind in ("sens", "mc", "reference") for cell in (CELL, OTHER)]
    needed.append(ROOT / "build" / "sample" / "results" / "tt" / "check-linear" / f"{CELL}.json")
    missing = [str(path) for path in needed if not path.exists()]
    if missing:
        if os.environ.get("APEX_REAL_RESULTS") == "1":
            pytest.fail(f"APEX_REAL_RESULTS=1, but the CI sample results lack {', '.join(missing)}")
        pytest.skip(f"no CI sample results in build/ (missing {missing[0]}); set APEX_REAL_RESULTS=1 to require them")

    report = tmp_path / "report"
    status = cli.main(["compare", str(ROOT / "cells.txt"), "--sample", str(sample), "--report", str(report),
                       "--build", str(ROOT / "build")])
    assert status == 0
    text = (report / "compare.md").read_text()
    assert f"No check-linear verdict was read for {OTHER}" in text
    assert f"--sample {sample}" in text
    # every point of clkbuf_8 is not checked, because the sample's check-linear list leaves it out
    assert f"| {OTHER} | 100 | 0 | 0 | 100 | 8 | 0 | 0 |" in text


# REPORT FOLDER
def test_compare_writes_under_the_build_folder_by_default(tmp_path, subset, monkeypatch):
    root = build(tmp_path)
    write_sealed(root / "kit" / f"liberty-{subset['sha256']}-{kitmodule.SUBSET_VERSION}.json",
                 kitmodule.SUBSET_FORMAT, subset)
    cells = tmp_path / "cells.txt"
    cells.write_text(f"{CELL}\n")
    monkeypatch.chdir(tmp_path)
    assert cli.main(["compare", str(cells), "--build", str(root)]) == 0
    report = root / "reports" / "compare"
    assert f"--report {report} " in (report / "compare.md").read_text()
    assert not (tmp_path / "reports").exists()
