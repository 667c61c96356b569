import argparse
import datetime
import json
import sys
from pathlib import Path

import numpy as np

from apex_spread import kit as kitmodule, linearity, statistical
from apex_spread.check_linear import KIND, ODD_MAX_STEP, read_check_linear
from apex_spread.decks import MAX_STEP
from apex_spread.nominal import Plan, ngspice_version
from apex_spread.runner import Runner
from apex_spread.plan import Selection, check_rules, plan_from_nominal
from apex_spread.store import source_commit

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
def delay_pairs(result: dict, slew: float, load: float) -> list[tuple[dict, dict]]:
    """Every (point, pair) of the delay tables at one grid point, in descending order of |R(1)|."""
    ranked = []
    for point in result["points"]:
        if (point["related_pin"], point["output"], point["kind"], point["slew"], point["load"]) != \
                (RELATED_PIN, OUTPUT, "grid", slew, load) or point["table"] not in DELAY_TABLES:
            continue
        ranked += [(point, pair) for pair in point["pairs"]]
    if not ranked:
        raise StudyError(f"the check-linear result judges no delay at {slew * 1e12:.4g} ps and "
                         f"{load * 1e15:.4g} fF")
    return sorted(ranked, key=lambda entry: -abs(entry[1]["R2"]))


def chosen_pair(ranked: list[tuple[dict, dict]]) -> tuple[dict, dict, str]:
    """The pair of largest |R(1)| at the point, whose residual stands furthest above the floors."""
    point, pair = ranked[0]
    runner_up = next((entry for entry in ranked[1:] if entry[1]["parameter"] != pair["parameter"]), None)
    after = (f" The next parameter is {runner_up[1]['parameter']} in {runner_up[0]['table']} with "
             f"{abs(runner_up[1]['R2']) * 1e12:.4g} ps." if runner_up else "")
    choice = (f"The pair of largest |R(1)| among the {len(ranked)} delay pairs that the check-linear result holds "
              f"at this point ({', '.join(DELAY_TABLES)}, {len(ranked) // len(DELAY_TABLES)} parameters each), "
              f"because its residual stands furthest above the floors: {abs(pair['R2']) * 1e12:.4g} ps, class "
              f"'{pair['class']}'.{after}")
    return point, pair, choice


def passing_pair(ranked: list[tuple[dict, dict]], table: str) -> tuple[dict, dict, str]:
    """The pair of largest |R(1)| that check-linear classes quadratic or linear in the given table. Where there is
    none, the pair of largest |R(1)| in either delay table that neither departs nor departs in its odd part."""
    wanted = (linearity.QUADRATIC, linearity.LINEAR)
    found = [(point, pair) for point, pair in ranked if point["table"] == table and pair["class"] in wanted]
    if found:
        point, pair = found[0]
        return point, pair, (f"The pair of largest |R(1)| among the {len(found)} pairs of {table} at this point "
                             f"that check-linear classes {' or '.join(wanted)}: {abs(pair['R2']) * 1e12:.4g} ps, "
                             f"class '{pair['class']}'.")
    departing = (linearity.DEPARTS, linearity.DEPARTS_ODD)
    found = [(point, pair) for point, pair in ranked if pair["class"] not in departing]
    if not found:
        raise StudyError("every delay pair at the point departs")
    point, pair = found[0]
    return point, pair, (f"No pair of {table} at this point is classed {' or '.join(wanted)}, so this is the pair "
                         f"of largest |R(1)| among the {len(found)} delay pairs whose class is neither "
                         f"{' nor '.join(departing)}: {abs(pair['R2']) * 1e12:.4g} ps, class '{pair['class']}'.")


def fitted_residual(values: list[float], delays: list[float], step: float) -> float:
    """R(e) = c2·e² + c4·e⁴ of the least-squares quartic through the sweep."""
    coefficients = np.polynomial.polynomial.polyfit(values, delays, DEGREE)
    return float(coefficients[2] * step ** 2 + coefficients[4] * step ** 4)


# SWEEP
def slopes(values: list[float], delays: list[float]) -> tuple[float, float]:
    """The mean rise a sigma over [0, 1] and the steepest rise between neighbours below 0, in ps a sigma."""
    middle = values.index(0.0)
    mean = (delays[-1] - delays[middle]) / (values[-1] - values[middle])
    steepest = max((delays[index + 1] - delays[index]) / (values[index + 1] - values[index])
                   for index in range(middle))
    return mean * 1e12, steepest * 1e12


def sweep_tie(item, include, ngspice: str, result: dict, result_sha256: str, full: Plan, jobs: int, judged: dict,
              pair: dict, choice: str) -> dict:
    """The 11-value sweep of one pair at its point alone in a deck, against check-linear's decks of the pair. The
    sweep runs at the step of R(1) and its zero deck, so that the fit and R(1) share their step error; R(0.1)
    stays at the deck rules' step against nominal's D0, and its step difference is in F."""
    small, large = result["options"]["eps"]
    table, parameter = judged["table"], pair["parameter"]
    edge = statistical.TABLES[table][0]
    group = judged["group"]
    entry = item.nominal["groups"][group]
    slew, load = judged["slew"], judged["load"]
    row, column = entry["index_1"].index(slew), entry["index_2"].index(load)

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
    max_steps = {small: MAX_STEP, large: ODD_MAX_STEP}

    def deck(chosen_plan, name: str | None, value: float, max_step: float):
        label = f"{KIND} {name or 'nominal'} {value:+g} max step {max_step * 1e12:g} ps"
        values = dict(zero) if name is None else {**zero, name: value}
        return statistical.parameter_deck(item, chosen_plan, KIND, include, ngspice, CORNER, values, label,
                                          max_step)

    sweep = [deck(plan, parameter, value, ODD_MAX_STEP) for value in VALUES]
    [full_name] = [name for name, full_key in full.keys.items() if full_key == key]
    check_decks = {(step, sign): deck(full, parameter, sign * step, max_steps[step])
                   for step in (small, large) for sign in (1, -1)}
    check_decks[(0.0, 1)] = deck(full, None, 0.0, ODD_MAX_STEP)
    recorded = set(result["provenance"]["decks"])
    missing = [label for label, rendered in check_decks.items() if rendered.sha256 not in recorded]
    if missing:
        raise StudyError(f"the decks of {parameter} at {missing} are not those of the check-linear result")

    outcome = Runner(BUILD, jobs).run(sweep + list(check_decks.values()), f"ratio tie of {parameter}")
    print(outcome.summary())
    if outcome.failures:
        raise StudyError(outcome.report())
    delays = [outcome.results[rendered.sha256]["values"][f"{point.name}_delay"] for rendered in sweep]
    deck_delays = {label: outcome.results[rendered.sha256]["values"][f"{full_name}_delay"]
                   for label, rendered in check_decks.items()}

    # the pair's figures again from its decks
    centres = {small: nominal_delay, large: deck_delays[(0.0, 1)]}
    residual = {step: (deck_delays[(step, 1)] + deck_delays[(step, -1)]) / 2 - centres[step]
                for step in (small, large)}
    if (residual[large], residual[small]) != (pair["R2"], pair["R1"]):
        raise StudyError(f"the check-linear decks of {parameter} no longer give the residuals of the result")

    # fit in ps
    picoseconds = [delay * 1e12 for delay in delays]
    fit = {step: fitted_residual(list(VALUES), picoseconds, step) for step in (large, small)}
    rise, steepest = slopes(list(VALUES), delays)
    print(f"{CELL} {RELATED_PIN} to {OUTPUT} {table} at {slew * 1e12:.4g} ps and {load * 1e15:.4g} fF, "
          f"{parameter}, class '{pair['class']}'")
    print(f"R(1): fit {fit[large]:.6g} ps, decks {pair['R2'] * 1e12:.6g} ps, miss "
          f"{fit[large] - pair['R2'] * 1e12:.3g} ps")
    print(f"R(0.1): fit {fit[small]:.6g} ps, decks {pair['R1'] * 1e12:.6g} ps, miss "
          f"{fit[small] - pair['R1'] * 1e12:.3g} ps, F {pair['F'] * 1e12:.6g} ps (F_fine "
          f"{pair['F_fine'] * 1e12:.6g} ps)")
    print(f"sweep rise {rise:.3g} ps a sigma over [0, 1], steepest below 0 {steepest:.3g} ps a sigma")
    for value, delay in zip(VALUES, picoseconds):
        print(f"  x {value:+.1f}: {delay:.6f} ps")
    print(f"D(0), D(+1) and D(-1) of the one-point decks less check-linear's at "
          f"{ODD_MAX_STEP * 1e12:g} ps: {(delays[VALUES.index(0.0)] - deck_delays[(0.0, 1)]) * 1e12:g} ps, "
          f"{(delays[-1] - deck_delays[(large, 1)]) * 1e12:g} ps, {(delays[0] - deck_delays[(large, -1)]) * 1e12:g} "
          f"ps; D(0) - D0 = {(deck_delays[(0.0, 1)] - nominal_delay) * 1e12:g} ps")

    return {
        "point": {"cell": CELL, "related_pin": RELATED_PIN, "output": OUTPUT,
                  "timing_sense": entry["timing_sense"], "edge": edge,
                  "state": " ".join(f"{pin}={level}" for pin, level in point.levels),
                  "slew": slew, "load": load, "stop": point.window, "max_step": ODD_MAX_STEP},
        "table": table,
        "parameter": parameter,
        "choice": choice,
        "sweep": {"x": list(VALUES), "delay": delays, "decks": [rendered.sha256 for rendered in sweep]},
        "D0": nominal_delay,
        "check_linear": {"sha256": result_sha256, "eps": [small, large], "class": pair["class"],
                         "max_step": {"R(1)": max_steps[large], "R(0.1)": max_steps[small]},
                         "R(1)": pair["R2"], "R(0.1)": pair["R1"], "R(1) at 5 ps": pair["R2_coarse"],
                         "F": pair["F"], "F_step": pair["F_step"], "F_pattern": pair["F_pattern"],
                         "F_fine": pair["F_fine"], "D(0)": deck_delays[(0.0, 1)],
                         "D(+1)": deck_delays[(large, 1)], "D(-1)": deck_delays[(large, -1)],
                         "D(+0.1)": deck_delays[(small, 1)], "D(-0.1)": deck_delays[(small, -1)]},
    }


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

    sample = statistical.read_sample(SAMPLE, KIND)
    if result["provenance"]["sample"] != [list(arc) for arc in sample.arcs]:
        raise StudyError("the check-linear result was not made on the CI sample's arcs")
    full, _ = statistical.point_plan(item, sample, tables=True, unseen=True)

    # point and pairs
    entry = next(entry for entry in item.nominal["groups"]
                 if (entry["related_pin"], entry["output"]) == (RELATED_PIN, OUTPUT))
    ranked = delay_pairs(result, entry["kit_index_1"][-1], entry["kit_index_2"][-1])
    first = chosen_pair(ranked)
    second = passing_pair(ranked, first[0]["table"])
    ties = [sweep_tie(item, include, ngspice, result, result_sha256, full, arguments.jobs, *chosen)
            for chosen in (first, second)]

    fixture = {
        "generated_by": f"study/ratio_tie.py at commit {source_commit()}",
        "date": datetime.datetime.now(datetime.timezone.utc).strftime("%Y-%m-%d"),
        "command": ".venv/bin/python study/ratio_tie.py",
        "ngspice": ngspice,
        "unit": "s",
        "steps": (f"The sweep and the decks of D(0), D(+1) and D(-1) run at a maximum step of "
                  f"{ODD_MAX_STEP * 1e12:g} ps, and those of D(+0.1) and D(-0.1) at {MAX_STEP * 1e12:g} ps. R(1) is "
                  f"taken against D(0), check-linear's zero deck at {ODD_MAX_STEP * 1e12:g} ps, and R(0.1) against "
                  f"D0, the nominal value at {MAX_STEP * 1e12:g} ps. F holds the difference of R(0.1) between the "
                  f"two steps (F_fine)."),
        "ties": ties,
    }
    FIXTURE.write_text(json.dumps(fixture, indent=1) + "\n")
    print(f"wrote {FIXTURE.relative_to(ROOT)}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
