"""apex-spread check-linear: the decks of the linearity audit, their reduction to pairs, and the results."""
import json
import math
import sys
from pathlib import Path

import numpy as np
from numpy.polynomial.hermite_e import hermegauss

from . import linearity, statistics
from .decks import MAX_STEP
from .kit import Kit
from .linearity import Pair, Steps, difference, residual
from .nominal import ngspice_version
from .results import ResultsError, read_results, results_path, write_results
from .runner import Runner
from .plan import check_rules
from .statistical import (CellWork, Sample, StatisticalError, measured_values, output_root, parameter_deck,
                          point_plan, prepare, print_counts)

KIND = "check-linear"
QUANTITIES = {"delay": "delay", "slew": "transition"}     # deck measure: nominal key
TABLES = {("rise", "delay"): "cell_rise", ("fall", "delay"): "cell_fall",
          ("rise", "slew"): "rise_transition", ("fall", "slew"): "fall_transition"}
FLOOR_PARAMETERS = 3
QUADRATURE_NODES = 7      # exact for the variance of a response of degree up to six
QUADRATURE_CLASSES = (linearity.DEPARTS, linearity.DEPARTS_ODD, linearity.UNRESOLVED)
# The odd part C(e2) − C(h) is a few tens of femtoseconds, and a 5 ps maximum step moves it by about 0.05 ps at
# fast edges (an 18 ps transition at 10 ps and 0.5 fF), so its decks run at 1 ps, where the spread is 5 fs.
ODD_MAX_STEP = 1e-12


# INPUTS
def read_sens(build: Path, corner: str, item: CellWork) -> tuple[dict, str]:
    """The cell's sens result, refused unless it was made from the nominal result that the decks use."""
    path = results_path(build, corner, "sens", item.setup.cell)
    data = read_results(path, "sens", item.nominal["provenance"]["inputs"])
    recorded = data["provenance"].get("nominal", {}).get("sha256")
    if recorded != item.nominal_sha256:
        raise ResultsError(f"results file {path} was made from another nominal result ({recorded!s:.12} against "
                           f"{item.nominal_sha256:.12}); rerun apex-spread sens")
    own = [(parameter.name, parameter.sigma) for parameter in item.parameters]
    listed = [(parameter.get("name"), parameter.get("sigma")) for parameter in data.get("parameters", [])]
    if own != listed:
        raise ResultsError(f"results file {path} lists other statistical parameters than the cell has now; rerun "
                           f"apex-spread sens")
    step = data.get("options", {}).get("step")
    if not isinstance(step, float) or not math.isfinite(step):
        raise ResultsError(f"results file {path} gives no sens step")
    return data, json.loads(path.read_text())["sha256"]


def sens_slopes(sens: dict, entry: dict, key, slew: float, load: float, table: str) -> dict[str, float]:
    """The sensitivities of one point of sens's tables, or of one of its unseen points."""
    for group in sens["groups"]:
        if (group["output"], group["related_pin"], group["timing_sense"]) != \
                (entry["output"], entry["related_pin"], entry["timing_sense"]):
            continue
        if key.kind == "grid":
            if table in group and slew in group["index_1"] and load in group["index_2"]:
                i, j = group["index_1"].index(slew), group["index_2"].index(load)
                return {name: values[i][j] for name, values in group[table]["sensitivities"].items()}
        else:
            for point in group["unseen"]:
                if tuple(point["interval"]) == tuple(key.coordinate):
                    return dict(point[table]["sensitivities"])
    where = f"interval {tuple(key.coordinate)}" if key.kind == "unseen" else \
        f"slew {slew * 1e12:.4g} ps and load {load * 1e15:.4g} fF"
    raise StatisticalError(f"the sens result holds no {table} of {entry['related_pin']} to {entry['output']} at "
                           f"{where}; run sens on points that cover check-linear's")


# PARAMETERS
def effective(parameters: list[statistics.Parameter], slopes: dict) -> tuple[list[str], list[str]]:
    """The parameters with a variance that move some judged point, and those whose ±h decks of sens gave
    every judged value bit for bit alike, which reach none of the cell's devices."""
    varied = [parameter.name for parameter in parameters if parameter.sigma]
    moving = [name for name in varied if any(point[name] != 0.0 for point in slopes.values())]
    return moving, [name for name in varied if name not in moving]


def floor_parameters(names: list[str], slopes: dict, count: int | None) -> list[str]:
    """The parameters whose odd floor decks stand for every pair of a point: those of largest sum of S² over the
    points judged, the first in the cell's order where several tie; every parameter when count is None."""
    if count is None:
        return list(names)
    weight = {name: sum(point[name] ** 2 for point in slopes.values()) for name in names}
    return sorted(names, key=lambda name: -weight[name])[:count]


def check_floor_count(cell: str, count: int | None, available: int, which: str):
    if count is not None and count > available:
        raise StatisticalError(f"{cell}: --floor-parameters {count} is more than the {available} parameters that "
                               f"{which}; give at most {available}, or 'all' for every pair's own floors")


# DECKS
def render_decks(item: CellWork, plan, include, ngspice: str, corner: str, steps: Steps, names: list[str],
                 floors: list[str], idle: list[str] = ()):
    """Keyed decks: (parameter, step, sign, maximum step). The residuals run at the deck rules' own maximum
    step, whose differences against sens they are, and the odd check at ODD_MAX_STEP, both with floor decks at
    ±10 % of the maximum step, for every parameter and for the floor parameters. Every maximum step has its own
    zero deck, with the parameter None, so that a residual never mixes two steps."""
    zero = {parameter.name: 0.0 for parameter in item.parameters}
    rendered = {}

    def add(name: str | None, step: float, sign: int, max_step: float):
        values = dict(zero) if name is None else {**zero, name: sign * step}
        label = f"{KIND} {name or 'nominal'} {sign * step:+g} max step {max_step * 1e12:g} ps"
        rendered[(name, step, sign, max_step)] = parameter_deck(item, plan, KIND, include, ngspice, corner, values,
                                                                label, max_step)

    add(None, 0.0, 1, ODD_MAX_STEP)
    add(None, 0.0, 1, MAX_STEP)
    for name in idle:
        add(name, steps.large, 1, ODD_MAX_STEP)
    for name in names:
        for sign in (1, -1):
            for step in steps.small_steps() + (steps.large,):
                add(name, step, sign, MAX_STEP)
            for step in (steps.small, steps.large, steps.sens):
                add(name, step, sign, ODD_MAX_STEP)
            for factor in linearity.STEP_SPREAD:
                add(name, steps.small, sign, factor * MAX_STEP)
    for factor in linearity.STEP_SPREAD:
        add(None, 0.0, 1, factor * MAX_STEP)
        for name in floors:
            for sign in (1, -1):
                for step in (steps.large, steps.sens):
                    add(name, step, sign, factor * ODD_MAX_STEP)
    return rendered


def deck_count(names: int, floors: int, idle: int = 0) -> int:
    """Decks of the first round; the quadrature of the second adds 6 for each parameter that it takes."""
    return 2 + idle + 18 * names + len(linearity.STEP_SPREAD) * (1 + 4 * floors)


def planned_decks(item: CellWork, floor_count: int | None = FLOOR_PARAMETERS) -> int:
    """Decks of the first round at most: a parameter that moves no judged point of sens runs none."""
    varied = sum(1 for parameter in item.parameters if parameter.sigma)
    check_floor_count(item.setup.cell, floor_count, varied, "have a variance")
    return deck_count(varied, varied if floor_count is None else floor_count)


def check_idle(values: dict, idle: list[str], steps: Steps, cell: str):
    """A parameter is dropped because its ±h decks of sens were alike, which a response even in it would also
    give. Its deck at +e2 must then equal the zero deck at every value, or the run stops."""
    zero = values[(None, 0.0, 1, ODD_MAX_STEP)]
    for name in idle:
        moved = [measure for measure, value in values[(name, steps.large, 1, ODD_MAX_STEP)].items()
                 if value != zero[measure]]
        if moved:
            raise StatisticalError(f"{cell}: {name} gave alike values at ±{steps.sens:g} sigma in sens but moves "
                                   f"{moved[0]} at +{steps.large:g} sigma, so its response may be even; it cannot "
                                   f"be dropped")


def node_key(name: str, node: float) -> tuple:
    """The deck key of a Gauss-Hermite node; the node at zero is the first round's zero deck at the odd check's
    step."""
    if node == 0.0:
        return None, 0.0, 1, ODD_MAX_STEP
    return name, abs(float(node)), 1 if node > 0 else -1, ODD_MAX_STEP


def quadrature_decks(item: CellWork, plan, include, ngspice: str, corner: str, names: list[str]):
    """Keyed decks of the second round: the Gauss-Hermite nodes of each parameter but the one at zero."""
    zero = {parameter.name: 0.0 for parameter in item.parameters}
    nodes, _ = hermegauss(QUADRATURE_NODES)
    rendered = {}
    for name in names:
        for node in nodes:
            if node == 0.0:
                continue
            key = node_key(name, node)
            value = key[2] * key[1]
            rendered[key] = parameter_deck(item, plan, KIND, include, ngspice, corner, {**zero, name: value},
                                           f"{KIND} {name} {value:+.6g} quadrature max step "
                                           f"{ODD_MAX_STEP * 1e12:g} ps", ODD_MAX_STEP)
    return rendered


def node_variance(values: dict, name: str, measure: str) -> float:
    """Var D(x) for a unit normal x by Gauss-Hermite quadrature on the node decks, exact for a response of degree
    up to six."""
    nodes, weights = hermegauss(QUADRATURE_NODES)
    responses = [values[node_key(name, node)][measure] for node in nodes]
    weights = weights / weights.sum()
    mean = float(weights @ np.array(responses))
    return float(weights @ (np.array(responses) - mean) ** 2)


# REDUCTION
def point_pairs(values: dict, measure: str, slopes: dict[str, float], names: list[str], floors: list[str],
                steps: Steps) -> tuple[list[Pair], dict]:
    """The pairs of one table point from the deck values (keyed as the decks) and the sens slopes. R(e1) is
    taken at the deck rules' step and R(e2) and the odd part at the odd check's step, each against the zero deck
    of its own step. Every pair has its own even floor, which also holds the difference of R(e1) between the
    two steps. The odd floor needs 1 ps decks, so a floor parameter keeps its own and every other pair takes the
    largest of theirs."""
    def value(name, step, sign, max_step):
        return values[(name, step, sign, max_step)][measure]

    def central(name, step, max_step):
        return difference(value(name, step, 1, max_step), value(name, step, -1, max_step), step)

    def even(name, step, max_step, middle):
        return residual(value(name, step, 1, max_step), value(name, step, -1, max_step), middle)

    coarse = [factor * MAX_STEP for factor in linearity.STEP_SPREAD] + [MAX_STEP]
    fine = [factor * ODD_MAX_STEP for factor in linearity.STEP_SPREAD] + [ODD_MAX_STEP]
    measured = {}
    for name in floors:
        odd = [central(name, steps.large, max_step) - central(name, steps.sens, max_step) for max_step in fine]
        measured[name] = linearity.spread(odd)
    floor = {"G": max(measured.values()), "parameters": floors}

    centre = value(None, 0.0, 1, MAX_STEP)
    pairs, extra = [], {}
    for name in names:
        residuals = [even(name, step, MAX_STEP, centre) for step in steps.small_steps()]
        pattern = steps.small ** 2 * linearity.spread(r / step ** 2 for r, step in zip(residuals,
                                                                                       steps.small_steps()))
        stepped = linearity.spread(
            even(name, steps.small, max_step, value(None, 0.0, 1, max_step)) for max_step in coarse)
        fine_centre = value(None, 0.0, 1, ODD_MAX_STEP)
        moved = abs(residuals[1] - even(name, steps.small, ODD_MAX_STEP, fine_centre))
        odd_slope = central(name, steps.sens, ODD_MAX_STEP)
        pair = Pair(name, slopes[name], central(name, steps.large, ODD_MAX_STEP), residuals[1],
                    even(name, steps.large, ODD_MAX_STEP, fine_centre), max(stepped, pattern, moved),
                    measured.get(name, floor["G"]), odd_slope)
        pairs.append(pair)
        extra[name] = {"S_odd": odd_slope, "S_step_error": odd_slope - slopes[name], "F_step": stepped,
                       "F_pattern": pattern, "F_fine": moved, "R2_coarse": even(name, steps.large, MAX_STEP, centre),
                       **({"own_G": measured[name]} if name in measured else {})}
    return pairs, {"floor": floor, "extra": extra}


def _pair_entry(pair: Pair, kind: tuple[str, str], extra: dict, steps: Steps) -> dict:
    return {"parameter": pair.parameter, "class": kind[0], "rule": kind[1], "S": pair.S, "C": pair.C, "R1": pair.R1,
            "R2": pair.R2, "F": pair.F, "G": pair.G, "odd": pair.odd_part(), "ratio": pair.ratio(),
            "shift": pair.shift(steps), "weight": pair.weight(steps), **extra}


def quadrature_figures(pairs: list[Pair], values: dict, measure: str, quadrature: list[str]) -> dict:
    """The sigma of each parameter that the second round took by quadrature, and what the point's sigma gains
    when they replace their slopes, both against the slopes at the odd check's step. The step of sens is
    apart: step_shift is what its slopes lose against those."""
    odd_slopes = {pair.parameter: pair.S_odd for pair in pairs}
    linear = math.sqrt(sum(slope ** 2 for slope in odd_slopes.values()))
    taken = {name: node_variance(values, name, measure) for name in quadrature if name in odd_slopes}
    total = sum(taken.values()) + sum(slope ** 2 for name, slope in odd_slopes.items() if name not in taken)
    return {"quadrature": {name: {"sigma": math.sqrt(variance), "shift": math.sqrt(variance) - abs(odd_slopes[name])}
                           for name, variance in taken.items()},
            "quadrature_shift": math.sqrt(total) - linear,
            "step_shift": linear - math.sqrt(sum(pair.S ** 2 for pair in pairs))}


def needs_quadrature(points: list[dict], names: list[str]) -> list[str]:
    """The parameters that depart or stay unresolved at some judged point, in the cell's order."""
    taken = {pair["parameter"] for point in points for pair in point["pairs"]
             if pair["class"] in QUADRATURE_CLASSES}
    return [name for name in names if name in taken]


def reduce_cell(item: CellWork, plan, expected: dict, slopes: dict, values: dict, steps: Steps, names: list[str],
                floors: list[str], quadrature: list[str] | None = None) -> list[dict]:
    """The judged table points of a cell from the sens slopes of each measure (slopes_at); with quadrature, the
    second round's figures too."""
    points = []
    for point in plan.points:
        key = plan.keys[point.name]
        entry = item.nominal["groups"][key.group]
        for quantity, nominal_key in QUANTITIES.items():
            table = TABLES[(key.edge, quantity)]
            measure = f"{point.name}_{quantity}"
            pairs, figures = point_pairs(values, measure, slopes[measure], names, floors, steps)
            verdict = linearity.judge(pairs, steps)
            points.append({
                "group": key.group, "output": entry["output"], "related_pin": entry["related_pin"],
                "timing_sense": entry["timing_sense"], "table": table, "kind": key.kind, "state": key.state,
                "slew": point.slew, "load": point.load,
                "interval": list(key.coordinate) if key.kind == "unseen" else None,
                "nominal": expected[point.name][nominal_key], "sens_sigma": verdict.sens_sigma,
                "flagged": verdict.flagged, "reasons": verdict.reasons, "hidden_shift": verdict.hidden_shift,
                "floor": figures["floor"],
                "pairs": [_pair_entry(pair, verdict.classes[pair.parameter], figures["extra"][pair.parameter], steps)
                          for pair in pairs],
                **(quadrature_figures(pairs, values, measure, quadrature) if quadrature is not None else {})})
    return points


def slopes_at(item: CellWork, plan, sens: dict) -> dict[str, dict[str, float]]:
    slopes = {}
    for point in plan.points:
        key = plan.keys[point.name]
        entry = item.nominal["groups"][key.group]
        for quantity in QUANTITIES:
            table = TABLES[(key.edge, quantity)]
            slopes[f"{point.name}_{quantity}"] = sens_slopes(sens, entry, key, point.slew, point.load, table)
    return slopes


# COMMAND
def run(cells: list[str], corner: str, flavour: str, kit: Kit, subset: dict, build: Path, jobs: int | None,
        dry_run: bool, eps: tuple[float, float], floor_count: int | None = FLOOR_PARAMETERS,
        sample: Sample | None = None, out=None) -> int:
    out = out or sys.stdout
    include, work = prepare(cells, corner, flavour, kit, subset, build)
    root = output_root(build, sample)
    plans = [(item, *point_plan(item, sample, tables=True, unseen=True)) for item in work]
    if dry_run:
        print_counts(out, KIND, [(item.setup.cell, planned_decks(item, floor_count), len(plan.points))
                                 for item, plan, _ in plans])
        return 0

    ngspice = ngspice_version()
    jobs_by_cell = []
    for item, plan, expected in plans:
        check_rules(item.setup.cell, item.nominal, ngspice)
        sens, sens_sha256 = read_sens(root, corner, item)
        steps = Steps(eps[0], eps[1], sens["options"]["step"])
        slopes = slopes_at(item, plan, sens)
        names, idle = effective(item.parameters, slopes)
        if not names:
            raise StatisticalError(f"{item.setup.cell}: no statistical parameter moves a judged point in the sens "
                                   f"result, so there is nothing to judge")
        check_floor_count(item.setup.cell, floor_count, len(names), "move a judged point")
        floors = floor_parameters(names, slopes, floor_count)
        rendered = render_decks(item, plan, include, ngspice, corner, steps, names, floors, idle)
        jobs_by_cell.append((item, plan, expected, sens, sens_sha256, steps, slopes, names, idle, floors,
                             rendered))
    runner = Runner(build, jobs)
    outcome = runner.run([deck for job in jobs_by_cell for deck in job[-1].values()], KIND)
    out.write(outcome.summary() + "\n")

    # the parameters that depart or stay unresolved anywhere take their sigma by quadrature in a second round
    second_round = []
    for item, plan, expected, _, _, steps, slopes, names, idle, floors, rendered in jobs_by_cell:
        values = dict(zip(rendered, measured_values(outcome, list(rendered.values()), plan, item.setup.cell)))
        check_idle(values, idle, steps, item.setup.cell)
        quadrature = needs_quadrature(reduce_cell(item, plan, expected, slopes, values, steps, names, floors), names)
        second_round.append((values, quadrature, quadrature_decks(item, plan, include, ngspice, corner, quadrature)))
    nodes = runner.run([deck for _, _, decks in second_round for deck in decks.values()], f"{KIND} quadrature")
    out.write(nodes.summary() + "\n")

    for job, (values, quadrature, node_decks) in zip(jobs_by_cell, second_round):
        item, plan, expected, sens, sens_sha256, steps, slopes, names, idle, floors, rendered = job
        values.update(zip(node_decks, measured_values(nodes, list(node_decks.values()), plan, item.setup.cell)))
        points = reduce_cell(item, plan, expected, slopes, values, steps, names, floors, quadrature)
        path = results_path(root, corner, KIND, item.setup.cell)
        write_results(path, {
            "kind": KIND, "cell": item.setup.cell, "corner": corner,
            "options": {"eps": [steps.small, steps.large], "small_steps": list(steps.small_steps()),
                        "sens_step": steps.sens, "expected_ratio": steps.ratio,
                        "max_step": MAX_STEP, "odd_max_step": ODD_MAX_STEP, "step_spread": list(linearity.STEP_SPREAD),
                        "floor_count": floor_count, "floor_parameters": floors,
                        "quadrature_nodes": QUADRATURE_NODES, "quadrature_parameters": quadrature},
            "limits": {"odd": linearity.ODD_LIMIT, "shift": linearity.SHIFT_LIMIT, "share": linearity.SHARE,
                       "floor_factor": linearity.FLOOR_FACTOR},
            "parameters": statistics.described(item.parameters),
            "no_effect": idle,
            "points": points,
            "provenance": {"inputs": item.nominal["provenance"]["inputs"],
                           "nominal": {"sha256": item.nominal_sha256, "decks": item.nominal["provenance"]["decks"]},
                           "sens": {"sha256": sens_sha256, "decks": sens["provenance"]["decks"]},
                           "decks": [deck.sha256 for deck in [*rendered.values(), *node_decks.values()]],
                           "ngspice": ngspice,
                           "sample": [list(arc) for arc in sample.arcs] if sample else None}})
        flagged = [point for point in points if point["flagged"]]
        drift = max(points, key=lambda point: abs(point["step_shift"]))
        out.write(f"{item.setup.cell}: {len(points)} table points judged, {len(flagged)} flagged; {len(names)} "
                  f"parameters judged, {len(idle)} that move no judged point ({', '.join(idle) or 'none'}), "
                  f"{len(quadrature)} taken by quadrature ({', '.join(quadrature) or 'none'}); {path}\n")
        out.write(f"  the slopes at the odd check's {ODD_MAX_STEP * 1e12:g} ps step move the sens sigma by at most "
                  f"{drift['step_shift'] * 1e12:+.4f} ps ({drift['table']} at {drift['slew'] * 1e12:.4g} ps and "
                  f"{drift['load'] * 1e15:.4g} fF)\n")
        for point in flagged:
            out.write("  " + flag_line(item.setup.cell, point) + "\n")
    return 0


def flag_line(cell: str, point: dict) -> str:
    where = f"interval {tuple(point['interval'])} " if point["interval"] else ""
    causes = "; ".join(reason["reason"] for reason in point["reasons"])
    return (f"flagged: {cell} {point['related_pin']} to {point['output']} {point['timing_sense']} {point['table']} "
            f"{where}at {point['slew'] * 1e12:.4g} ps and {point['load'] * 1e15:.4g} fF: {causes}; by quadrature "
            f"the sigma moves by {point['quadrature_shift'] * 1e12:+.4f} ps")


def read_check_linear(build: Path, corner: str, cell: str, provenance: dict[str, str] | None = None) -> dict:
    """One cell's check-linear result, refused when damaged or made from other inputs."""
    data = read_results(results_path(build, corner, KIND, cell), KIND, provenance or {})
    if not isinstance(data.get("points"), list) or not data["points"]:
        raise ResultsError(f"results file {results_path(build, corner, KIND, cell)} judges no point; rerun "
                           f"apex-spread check-linear")
    return data

