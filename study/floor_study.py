import argparse
import datetime
import json
import math
import sys
import time
from collections import Counter
from dataclasses import dataclass
from pathlib import Path

from numpy.polynomial.hermite_e import hermegauss

from apex_spread import check_linear, kit as kitmodule, linearity, models, netlists, statistical, statistics
from apex_spread.check_linear import ODD_MAX_STEP
from apex_spread.decks import MAX_STEP
from apex_spread.linearity import Steps
from apex_spread.nominal import Plan, ngspice_version, read_nominal
from apex_spread.results import read_cells, results_path
from apex_spread.runner import Runner, read_cache
from apex_spread.plan import check_rules
from apex_spread.store import source_commit

ROOT = Path(__file__).resolve().parent.parent
BUILD = ROOT / "build"
SIX = ROOT / "build" / "six"
SIX_CELLS = ROOT / "study" / "cells_six.txt"
SAMPLE = ROOT / "tests" / "cases" / "ci_sample.json"
REPORT = ROOT / "reports" / "floor_study.md"
CORNER = "tt"
FLAVOUR = "magic"
JOBS = 2                        # the machine's cores are shared
COARSE = "5 ps"                 # residual decks and their floor decks at 4.5 and 5.5 ps
FINE = "1 ps"                   # odd check decks and their floor decks at 0.9 and 1.1 ps
RESOLUTIONS = (COARSE, FINE)
CORES = 8
EARLIER_CLASSES = {"quadratic": 207, "negligible": 61, "departs (odd part)": 9, "departs": 4, "unresolved": 4,
                   "linear": 3}      # result 2d04359331df, before commit 7f83466
HIDDEN_MOVE = 0.01e-12          # s, the move of a point's hidden shift that the report lists
NODE_DECKS = check_linear.QUADRATURE_NODES - 1      # the node at zero is the first round's zero deck

# The pair that earlier runs read as a quartic, first hidden by a per-point F and then departing on its own
QUARTIC = {"table": "fall_transition", "interval": [0, 0], "parameter": "X5/mismatch_z"}
FINER_MAX_STEP = 0.5e-12        # s, the step that the QUARTIC pair is run at once more


class StudyError(Exception):
    pass


@dataclass
class CellRun:
    item: statistical.CellWork
    plan: Plan
    expected: dict
    sens: dict
    slopes: dict                # the sens slopes of each measure
    stored: dict                # the check-linear result of the CI sample
    stored_sha256: str
    steps: Steps
    names: list[str]            # the judged parameters
    chosen: list[str]           # the floor parameters of the default run
    rendered: dict              # the decks with every judged parameter's G decks, keyed as check-linear keys them
    default: dict               # the first-round decks of the default run
    quadrature: list[str]       # the parameters that the default run's second round takes
    nodes: dict                 # their node decks


# COMPARISON
def estimate(pairs: list[dict], chosen: list[str]) -> float:
    """The per-point G of the default run: the largest own G of the chosen parameters."""
    found = [pair for pair in pairs if pair["parameter"] in chosen]
    if len(found) != len(chosen):
        raise StudyError(f"the point has {len(found)} of the {len(chosen)} chosen parameters")
    return max(pair["own_G"] for pair in found)


def figures_only(points: list[dict]) -> list[dict]:
    """Points without the wording of their reasons, which check-linear may change between runs of one result."""
    return [{**point, "reasons": [{key: value for key, value in reason.items() if key != "reason"}
                                  for reason in point["reasons"]]} for point in points]


def unbounded(pairs: list[dict], bound: float) -> list[tuple[str, float, float]]:
    """(parameter, own G, estimate) wherever a pair's own G exceeds the per-point estimate."""
    return [(pair["parameter"], pair["own_G"], bound) for pair in pairs if pair["own_G"] > bound]


# STEP ERROR
def reading(pair: dict, steps: Steps, coarse: bool, fine_floor: bool) -> tuple[str, float]:
    """Class and sigma shift of a pair entry with R(1) at 5 ps (coarse) or 1 ps, and F with or without F_fine."""
    floor = max(pair["F_step"], pair["F_pattern"], *((pair["F_fine"],) if fine_floor else ()))
    figures = linearity.Pair(pair["parameter"], pair["S"], pair["C"], pair["R1"],
                             pair["R2_coarse"] if coarse else pair["R2"], floor, pair["G"], pair["S_odd"])
    return linearity.classify(figures, steps)[0], figures.shift(steps)


def coarse_classes(points: list[dict], steps: Steps) -> Counter:
    """Pair classes on R(1) at 5 ps and F without F_fine, the reading of check-linear before commit 7f83466."""
    return Counter(reading(pair, steps, True, False)[0] for point in points for pair in point["pairs"])


def coarse_departures(cell: str, points: list[dict], steps: Steps) -> list[dict]:
    """Every pair that departs in that reading, with its class on the 1 ps R(1) alone and its class now."""
    found = []
    for point in points:
        for pair in point["pairs"]:
            coarse = reading(pair, steps, True, False)
            if coarse[0] != linearity.DEPARTS:
                continue
            found.append({"table": point["table"], "where": where(point), "parameter": short(pair["parameter"], cell),
                          "coarse": coarse, "fine": reading(pair, steps, False, False),
                          "now": (pair["class"], pair["shift"]), "F_fine": pair["F_fine"],
                          "F_coarse": max(pair["F_step"], pair["F_pattern"])})
    return found


def quartic_index(cell: str, points: list[dict]) -> tuple[int, dict]:
    """The QUARTIC pair's point, by its index among the judged points, and its pair entry."""
    for index, point in enumerate(points):
        if point["table"] == QUARTIC["table"] and point["interval"] == QUARTIC["interval"]:
            entries = {short(pair["parameter"], cell): pair for pair in point["pairs"]}
            if QUARTIC["parameter"] not in entries:
                raise StudyError(f"{cell} judges no {QUARTIC['parameter']} at that point")
            return index, entries[QUARTIC["parameter"]]
    raise StudyError(f"{cell} judges no {QUARTIC['table']} at interval {tuple(QUARTIC['interval'])}")


def quartic_pair(cell: str, points: list[dict], steps: Steps) -> dict:
    """The QUARTIC pair in both readings: R(1) at 5 ps with F of the step and pattern spreads, and check-linear's
    own, R(1) at 1 ps with F_fine in F."""
    index, pair = quartic_index(cell, points)
    point = points[index]
    coarse = reading(pair, steps, True, False)
    return {"parameter": QUARTIC["parameter"], "table": point["table"], "where": where(point), "flagged":
            point["flagged"], "R1": pair["R1"], "R2": pair["R2"], "R2_coarse": pair["R2_coarse"],
            "F": pair["F"], "F_step": pair["F_step"], "F_pattern": pair["F_pattern"], "F_fine": pair["F_fine"],
            "F_coarse": max(pair["F_step"], pair["F_pattern"]), "coarse_class": coarse[0], "coarse_shift": coarse[1],
            "class": pair["class"], "shift": pair["shift"],
            "coarse_departure": abs(pair["R1"] - pair["R2_coarse"] / steps.ratio),
            "departure": abs(pair["R1"] - pair["R2"] / steps.ratio)}


def finer_decks(item: statistical.CellWork, plan: Plan, include, ngspice: str, steps: Steps, name: str) -> dict:
    """The zero deck and ±e1, ±e2 of one parameter at FINER_MAX_STEP, keyed and labelled as check-linear's."""
    zero = {parameter.name: 0.0 for parameter in item.parameters}
    keys = [(None, 0.0, 1, FINER_MAX_STEP)] + [(name, step, sign, FINER_MAX_STEP) for step in (steps.small, steps.large)
                                               for sign in (1, -1)]
    rendered = {}
    for key in keys:
        parameter, step, sign, max_step = key
        values = dict(zero) if parameter is None else {**zero, parameter: sign * step}
        label = f"{check_linear.KIND} {parameter or 'nominal'} {sign * step:+g} max step {max_step * 1e12:g} ps"
        rendered[key] = statistical.parameter_deck(item, plan, check_linear.KIND, include, ngspice, CORNER, values,
                                                   label, max_step)
    return rendered


def finer_figures(pair: dict, values: dict, measure: str, steps: Steps) -> dict:
    """R(e1) and R(e2) at FINER_MAX_STEP against that step's zero deck, judged on the pair's own floors."""
    def even(step):
        return linearity.residual(values[(pair["parameter"], step, 1, FINER_MAX_STEP)][measure],
                                  values[(pair["parameter"], step, -1, FINER_MAX_STEP)][measure],
                                  values[(None, 0.0, 1, FINER_MAX_STEP)][measure])

    figures = linearity.Pair(pair["parameter"], pair["S"], pair["C"], even(steps.small), even(steps.large), pair["F"],
                             pair["G"], pair["S_odd"])
    return {"R1": figures.R1, "R2": figures.R2, "departure": figures.departure(steps),
            "class": linearity.classify(figures, steps)[0], "shift": figures.shift(steps)}


# COST
@dataclass(frozen=True)
class Cost:
    decks: dict[str, int]           # by resolution
    transients: dict[str, int]

    def __add__(self, other: "Cost") -> "Cost":
        return Cost({name: self.decks[name] + other.decks[name] for name in RESOLUTIONS},
                    {name: self.transients[name] + other.transients[name] for name in RESOLUTIONS})

    def core_hours(self, rates: dict[str, "Measured"]) -> float:
        return sum(self.transients[name] * rates[name].per_transient + self.decks[name] * rates[name].per_deck
                   for name in RESOLUTIONS) / 3600


def default_cost(points: int, parameters: int, floor_count: int | None = check_linear.FLOOR_PARAMETERS,
                 quadrature: int = 0) -> Cost:
    """One cell whose decks hold the given number of transients each. A parameter takes 12 decks at 4.5 to 5.5 ps
    and 6 at 1 ps. The residuals add a zero deck at 5 ps and the odd check one at 1 ps, and each varied step a
    zero deck at 4.5 or 5.5 ps and, for each floor parameter, 4 decks at 0.9 or 1.1 ps. A parameter of the second
    round adds its node decks."""
    floors = parameters if floor_count is None else min(floor_count, parameters)
    varied = len(linearity.STEP_SPREAD)
    decks = {COARSE: 8 * parameters + 1 + varied * (2 * parameters + 1),
             FINE: 6 * parameters + 1 + varied * 4 * floors + NODE_DECKS * quadrature}
    return Cost(decks, {name: count * points for name, count in decks.items()})


def per_pair_cost(points: int, parameters: int, quadrature: int = 0) -> Cost:
    return default_cost(points, parameters, None, quadrature)


def total(counts: list["CellCount"], rule) -> Cost:
    costs = [rule(count.points, count.judged, quadrature=count.quadrature) for count in counts]
    return sum(costs[1:], costs[0])


@dataclass(frozen=True)
class CellCount:
    cell: str
    points: int                 # transients a deck
    mismatch: int
    judged: int
    quadrature: int = 0         # parameters of the second round


def cell_counts(build: Path, cells: list[str], kit, process: list[str], quadrature: list[str]) -> list[CellCount]:
    """Every table and unseen point of every group, both edges, from the build's nominal results, and the
    cell's mismatch terms with the given process terms as its judged parameters, of which the second round
    takes those named in quadrature."""
    include = models.generate(kit, CORNER, build.resolve() / "models", write=False)
    counts = []
    for cell in cells:
        result = read_nominal(build, CORNER, FLAVOUR, kit, include, cell)
        subckt = netlists.load(build / "netlists" / FLAVOUR / f"{cell}.sp", cell, FLAVOUR)
        points = sum(2 * (len(group["index_1"]) * len(group["index_2"]) + len(group["unseen"]))
                     for group in result["groups"])
        found = statistics.parameters(include, subckt, cell)
        mismatch = sum(1 for parameter in found if parameter.kind == "mismatch" and parameter.sigma)
        missing = set(process) - {parameter.name for parameter in found if parameter.sigma}
        if missing:
            raise StudyError(f"{cell} lacks the process terms {', '.join(sorted(missing))}")
        judged = {parameter.name for parameter in found if parameter.sigma}
        counts.append(CellCount(cell, points, mismatch, mismatch + len(process),
                                sum(1 for name in quadrature if name in judged)))
    return counts


@dataclass(frozen=True)
class Measured:
    decks: int
    transients: int
    processor: float            # s, summed over the transients
    load: float                 # s, summed over the decks
    time_points: int

    @property
    def per_transient(self) -> float:
        return self.processor / self.transients

    @property
    def per_deck(self) -> float:
        return self.load / self.decks


def resolution(key: tuple) -> str:
    """The deck rules' step that a deck's maximum step varies."""
    bases = ((MAX_STEP, COARSE), (ODD_MAX_STEP, FINE))
    return min(bases, key=lambda base: abs(math.log(key[3] / base[0])))[1]


def measured_cost(build: Path, decks: dict) -> dict[str, Measured]:
    """Worker processor seconds of each transient and load seconds of each deck, from the cache entries."""
    sums = {name: [0, 0, 0.0, 0.0, 0] for name in RESOLUTIONS}
    for key, deck in decks.items():
        entry = read_cache(build / "cache" / f"{deck.sha256}.json", deck)
        if entry is None:
            raise StudyError(f"deck {deck.sha256} ({deck.label}) has no cache entry")
        found = sums[resolution(key)]
        found[0] += 1
        found[1] += len(entry["cpu_seconds"])
        found[2] += sum(entry["cpu_seconds"].values())
        found[3] += entry["load_seconds"]
        found[4] += sum(entry["time_points"].values())
    return {name: Measured(*found) for name, found in sums.items()}


# REPORT
def ps(value: float) -> str:
    return f"{value * 1e12:.4g}"


def picoseconds(values) -> str:
    """Maximum steps in ascending order, as "4.5, 5 and 5.5"."""
    found = [f"{value * 1e12:g}" for value in sorted(values)]
    return ", ".join(found[:-1]) + " and " + found[-1]


def where(point: dict) -> str:
    at = f"interval ({point['interval'][0]},{point['interval'][1]}), " if point["interval"] else ""
    return f"{at}{point['slew'] * 1e12:.4g} ps, {point['load'] * 1e15:.4g} fF"


def short(name: str, cell: str) -> str:
    return name.removeprefix(f"{cell}/")


def cost_row(name: str, cost: Cost, rates: dict[str, Measured]) -> str:
    hours = cost.core_hours(rates)
    return (f"| {name} | {cost.decks[COARSE]:,} + {cost.decks[FINE]:,} | {cost.transients[COARSE]:,} + "
            f"{cost.transients[FINE]:,} | {hours:.3g} | {hours / CORES:.3g} |")


def odd_margin(cells: list[dict]) -> str:
    """How far the pairs that take the estimate in the default run stay from the odd rule's limit on their own G."""
    estimated = sum(cell["pairs"] - cell["chosen_pairs"] for cell in cells)
    cleared = [figure for cell in cells for figure in cell["cleared"]]
    departing = [figure for cell in cells for figure in cell["departing"]]
    text = (f"Of the {estimated} pairs that take the estimate in the default run, the odd rule clears {len(cleared)} "
            f"on their own G")
    if cleared:
        text += (f", at |C(1) − S| + 3G of {ps(max(cleared))} ps at most against the {ps(linearity.ODD_LIMIT)} ps "
                 f"limit")
    if departing:
        text += (f". {len(departing)} depart in their odd part, with |C(1) − S| − 3G of {ps(min(departing))} ps at "
                 f"least")
    unresolved = estimated - len(cleared) - len(departing)
    if unresolved:
        text += f". The odd rule leaves {unresolved} unresolved"
    return text + "."


def second_round(cells: list[dict]) -> str:
    """Which parameters the second round takes on own G against the default run."""
    default = sorted({name for cell in cells for name in cell["quadrature"]})
    own = sorted({name for cell in cells for name in cell["own_quadrature"]})
    if own == default:
        return (f"On own G the second round takes the parameters of the default run "
                f"({', '.join(default) or 'none'}).")
    return (f"On own G the second round takes {', '.join(own) or 'no parameter'}, where the default run takes "
            f"{', '.join(default) or 'none'}.")


def write_report(path: Path, context: dict, cells: list[dict], six: list[CellCount]):
    pairs = sum(cell["pairs"] for cell in cells)
    chosen = sum(cell["chosen_pairs"] for cell in cells)
    misses = [(cell, point, miss) for cell in cells for point, miss in cell["misses"]]
    changed = [(cell, point, pair, old) for cell in cells for point, pair, old in cell["changed"]]
    flags = [(cell, point, new) for cell in cells for point, new in cell["flags"]]
    spread = picoseconds([MAX_STEP, *(factor * MAX_STEP for factor in linearity.STEP_SPREAD)])
    fine_spread = picoseconds([ODD_MAX_STEP, *(factor * ODD_MAX_STEP for factor in linearity.STEP_SPREAD)])
    quartic = context["quartic"]
    finer = quartic["finer"]
    departures = context["departures"]
    reworded = sum(len(cell["reworded"]) for cell in cells)
    quadrature = sorted({name for cell in cells for name in cell["quadrature"]})
    lines = [
        "Generated by study/floor_study.py. Rerun it rather than editing this file.",
        "",
        "# Odd floor of every pair against the per-point estimate",
        "",
        f"The check-linear command judges each pair against two floors taken over the maximum step. R(0.1) is "
        f"taken at {ps(MAX_STEP)} ps against nominal's D0, and R(1) at {ps(ODD_MAX_STEP)} ps against a zero deck "
        f"at that step. F is the largest of three spreads of R(0.1): over {spread} ps (F_step), over the small "
        f"steps (F_pattern), and between {ps(MAX_STEP)} and {ps(ODD_MAX_STEP)} ps (F_fine). G is the spread of "
        f"C(1) − C(0.5) over {fine_spread} ps. Every pair has its own F, from decks that run for every judged "
        f"parameter. The G decks run only for the three parameters of largest sum of S² over the points judged. "
        f"Each of them keeps its own G, and every other pair of a point takes the largest G of the three. A second "
        f"round takes the sigma of every parameter that departs or stays unresolved at some point by "
        f"{check_linear.QUADRATURE_NODES}-node Gauss-Hermite quadrature, on node decks at {ps(ODD_MAX_STEP)} ps.",
        "",
        "We ran the G decks of every judged parameter on the CI sample's check-linear points, reduced them in "
        "memory with check-linear's own functions (as `--floor-parameters all` would, second round included), and "
        "compared each pair's own G with the per-point estimate of the default run. An own G equal to the estimate "
        "counts as bounded.",
        "",
        f"The default run was reproduced from the same decks before any comparison. Its decks are those that the "
        f"check-linear result of the CI sample records, the node decks of {', '.join(quadrature) or 'no parameter'} "
        f"among them, and its points equal that result's points in every value."
        + (f" The result words {reworded} of its reasons as check-linear did before commit 7f83466 (\"its own "
           f"sigma shift\"), so reasons are compared without their text." if reworded else "")
        + " Both reductions give every pair the same F.",
        "",
        "The odd rule cannot pass a pair on too wide a G, because it adds 3G to |C(1) − S| before it clears a pair. "
        "An estimate of G above a pair's own can turn a pair that departs in its odd part into an unresolved one, "
        "but never into a passing one.",
        "",
    ]
    step = [
        "## Step error of the even check",
        "",
        f"Earlier runs of this study read {quartic['parameter']} in {quartic['table']} at {quartic['where']} as a "
        f"quartic. At commit aa073c4 a per-point F hid it, and from commit 1fe9184 on it departed on its own F. "
        f"That case came from the step error of R(1) at {ps(MAX_STEP)} ps. The decks of the current result give "
        f"both readings, and {ps(FINER_MAX_STEP)} ps decks of the pair give a third.",
        "",
        "| Reading | R(0.1) (ps) | R(1) (ps) | R(0.1) − R(1)/100 (ps) | 3F (ps) | Class | Sigma shift (ps) |",
        "| --- | ---: | ---: | ---: | ---: | --- | ---: |",
        f"| R(1) at {ps(MAX_STEP)} ps, F without F_fine | {ps(quartic['R1'])} | {ps(quartic['R2_coarse'])} | "
        f"{ps(quartic['coarse_departure'])} | {ps(3 * quartic['F_coarse'])} | {quartic['coarse_class']} | "
        f"{quartic['coarse_shift'] * 1e12:+.4g} |",
        f"| R(1) at {ps(ODD_MAX_STEP)} ps, F with F_fine (check-linear now) | {ps(quartic['R1'])} | "
        f"{ps(quartic['R2'])} | {ps(quartic['departure'])} | {ps(3 * quartic['F'])} | {quartic['class']} | "
        f"{quartic['shift'] * 1e12:+.4g} |",
        f"| Both at {ps(FINER_MAX_STEP)} ps, on the same F | {ps(finer['R1'])} | {ps(finer['R2'])} | "
        f"{ps(finer['departure'])} | {ps(3 * quartic['F'])} | {finer['class']} | {finer['shift'] * 1e12:+.4g} |",
        "",
        f"R(1) falls by {ps(quartic['R2_coarse'] - quartic['R2'])} ps from {ps(MAX_STEP)} to {ps(ODD_MAX_STEP)} "
        f"ps, while R(0.1) moves by F_fine = {ps(quartic['F_fine'])} ps between the same steps. This pair's "
        f"F_fine lies {'below' if quartic['F_fine'] < quartic['F_coarse'] else 'above'} its F_step of "
        f"{ps(quartic['F_step'])} ps, so "
        + ("F is unchanged and the 1 ps R(1) alone clears the pair. "
           if quartic['F_fine'] < quartic['F_coarse'] else "F_fine widens F as well. ")
        + f"At {ps(FINER_MAX_STEP)} ps R(1) / R(0.1) is {finer['R2'] / finer['R1']:.3g} and R(0.1) lies within "
        f"3F of R(1)/100, so the pair has no quartic there. On the {ps(ODD_MAX_STEP)} ps R(1), R(0.1) still "
        f"departs from R(1)/100 by more than 3F, and check-linear fits a quartic to the pair. Its sigma shift of "
        f"{quartic['shift'] * 1e12:+.3g} ps stays below the {ps(linearity.SHIFT_LIMIT)} ps limit, and the pair is "
        f"classed {quartic['class']}. That departure is of the size of R(0.1)'s own step error, which F does not "
        f"cover: at {ps(FINER_MAX_STEP)} ps R(0.1) lies {ps(finer['R1'] - quartic['R1'])} ps from its "
        f"{ps(MAX_STEP)} ps value.",
        "",
    ]
    coarse, now = context["coarse_classes"], context["classes"]
    same = dict(coarse) == EARLIER_CLASSES
    step += [
        f"Read the same way, the pairs of the current result fall into these classes. With R(1) at {ps(MAX_STEP)} "
        f"ps and F without F_fine they "
        + ("are exactly the classes of result 2d04359331df (Results, Linearity on the CI sample), which "
           "check-linear wrote before commit 7f83466." if same else
           "are not the classes of result 2d04359331df (Results, Linearity on the CI sample)."),
        "",
        f"| Class | R(1) at {ps(MAX_STEP)} ps, F without F_fine | Check-linear now |",
        "| --- | ---: | ---: |",
        *[f"| {name} | {coarse[name]} | {now[name]} |" for name in linearity.CLASSES],
        "",
    ]
    if departures:
        alone = [entry for entry in departures if entry["fine"][0] != linearity.DEPARTS]
        widened = [entry for entry in departures if entry["fine"][0] == linearity.DEPARTS]
        step += [
            f"The {len(departures)} pairs that depart in the first reading are listed below with their class and "
            f"sigma shift in each reading.",
            "",
            f"| Table | Point | Parameter | R(1) at {ps(MAX_STEP)} ps, F without F_fine | R(1) at "
            f"{ps(ODD_MAX_STEP)} ps, F without F_fine | Check-linear now | F without F_fine (ps) | F_fine (ps) |",
            "| --- | --- | --- | --- | --- | --- | ---: | ---: |",
            *[f"| {entry['table']} | {entry['where']} | {entry['parameter']} | "
              + " | ".join(f"{name} ({shift * 1e12:+.3g} ps)" for name, shift in
                           (entry["coarse"], entry["fine"], entry["now"]))
              + f" | {ps(entry['F_coarse'])} | {ps(entry['F_fine'])} |" for entry in departures],
            "",
        ]
        summary = []
        if alone:
            named = "; ".join(f"{entry['parameter']} in {entry['table']} at {entry['where']}" for entry in alone)
            summary.append(f"Of these, {named} {'clears' if len(alone) == 1 else 'clear'} on the "
                           f"{ps(ODD_MAX_STEP)} ps R(1) alone.")
        if widened:
            factors = [entry["F_fine"] / entry["F_coarse"] for entry in widened]
            summary.append(f"The other {len(widened)} still depart on it and pass only because F_fine, "
                           f"{min(factors):.2g} to {max(factors):.2g} times their F without it, widens F.")
        still = [entry for entry in departures if entry["now"][0] == linearity.DEPARTS]
        summary.append(f"{len(still)} of them depart{'s' if len(still) == 1 else ''} now." if still else
                       "None of them departs now.")
        step += [" ".join(summary), ""]
    lines += [
        "## Run",
        "",
        f"* Command: `{context['command']}`",
        f"* Source: commit {context['commit']}, run on {context['date']}",
        f"* ngspice: {context['ngspice']}, {context['jobs']} workers, deck cache build/cache",
        f"* Check-linear result of the CI sample: sha256 {context['result']}, {context['flagged']} of "
        f"{context['points']} points flagged",
        f"* Decks: {context['decks']} ({context['cached']} from the cache, {context['simulated']} simulated, "
        f"{context['failed']} failed), {context['transients']:,} transients, wall time {context['wall']:.0f} s",
        f"* Decks beyond the default run: {context['extra_decks']}, {context['extra_transients']:,} transients "
        f"({context['finer_decks']} of them at {ps(FINER_MAX_STEP)} ps for the step error below)",
        "",
        "## Result",
        "",
        f"The sample holds {context['points']} judged points (delay and transition tables at "
        f"{context['transient_points']} transient points) and {context['judged']} judged parameters, so {pairs} "
        f"pairs. The {context['idle']} process terms that move no judged point ({context['idle_names']}) run no "
        f"deck. The {chosen} pairs of the three chosen parameters are bounded by construction.",
        "",
        "| Floor | Pairs bounded by the estimate | Pairs not bounded |",
        "| --- | ---: | ---: |",
        f"| G | {pairs - len(misses)} of {pairs} | {len(misses)} |",
        "",
    ]
    if misses:
        cell, point, (parameter, own, bound) = max(misses, key=lambda entry: entry[2][1] / entry[2][2]
                                                   if entry[2][2] > 0 else math.inf)
        lines += [
            f"Where the estimate misses, the own G reaches {own / bound:.3g} times the estimate at most "
            f"({short(parameter, cell['cell'])} in {point['table']} at {where(point)}, {ps(own)} ps against "
            f"{ps(bound)} ps).",
            "",
            "Every pair whose own G exceeds the estimate is listed below. The last column gives the pair's class in "
            "the default run and, after the arrow, its class on its own G.",
            "",
            "| Table | Point | Parameter | Own G (ps) | Estimate (ps) | Own / estimate | Class |",
            "| --- | --- | --- | ---: | ---: | ---: | --- |",
        ]
        for cell, point, (parameter, own, bound) in misses:
            pair = next(entry for entry in point["pairs"] if entry["parameter"] == parameter)
            ratio = f"{own / bound:.3g}" if bound > 0 else "no estimate"
            lines.append(f"| {point['table']} | {where(point)} | {short(parameter, cell['cell'])} | {ps(own)} | "
                         f"{ps(bound)} | {ratio} | {pair['default_class']} → {pair['class']} |")
        lines.append("")
    else:
        lines += ["The estimate bounds the own G of every pair.", ""]

    passing = set(linearity.PASSING)
    moves = Counter((old, pair["class"]) for _, _, pair, old in changed)
    worse = [(cell, point, pair, old) for cell, point, pair, old in changed
             if old in passing and pair["class"] not in passing]
    lines += [
        "## Classes on own G",
        "",
        f"Each pair was judged again with its own G in place of the estimate, on the same F. "
        f"{f'{len(changed)} of {pairs} pairs change' if changed else f'None of the {pairs} pairs changes'} class, "
        f"and {f'{len(flags)} of the' if flags else 'none of the'} {context['points']} points "
        f"{'changes' if len(flags) <= 1 else 'change'} flag.",
        "",
        odd_margin(cells),
        "",
        second_round(cells),
        "",
    ]
    moved = [(cell, point, default) for cell in cells for point, default in cell["hidden"]]
    if moved:
        lines += [f"G also enters a point's hidden shift, the sigma shift that the pairs flagging nothing may add "
                  f"together. It flags the point at {ps(linearity.SHIFT_LIMIT)} ps. These points move by "
                  f"{ps(HIDDEN_MOVE)} ps or more:", "",
                  "| Table | Point | Hidden shift, default run (ps) | Hidden shift on own G (ps) | Flagged on own G |",
                  "| --- | --- | ---: | ---: | --- |",
                  *[f"| {point['table']} | {where(point)} | {ps(default)} | {ps(point['hidden_shift'])} | "
                    f"{'yes' if point['flagged'] else 'no'} |" for _, point, default in moved], ""]
    else:
        lines += [f"No point's hidden shift moves by {ps(HIDDEN_MOVE)} ps or more.", ""]
    if changed:
        lines += ["| Class of the default run | Class on own G | Pairs |", "| --- | --- | ---: |",
                  *[f"| {old} | {new} | {count} |"
                    for (old, new), count in sorted(moves.items(), key=lambda item: -item[1])], ""]
        listed = {(cell["cell"], point["table"], where(point), miss[0]) for cell, point, miss in misses}
        lines += ["Every pair that changes class is listed below. A pair marked as not bounded has an own G above "
                  "the estimate.", "",
                  "| Table | Point | Parameter | Default run | Own G | Not bounded |",
                  "| --- | --- | --- | --- | --- | --- |"]
        for cell, point, pair, old in changed:
            missed = (cell["cell"], point["table"], where(point), pair["parameter"]) in listed
            lines.append(f"| {point['table']} | {where(point)} | {short(pair['parameter'], cell['cell'])} | {old} | "
                         f"{pair['class']} | {'yes' if missed else 'no'} |")
        lines.append("")
    if worse:
        lines += ["These pairs pass in the default run and do not pass on their own G:", ""]
        lines += [f"* {point['table']} at {where(point)}, {short(pair['parameter'], cell['cell'])}: {old} in the "
                  f"default run, {pair['class']} on its own G, because {pair['rule']}. Its G is "
                  f"{ps(pair['default_G'])} ps in the default run against {ps(pair['G'])} ps of its own."
                  for cell, point, pair, old in worse]
        lines.append("")
    elif changed:
        lines += ["No pair that passes in the default run fails on its own G.", ""]
    if flags:
        lines += [f"{'This point changes' if len(flags) == 1 else 'These points change'} flag:", ""]
        lines += [f"* {point['table']} at {where(point)}: {'flagged' if new else 'not flagged'} on own G, "
                  f"{'not flagged' if new else 'flagged'} in the default run"
                  + (f" ({'; '.join(short(reason['reason'], cell['cell']) for reason in point['reasons'])})"
                     if new else "") for cell, point, new in flags]
        lines.append("")

    lines += step

    measured = context["measured"]
    nodes = hermegauss(check_linear.QUADRATURE_NODES)[0]
    node_values = [f"±{value:.3g}" for value in sorted(value for value in nodes if value > 0)]
    node_values = ", ".join(node_values[:-1]) + " and " + node_values[-1]
    lines += [
        "## Cost",
        "",
        "A check-linear deck holds every judged point of one cell, so each deck costs one transient a point. "
        "Beyond the two sens decks, a (point, parameter) pair takes 12 transients at 5 ps and 6 at 1 ps. The 12 "
        "are ±0.08, ±0.1, ±0.12 and ±1 at 5 ps and ±0.1 at 4.5 and 5.5 ps, and the 6 are ±0.1, ±0.5 and ±1. "
        "A point takes 2 transients at 5 ps, the zero decks at 4.5 and 5.5 ps, and 1 + 24 at 1 ps, the zero deck "
        "and ±1 and ±0.5 at 0.9 and 1.1 ps for each of the three floor parameters. The second round adds 6 "
        f"transients at 1 ps for each (point, parameter) that it takes, at the nodes {node_values}. A cell of N "
        "points, P judged parameters and Q parameters of the second round runs N·(18P + 27 + 6Q) transients in "
        "18P + 27 + 6Q decks. With G per pair (`--floor-parameters all`) every parameter takes its own 8 decks at "
        "0.9 and 1.1 ps in place of the fixed 24, which gives N·(26P + 3 + 6Q) transients.",
        "",
        f"The rates come from the cache entries of the {context['default_decks']} decks that the check-linear "
        f"result of the CI sample lists (sha256 {context['result']:.12}), the node decks among them, split by the "
        f"maximum step that each deck renders with. Processor time is the worker's time for each transient and "
        f"load time is the worker's start and circuit load, once a deck.",
        "",
        "| Maximum step | Decks | Transients | Processor s a transient | Load s a deck | Time points a transient |",
        "| --- | ---: | ---: | ---: | ---: | ---: |",
        *[f"| {name} ({' / '.join(context['steps'][name])} ps) | {measured[name].decks} | "
          f"{measured[name].transients:,} | {measured[name].per_transient:.4f} | {measured[name].per_deck:.3f} | "
          f"{measured[name].time_points / measured[name].transients:.0f} |" for name in RESOLUTIONS],
        "",
        f"Core-hours below apply these rates, and hours on {CORES} cores assume that the decks spread evenly. "
        "Decks and transients are given as 5 ps + 1 ps, both rounds together. Only the CI sample was simulated, "
        "and the rows of the six study cells are counts at the rates measured there.",
        "",
        "| Case | Decks | Transients | Core-hours | Hours on 8 cores |",
        "| --- | ---: | ---: | ---: | ---: |",
    ]
    sample = [CellCount(cell["cell"], cell["transient_points"], 0, cell["judged"], len(cell["quadrature"]))
              for cell in cells]
    own = [CellCount(cell["cell"], cell["transient_points"], 0, cell["judged"], len(cell["own_quadrature"]))
           for cell in cells]
    first_round = [CellCount(count.cell, count.points, count.mismatch, count.judged) for count in six]
    share = total(six, default_cost).core_hours(measured) - total(first_round, default_cost).core_hours(measured)
    lines += [cost_row("CI sample, default run", total(sample, default_cost), measured),
              cost_row("CI sample, G per pair", total(own, per_pair_cost), measured),
              cost_row("six study cells, default run", total(six, default_cost), measured),
              cost_row("six study cells, G per pair", total(six, per_pair_cost), measured),
              ""]
    assumed = sorted({name for cell in cells for name in cell["quadrature"]})
    lines += [
        f"The six study cells take every table and unseen point of every group, both edges, from the nominal "
        f"results of the six-cell run in build/six. Their judged parameters are assumed to be the mismatch terms "
        f"of the cell's devices and the process terms {' and '.join(context['process'])}. The check-linear result "
        f"of the CI sample lists the other {context['idle']} process terms as moving no judged point, and we "
        f"assume that they move none in any study cell. A cell whose devices those other terms do reach would run "
        f"18 more decks for each of them, or 26 with G per pair. We also assume that the second round takes "
        f"{', '.join(assumed) or 'no parameter'} in every study cell, as it does on the CI sample, and no other "
        f"parameter. Each further parameter that departs or stays unresolved somewhere in a cell adds 6 decks at "
        f"1 ps. The second round's share of the default run is "
        f"{sum(NODE_DECKS * count.quadrature * count.points for count in six):,} transients, {share:.3g} "
        f"core-hours. The per-transient rates are those of the CI sample's points, whose mix of slews and loads "
        f"need not match the full tables.",
        "",
        "| Cell | Transients a deck | Mismatch terms | Judged parameters | Second round |",
        "| --- | ---: | ---: | ---: | ---: |",
        *[f"| {count.cell.removeprefix('sky130_fd_sc_hd__')} | {count.points} | {count.mismatch} | "
          f"{count.judged} | {count.quadrature} |" for count in six],
    ]
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text("\n".join(lines).rstrip() + "\n")


# COMMAND
def main(argv: list[str]) -> int:
    parser = argparse.ArgumentParser(description="the odd floor of every pair against check-linear's per-point "
                                                 "estimate on the CI sample")
    parser.add_argument("-j", "--jobs", type=int, default=JOBS, help=f"worker processes, at most {JOBS}")
    parser.add_argument("--report", type=Path, default=REPORT)
    arguments = parser.parse_args(argv)
    if not 1 <= arguments.jobs <= JOBS:
        parser.error(f"--jobs must lie between 1 and {JOBS}")
    command = " ".join([".venv/bin/python study/floor_study.py", *argv])
    started = time.monotonic()

    # SET-UP
    kit = kitmodule.open_kit("sky130A")
    subset = kitmodule.liberty_subset(kit, CORNER, BUILD / "kit", write=False)
    sample = statistical.read_sample(SAMPLE, check_linear.KIND)
    include, work = statistical.prepare(sample.cells(), CORNER, FLAVOUR, kit, subset, BUILD)
    ngspice = ngspice_version()
    sample_root = BUILD / statistical.SAMPLE_ROOT
    runs = []
    for item in work:
        cell = item.setup.cell
        check_rules(cell, item.nominal, ngspice)
        plan, expected = statistical.point_plan(item, sample, tables=True, unseen=True)
        sens, _ = check_linear.read_sens(sample_root, CORNER, item)
        stored = check_linear.read_check_linear(sample_root, CORNER, cell, item.nominal["provenance"]["inputs"])
        steps = Steps(*stored["options"]["eps"], sens["options"]["step"])
        slopes = check_linear.slopes_at(item, plan, sens)
        names, idle = check_linear.effective(item.parameters, slopes)
        if idle != stored["no_effect"]:
            raise StudyError(f"{cell}: the parameters that move no judged point are no longer those of the "
                             f"check-linear result")
        chosen = check_linear.floor_parameters(names, slopes, stored["options"]["floor_count"])
        if chosen != stored["options"]["floor_parameters"]:
            raise StudyError(f"{cell}: the floor parameters are no longer those of the check-linear result")
        rendered = check_linear.render_decks(item, plan, include, ngspice, CORNER, steps, names,
                                             check_linear.floor_parameters(names, slopes, None), idle)
        default = check_linear.render_decks(item, plan, include, ngspice, CORNER, steps, names, chosen, idle)
        quadrature = stored["options"]["quadrature_parameters"]
        nodes = check_linear.quadrature_decks(item, plan, include, ngspice, CORNER, quadrature)
        if [deck.sha256 for deck in [*default.values(), *nodes.values()]] != stored["provenance"]["decks"]:
            raise StudyError(f"{cell}: the default decks are no longer those of the check-linear result")
        if not set(default) <= set(rendered):
            raise StudyError(f"{cell}: the decks of every parameter do not hold the default decks")
        for decks, count in ((default, len(chosen)), (rendered, len(names))):
            if len(decks) != check_linear.deck_count(len(names), count, len(idle)):
                raise StudyError(f"{cell}: {len(decks)} decks where check-linear counts "
                                 f"{check_linear.deck_count(len(names), count, len(idle))}")
        path = results_path(sample_root, CORNER, check_linear.KIND, cell)
        runs.append(CellRun(item, plan, expected, sens, slopes, stored, json.loads(path.read_text())["sha256"], steps,
                            names, chosen, rendered, default, quadrature, nodes))

    # FIRST ROUND
    first = runs[0]
    finer = finer_decks(first.item, first.plan, include, ngspice, first.steps,
                        f"{first.item.setup.cell}/{QUARTIC['parameter']}")
    decks = [deck for run in runs for deck in [*run.rendered.values(), *run.nodes.values()]] + list(finer.values())
    runner = Runner(BUILD, arguments.jobs)
    outcome = runner.run(decks, "floor study")
    print(outcome.summary())
    if outcome.failures:
        print(outcome.report(), file=sys.stderr)
        return 1

    def values_of(run_outcome, keyed: dict, run: CellRun) -> dict:
        return dict(zip(keyed, statistical.measured_values(run_outcome, list(keyed.values()), run.plan,
                                                           run.item.setup.cell)))

    # SECOND ROUND
    # On own G the second round may take other parameters than the default run's, so their node decks are
    # rendered from the own-G classes, as check-linear renders them.
    second_round = []
    for run in runs:
        values = {**values_of(outcome, run.rendered, run), **values_of(outcome, run.nodes, run)}
        first_round = check_linear.reduce_cell(run.item, run.plan, run.expected, run.slopes, values, run.steps,
                                               run.names, run.names)
        own = check_linear.needs_quadrature(first_round, run.names)
        second_round.append((values, own, check_linear.quadrature_decks(run.item, run.plan, include, ngspice, CORNER,
                                                                        own)))
    nodes = runner.run([deck for _, _, keyed in second_round for deck in keyed.values()
                        if deck.sha256 not in outcome.results], "floor study quadrature")
    print(nodes.summary())
    if nodes.failures:
        print(nodes.report(), file=sys.stderr)
        return 1
    outcome.results.update(nodes.results)

    # REDUCTION
    cells = []
    for run, (values, own, keyed) in zip(runs, second_round):
        cell = run.item.setup.cell
        values.update(values_of(outcome, keyed, run))
        points = check_linear.reduce_cell(run.item, run.plan, run.expected, run.slopes, values, run.steps, run.names,
                                          run.names, own)
        default_round = check_linear.reduce_cell(run.item, run.plan, run.expected, run.slopes, values, run.steps,
                                                 run.names, run.chosen)
        if check_linear.needs_quadrature(default_round, run.names) != run.quadrature:
            raise StudyError(f"{cell}: the default run's first round sends other parameters to the second")
        reproduced = check_linear.reduce_cell(run.item, run.plan, run.expected, run.slopes, values, run.steps,
                                              run.names, run.chosen, run.quadrature)
        if figures_only(reproduced) != figures_only(run.stored["points"]):
            raise StudyError(f"{cell}: the default reduction differs from the check-linear result")
        reworded = [old["reason"] for point, judged in zip(reproduced, run.stored["points"])
                    for new, old in zip(point["reasons"], judged["reasons"]) if new["reason"] != old["reason"]]
        found = {"cell": cell, "pairs": 0, "chosen_pairs": 0, "misses": [], "changed": [], "flags": [],
                 "transient_points": len(run.plan.points), "judged": len(run.names), "cleared": [],
                 "departing": [], "hidden": [], "quadrature": run.quadrature, "own_quadrature": own,
                 "reworded": reworded}
        for point, judged in zip(points, reproduced):
            bound = estimate(point["pairs"], run.chosen)
            if bound != judged["floor"]["G"]:
                raise StudyError(f"{cell}: the estimate differs from the default run's at {where(point)}")
            defaults = {pair["parameter"]: pair for pair in judged["pairs"]}
            for pair in point["pairs"]:
                default = defaults[pair["parameter"]]
                if (pair["F"], pair["F_step"]) != (default["F"], default["F_step"]):
                    raise StudyError(f"{cell}: {pair['parameter']} has another F on its own G at {where(point)}")
                for name in ("class", "G"):
                    pair[f"default_{name}"] = default[name]
                if pair["class"] != pair["default_class"]:
                    found["changed"].append((point, pair, pair["default_class"]))
            if point["flagged"] != judged["flagged"]:
                found["flags"].append((point, point["flagged"]))
            if abs(point["hidden_shift"] - judged["hidden_shift"]) >= HIDDEN_MOVE:
                found["hidden"].append((point, judged["hidden_shift"]))
            for pair in point["pairs"]:
                if pair["parameter"] in run.chosen:
                    continue
                wide = linearity.FLOOR_FACTOR * pair["G"]
                if abs(pair["odd"]) + wide <= linearity.ODD_LIMIT:
                    found["cleared"].append(abs(pair["odd"]) + wide)
                elif abs(pair["odd"]) - wide > linearity.ODD_LIMIT:
                    found["departing"].append(abs(pair["odd"]) - wide)
            found["pairs"] += len(point["pairs"])
            found["chosen_pairs"] += len(run.chosen)
            found["misses"] += [(point, miss) for miss in unbounded(point["pairs"], bound)]
        cells.append(found)

    # STEP ERROR
    cell = first.item.setup.cell
    quartic = quartic_pair(cell, first.stored["points"], first.steps)
    index, pair = quartic_index(cell, first.stored["points"])
    measures = [f"{point.name}_{quantity}" for point in first.plan.points for quantity in check_linear.QUANTITIES]
    quartic["finer"] = finer_figures(pair, values_of(outcome, finer, first), measures[index], first.steps)
    departures = coarse_departures(cell, first.stored["points"], first.steps)
    coarse = coarse_classes(first.stored["points"], first.steps)

    # COST
    stored = first.stored
    process = [entry["name"] for entry in stored["parameters"]
               if entry["kind"] == "process" and entry["sigma"] and entry["name"] not in stored["no_effect"]]
    six = cell_counts(SIX, read_cells(SIX_CELLS, set(subset["cells"])), kit, process, stored["options"][
        "quadrature_parameters"])
    default_keyed = {key: deck for run in runs for key, deck in [*run.default.items(), *run.nodes.items()]}
    measured = measured_cost(BUILD, default_keyed)
    steps_by_resolution = {name: sorted({f"{key[3] * 1e12:g}" for key in default_keyed
                                         if resolution(key) == name}, key=float) for name in RESOLUTIONS}
    default_decks = list(default_keyed.values())
    every = list({deck.sha256: deck for deck in [*decks, *(deck for _, _, keyed in second_round
                                                            for deck in keyed.values())]}.values())
    extra = [deck for deck in every if deck.sha256 not in {known.sha256 for known in default_decks}]
    context = {
        "command": command, "commit": source_commit(), "ngspice": ngspice, "jobs": arguments.jobs,
        "date": datetime.datetime.now(datetime.timezone.utc).strftime("%Y-%m-%d"),
        "result": first.stored_sha256, "decks": len(every), "cached": outcome.cached + nodes.cached,
        "simulated": outcome.simulated + nodes.simulated, "failed": len(outcome.failures) + len(nodes.failures),
        "transients": sum(deck.transients for deck in every),
        "extra_decks": len(extra), "extra_transients": sum(deck.transients for deck in extra),
        "finer_decks": len(finer), "wall": time.monotonic() - started, "measured": measured,
        "steps": steps_by_resolution, "default_decks": len(default_decks), "process": process,
        "idle": len(stored["no_effect"]), "idle_names": ", ".join(stored["no_effect"]),
        "points": sum(len(check_linear.QUANTITIES) * cell["transient_points"] for cell in cells),
        "transient_points": sum(cell["transient_points"] for cell in cells),
        "judged": ", ".join(str(cell["judged"]) for cell in cells), "quartic": quartic, "departures": departures,
        "coarse_classes": coarse, "classes": Counter(pair["class"] for point in stored["points"]
                                                     for pair in point["pairs"]),
        "flagged": sum(point["flagged"] for run in runs for point in run.stored["points"]),
    }
    write_report(arguments.report, context, cells, six)

    for cell in cells:
        print(f"{cell['cell']}: {cell['pairs']} pairs, {cell['pairs'] - len(cell['misses'])} bounded by the "
              f"estimate, {len(cell['changed'])} change class and {len(cell['flags'])} points change flag on "
              f"their own G")
        for point, (parameter, own, bound) in cell["misses"]:
            print(f"  {point['table']} {where(point)} {parameter}: own G {ps(own)} ps, estimate {ps(bound)} ps")
    for name in RESOLUTIONS:
        print(f"{name} decks: {measured[name].per_transient:.4f} s a transient, {measured[name].per_deck:.3f} s "
              f"a deck")
    print(f"wrote {arguments.report}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
