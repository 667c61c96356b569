import argparse
import datetime
import json
import subprocess
import sys
from pathlib import Path

import numpy as np

from apex_spread import kit as kitmodule, statistical
from apex_spread.check_linear import KIND, read_check_linear
from apex_spread.decks import MAX_STEP
from apex_spread.nominal import Plan, ngspice_version
from apex_spread.runner import Runner
from apex_spread.second_pass import Selection, check_rules, plan_from_nominal

ROOT = Path(__file__).resolve().parent.parent
BUILD = ROOT / "build"
SAMPLE = ROOT / "tests" / "cases" / "ci_sample.json"
FIXTURE = ROOT / "tests" / "cases" / "ratio_tie.json"
CELL = "sky130_fd_sc_hd__a2111oi_1"
RELATED_PIN = "A1"
OUTPUT = "Y"
CORNER = "tt"
FLAVOUR = "magic"
JOBS = 2                   # the machine's cores are shared
VALUES = tuple((index - 5) / 5 for index in range(11))     # sigmas, -1 to 1
DEGREE = 4
DELAY_TABLES = ("cell_rise", "cell_fall")


class StudyError(Exception):
    pass


# CHOICE
def chosen_pair(result: dict, slew: float, load: float) -> tuple[dict, dict, list[tuple[str, str, float]]]:
    """The delay point and pair of largest |R(1)| at one grid point, with every (table, parameter, R(1)) in
    descending order of |R(1)|."""
    ranked = []
    for point in result["points"]:
        if (point["related_pin"], point["output"], point["kind"], point["slew"], point["load"]) != \
                (RELATED_PIN, OUTPUT, "grid", slew, load) or point["table"] not in DELAY_TABLES:
            continue
        ranked += [(point, pair) for pair in point["pairs"]]
    if not ranked:
        raise StudyError(f"the check-linear result judges no delay at {slew * 1e12:.4g} ps and "
                         f"{load * 1e15:.4g} fF")
    ranked.sort(key=lambda entry: -abs(entry[1]["R2"]))
    point, pair = ranked[0]
    return point, pair, [(point["table"], pair["parameter"], pair["R2"]) for point, pair in ranked]


def fitted_residual(values: list[float], delays: list[float], step: float) -> float:
    """R(e) = c2·e² + c4·e⁴ of the least-squares quartic through the sweep."""
    coefficients = np.polynomial.polynomial.polyfit(values, delays, DEGREE)
    return float(coefficients[2] * step ** 2 + coefficients[4] * step ** 4)


def commit() -> str:
    """The commit, with the product files that differ from it in the working tree."""
    def git(*arguments: str) -> str:
        return subprocess.run(["git", *arguments], cwd=ROOT, capture_output=True, text=True).stdout

    changed = git("status", "--porcelain", "--", "apex_spread", "decks").splitlines()
    source = git("rev-parse", "--short", "HEAD").strip() or "unknown"
    if changed:
        source += " with uncommitted changes to " + ", ".join(line[3:] for line in changed)
    return source


# COMMAND
def main(argv: list[str]) -> int:
    parser = argparse.ArgumentParser(description="the residual ratio of check-linear against a sweep of one "
                                                 "parameter at one point")
    parser.add_argument("-j", "--jobs", type=int, default=JOBS, help=f"worker processes, at most {JOBS}")
    arguments = parser.parse_args(argv)
    if not 1 <= arguments.jobs <= JOBS:
        parser.error(f"--jobs must lie between 1 and {JOBS}")

    # set-up
    kit = kitmodule.open_kit("sky130A")
    subset = kitmodule.liberty_subset(kit, CORNER, BUILD / "kit", write=False)
    include, [item] = statistical.prepare([CELL], CORNER, FLAVOUR, kit, subset, BUILD)
    ngspice = ngspice_version()
    check_rules(CELL, item.nominal, ngspice)
    sample_root = BUILD / statistical.SAMPLE_ROOT
    result = read_check_linear(sample_root, CORNER, CELL, item.nominal["provenance"]["inputs"])
    if result["provenance"]["nominal"]["sha256"] != item.nominal_sha256:
        raise StudyError("the check-linear result was made from another nominal result")
    result_path = sample_root / "results" / CORNER / KIND / f"{CELL}.json"
    result_sha256 = json.loads(result_path.read_text())["sha256"]
    small, large = result["options"]["eps"]
    if (small, large) != (0.1, 1.0):
        raise StudyError(f"the check-linear result ran at --eps {small:g},{large:g}, not 0.1,1")

    # point and pair
    group = next(index for index, entry in enumerate(item.nominal["groups"])
                 if (entry["related_pin"], entry["output"]) == (RELATED_PIN, OUTPUT))
    entry = item.nominal["groups"][group]
    slew, load = entry["kit_index_1"][-1], entry["kit_index_2"][-1]
    row, column = entry["index_1"].index(slew), entry["index_2"].index(load)
    judged, pair, ranked = chosen_pair(result, slew, load)
    table, parameter = judged["table"], pair["parameter"]
    edge = statistical.TABLES[table][0]

    def select(index: int, _entry: dict) -> Selection | None:
        return Selection((row,), (column,), ()) if index == group else None

    both, expected = plan_from_nominal(item.setup, item.nominal, select)
    [point] = [point for point in both.points if both.keys[point.name].edge == edge]
    key = both.keys[point.name]
    plan = Plan(item.setup, [point], {point.name: key})
    nominal_delay = expected[point.name]["delay"]
    if nominal_delay != judged["nominal"]:
        raise StudyError("the check-linear result holds another D0 than the nominal result")

    # decks as check-linear renders them
    zero = {each.name: 0.0 for each in item.parameters}

    def deck(chosen_plan, value: float):
        label = f"{KIND} {parameter} {value:+g} max step {MAX_STEP * 1e12:g} ps"
        return statistical._deck(item, chosen_plan, KIND, include, ngspice, CORNER, {**zero, parameter: value},
                                 label, MAX_STEP)

    sweep = [deck(plan, value) for value in VALUES]
    sample = statistical.read_sample(SAMPLE, KIND)
    if result["provenance"]["sample"] != [list(arc) for arc in sample.arcs]:
        raise StudyError("the check-linear result was not made on the CI sample's arcs")
    full, _ = statistical._plan(item, sample, tables=True, unseen=True)
    [full_name] = [name for name, full_key in full.keys.items() if full_key == key]
    check_decks = {(step, sign): deck(full, sign * step) for step in (small, large) for sign in (1, -1)}
    recorded = set(result["provenance"]["decks"])
    missing = [label for label, rendered in check_decks.items() if rendered.sha256 not in recorded]
    if missing:
        raise StudyError(f"the decks at {missing} are not those of the check-linear result")

    outcome = Runner(BUILD, arguments.jobs).run(sweep + list(check_decks.values()), "ratio tie")
    print(outcome.summary())
    if outcome.failures:
        print(outcome.report(), file=sys.stderr)
        return 1
    delays = [outcome.results[rendered.sha256]["values"][f"{point.name}_delay"] for rendered in sweep]
    deck_delays = {label: outcome.results[rendered.sha256]["values"][f"{full_name}_delay"]
                   for label, rendered in check_decks.items()}

    # the pair's figures again from its decks
    residual = {step: (deck_delays[(step, 1)] + deck_delays[(step, -1)]) / 2 - nominal_delay
                for step in (small, large)}
    if (residual[large], residual[small]) != (pair["R2"], pair["R1"]):
        raise StudyError("the check-linear decks no longer give the residuals of the result")

    # fit in ps
    picoseconds = [delay * 1e12 for delay in delays]
    fit = {step: fitted_residual(list(VALUES), picoseconds, step) for step in (large, small)}
    runner_up = next(entry for entry in ranked[1:] if entry[1] != parameter)
    fixture = {
        "generated_by": f"study/ratio_tie.py at commit {commit()}",
        "date": datetime.datetime.now(datetime.timezone.utc).strftime("%Y-%m-%d"),
        "command": ".venv/bin/python study/ratio_tie.py",
        "ngspice": ngspice,
        "unit": "s",
        "point": {"cell": CELL, "related_pin": RELATED_PIN, "output": OUTPUT,
                  "timing_sense": entry["timing_sense"], "edge": edge,
                  "state": " ".join(f"{pin}={level}" for pin, level in point.levels),
                  "slew": slew, "load": load, "stop": point.window, "max_step": MAX_STEP},
        "table": table,
        "parameter": parameter,
        "choice": (f"The pair of largest |R(1)| among the {len(ranked)} delay pairs that the check-linear result "
                   f"holds at this point ({', '.join(DELAY_TABLES)}, {len(ranked) // len(DELAY_TABLES)} "
                   f"parameters each), because its residual stands furthest above the floors: "
                   f"{abs(pair['R2']) * 1e12:.4g} ps, class '{pair['class']}'. The next parameter is "
                   f"{runner_up[1]} in {runner_up[0]} with {abs(runner_up[2]) * 1e12:.4g} ps."),
        "sweep": {"x": list(VALUES), "delay": delays, "decks": [rendered.sha256 for rendered in sweep]},
        "D0": nominal_delay,
        "check_linear": {"sha256": result_sha256, "eps": [small, large], "class": pair["class"],
                         "R(1)": pair["R2"], "R(0.1)": pair["R1"], "F": pair["F"],
                         "F_step": judged["floor"]["F_step"], "F_pattern": pair["F_pattern"],
                         "D(+1)": deck_delays[(large, 1)], "D(-1)": deck_delays[(large, -1)],
                         "D(+0.1)": deck_delays[(small, 1)], "D(-0.1)": deck_delays[(small, -1)]},
    }
    FIXTURE.write_text(json.dumps(fixture, indent=1) + "\n")

    print(f"{CELL} {RELATED_PIN} to {OUTPUT} {table} at {slew * 1e12:.4g} ps and {load * 1e15:.4g} fF, "
          f"{parameter}")
    print(f"R(1): fit {fit[large]:.5f} ps, decks {pair['R2'] * 1e12:.5f} ps")
    print(f"R(0.1): fit {fit[small]:.6f} ps, decks {pair['R1'] * 1e12:.6f} ps, F {pair['F'] * 1e12:.6f} ps")
    for value, delay in zip(VALUES, picoseconds):
        print(f"  x {value:+.1f}: {delay:.6f} ps")
    print(f"D(0) - D0 = {(delays[VALUES.index(0.0)] - nominal_delay) * 1e12:g} ps; D(+1) and D(-1) of the "
          f"one-point decks less check-linear's: {(delays[-1] - deck_delays[(large, 1)]) * 1e12:g} ps, "
          f"{(delays[0] - deck_delays[(large, -1)]) * 1e12:g} ps")
    print(f"wrote {FIXTURE.relative_to(ROOT)}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
