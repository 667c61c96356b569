import pytest

from apex_spread import check_linear, statistical
from apex_spread.decks import MAX_STEP
from apex_spread.nominal import Plan, ngspice_version
from apex_spread.runner import Runner

from conftest import INVERTER, ROOT, copy_tree

SAMPLE = ROOT / "tests" / "cases" / "inverter_sample.json"
PARAMETER = "stat_sw_polycd"


@pytest.mark.slow
def test_a_point_gives_the_same_values_alone_as_after_other_points(inv_tree, tmp_path, kit, subset):
    build = copy_tree(inv_tree, tmp_path / "top") / "build"
    include, [work] = statistical.prepare([INVERTER], "tt", "magic", kit, subset, build)
    sample = statistical.read_sample(SAMPLE, check_linear.KIND)
    plan, expected = statistical.point_plan(work, sample, tables=True, unseen=True)
    last = plan.points[-1]
    alone = Plan(work.setup, [last], {last.name: plan.keys[last.name]})

    # +1 sigma, rendered as check-linear renders it
    ngspice = ngspice_version()
    values = {**{parameter.name: 0.0 for parameter in work.parameters}, PARAMETER: 1.0}
    label = f"{check_linear.KIND} {PARAMETER} +1 max step {MAX_STEP * 1e12:g} ps"
    decks = [statistical.parameter_deck(work, chosen, check_linear.KIND, include, ngspice, "tt", values, label,
                                        MAX_STEP)
             for chosen in (plan, alone)]
    assert len(plan.points) > 2 and decks[0].sha256 != decks[1].sha256
    outcome = Runner(build, jobs=2, progress_stream=None).run(decks)
    assert not outcome.failures, outcome.report()
    among, single = (outcome.results[deck.sha256]["values"] for deck in decks)

    for quantity in ("delay", "slew"):
        assert among[f"{last.name}_{quantity}"] == single[f"{last.name}_{quantity}"]
    # the parameter reaches the point, so the equality is not that of two nominal runs
    assert among[f"{last.name}_delay"] != expected[last.name]["delay"]
