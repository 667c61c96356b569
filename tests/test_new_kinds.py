import os

import pytest

from apex_spread import arcs, decks, kit as kitmodule, nominal, statistical
from apex_spread.nominal import Plan, ngspice_version
from apex_spread.results import read_results, results_path
from apex_spread.runner import Runner

from conftest import ROOT

CELL = "sky130_fd_sc_hd__xor3_1"
BUILD = ROOT / "build"
STEP = 0.5


def results_or_skip(paths):
    missing = [str(path) for path in paths if not path.exists()]
    if missing:
        if os.environ.get("APEX_REAL_RESULTS") == "1":
            pytest.fail(f"APEX_REAL_RESULTS=1, but the CI sample results lack {', '.join(missing)}")
        pytest.skip(f"no CI sample results in build/ (missing {missing[0]}); set APEX_REAL_RESULTS=1 to require them")


# REAL RESULTS
@pytest.mark.slow
@pytest.mark.parametrize("sense", ["positive_unate", "negative_unate"])
def test_non_unate_slope_against_a_second_simulation_of_its_own_sense(sense, tmp_path):
    nominal_path = results_path(BUILD, "tt", "nominal", CELL)
    sens_path = results_path(BUILD / statistical.SAMPLE_ROOT, "tt", "sens", CELL)
    results_or_skip([nominal_path, sens_path])
    sens = read_results(sens_path, "sens", {})
    group = next(entry for entry in sens["groups"] if entry["related_pin"] == "A" and entry["timing_sense"] == sense)
    point = next(entry for entry in group["unseen"] if entry["interval"] == [5, 5])
    slopes = point["cell_rise"]["sensitivities"]
    name = max(slopes, key=lambda key: abs(slopes[key]))

    # the same point built here from the cell's function, not from the plan that sens rendered
    kit = kitmodule.open_kit()
    subset = kitmodule.liberty_subset(kit, "tt", BUILD / "kit", write=False)
    include, [work] = statistical.prepare([CELL], "tt", "magic", kit, subset, BUILD)
    data = read_results(nominal_path, "nominal", {})
    entry = next(item for item in data["groups"] if item["related_pin"] == "A" and item["timing_sense"] == sense)
    chosen = next(item for item in entry["unseen"] if item["interval"] == [5, 5])["rise"]
    timing = next(item for item in arcs.timing_groups(work.setup.inputs, work.setup.functions)
                  if item.related_pin == "A" and item.timing_sense == sense)
    input_edge = "rise" if sense == "positive_unate" else "fall"
    end = chosen["end"]
    made = decks.Point(name="p0", pin="A", input_edge=input_edge, levels=timing.states[chosen["state"]],
                       slew=point["slew"], load=point["load"],
                       window=decks.window_from_nominal(end, point["slew"]), output="X", output_edge="rise",
                       step_scale=decks.statistical_step(chosen["transition"]) / decks.MAX_STEP)
    plan = Plan(work.setup, points=[made])
    zero = {parameter.name: 0.0 for parameter in work.parameters}
    ngspice = ngspice_version()
    pair = [statistical.parameter_deck(work, plan, "second simulation", include, ngspice, "tt",
                                       {**zero, name: sign * STEP}, f"{name} {sign * STEP:+g}") for sign in (1, -1)]
    outcome = Runner(tmp_path, jobs=2, progress_stream=None).run(pair)
    assert not outcome.failures, outcome.report()
    high, low = (outcome.results[deck.sha256]["values"]["p0_delay"] for deck in pair)
    assert slopes[name] == pytest.approx((high - low) / (2 * STEP), rel=0.01, abs=0)
    assert abs(slopes[name]) > 1e-12
