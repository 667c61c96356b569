import math
from dataclasses import replace
from string import Template

import pytest

from apex_spread import cli, decks, models, nominal, second_pass, worker
from apex_spread.plan import check_rules, plan_from_nominal
from apex_spread.results import check_end, read_results, results_path
from apex_spread.store import Shape
from apex_spread.ngspice import Ngspice
from apex_spread.runner import Deck, Runner

from conftest import INVERTER, copy_tree
from test_measure import TIME, Waves
from test_runner import CASES, TAU


# STOP TIME
def test_stop_time_has_a_floor_and_doubles_the_time_to_the_far_crossing():
    assert decks.window_from_nominal(30e-12, 10e-12) == decks.STOP_FLOOR == pytest.approx(100e-12, rel=1e-6, abs=0)
    # just past the floor, and far past it
    assert decks.window_from_nominal(50.5e-12, 10e-12) == pytest.approx(101e-12, rel=1e-6, abs=0)
    assert decks.window_from_nominal(1e-9, 10e-12) == pytest.approx(2e-9, rel=1e-6, abs=0)
    # the input ramp of a 1.5 ns slew ends at 2.52 ns, after twice an early far crossing
    assert decks.window_from_nominal(1.1e-9, 1.5e-9) == pytest.approx(2.52e-9, rel=1e-6, abs=0)
    assert decks.window_from_nominal(1.3e-9, 1.5e-9) == pytest.approx(2.6e-9, rel=1e-6, abs=0)
    for end in (decks.START, 5e-12, float("nan")):
        with pytest.raises(ValueError, match="before the input starts"):
            decks.window_from_nominal(end, 10e-12)


# FAR CROSSING
@pytest.mark.parametrize("end, passes", [(100.001e-12, True), (99.999e-12, False), (5e-12, False)])
def test_far_crossing_before_the_output_midpoint_is_refused(end, passes):
    # the input's midpoint comes at 20 ps + 60 ps / 1.2, and the output's 30 ps later, at 100 ps
    shape = Shape(ValueError)
    if passes:
        check_end(shape, end, 60e-12, 30e-12, "end_rise[0][0]")
    else:
        with pytest.raises(ValueError, match="before the output's midpoint"):
            check_end(shape, end, 60e-12, 30e-12, "end_rise[0][0]")


def test_far_crossing_by_hand_both_edges():
    falling = Waves(time=TIME, v_y=[1.8, 1.8, 1.8, 0.0, 0.0, 0.0])
    assert worker.measure(falling, ["e", "cross", "v(y)", "fall", "0.36"]) == pytest.approx(2.8)
    rising = Waves(time=TIME, v_y=[0.0, 0.0, 0.0, 0.0, 1.8, 1.8])
    assert worker.measure(rising, ["e", "cross", "v(y)", "rise", "1.44"]) == pytest.approx(3.8)
    # the wrong edge is not taken, so the window doubles
    assert worker.measure(rising, ["e", "cross", "v(y)", "fall", "0.36"]) is None


def rc_stop(stop: str) -> Deck:
    return Deck(text=Template((CASES / "decks" / "rc_stop.sp").read_text()).substitute(stop=stop), label="rc")


def test_stop_condition_keeps_every_value_and_ends_only_its_own_point(tmp_path):
    ended = rc_stop("stop when v(y) > 1.44 when v(a) > 0.9")
    full = rc_stop("")
    outcome = Runner(tmp_path, jobs=2, progress_stream=None).run([ended, full])
    early, late = outcome.results[ended.sha256], outcome.results[full.sha256]
    assert early["values"] == late["values"]
    # the ramp's midpoint is at 15 ps, and the 80 % point of an RC step response comes tau ln 5 later
    assert early["values"]["p0_end"] == pytest.approx(15e-12 + TAU * math.log(5), rel=0.01, abs=0)
    assert early["time_points"]["p0"] < late["time_points"]["p0"] / 2
    # the condition was deleted with its point, so the next point runs to its stop time
    assert early["time_points"]["p1"] == late["time_points"]["p1"]
    # 6 ns at a 5 ps maximum step is at least 1,200 steps, and the RC's smooth edge adds few
    assert 1200 <= late["time_points"]["p1"] < 1300


def test_stop_condition_goes_with_its_point_and_the_save_list_stays(tmp_path):
    # ngspice's delete all also drops the save list, after which every node and current would be kept
    circuit, preamble, blocks = worker.split_deck(rc_stop("stop when v(y) > 1.44 when v(a) > 0.9").text)
    spice = Ngspice()
    spice.circuit(circuit)
    for line in preamble:
        spice.command(line)
    worker.run_point(spice, blocks[0])
    spice.command("status")
    listed = [line.split(None, 2)[-1] for line in spice.output if line.startswith("stdout ")]
    assert [line for line in listed if line.startswith(("save", "stop"))] == ["save a", "save y"]


# POINTS FROM A NOMINAL RESULT
@pytest.fixture
def inverter(inv_tree, kit, subset, tmp_path):
    setup = nominal.setup_cell(INVERTER, subset, kit, "magic", tmp_path)
    result = read_results(results_path(inv_tree / "build", "tt", "nominal", INVERTER), "nominal", {})
    include = models.generate(kit, "tt", (inv_tree / "build" / "models").resolve(), write=False)
    return setup, result, include


def render(setup, points, include, **statistics) -> Deck:
    return decks.CellDeck(cell=setup.cell, purpose="test", subckt=setup.subckt,
                          netlist_name=setup.netlist_path.name, netlist_sha256="0" * 64, include=include,
                          ngspice="ngspice-test", inputs=setup.inputs, outputs=setup.outputs, vdd=1.8,
                          temperature=25.0, points=points, **statistics).render()


def test_decks_differenced_against_each_other_share_every_stop_time(inverter):
    setup, result, include = inverter
    plan, _ = plan_from_nominal(setup, result)
    device = setup.subckt.devices[0].name
    low = render(setup, plan.points, include, process={"stat_sw_polycd": -0.08},
                 mismatch={device: -0.08}, vector="minus")
    high = render(setup, plan.points, include, process={"stat_sw_polycd": 0.08},
                  mismatch={device: 0.08}, vector="plus")
    assert low.text != high.text

    def timing(deck):
        return [line for line in deck.text.splitlines() if line.startswith(("tran ", "stop when "))]

    assert timing(low) == timing(high)
    assert len(timing(low)) == 2 * len(plan.points)


def heaviest_fast_point(setup, result):
    """The rise point at the first slew and the last load of the first group, and its nominal values."""
    plan, expected = plan_from_nominal(setup, result)
    group = result["groups"][0]
    name = next(point.name for point in plan.points
                if plan.keys[point.name] == nominal.PointKey("grid", 0, group["state_rise"][0][-1], "rise",
                                                             (group["index_1"][0], group["index_2"][-1])))
    return plan, next(point for point in plan.points if point.name == name), expected[name]


@pytest.mark.parametrize("share, doublings", [(1.02, 3), (0.98, None)])
def test_sample_slower_than_its_stop_time_crosses_through_the_doubling(inverter, tmp_path, share, doublings):
    setup, result, include = inverter
    plan, point, values = heaviest_fast_point(setup, result)
    # a stop time an eighth of the true far crossing: three doublings reach it, unless it falls just short
    stop = values["end"] / 8 * share
    assert stop > max(decks.STOP_FLOOR, decks.START + point.ramp)
    group = result["groups"][0]
    group["end_rise"][0][-1] = stop / 2
    plan, expected = plan_from_nominal(setup, result)
    point = next(candidate for candidate in plan.points if candidate.name == point.name)
    assert point.window == pytest.approx(stop, rel=1e-6, abs=0)

    deck = render(setup, [point], include)
    outcome = Runner(tmp_path, jobs=1, progress_stream=None).run([deck])
    if doublings is None:
        assert not outcome.results
        assert "after 3 window doublings" in outcome.failures[0].message
        return
    assert not outcome.failures, outcome.report()
    data = outcome.results[deck.sha256]
    assert data["doublings"] == {point.name: doublings}
    # time points of every attempt: T, 2T and 4T in full, then 8T up to the crossing near 7.8T
    assert data["time_points"][point.name] > 12 * stop / decks.MAX_STEP
    assert data["values"][f"{point.name}_delay"] == pytest.approx(values["delay"], abs=second_pass.LIMIT)
    assert data["values"][f"{point.name}_slew"] == pytest.approx(values["transition"], abs=second_pass.LIMIT)


@pytest.mark.parametrize("change, message", [
    (("options", "protocol", "apex-spread worker 3"), "worker protocol 'apex-spread worker 3'"),
    (("options", "max_step", 1e-12), "maximum step 1e-12"),
    (("ngspice", None, "ngspice-44"), "ngspice 'ngspice-44'"),
    (("options", None, {}), "worker protocol None")])
def test_nominal_result_under_other_deck_rules_is_refused(inverter, change, message):
    _, result, _ = inverter
    provenance = result["provenance"]
    check_rules(INVERTER, result, provenance["ngspice"])
    where, key, value = change
    if key is None:
        provenance[where] = value
    else:
        provenance[where][key] = value
    with pytest.raises(nominal.NominalError, match=message):
        check_rules(INVERTER, result, "ngspice-44" if where != "ngspice" else "ngspice-45")


def test_nominal_result_of_other_arcs_or_early_crossing_is_refused(inverter):
    setup, result, _ = inverter
    group = result["groups"][0]
    with pytest.raises(nominal.NominalError, match="before the input starts"):
        plan_from_nominal(setup, {**result, "groups": [{**group, "end_fall": [[1e-12] * len(row)
                                                                            for row in group["end_fall"]]}]})
    with pytest.raises(nominal.NominalError, match="does not match the cell's arcs"):
        plan_from_nominal(setup, {**result, "groups": [{**group, "related_pin": "B"}]})
    with pytest.raises(nominal.NominalError, match="holds 2 timing groups"):
        plan_from_nominal(setup, {**result, "groups": [group, group]})


# SECOND PASS
def test_second_pass_equals_the_first_on_the_inverter(inv_tree, tmp_path, capsys):
    top = copy_tree(inv_tree, tmp_path / "top")
    status = cli.main(["second-pass", str(top / "cells.txt"), "--build", str(top / "build"), "-j", "2"])
    printed = capsys.readouterr().out
    assert status == 0, printed
    assert "0 past 0.01 ps, 0 doubled windows" in printed
    (top / "build" / "results" / "tt" / "nominal" / f"{INVERTER}.json").unlink()
    assert cli.main(["second-pass", str(top / "cells.txt"), "--build", str(top / "build")]) == 2
    assert "missing" in capsys.readouterr().err


def rows(*deltas):
    return [{"point": f"p{index}", "delay": delay, "transition": 0.0, "end": 0.0}
            for index, delay in enumerate(deltas)]


def test_difference_just_past_the_limit_is_a_miss():
    inside, past = 0.99 * second_pass.LIMIT, 1.01 * second_pass.LIMIT
    assert [row["point"] for row in second_pass.misses(rows(inside, -past, past, -inside))] == ["p1", "p2"]


@pytest.mark.parametrize("deltas, expected", [((-3e-15, 2e-15), -3e-15), ((2e-15, -3e-15), -3e-15),
                                              ((1e-15, 4e-15), 4e-15), ((4e-15, 1e-15), 4e-15)])
def test_largest_difference_in_both_orders(deltas, expected):
    assert second_pass.worst(rows(*deltas), "delay")["delay"] == expected


def test_second_pass_without_a_value_fails(inverter):
    setup, result, _ = inverter
    plan, expected = plan_from_nominal(setup, result)
    values = {f"{point.name}_{name}": 0.0 for point in plan.points for name in ("delay", "slew", "end")}
    del values[f"{plan.points[-1].name}_end"]
    with pytest.raises(nominal.NominalError, match="no value"):
        second_pass.differences(plan, expected, values)
