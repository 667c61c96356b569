"""The statistical commands: mc, sens and the reference Monte Carlo at the unseen points.

Each renders its points from the nominal result (plan.plan_from_nominal), so that every deck measures
the state that nominal chose at a point and stops at the time that nominal's far crossing gives there."""
import json
import math
import sys
from dataclasses import dataclass, field
from pathlib import Path

import numpy as np

from . import statistics
from .decks import MAX_STEP
from .kit import Kit
from .nominal import CellSetup, cell_deck, ngspice_version
from .results import results_path, write_results
from .runner import Runner
from .plan import Selection, check_rules, everything, load_cells, plan_from_nominal
from .store import Shape

TABLES = {"cell_rise": ("rise", "delay"), "cell_fall": ("fall", "delay"),
          "rise_transition": ("rise", "slew"), "fall_transition": ("fall", "slew")}
NOMINAL_KEY = {"delay": "delay", "slew": "transition"}
SAMPLE_ROOT = "sample"


class StatisticalError(Exception):
    pass


# CI SAMPLE
COMMANDS = ("sens", "reference", "mc", "check-linear")
# what each command measures: table points, unseen points
MEASURES = {"sens": (True, True), "reference": (False, True), "mc": (True, False), "check-linear": (True, True)}


@dataclass(frozen=True)
class Sample:
    """The points of one command in the CI sample file, which gives a point list per command. An arc may carry
    its own kit indices and unseen intervals in place of the command's."""
    path: Path
    command: str
    arcs: tuple[tuple[str, str, str], ...]      # cell, related pin, output
    kit_indices: tuple[int, ...]
    intervals: tuple[tuple[int, int], ...]
    own: tuple[tuple[tuple[int, ...], tuple[tuple[int, int], ...]] | None, ...] = ()   # per arc, or None

    def cells(self) -> list[str]:
        return list(dict.fromkeys(cell for cell, _, _ in self.arcs))

    def points_of(self, arc: tuple[str, str, str]) -> tuple[tuple[int, ...], tuple[tuple[int, int], ...]]:
        """The kit indices and unseen intervals of one arc of the sample."""
        own = self.own[self.arcs.index(arc)] if self.own else None
        return own or (self.kit_indices, self.intervals)

    def select(self, cell: str):
        """Per group: the kit indices, every refined value inside the kit intervals that they bound, and the
        unseen points of the sample's intervals."""
        def choose(index: int, entry: dict) -> Selection | None:
            arc = (cell, entry["related_pin"], entry["output"])
            if arc not in self.arcs:
                return None
            indices, intervals = self.points_of(arc)
            rows = _sample_axis(entry["index_1"], entry["kit_index_1"], indices)
            columns = _sample_axis(entry["index_2"], entry["kit_index_2"], indices)
            return Selection(rows, columns, intervals)
        return choose


def _sample_axis(axis: list[float], kit_axis: list[float], indices: tuple[int, ...]) -> tuple[int, ...]:
    kept = set()
    for index in indices:
        kept.add(axis.index(kit_axis[index]))
        if index + 1 in indices:
            kept.update(position for position, value in enumerate(axis)
                        if kit_axis[index] < value < kit_axis[index + 1])
    return tuple(sorted(kept))


def read_sample(path: Path, command: str) -> Sample:
    """One command's points of the CI sample file. Every command's entry is checked, so that a garbled entry
    fails whichever command reads the file."""
    def refuse(problem: str) -> StatisticalError:
        return StatisticalError(f"CI sample {path} {problem}")
    if command not in COMMANDS:
        raise StatisticalError(f"no command {command!r} runs on a CI sample (known: {', '.join(COMMANDS)})")
    try:
        data = json.loads(path.read_text())
    except FileNotFoundError:
        raise StatisticalError(f"CI sample {path} is missing") from None
    except (OSError, ValueError) as error:
        raise refuse(f"cannot be read ({error})") from None
    shape = Shape(refuse)
    entries = shape.get(data, "commands", dict, "")
    unknown = sorted(set(entries) - set(COMMANDS))
    if unknown:
        raise refuse(f"names command {unknown[0]!r}, which runs on no sample (known: {', '.join(COMMANDS)})")
    def points(entry: dict, where: str, name: str):
        indices = tuple(int(shape.check(value, float, f"{where}kit_indices"))
                        for value in shape.get(entry, "kit_indices", list, where))
        intervals = tuple(tuple(int(shape.check(value, float, f"{where}unseen_intervals")) for value in pair)
                          for pair in shape.get(entry, "unseen_intervals", list, where))
        if len(indices) == 1 or any(len(pair) != 2 for pair in intervals) or not (indices or intervals):
            raise refuse(f"needs no kit index or two or more, and unseen intervals of two indices at "
                         f"{where.rstrip('.')}")
        tables, unseen = MEASURES[name]
        if (indices and not tables) or (intervals and not unseen):
            raise refuse(f"gives {name} {'table' if indices and not tables else 'unseen'} points, which it never "
                         f"measures")
        return indices, intervals

    samples = {}
    for name, entry in entries.items():
        where = f"commands.{name}."
        arcs, own = [], []
        for index, arc in enumerate(shape.get(entry, "arcs", list, where)):
            place = f"{where}arcs[{index}]."
            arcs.append(tuple(shape.get(arc, key, str, place) for key in ("cell", "related_pin", "output")))
            extra = sorted(set(arc) - {"cell", "related_pin", "output"})
            if extra and extra != ["kit_indices", "unseen_intervals"]:
                raise refuse(f"gives {', '.join(extra)} at {place.rstrip('.')}, where an arc may give only both "
                             f"kit_indices and unseen_intervals")
            own.append(points(arc, place, name) if extra else None)
        if not arcs or len(set(arcs)) != len(arcs):
            raise refuse(f"needs arcs, each named once, at {where.rstrip('.')}")
        indices, intervals = points(entry, where, name)
        samples[name] = Sample(path, name, tuple(arcs), indices, intervals, tuple(own))
    if command not in samples:
        raise refuse(f"gives no points for {command}")
    return samples[command]


# SET-UP
@dataclass
class CellWork:
    setup: CellSetup
    nominal: dict
    nominal_sha256: str
    parameters: list[statistics.Parameter]
    idle: list[dict] = field(default_factory=list)    # process terms that reach no device of the cell


def prepare(cells: list[str], corner: str, flavour: str, kit: Kit, subset: dict, build: Path):
    include, loaded = load_cells(cells, corner, flavour, kit, subset, build)
    work = []
    for setup, result in loaded:
        sealed = json.loads(results_path(build, corner, "nominal", setup.cell).read_text())["sha256"]
        work.append(CellWork(setup, result, sealed, statistics.parameters(include, setup.subckt, setup.cell),
                             statistics.idle_described(include, setup.subckt, setup.cell)))
    return include, work


def output_root(build: Path, sample: Sample | None) -> Path:
    return build / SAMPLE_ROOT if sample else build


def parameter_deck(work: CellWork, plan, purpose: str, include, ngspice: str, corner: str,
                   values: dict[str, float], vector: str, max_step: float = MAX_STEP):
    process, mismatch = statistics.deck_values(values, work.parameters)
    return cell_deck(work.setup, plan, purpose, include, ngspice, corner, process, mismatch, vector, max_step)


def zero_deck(work: CellWork, plan, purpose: str, include, ngspice: str, corner: str):
    """Every parameter at zero, at the decks' own maximum steps. A value differenced with the statistical decks
    (sens's D0, mc's mean shift) comes from here and not from nominal, whose decks step at 5 ps everywhere."""
    return parameter_deck(work, plan, purpose, include, ngspice, corner,
                          {parameter.name: 0.0 for parameter in work.parameters}, f"{purpose} zero")


def centres(row: dict[str, float], plan) -> dict[str, dict[str, float]]:
    """The zero deck's values by point, keyed as the nominal values (delay and transition)."""
    return {point.name: {NOMINAL_KEY[quantity]: row[f"{point.name}_{quantity}"] for quantity in ("delay", "slew")}
            for point in plan.points}


def point_plan(work: CellWork, sample: Sample | None, tables: bool, unseen: bool):
    select = sample.select(work.setup.cell) if sample else everything

    def choose(index: int, entry: dict) -> Selection | None:
        chosen = select(index, entry)
        if chosen is None:
            return None
        return Selection(chosen.rows if tables else (), chosen.columns if tables else (),
                         chosen.intervals if unseen else ())

    plan, expected = plan_from_nominal(work.setup, work.nominal, choose, statistical=True)
    if not plan.points:
        raise StatisticalError(f"{work.setup.cell}: the selection holds no point")
    return plan, expected


# REDUCTION
def arrange(work: CellWork, plan, figures: dict[str, dict[str, dict]]) -> list[dict]:
    """Groups of per-point figures: tables over the axes that were run, and the unseen points.

    figures holds, per point name and quantity (delay or slew), a dict of named values."""
    groups: dict[int, dict] = {}
    for point in plan.points:
        key = plan.keys[point.name]
        entry = work.nominal["groups"][key.group]
        group = groups.setdefault(key.group, {
            "output": entry["output"], "related_pin": entry["related_pin"], "timing_sense": entry["timing_sense"],
            "timing_type": entry["timing_type"], "axes": (set(), set()), "grid": {}, "unseen": {}})
        if key.kind == "grid":
            group["axes"][0].add(point.slew)
            group["axes"][1].add(point.load)
            group["grid"][(key.edge, point.slew, point.load)] = figures[point.name]
        else:
            group["unseen"].setdefault(tuple(key.coordinate), {"slew": point.slew, "load": point.load})[key.edge] = \
                figures[point.name]

    result = []
    for index in sorted(groups):
        group = groups.pop(index)
        axis_1, axis_2 = (sorted(axis) for axis in group.pop("axes"))
        grid, unseen = group.pop("grid"), group.pop("unseen")
        group.update({"index_1": axis_1, "index_2": axis_2})
        for table, (edge, quantity) in TABLES.items():
            if not grid:
                continue
            names = grid[(edge, axis_1[0], axis_2[0])][quantity].keys()
            group[table] = {name: _table(grid, edge, quantity, name, axis_1, axis_2) for name in names}
        group["unseen"] = [{"interval": list(interval), "slew": point["slew"], "load": point["load"],
                            **{table: point[edge][quantity] for table, (edge, quantity) in TABLES.items()}}
                           for interval, point in sorted(unseen.items())]
        result.append(group)
    return result


def _table(grid: dict, edge: str, quantity: str, name: str, axis_1: list[float], axis_2: list[float]):
    """One named figure over the grid; a figure that is a dict (the sensitivities) gives a table per key."""
    try:
        cells = [[grid[(edge, x, y)][quantity][name] for y in axis_2] for x in axis_1]
    except KeyError:
        raise StatisticalError(f"the points of a {edge} {quantity} table do not fill its grid") from None
    if isinstance(cells[0][0], dict):
        return {key: [[cell[key] for cell in row] for row in cells] for key in cells[0][0]}
    return cells


def spread(values: np.ndarray, centre: float) -> dict[str, float]:
    """Sigma with ddof = 1, the mean shift from the centre (the zero deck) and the sample skewness."""
    sigma = float(values.std(ddof=1))
    centred = values - values.mean()
    second = float((centred ** 2).mean())
    skewness = float((centred ** 3).mean() / second ** 1.5) if second > 0 else 0.0
    return {"sigma": sigma, "mean_shift": float(values.mean() - centre), "skewness": skewness}


def measured_values(outcome, rendered: list, plan, cell: str) -> list[dict[str, float]]:
    rows = []
    for deck in rendered:
        data = outcome.results.get(deck.sha256)
        if data is None:
            raise StatisticalError(f"{cell}: deck {deck.sha256} ({deck.label}) failed, so no result is written")
        rows.append(data["values"])
    return rows


def _write(build: Path, sample: Sample | None, corner: str, kind: str, work: CellWork, payload: dict,
           decks: list, ngspice: str, options: dict, out):
    path = results_path(output_root(build, sample), corner, kind, work.setup.cell)
    payload.update({
        "kind": kind, "cell": work.setup.cell, "corner": corner, "options": options,
        "parameters": statistics.described(work.parameters),
        "idle_terms": work.idle,
        "zero_variance": statistics.zero_variance(work.parameters),
        "provenance": {"inputs": work.nominal["provenance"]["inputs"],
                       "nominal": {"sha256": work.nominal_sha256, "decks": work.nominal["provenance"]["decks"]},
                       "decks": [deck.sha256 for deck in decks], "ngspice": ngspice,
                       "sample": [list(arc) for arc in sample.arcs] if sample else None}})
    write_results(path, payload)
    out.write(f"{work.setup.cell}: {path}\n")


def worst_sigma(group: dict, table: str) -> tuple[float, float, float]:
    """The largest sigma of one table with its slew and load; the first such point where several tie."""
    best = None
    for i, slew in enumerate(group["index_1"]):
        for j, load in enumerate(group["index_2"]):
            sigma = group[table]["sigma"][i][j]
            if best is None or sigma > best[0]:
                best = (sigma, slew, load)
    if best is None:
        raise StatisticalError(f"{table} of {group['related_pin']} to {group['output']} holds no point")
    return best


def _print_worst(out, cell: str, kind: str, groups: list[dict]):
    for group in groups:
        if "index_1" not in group or not group.get("cell_rise"):
            continue
        text = ", ".join(f"{table} {sigma * 1e12:.3f} ps at {slew * 1e12:.4g} ps and {load * 1e15:.4g} fF"
                         for table in TABLES for sigma, slew, load in [worst_sigma(group, table)])
        out.write(f"{cell} {group['related_pin']} to {group['output']}: largest {kind} sigma {text}\n")


def deck_count(command: str, item: CellWork, samples: int) -> int:
    """Decks of sens (a pair a varied parameter and the zero deck), or of mc and the reference (one a sample and
    the zero deck)."""
    if command == "sens":
        return 1 + 2 * sum(1 for parameter in item.parameters if parameter.sigma)
    if command in ("mc", "reference"):
        return samples + 1
    raise StatisticalError(f"no deck count for command {command!r}")


def print_counts(out, title: str, counts: list[tuple[str, int, int]]):
    for cell, decks, transients in counts:
        out.write(f"{cell}: {decks} decks of {transients} transients\n")
    out.write(f"{title}: {sum(row[1] for row in counts)} decks, {sum(row[1] * row[2] for row in counts)} "
              f"transients in all\n")


# SAMPLED RUNS
def _sampled(kind: str, cells: list[str], corner: str, flavour: str, kit: Kit, subset: dict, build: Path,
             jobs: int | None, dry_run: bool, samples: int, seed: int, sample: Sample | None, tables: bool,
             unseen: bool, out):
    """Draws and checks every sample before any deck runs, then runs one deck a sample and cell beside the cell's
    zero deck. Gives, per cell, the work, plan, zero-deck values, draws, measured values and decks, and the ngspice
    version; None on a dry run."""
    include, work = prepare(cells, corner, flavour, kit, subset, build)
    jobs_by_cell = []
    for item in work:
        plan, expected = point_plan(item, sample, tables=tables, unseen=unseen)
        table = statistics.draws(seed, samples, item.parameters)
        statistics.check_draws(table, item.parameters)
        jobs_by_cell.append((item, plan, expected, table))
    if dry_run:
        print_counts(out, kind, [(item.setup.cell, deck_count(kind, item, samples), len(plan.points))
                                 for item, plan, _, _ in jobs_by_cell])
        return None

    ngspice = ngspice_version()
    for item in work:
        check_rules(item.setup.cell, item.nominal, ngspice)
    # a deck is named by its drawn values alone, so that two samples that drew the same values share one deck
    rendered = {item.setup.cell: [parameter_deck(item, plan, kind, include, ngspice, corner, values,
                                                 f"{kind} seed {seed}")
                                  for values in table]
                for item, plan, _, table in jobs_by_cell}
    zeros = {item.setup.cell: zero_deck(item, plan, kind, include, ngspice, corner) for item, plan, _, _ in jobs_by_cell}
    outcome = Runner(build, jobs).run([deck for decks in rendered.values() for deck in decks] + list(zeros.values()),
                                      kind)
    out.write(outcome.summary() + "\n")
    runs = []
    for item, plan, _, table in jobs_by_cell:
        cell = item.setup.cell
        centre = centres(measured_values(outcome, [zeros[cell]], plan, cell)[0], plan)
        runs.append((item, plan, centre, table, measured_values(outcome, rendered[cell], plan, cell),
                     [*rendered[cell], zeros[cell]]))
    return runs, ngspice


# MC
def mc(cells: list[str], corner: str, flavour: str, kit: Kit, subset: dict, build: Path, jobs: int | None,
       dry_run: bool, samples: int, seed: int, sample: Sample | None = None, out=None) -> int:
    out = out or sys.stdout
    if seed == statistics.REFERENCE_SEED:
        raise StatisticalError(f"seed {seed} belongs to the reference Monte Carlo; give mc another seed")
    done = _sampled("mc", cells, corner, flavour, kit, subset, build, jobs, dry_run, samples, seed, sample,
                    tables=True, unseen=False, out=out)
    if done is None:
        return 0
    runs, ngspice = done
    for item, plan, centre, _, rows, decks in runs:
        figures = {}
        for point in plan.points:
            figures[point.name] = {quantity: spread(np.array([row[f"{point.name}_{quantity}"] for row in rows]),
                                                    centre[point.name][NOMINAL_KEY[quantity]])
                                   for quantity in ("delay", "slew")}
        groups = arrange(item, plan, figures)
        _write(build, sample, corner, "mc", item, {"groups": groups}, decks, ngspice,
               {"seed": seed, "samples": samples}, out)
        _print_worst(out, item.setup.cell, "mc", groups)
    return 0


# SENS
def sens(cells: list[str], corner: str, flavour: str, kit: Kit, subset: dict, build: Path, jobs: int | None,
         dry_run: bool, step: float, sample: Sample | None = None, out=None) -> int:
    out = out or sys.stdout
    if not 0 < step <= 3:
        raise StatisticalError(f"step {step!r} must lie above 0 and at most 3 sigma")
    include, work = prepare(cells, corner, flavour, kit, subset, build)
    plans = [(item, *point_plan(item, sample, tables=True, unseen=True)) for item in work]
    if dry_run:
        print_counts(out, "sens", [(item.setup.cell, deck_count("sens", item, 0), len(plan.points))
                                   for item, plan, _ in plans])
        return 0

    ngspice = ngspice_version()
    for item in work:
        check_rules(item.setup.cell, item.nominal, ngspice)
    rendered = {}
    for item, plan, _ in plans:
        zero = {parameter.name: 0.0 for parameter in item.parameters}
        rendered[item.setup.cell] = [
            (parameter, sign, parameter_deck(item, plan, "sens", include, ngspice, corner,
                                             {**zero, parameter.name: sign * step},
                                             f"sens {parameter.name} {sign * step:+g}"))
            for parameter in item.parameters if parameter.sigma for sign in (1, -1)]
    zeros = {item.setup.cell: zero_deck(item, plan, "sens", include, ngspice, corner) for item, plan, _ in plans}
    outcome = Runner(build, jobs).run([deck for decks in rendered.values() for _, _, deck in decks]
                                      + list(zeros.values()), "sens")
    out.write(outcome.summary() + "\n")
    for item, plan, _ in plans:
        decks = rendered[item.setup.cell]
        values = dict(zip(((parameter.name, sign) for parameter, sign, _ in decks),
                          measured_values(outcome, [deck for _, _, deck in decks], plan, item.setup.cell)))
        centre = measured_values(outcome, [zeros[item.setup.cell]], plan, item.setup.cell)[0]
        figures = {}
        for point in plan.points:
            figures[point.name] = {}
            for quantity in ("delay", "slew"):
                name = f"{point.name}_{quantity}"
                slopes = {parameter.name: ((values[(parameter.name, 1)][name] - values[(parameter.name, -1)][name])
                                           / (2 * step) if parameter.sigma else 0.0)
                          for parameter in item.parameters}
                curvatures = {parameter.name: ((values[(parameter.name, 1)][name] + values[(parameter.name, -1)][name]
                                                - 2 * centre[name]) / (2 * step ** 2) if parameter.sigma else 0.0)
                              for parameter in item.parameters}
                figures[point.name][quantity] = quadrature(slopes, item.parameters, curvatures)
        groups = arrange(item, plan, figures)
        _write(build, sample, corner, "sens", item, {"groups": groups},
               [*(deck for _, _, deck in decks), zeros[item.setup.cell]], ngspice, {"step": step}, out)
        _print_worst(out, item.setup.cell, "sens", groups)
    return 0


def quadrature(slopes: dict[str, float], found: list[statistics.Parameter], curvatures: dict[str, float]) -> dict:
    """Sigma as the root sum of squares of the sensitivities, with its process and mismatch parts apart and the
    part that the kit's own ngspice Monte Carlo draws. The curvatures are carried for the sigma gate and leave
    the sigma linear."""
    parts = {kind: math.sqrt(sum(slopes[parameter.name] ** 2 for parameter in found if parameter.kind == kind))
             for kind in ("process", "mismatch")}
    drawn = math.sqrt(sum(slopes[parameter.name] ** 2 for parameter in found if parameter.ngspice))
    return {"sigma": math.hypot(parts["process"], parts["mismatch"]), "process_sigma": parts["process"],
            "mismatch_sigma": parts["mismatch"], "ngspice_sigma": drawn, "sensitivities": dict(slopes),
            "curvatures": dict(curvatures)}


# REFERENCE
def reference(cells: list[str], corner: str, flavour: str, kit: Kit, subset: dict, build: Path, jobs: int | None,
              dry_run: bool, samples: int, sample: Sample | None = None, out=None) -> int:
    out = out or sys.stdout
    seed = statistics.REFERENCE_SEED
    done = _sampled("reference", cells, corner, flavour, kit, subset, build, jobs, dry_run, samples, seed, sample,
                    tables=False, unseen=True, out=out)
    if done is None:
        return 0
    runs, ngspice = done
    for item, plan, centre, table, rows, decks in runs:
        figures = {point.name: {quantity: {"values": [row[f"{point.name}_{quantity}"] for row in rows],
                                           "nominal": centre[point.name][NOMINAL_KEY[quantity]]}
                                for quantity in ("delay", "slew")}
                   for point in plan.points}
        draws = {parameter.name: [row[parameter.name] for row in table] for parameter in item.parameters}
        _write(build, sample, corner, "reference", item, {"groups": arrange(item, plan, figures), "draws": draws},
               decks, ngspice, {"seed": seed, "samples": samples}, out)
    return 0
