"""apex-spread check-linear: the decks of the linearity audit, their reduction to pairs, and the results."""
import json
import math
import sys
from pathlib import Path

from . import linearity, statistics
from .decks import MAX_STEP
from .kit import Kit
from .linearity import Pair, Steps, difference, residual
from .nominal import ngspice_version
from .results import ResultsError, read_results, results_path, write_results
from .runner import Runner
from .second_pass import check_rules
from .statistical import (CellWork, Sample, StatisticalError, _deck, _plan, _point_values, _summary, output_root,
                          prepare)

KIND = "check-linear"
QUANTITIES = {"delay": "delay", "slew": "transition"}     # deck measure: nominal key
TABLES = {("rise", "delay"): "cell_rise", ("fall", "delay"): "cell_fall",
          ("rise", "slew"): "rise_transition", ("fall", "slew"): "fall_transition"}
FLOOR_PARAMETERS = 3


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


def read_second_pass(build: Path, corner: str, item: CellWork) -> tuple[dict, str]:
    """D0 is nominal's first-pass value, so the second pass must have matched it bit for bit at every point
    that the residuals use: a femtosecond there is the whole residual at the small step."""
    path = results_path(build, corner, "second-pass", item.setup.cell)
    data = read_results(path, "second-pass", item.nominal["provenance"]["inputs"])
    if data["provenance"].get("nominal_decks") != item.nominal["provenance"]["decks"]:
        raise ResultsError(f"results file {path} was made from another nominal result; rerun apex-spread "
                           f"second-pass")
    return data, json.loads(path.read_text())["sha256"]


def check_second_pass(item: CellWork, plan, data: dict):
    rows = {(row["kind"], row["group"], row["edge"], row["slew"], row["load"]): row for row in data["rows"]}
    for point in plan.points:
        key = plan.keys[point.name]
        row = rows.get((key.kind, key.group, key.edge, point.slew, point.load))
        if row is None or row["delay"] != 0.0 or row["transition"] != 0.0:
            raise StatisticalError(f"{item.setup.cell}: the second pass did not give nominal's value bit for bit at "
                                   f"{point.description}, so the residuals there would carry the difference; rerun "
                                   f"apex-spread second-pass")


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


# FLOOR PARAMETERS
def floor_parameters(parameters: list[statistics.Parameter], slopes: dict, count: int | None) -> list[str]:
    """The parameters whose floor decks stand for every pair of a point: those of largest sum of S² over the
    points judged, the first in the cell's order where several tie; every parameter when count is None."""
    varied = [parameter.name for parameter in parameters if parameter.sigma]
    if count is None:
        return varied
    weight = {name: sum(point[name] ** 2 for point in slopes.values()) for name in varied}
    return sorted(varied, key=lambda name: -weight[name])[:count]


# DECKS
def _decks(item: CellWork, plan, include, ngspice: str, corner: str, steps: Steps, floors: list[str]):
    """Keyed decks: (parameter, step, sign, maximum step). The zero decks at the varied maximum steps carry the
    parameter None."""
    zero = {parameter.name: 0.0 for parameter in item.parameters}
    rendered = {}

    def add(name: str | None, step: float, sign: int, max_step: float):
        values = dict(zero) if name is None else {**zero, name: sign * step}
        label = f"{KIND} {name or 'nominal'} {sign * step:+g} max step {max_step * 1e12:g} ps"
        rendered[(name, step, sign, max_step)] = _deck(item, plan, KIND, include, ngspice, corner, values, label,
                                                       max_step)

    for parameter in item.parameters:
        if not parameter.sigma:
            continue
        for step in steps.small_steps() + (steps.large,):
            for sign in (1, -1):
                add(parameter.name, step, sign, MAX_STEP)
    for factor in linearity.STEP_SPREAD:
        max_step = factor * MAX_STEP
        add(None, 0.0, 1, max_step)
        for name in floors:
            for step in (steps.small, steps.large, steps.sens):
                for sign in (1, -1):
                    add(name, step, sign, max_step)
    return rendered


# REDUCTION
def point_pairs(values: dict, measure: str, centre: float, slopes: dict[str, float], names: list[str],
                floors: list[str], steps: Steps) -> tuple[list[Pair], dict]:
    """The pairs of one table point from the deck values (keyed as the decks), the nominal value D0 and the
    sens slopes, with the per-point floors that stand for each pair's step-varied floors."""
    def value(name, step, sign, max_step=MAX_STEP):
        return values[(name, step, sign, max_step)][measure]

    varied = [factor * MAX_STEP for factor in linearity.STEP_SPREAD]
    measured = {}
    for name in floors:
        small, large = [], []
        for max_step in varied + [MAX_STEP]:
            if max_step == MAX_STEP:
                low_centre, slope = centre, slopes[name]
            else:
                low_centre = value(None, 0.0, 1, max_step)
                slope = difference(value(name, steps.sens, 1, max_step), value(name, steps.sens, -1, max_step),
                                   steps.sens)
            small.append(residual(value(name, steps.small, 1, max_step), value(name, steps.small, -1, max_step),
                                  low_centre))
            large.append(difference(value(name, steps.large, 1, max_step), value(name, steps.large, -1, max_step),
                                    steps.large) - slope)
        measured[name] = {"F_step": linearity.spread(small), "G": linearity.spread(large)}
    floor = {"F_step": max(entry["F_step"] for entry in measured.values()),
             "G": max(entry["G"] for entry in measured.values()), "parameters": floors}

    pairs, extra = [], {}
    for name in names:
        residuals = [residual(value(name, step, 1), value(name, step, -1), centre) for step in steps.small_steps()]
        pattern = steps.small ** 2 * linearity.spread(r / step ** 2 for r, step in zip(residuals,
                                                                                       steps.small_steps()))
        pair = Pair(name, slopes[name], difference(value(name, steps.large, 1), value(name, steps.large, -1),
                                                   steps.large),
                    residuals[1], residual(value(name, steps.large, 1), value(name, steps.large, -1), centre),
                    max(floor["F_step"], pattern), floor["G"])
        pairs.append(pair)
        extra[name] = {"F_pattern": pattern, **({f"own_{key}": figure for key, figure in measured[name].items()}
                                                if name in measured else {})}
    return pairs, {"floor": floor, "extra": extra}


def _pair_entry(pair: Pair, kind: tuple[str, str], extra: dict, steps: Steps) -> dict:
    return {"parameter": pair.parameter, "class": kind[0], "rule": kind[1], "S": pair.S, "C": pair.C, "R1": pair.R1,
            "R2": pair.R2, "F": pair.F, "G": pair.G, "ratio": pair.ratio(), "shift": pair.shift(steps), **extra}


def reduce_cell(item: CellWork, plan, expected: dict, sens: dict, values: dict, steps: Steps,
                floors: list[str]) -> list[dict]:
    names = [parameter.name for parameter in item.parameters if parameter.sigma]
    points = []
    for point in plan.points:
        key = plan.keys[point.name]
        entry = item.nominal["groups"][key.group]
        for quantity, nominal_key in QUANTITIES.items():
            table = TABLES[(key.edge, quantity)]
            slopes = sens_slopes(sens, entry, key, point.slew, point.load, table)
            measure = f"{point.name}_{quantity}"
            pairs, figures = point_pairs(values, measure, expected[point.name][nominal_key], slopes, names, floors,
                                         steps)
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
                          for pair in pairs]})
    return points


def _sens_at(item: CellWork, plan, sens: dict) -> dict[str, dict[str, float]]:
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
    plans = [(item, *_plan(item, sample, tables=True, unseen=True)) for item in work]
    if dry_run:
        counts = []
        for item, plan, _ in plans:
            varied = sum(1 for parameter in item.parameters if parameter.sigma)
            floors = varied if floor_count is None else min(floor_count, varied)
            counts.append((item.setup.cell, 8 * varied + 2 * (1 + 6 * floors), len(plan.points)))
        _summary(out, KIND, counts)
        return 0

    ngspice = ngspice_version()
    jobs_by_cell = []
    for item, plan, expected in plans:
        check_rules(item.setup.cell, item.nominal, ngspice)
        sens, sens_sha256 = read_sens(root, corner, item)
        second, second_sha256 = read_second_pass(build, corner, item)
        check_second_pass(item, plan, second)
        steps = Steps(eps[0], eps[1], sens["options"]["step"])
        slopes = _sens_at(item, plan, sens)
        floors = floor_parameters(item.parameters, slopes, floor_count)
        rendered = _decks(item, plan, include, ngspice, corner, steps, floors)
        jobs_by_cell.append((item, plan, expected, sens, sens_sha256, second, second_sha256, steps, floors,
                             rendered))
    outcome = Runner(build, jobs).run([deck for job in jobs_by_cell for deck in job[-1].values()], KIND)
    out.write(outcome.summary() + "\n")

    for item, plan, expected, sens, sens_sha256, second, second_sha256, steps, floors, rendered in jobs_by_cell:
        rows = _point_values(outcome, list(rendered.values()), plan, item.setup.cell)
        values = dict(zip(rendered, rows))
        points = reduce_cell(item, plan, expected, sens, values, steps, floors)
        path = results_path(root, corner, KIND, item.setup.cell)
        write_results(path, {
            "kind": KIND, "cell": item.setup.cell, "corner": corner,
            "options": {"eps": [steps.small, steps.large], "small_steps": list(steps.small_steps()),
                        "sens_step": steps.sens, "expected_ratio": steps.ratio,
                        "max_steps": [factor * MAX_STEP for factor in linearity.STEP_SPREAD] + [MAX_STEP],
                        "floor_count": floor_count, "floor_parameters": floors},
            "limits": {"odd": linearity.ODD_LIMIT, "shift": linearity.SHIFT_LIMIT, "share": linearity.SHARE,
                       "floor_factor": linearity.FLOOR_FACTOR},
            "parameters": [{"name": parameter.name, "kind": parameter.kind, "sigma": parameter.sigma,
                            "device": parameter.device} for parameter in item.parameters],
            "points": points,
            "provenance": {"inputs": item.nominal["provenance"]["inputs"],
                           "nominal": {"sha256": item.nominal_sha256, "decks": item.nominal["provenance"]["decks"]},
                           "sens": {"sha256": sens_sha256, "decks": sens["provenance"]["decks"]},
                           "second_pass": {"sha256": second_sha256},
                           "decks": [deck.sha256 for deck in rendered.values()], "ngspice": ngspice,
                           "sample": [list(arc) for arc in sample.arcs] if sample else None}})
        flagged = [point for point in points if point["flagged"]]
        out.write(f"{item.setup.cell}: {len(points)} table points judged, {len(flagged)} flagged; {path}\n")
        for point in flagged:
            out.write("  " + flag_line(item.setup.cell, point) + "\n")
    return 0


def flag_line(cell: str, point: dict) -> str:
    where = f"interval {tuple(point['interval'])} " if point["interval"] else ""
    causes = "; ".join(reason["reason"] for reason in point["reasons"])
    return (f"flagged: {cell} {point['related_pin']} to {point['output']} {point['timing_sense']} {point['table']} "
            f"{where}at {point['slew'] * 1e12:.4g} ps and {point['load'] * 1e15:.4g} fF: {causes}")


def read_check_linear(build: Path, corner: str, cell: str, provenance: dict[str, str] | None = None) -> dict:
    """One cell's check-linear result, refused when damaged or made from other inputs."""
    data = read_results(results_path(build, corner, KIND, cell), KIND, provenance or {})
    if not isinstance(data.get("points"), list) or not data["points"]:
        raise ResultsError(f"results file {results_path(build, corner, KIND, cell)} judges no point; rerun "
                           f"apex-spread check-linear")
    return data

