import io
import json
import math

import numpy as np
import pytest

from apex_spread import gate
from apex_spread.gate import Estimate, GateError, Listed, Row
from apex_spread.results import TABLES, results_path, write_results
from apex_spread.tables import unseen_points

PS = 1e-12
FF = 1e-15
CELL = "sky130_fd_sc_hd__a2111oi_1"
GROUP = ("Y", "A1", "negative_unate")
KEY = f"study:sigma:{CELL}/A1-Y/negative_unate/cell_rise"
SLEWS = [10 * PS * 2 ** i for i in range(7)]
LOADS = [FF * 2 ** i for i in range(7)]
WEIGHTS = {"stat_tox": 0.6, "stat_vth": 0.48, f"{CELL}/M1/mismatch_z": 0.64}    # squares sum to one
DRAWN = {"stat_tox": True, "stat_vth": False, f"{CELL}/M1/mismatch_z": True}     # by the kit's ngspice Monte Carlo


# SYNTHETIC RESULTS
def true_sigma(table: str, slew: float, load: float) -> float:
    """Bilinear in slew and load, so that interpolation over any grid gives it exactly."""
    scale = 1 + 0.1 * TABLES.index(table)
    return scale * (2 * PS + 0.02 * slew + 0.3 * PS * load / FF + 1e-4 * slew * load / FF)


def sigma_grid(table: str, slews=SLEWS, loads=LOADS) -> list[list[float]]:
    return [[true_sigma(table, slew, load) for load in loads] for slew in slews]


def quadrature_entry(sigma: float, bends: dict[str, float] | None = None) -> dict:
    bends = bends or {}
    return {"sigma": sigma, "process_sigma": sigma * math.hypot(0.6, 0.48), "mismatch_sigma": sigma * 0.64,
            "ngspice_sigma": sigma * math.hypot(0.6, 0.64),
            "sensitivities": {name: sigma * weight for name, weight in WEIGHTS.items()},
            "curvatures": {name: sigma * bends.get(name, 0.0) for name in WEIGHTS}}


def payloads(samples: int = 200, seed: int = 11, bends: dict[str, float] | None = None) -> dict[str, dict]:
    """sens, mc and reference results of one group of a cell whose delay is linear in its parameters, or
    quadratic with bends, the curvatures as shares of the sens sigma."""
    bends = bends or {}
    common = {"cell": CELL, "corner": "tt"}
    head = {"output": "Y", "related_pin": "A1", "timing_sense": "negative_unate", "timing_type": "combinational"}
    points = unseen_points(SLEWS, LOADS)
    draws = np.random.default_rng(seed).standard_normal((len(WEIGHTS), samples))
    sens = dict(head, index_1=SLEWS, index_2=LOADS, unseen=[])
    mc = dict(head, index_1=SLEWS, index_2=LOADS, unseen=[])
    reference = dict(head, index_1=[], index_2=[], unseen=[])
    for table in TABLES:
        grid = sigma_grid(table)
        sens[table] = {"sigma": grid, "process_sigma": grid, "mismatch_sigma": grid, "ngspice_sigma": grid,
                       "sensitivities": {name: [[value * weight for value in row] for row in grid]
                                         for name, weight in WEIGHTS.items()},
                       "curvatures": {name: [[0.0 for _ in row] for row in grid] for name in WEIGHTS}}
        mc[table] = {"sigma": grid, "mean_shift": grid, "skewness": grid}
    for interval, slew, load in points:
        sens_point = {"interval": list(interval), "slew": slew, "load": load}
        reference_point = dict(sens_point)
        for table in TABLES:
            sigma = true_sigma(table, slew, load)
            sens_point[table] = quadrature_entry(sigma, bends)
            values = 100 * PS + sigma * np.array(list(WEIGHTS.values())) @ draws
            for index, name in enumerate(WEIGHTS):
                values += sigma * bends.get(name, 0.0) * (draws[index] ** 2 - 1)
            reference_point[table] = {"values": values.tolist(), "nominal": 100 * PS}
        sens["unseen"].append(sens_point)
        reference["unseen"].append(reference_point)
    parameters = [{"name": name, "kind": "mismatch" if "mismatch" in name else "process", "sigma": 1.0,
                   "device": "M1" if "mismatch" in name else "", "ngspice": DRAWN[name], "chain": []}
                  for name in WEIGHTS]
    return {
        "sens": dict(common, kind="sens", options={"step": 0.5}, parameters=parameters, groups=[sens],
                     provenance=provenance()),
        "mc": dict(common, kind="mc", options={"seed": 7, "samples": 200}, groups=[mc], provenance=provenance()),
        "reference": dict(common, kind="reference", options={"seed": 1007, "samples": samples},
                          parameters=parameters, groups=[reference], provenance=provenance(),
                          draws={name: row.tolist() for name, row in zip(WEIGHTS, draws)})}


def provenance() -> dict:
    return {"inputs": {"netlist": "n1", "models": "m1"}, "nominal": {"sha256": "r1"}}


def write(build, files: dict[str, dict]):
    for kind, payload in files.items():
        write_results(results_path(build, "tt", kind, CELL), payload)


def pending(tmp_path, *rows: str):
    path = tmp_path / "pending"
    head = ["study:command:mc   apex-spread mc is not built yet",
            "study:sigma:*   arcs whose sigma misses at an unseen point"]
    path.write_text("".join(f"{line}\n" for line in head + list(rows)))
    return path


def gate_run(tmp_path, files, *rows: str, report=None, nominal=None) -> tuple[int, str]:
    build = tmp_path / "build"
    write(build, files)
    out = io.StringIO()
    status = gate.run(build, "tt", [CELL], pending(tmp_path, *rows), out, report=report, nominal=nominal)
    return status, out.getvalue()


def offset_sens(files, table: str, offset: float):
    files["sens"]["groups"][0][table]["sigma"] = [[value + offset for value in row]
                                                  for row in files["sens"]["groups"][0][table]["sigma"]]


# ROWS BY HAND
def row(sens_error=0.0, sigma=20 * PS, se=0.1 * PS, plain=None, interval=(5, 5), table="cell_rise",
        related_pin="A1", mc_error=0.0, slope=1.0) -> Row:
    estimate = Estimate(sigma, se, sigma if plain is None else plain, 200, slope, 0.01)
    return Row(CELL, ("Y", related_pin, "negative_unate"), interval, table, sigma + sens_error, sigma + mc_error,
               200, estimate)


def listed(error_ps: float, interval=(5, 5), key=KEY) -> dict[str, Listed]:
    return {key: Listed(key, error_ps * PS, interval, "make check-sigma at commit 0000000", 1)}


# INTERPOLATION
def test_interpolation_off_grid_in_the_last_interval():
    # x = 3 ps is halfway along 2 to 4, y = 30 fF a third along 20 to 50; corners 5, 9, 7 and 13 ps give
    # 2/3 · (5 + 9)/2 + 1/3 · (7 + 13)/2 = 8 ps
    index_1, index_2 = [1 * PS, 2 * PS, 4 * PS], [10 * FF, 20 * FF, 50 * FF]
    values = [[1 * PS, 2 * PS, 3 * PS], [4 * PS, 5 * PS, 7 * PS], [6 * PS, 9 * PS, 13 * PS]]
    assert gate.interpolate(index_1, index_2, values, 3 * PS, 30 * FF) == pytest.approx(8 * PS, rel=1e-12, abs=0)


@pytest.mark.parametrize("axis", ["index_1", "index_2"])
def test_grid_that_holds_an_unseen_coordinate_is_refused(tmp_path, axis):
    files = payloads()
    _, slew, load = unseen_points(SLEWS, LOADS)[2]
    group = files["sens"]["groups"][0]
    coordinate = slew if axis == "index_1" else load
    group[axis] = sorted(group[axis] + [coordinate])
    other = "index_2" if axis == "index_1" else "index_1"
    for table in TABLES:
        group[table] = {"sigma": sigma_grid(table, group["index_1"], group["index_2"])}
    assert len(group[other]) == 7
    with pytest.raises(GateError, match=f"{axis} holds the unseen point's own coordinate"):
        gate_run(tmp_path, files)


# LIMITS
@pytest.mark.parametrize("error, fails", [(1.5001, True), (-1.5001, True), (1.4999, False), (-1.4999, False)])
def test_sens_limit_is_one_and_a_half_picoseconds(error, fails):
    verdict = gate.judge([row(), row(sens_error=error * PS, table="fall_transition")], {})
    assert verdict.passed is not fails
    assert len(verdict.additions) == int(fails)


@pytest.mark.parametrize("factor, fails", [(4.0001, True), (3.9999, False)])
def test_plain_and_gated_agree_within_four_standard_errors(factor, fails):
    plain = 20 * PS
    difference = factor * plain / math.sqrt(2 * 199)
    verdict = gate.judge([row(sigma=plain + difference, plain=plain)], {})
    assert verdict.passed is not fails


def test_collapsed_reference_sampler_fails(tmp_path):
    files = payloads()
    for point in files["reference"]["groups"][0]["unseen"]:
        for table in TABLES:
            point[table]["values"] = [100 * PS] * 200
    files["reference"]["draws"] = {name: [0.3] * 200 for name in WEIGHTS}
    status, text = gate_run(tmp_path, files)
    assert status == 1
    assert "the reference sampler is suspect" in text


def test_collapsed_mc_sampler_fails(tmp_path):
    files = payloads()
    for table in TABLES:
        files["mc"]["groups"][0][table]["sigma"] = [[0.0] * len(LOADS) for _ in SLEWS]
    status, text = gate_run(tmp_path, files)
    assert status == 1
    assert text.count("mc sigma misses the gated sigma") == 5 * len(TABLES)


@pytest.mark.parametrize("factor, fails", [(4.0001, True), (3.9999, False)])
def test_mc_limit_is_four_standard_errors_of_the_difference(factor, fails):
    sigma, se = 20 * PS, 0.3 * PS
    spread = math.hypot(sigma / math.sqrt(2 * 199), se)
    # the mc error moves the mc sigma and so its own standard error; solve for the error at factor spreads
    error = factor * spread
    for _ in range(50):
        error = factor * math.hypot((sigma + error) / math.sqrt(2 * 199), se)
    verdict = gate.judge([row(sigma=sigma, se=se, mc_error=error)], {})
    assert verdict.passed is not fails
    assert gate.false_miss(4 * spread, spread) == pytest.approx(6.334e-5, rel=1e-3)


@pytest.mark.parametrize("se, fails", [(0.3751, True), (0.3749, False)])
def test_gated_standard_error_past_a_quarter_of_the_limit_is_undecided(se, fails):
    verdict = gate.judge([row(se=se * PS)], {})
    assert verdict.passed is not fails
    assert any("undecided" in failure for failure in verdict.failures) is fails


@pytest.mark.parametrize("slope, sigma, fails", [
    (1.1001, 20, True), (1.0999, 20, False), (0.8999, 20, True), (0.9001, 20, False), (math.nan, 20, True),
    (0.5, 1.0, True), (0.5, 0.9999, False)])
def test_slope_within_a_tenth_of_one_from_a_sens_sigma_of_one_picosecond(slope, sigma, fails):
    verdict = gate.judge([row(sigma=sigma * PS, slope=slope)], {})
    assert verdict.passed is not fails
    assert any("slope" in failure for failure in verdict.failures) is fails


@pytest.mark.parametrize("fault", ["none", "permuted", "shuffled"])
def test_permuted_sensitivities_and_shuffled_draws_fail(fault):
    rng = np.random.default_rng(11)
    slopes = linear_cell(rng)
    draws = rng.standard_normal((len(slopes), 200))
    values = slopes @ draws
    used = rng.permutation(slopes) if fault == "permuted" else slopes
    if fault == "shuffled":
        values = rng.permutation(values)
    estimate = gate.control_variate(values, dict(enumerate(draws)), dict(enumerate(used)))
    checked = Row(CELL, GROUP, (5, 5), "cell_rise", math.sqrt((used ** 2).sum()), estimate.sigma, 200, estimate)
    verdict = gate.judge([checked], {})
    if fault == "none":
        assert estimate.slope == pytest.approx(1) and verdict.passed
    else:
        assert abs(estimate.slope) < 0.5
        assert checked.status == "undecided, slope off"


def test_slope_matches_a_hand_calculation():
    # D = 2 z with S = 1 lies exactly on 2 L; a constant L gives no slope
    z = [2.0, -2.0, 1.0, -1.0]
    estimate = gate.control_variate([2 * value for value in z], {"a": z}, {"a": 1.0})
    assert estimate.slope == pytest.approx(2) and estimate.slope_error == pytest.approx(0, abs=1e-12)
    assert math.isnan(gate.control_variate(z, {"a": [0.5] * 4}, {"a": 1.0}).slope)


def test_sens_against_the_plain_sigma_is_counted_and_not_failed(tmp_path):
    rows = [row(plain=21.6 * PS), row(plain=20.5 * PS, table="cell_fall")]
    verdict = gate.judge(rows, {})
    assert verdict.passed
    assert rows[0].plain_gap == pytest.approx(-1.6 * PS, rel=1e-6, abs=0)
    text = gate.markdown(verdict, "tt", [CELL], "make check-sigma")
    assert "At 1 of 2 rows the sens sigma lies more than 1.5 ps from the plain sigma itself" in text
    assert "(reported, the gated sigma stands in) | 1 of 2 |" in text
    # the plain sigma of the synthetic cell misses by chance at four of its heavier rows
    status, printed = gate_run(tmp_path, payloads())
    assert status == 0 and "plain sigma: at 4 of 20 rows the sens sigma lies more than 1.5 ps" in printed
    assert "misses" not in printed


# LISTED ARCS
@pytest.mark.parametrize("grown, fails", [(2.2001, True), (2.1999, False)])
def test_listed_arc_may_grow_by_two_standard_errors(grown, fails):
    verdict = gate.judge([row(sens_error=grown * PS, se=0.1 * PS)], listed(2.0))
    assert verdict.passed is not fails
    assert verdict.outcomes[0][1].startswith("grew" if fails else "still misses")


def test_listed_arc_that_no_longer_misses_fails():
    verdict = gate.judge([row(sens_error=1.4 * PS)], listed(2.0))
    assert not verdict.passed
    assert "no longer misses" in verdict.failures[0]


def test_listed_arc_not_rerun_at_its_interval_is_not_judged_a_pass():
    verdict = gate.judge([row(sens_error=1.4 * PS, interval=(0, 0))], listed(2.0, interval=(5, 5)))
    assert verdict.passed
    assert verdict.outcomes[0][1].startswith("not rerun at interval (5,5)")


def test_one_listed_and_one_unlisted_arc(tmp_path):
    rows = [row(sens_error=2.0 * PS), row(sens_error=-1.8 * PS, related_pin="A2")]
    verdict = gate.judge(rows, listed(2.0))
    assert len(verdict.failures) == 1
    assert "A2-Y" in verdict.failures[0] and "is not on the pending list" in verdict.failures[0]
    assert verdict.outcomes == [(KEY, verdict.outcomes[0][1])] and "still misses" in verdict.outcomes[0][1]
    # the printed row for the list is read back by the list's own parser
    again = gate.read_pending(pending(tmp_path, *verdict.additions))
    assert list(again) == [KEY.replace("A1-Y", "A2-Y")]
    assert again[KEY.replace("A1-Y", "A2-Y")].error == pytest.approx(1.8 * PS, rel=1e-6, abs=0)


@pytest.mark.parametrize("first", [True, False])
def test_worst_error_in_either_order(first):
    large, small = row(sens_error=-2.3 * PS, interval=(0, 0)), row(sens_error=1.9 * PS, interval=(5, 5))
    rows = [large, small] if first else [small, large]
    assert gate.worst(rows) is large
    verdict = gate.judge(rows, {})
    assert "by -2.300 ps at interval (0,0)" in verdict.failures[0]
    assert "2.300 ps at interval (0,0)" in verdict.additions[0]


def test_listed_arc_outside_the_files_is_printed_as_not_rerun(tmp_path):
    other = "study:sigma:sky130_fd_sc_hd__fa_1/A-COUT/positive_unate/cell_fall"
    status, text = gate_run(tmp_path, payloads(), f"{other}   1.90 ps at interval (5,5), run: make check-sigma at "
                                                   f"commit 1234567")
    assert status == 0
    assert (f"listed: {other}: not rerun, 1.90 ps at interval (5,5) judged by make check-sigma at commit 1234567"
            in text)


@pytest.mark.parametrize("line", [
    "study:sigma:sky130_fd_sc_hd__a2111oi_1/A1-Y/negative_unate/cell_rise",
    "study:sigma:sky130_fd_sc_hd__a2111oi_1/A1-Y/negative_unate/cell_rise   1.9 ps at (5,5), run: x",
    "study:sigma:sky130_fd_sc_hd__a2111oi_1/A1-Y/negative_unate/cell_rise   1.9 ps at interval (5,5)",
    "study:sigma:sky130_fd_sc_hd__a2111oi_1/A1-Y/negative_unate/cell_rise   1.9 ps at interval (3,3), run: x",
    "study:sigma:sky130_fd_sc_hd__a2111oi_1/A1-Y/negative_unate/cell_rise   1.2 ps at interval (5,5), run: x",
    "study:sigma:sky130_fd_sc_hd__a2111oi_1/A1-Y/unate/cell_rise   1.9 ps at interval (5,5), run: x",
    "study:sigma:sky130_fd_sc_hd__a2111oi_1/A1/negative_unate/cell_rise   1.9 ps at interval (5,5), run: x",
    "study:sigmas:sky130_fd_sc_hd__a2111oi_1/A1-Y/negative_unate/cell_rise   1.9 ps at interval (5,5), run: x",
])
def test_garbled_pending_row_is_an_error(tmp_path, line):
    with pytest.raises(GateError, match=r"pending:3: sigma row"):
        gate.read_pending(pending(tmp_path, line))


def test_pending_row_listed_twice_and_missing_list(tmp_path):
    line = f"{KEY}   1.9 ps at interval (5,5), run: make check-sigma"
    with pytest.raises(GateError, match="listed twice"):
        gate.read_pending(pending(tmp_path, line, line))
    with pytest.raises(GateError, match="is missing"):
        gate.read_pending(tmp_path / "absent")


# WHOLE RUN
def test_synthetic_linear_cell_passes_and_writes_its_report(tmp_path):
    report = tmp_path / "sigma.md"
    status, text = gate_run(tmp_path, payloads(), report=report)
    assert status == 0, text
    assert len([line for line in text.splitlines() if line.startswith(CELL)]) == 5 * len(TABLES)
    assert text.splitlines()[-1] == "check-sigma: PASS, 20 rows, 0 failures"
    assert "Result: PASS" in report.read_text()


def test_curved_cell_is_decided_only_with_its_curvatures(tmp_path):
    """stat_tox bends by 0.12 of the sens sigma at every point. With the curvatures of the sens file D − L is
    constant, and with zeros in their place the linear control variate leaves three rows undecided."""
    files = payloads(bends={"stat_tox": 0.12})
    status, text = gate_run(tmp_path, files)
    assert status == 0, text
    rows = gate.cell_rows(tmp_path / "build", "tt", CELL)
    assert max(row.reference.sigma_error for row in rows) < 1e-3 * PS
    # the gated sigma holds the curvature that the linear sens sigma leaves out
    assert all(row.reference.sigma == pytest.approx(row.sens * math.sqrt(1 + 2 * 0.12 ** 2), rel=1e-9, abs=0)
               for row in rows)

    for point in files["sens"]["groups"][0]["unseen"]:
        for table in TABLES:
            point[table]["curvatures"] = dict.fromkeys(WEIGHTS, 0.0)
    status, text = gate_run(tmp_path, files)
    assert status == 1
    assert text.count("so the row is undecided") == 3


def test_sens_table_past_the_limit_fails_the_run(tmp_path):
    files = payloads()
    offset_sens(files, "rise_transition", 1.5001 * PS)
    status, text = gate_run(tmp_path, files)
    assert status == 1
    assert text.count("is not on the pending list") == 1
    files = payloads()
    offset_sens(files, "rise_transition", 1.4999 * PS)
    assert gate_run(tmp_path, files)[0] == 0


def test_printed_pending_row_lists_the_miss_on_the_next_run(tmp_path):
    files = payloads()
    offset_sens(files, "cell_fall", 1.8 * PS)
    status, text = gate_run(tmp_path, files)
    assert status == 1
    row = text.split("row for the pending list: ")[1].splitlines()[0]
    assert row.endswith("1.800 ps at interval (5,5), run: make check-sigma")
    status, text = gate_run(tmp_path, files, row)
    assert status == 0, text
    assert "cell_fall: still misses" in text


def test_gated_figure_matches_a_hand_calculation():
    # D = 2 z with S = 1 and s²(z) = 10/3: V = 4 s²(z) - s²(z) + 1 = 11, and the plain sigma is 2 sqrt(10/3)
    z = [2.0, -2.0, 1.0, -1.0]
    estimate = gate.control_variate([2 * value for value in z], {"a": z}, {"a": 1.0})
    assert estimate.sigma == pytest.approx(math.sqrt(11))
    assert estimate.plain == pytest.approx(2 * math.sqrt(10 / 3))
    # a constant D against S = 0.1 gives V = 0.01 (1 - 10/3) < 0
    with pytest.raises(GateError, match="not positive"):
        gate.control_variate([0.0, 0.0, 0.0, 0.0], {"a": z}, {"a": 0.1})


def test_quadratic_control_variate_matches_a_hand_calculation():
    # D = z² against S = 0 and Q = 0.5: s²(D) = 3 and s²(L) = 0.75 on z = ±2, ±1, so V = 3 - 0.75 + 2 · 0.25
    z = [2.0, -2.0, 1.0, -1.0]
    estimate = gate.control_variate([value ** 2 for value in z], {"a": z}, {"a": 0.0}, {"a": 0.5})
    assert estimate.sigma == pytest.approx(math.sqrt(2.75))
    # with Q = 1, D − L is constant and V = 2 Q² with no standard error
    estimate = gate.control_variate([value ** 2 for value in z], {"a": z}, {"a": 0.0}, {"a": 1.0})
    assert estimate.sigma == pytest.approx(math.sqrt(2)) and estimate.sigma_error == pytest.approx(0, abs=1e-12)
    assert estimate.slope == pytest.approx(1)
    # no curvatures is the linear control variate
    linear = gate.control_variate([2 * value for value in z], {"a": z}, {"a": 1.0})
    assert linear == gate.control_variate([2 * value for value in z], {"a": z}, {"a": 1.0}, {"a": 0.0})


def test_pure_quadratic_response_gives_its_exact_variance():
    rng = np.random.default_rng(31)
    slopes = np.array([20.0, -8.0, 5.0, 3.0]) * PS
    bends = np.array([3.0, -1.5, 0.5, 0.0]) * PS
    draws = rng.standard_normal((len(slopes), 200))
    values = 3 * PS + slopes @ draws + bends @ draws ** 2
    estimate = gate.control_variate(values, dict(enumerate(draws)), dict(enumerate(slopes)), dict(enumerate(bends)))
    exact = (slopes ** 2).sum() + 2 * (bends ** 2).sum()
    assert estimate.sigma ** 2 == pytest.approx(exact, rel=1e-9, abs=0)
    assert estimate.sigma_error < 1e-9 * estimate.sigma
    assert estimate.slope == pytest.approx(1, rel=1e-9)


@pytest.mark.parametrize("order", [1, -1])
def test_curvatures_that_name_other_parameters_are_refused_in_either_order(order):
    z = [2.0, -2.0, 1.0, -1.0]
    draws, slopes = {"a": z, "c": z}, {"a": 1.0, "c": 1.0}
    # the first odd name in sorted order is given, whichever way round the keys come
    for curvatures, odd in (({"a": 0.1, "b": 0.1, "c": 0.1}, "b"), ({"c": 0.1, "b": 0.1}, "a")):
        curvatures = dict(list(curvatures.items())[::order])
        with pytest.raises(GateError, match=f"the curvatures and the sensitivities differ in parameter {odd}"):
            gate.control_variate([2 * value for value in z], draws, slopes, curvatures)


def damage(kind: str, change):
    def apply(files):
        change(files[kind])
    return apply


@pytest.mark.parametrize("change, message", [
    (damage("reference", lambda data: data.pop("draws")), "lacks key draws"),
    (damage("sens", lambda data: data["groups"][0]["unseen"][0]["cell_fall"].pop("sensitivities")),
     "lacks key A1-Y/negative_unate.unseen"),
    (damage("mc", lambda data: data["groups"][0]["cell_rise"].pop("sigma")),
     "lacks key A1-Y/negative_unate.cell_rise.sigma"),
    (damage("mc", lambda data: data["groups"][0].update(related_pin="A2")), "holds arc A1-Y/negative_unate, which"),
    (damage("reference", lambda data: data["groups"][0]["unseen"].pop()), "holds the unseen point of interval"),
    (damage("reference", lambda data: data["draws"]["stat_vth"].pop()), "draws of unequal length"),
    (damage("reference", lambda data: data["groups"][0]["unseen"].append(data["groups"][0]["unseen"][0])),
     "interval \\(0,0\\) of A1-Y/negative_unate twice"),
    (damage("reference", lambda data: data["options"].update(seed=7)), "not the reference seed 1007"),
    (damage("mc", lambda data: data["options"].update(seed=1007)), "reference seed 1007"),
    (damage("mc", lambda data: data["provenance"]["inputs"].update(netlist="n2")), "different inputs \\(netlist\\)"),
    (damage("reference", lambda data: data["provenance"]["nominal"].update(sha256="r2")),
     "different inputs \\(nominal results\\)"),
    (damage("sens", lambda data: data["groups"][0]["unseen"][1]["cell_rise"].update(sigma=3 * PS)),
     "where its sensitivities give"),
    (damage("sens", lambda data: data["groups"][0]["unseen"][1]["cell_rise"].update(
        process_sigma=data["groups"][0]["unseen"][1]["cell_rise"]["mismatch_sigma"],
        mismatch_sigma=data["groups"][0]["unseen"][1]["cell_rise"]["process_sigma"])),
     "process_sigma .* where its process sensitivities give"),
    (damage("sens", lambda data: data["parameters"][0].update(kind="global")), "gives kind 'global'"),
    (damage("sens", lambda data: data["groups"][0]["unseen"][2]["cell_fall"].pop("ngspice_sigma")),
     r"lacks key A1-Y/negative_unate.unseen\[5, 5\].cell_fall.ngspice_sigma"),
    # stat_vth is drawn by apex-spread alone, and calling it drawn by ngspice breaks the recorded part
    (damage("sens", lambda data: data["parameters"][1].update(ngspice=True)),
     "ngspice_sigma .* where its sensitivities of the parameters that ngspice draws give"),
])
def test_inconsistent_results_are_errors(tmp_path, change, message):
    files = payloads()
    change(files)
    with pytest.raises(GateError, match=message):
        gate_run(tmp_path, files)


def unseen_figures(data: dict, index: int = 1, table: str = "cell_rise") -> dict:
    return data["groups"][0]["unseen"][index][table]


@pytest.mark.parametrize("change, message", [
    (lambda data: unseen_figures(data).pop("curvatures"), r"lacks key A1-Y/negative_unate.unseen\[2, 2\]"
                                                           r".cell_rise.curvatures"),
    (lambda data: unseen_figures(data).update(curvatures=[0.0, 0.0, 0.0]), "holds list at .*curvatures, where a dict"),
    (lambda data: unseen_figures(data)["curvatures"].update(stat_lint=0.0), "curvatures that differ from its "
                                                                            "parameters in stat_lint"),
    (lambda data: unseen_figures(data)["curvatures"].pop("stat_vth"), "curvatures that differ from its parameters "
                                                                      "in stat_vth"),
    (lambda data: unseen_figures(data)["curvatures"].update(stat_vth="0.1"), r"holds '0.1' at A1-Y/negative_unate"
                                                                             r".unseen\[2, 2\].cell_rise"
                                                                             r".curvatures.stat_vth, where a finite"),
    (lambda data: unseen_figures(data)["curvatures"].update(stat_vth=None), "holds None at .*curvatures.stat_vth"),
    (lambda data: data["parameters"][2].pop("ngspice"), r"lacks key parameters\[2\].ngspice"),
    (lambda data: data["parameters"][0].update(ngspice="yes"), r"holds str at parameters\[0\].ngspice, where a bool"),
    (lambda data: data["parameters"][0].update(ngspice=1), r"holds int at parameters\[0\].ngspice, where a bool"),
])
def test_garbled_curvatures_and_ngspice_flags_are_refused_with_their_file(tmp_path, change, message):
    files = payloads()
    change(files["sens"])
    with pytest.raises(GateError, match=message) as caught:
        gate_run(tmp_path, files)
    path = results_path(tmp_path / "build", "tt", "sens", CELL)
    assert str(caught.value).startswith(f"sens results file {path} ")
    assert str(caught.value).endswith("; rerun apex-spread sens")


@pytest.mark.parametrize("number", ["NaN", "Infinity", "-Infinity", "1e999"])
def test_non_finite_curvature_is_refused_with_its_file(tmp_path, number):
    # a sealed file cannot be written with a non-finite number, so the curvature is written into the text
    build = tmp_path / "build"
    write(build, payloads())
    path = results_path(build, "tt", "sens", CELL)
    marker = 123.456e-12
    data = json.loads(path.read_text())
    unseen_figures(data["payload"])["curvatures"]["stat_tox"] = marker
    path.write_text(json.dumps(data).replace(repr(marker), number, 1))
    assert number in path.read_text()
    with pytest.raises(GateError, match=f"non-finite number {number}") as caught:
        gate.run(build, "tt", [CELL], pending(tmp_path), io.StringIO())
    assert str(caught.value).startswith(f"results file {path} is garbled")
    assert "; rerun apex-spread sens" in str(caught.value)


def test_reference_of_one_sample_is_an_error(tmp_path):
    with pytest.raises(GateError, match="holds 1 sample"):
        gate_run(tmp_path, payloads(samples=1))


@pytest.mark.parametrize("kind", ["mc", "reference"])
def test_two_hundred_samples_are_needed(tmp_path, kind):
    files = payloads(samples=199) if kind == "reference" else payloads()
    files["mc"]["options"]["samples"] = 199 if kind == "mc" else 200
    with pytest.raises(GateError, match=f"{kind} results file .* holds 199 samples, where .* at least 200"):
        gate_run(tmp_path, files)
    files = payloads()
    assert gate_run(tmp_path, files)[0] == 0


def test_results_of_an_older_nominal_are_refused(tmp_path):
    parent = tmp_path / "parent"
    path = results_path(parent, "tt", "nominal", CELL)
    write_results(path, {"kind": "nominal", "cell": CELL, "corner": "tt", "area": 1.0})
    files = payloads()
    for payload in files.values():
        payload["provenance"]["nominal"]["sha256"] = json.loads(path.read_text())["sha256"]
    assert gate_run(tmp_path, files, nominal=parent)[0] == 0

    write_results(path, {"kind": "nominal", "cell": CELL, "corner": "tt", "area": 2.0})
    with pytest.raises(GateError, match="sens results file .* records nominal results") as caught:
        gate_run(tmp_path, files, nominal=parent)
    assert "\n" not in str(caught.value)
    path.unlink()
    with pytest.raises(GateError, match="nominal results file .* is missing"):
        gate_run(tmp_path, files, nominal=parent)


@pytest.mark.parametrize("kind", ["sens", "mc", "reference"])
def test_missing_and_garbled_files_are_errors(tmp_path, kind):
    build = tmp_path / "build"
    write(build, payloads())
    path = results_path(build, "tt", kind, CELL)
    text = path.read_text()
    path.unlink()
    with pytest.raises(GateError, match=f"{path} is missing"):
        gate.run(build, "tt", [CELL], pending(tmp_path), io.StringIO())
    path.write_text(text[:-40])
    with pytest.raises(GateError, match="is garbled"):
        gate.run(build, "tt", [CELL], pending(tmp_path), io.StringIO())
    data = json.loads(text)
    data["payload"]["corner"] = "ss"
    path.write_text(json.dumps(data))
    with pytest.raises(GateError, match="does not match its own sha256"):
        gate.run(build, "tt", [CELL], pending(tmp_path), io.StringIO())


# SAMPLING RATES
def linear_cell(rng, count=20, sigma=26 * PS):
    slopes = rng.standard_normal(count)
    return slopes * sigma / np.sqrt((slopes ** 2).sum())


def test_exact_mc_passes_at_its_predicted_rate():
    """A Gaussian response sampled exactly by mc, against a reference gated with sensitivities 30 % off.

    At 4 standard errors a row misses at 6.3e-5, so 4000 seeds expect 0.25 misses, and 4 or more come at a
    chance of 2e-3 even at twice that rate. The rate itself is held at 2 standard errors, where 4.55 % must
    miss, to within 1.5 %. That is 3 binomial standard deviations (1.0 %) and the 0.5 % that the tails gain
    because both standard errors are estimated from their own samples (the ratio of error to standard error
    has a spread of 1.02 over 4000 seeds)."""
    rng = np.random.default_rng(2024)
    seeds, samples = 4000, 200
    misses = wide = 0
    for _ in range(seeds):
        slopes = linear_cell(rng)
        used = slopes * (1 + 0.3 * rng.standard_normal(len(slopes)))
        mc_draws, draws = rng.standard_normal((len(slopes), samples)), rng.standard_normal((len(slopes), samples))
        estimate = gate.control_variate(slopes @ draws, dict(enumerate(draws)), dict(enumerate(used)))
        mc = float((slopes @ mc_draws).std(ddof=1))
        checked = Row(CELL, GROUP, (5, 5), "cell_rise", estimate.sigma, mc, samples, estimate)
        misses += checked.mc_miss
        wide += abs(checked.mc_error) > 2 * checked.mc_spread
    assert misses <= 3
    assert abs(wide / seeds - math.erfc(2 / math.sqrt(2))) < 0.015


def test_quadratic_control_variate_is_unbiased_and_far_tighter_than_the_linear_one():
    """D = 3 ps + Σ S z + Σ Q z² + 0.1 ps of noise, with the curvatures of the kit's slow-slew threshold terms
    (3 ps on an S of 20 ps), over 2000 seeds of 200 samples. Both estimates are unbiased, so the mean of each V
    must lie within 4 of its standard errors of the exact variance Σ S² + 2 Σ Q² + noise². The quadratic one
    must also spread and print a standard error under a tenth of the linear one's, which is near 0.6 ps here
    and so past the undecided limit."""
    rng = np.random.default_rng(4242)
    seeds, samples, noise = 2000, 200, 0.1 * PS
    slopes = np.array([20.0, -8.0, 5.0, 3.0]) * PS
    bends = np.array([3.0, -1.5, 0.5, 0.0]) * PS
    exact = (slopes ** 2).sum() + 2 * (bends ** 2).sum() + noise ** 2
    variances = {"quadratic": [], "linear": []}
    errors = {"quadratic": [], "linear": []}
    for _ in range(seeds):
        draws = rng.standard_normal((len(slopes), samples))
        values = 3 * PS + slopes @ draws + bends @ draws ** 2 + noise * rng.standard_normal(samples)
        for name, used in (("quadratic", dict(enumerate(bends))), ("linear", None)):
            estimate = gate.control_variate(values, dict(enumerate(draws)), dict(enumerate(slopes)), used)
            variances[name].append(estimate.sigma ** 2)
            errors[name].append(estimate.sigma_error)
    for name in variances:
        found = np.array(variances[name])
        assert abs(found.mean() - exact) < 4 * found.std(ddof=1) / math.sqrt(seeds), name
    assert np.std(variances["quadratic"]) < 0.1 * np.std(variances["linear"])
    assert np.mean(errors["quadratic"]) < 0.1 * np.mean(errors["linear"])
    assert max(errors["quadratic"]) < gate.UNDECIDED / 10
    assert np.mean(errors["linear"]) > gate.UNDECIDED


def test_gated_figure_never_misses_where_plain_misses_at_its_rate():
    """A linear response with 0.1 ps of simulator noise a sample, and sensitivities that carry the same noise.
    Over 1000 seeds the plain sigma misses 1.5 ps at about a quarter of them; its observed rate must lie within
    0.05 (3.6 binomial standard deviations) of the mean of its printed false-miss rates."""
    rng = np.random.default_rng(7001)
    seeds, samples, noise = 1000, 200, 0.1 * PS
    plain_misses, predicted, worst_gated = 0, 0.0, 0.0
    for _ in range(seeds):
        slopes = linear_cell(rng)
        draws = rng.standard_normal((len(slopes), samples))
        values = slopes @ draws + noise * rng.standard_normal(samples)
        used = slopes + noise * rng.standard_normal(len(slopes))
        exact = math.sqrt((slopes ** 2).sum() + noise ** 2)
        estimate = gate.control_variate(values, dict(enumerate(draws)), dict(enumerate(used)))
        worst_gated = max(worst_gated, abs(estimate.sigma - exact))
        plain_misses += abs(estimate.plain - exact) > gate.LIMIT
        predicted += gate.false_miss(gate.LIMIT, estimate.plain_error)
    assert worst_gated < 0.5 * gate.LIMIT
    assert predicted / seeds == pytest.approx(0.25, abs=0.01)
    assert abs(plain_misses / seeds - predicted / seeds) < 0.05
