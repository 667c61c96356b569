import argparse
import datetime
import json
import math
import sys
import time
from collections import Counter
from dataclasses import dataclass
from pathlib import Path

from apex_spread import check_linear, kit as kitmodule, linearity, models, netlists, statistical, statistics
from apex_spread.check_linear import ODD_MAX_STEP
from apex_spread.decks import MAX_STEP
from apex_spread.linearity import Steps
from apex_spread.nominal import Plan, ngspice_version, read_nominal
from apex_spread.results import read_cells, results_path
from apex_spread.runner import Runner, read_cache
from apex_spread.second_pass import check_rules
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
HIDDEN_MOVE = 0.01e-12          # s, the move of a point's hidden shift that the report lists

# The pair whose quartic a per-point F hid before commit 1fe9184
QUARTIC = {"table": "fall_transition", "interval": [0, 0], "parameter": "X5/mismatch_z"}


class StudyError(Exception):
    pass


@dataclass
class CellRun:
    item: statistical.CellWork
    plan: Plan
    expected: dict
    sens: dict
    stored: dict                # the check-linear result of the CI sample
    stored_sha256: str
    steps: Steps
    names: list[str]            # the judged parameters
    chosen: list[str]           # the floor parameters of the default run
    rendered: dict              # the decks with every judged parameter's G decks, keyed as check-linear keys them
    default: dict               # the decks of the default run


# COMPARISON
def estimate(pairs: list[dict], chosen: list[str]) -> float:
    """The per-point G of the default run: the largest own G of the chosen parameters."""
    found = [pair for pair in pairs if pair["parameter"] in chosen]
    if len(found) != len(chosen):
        raise StudyError(f"the point has {len(found)} of the {len(chosen)} chosen parameters")
    return max(pair["own_G"] for pair in found)


def unbounded(pairs: list[dict], bound: float) -> list[tuple[str, float, float]]:
    """(parameter, own G, estimate) wherever a pair's own G exceeds the per-point estimate."""
    return [(pair["parameter"], pair["own_G"], bound) for pair in pairs if pair["own_G"] > bound]


def quartic_pair(cell: str, points: list[dict], chosen: list[str], steps: Steps) -> dict:
    """The figures of the QUARTIC pair, and its class on the largest F_step of the chosen parameters at its point
    (the per-point F that check-linear took before commit 1fe9184)."""
    point = next((point for point in points if point["table"] == QUARTIC["table"]
                  and point["interval"] == QUARTIC["interval"]), None)
    if point is None:
        raise StudyError(f"{cell} judges no {QUARTIC['table']} at interval {tuple(QUARTIC['interval'])}")
    entries = {short(pair["parameter"], cell): pair for pair in point["pairs"]}
    pair = entries[QUARTIC["parameter"]]
    bound = max(entry["F_step"] for entry in point["pairs"] if entry["parameter"] in chosen)
    figures = linearity.Pair(pair["parameter"], pair["S"], pair["C"], pair["R1"], pair["R2"],
                             max(bound, pair["F_pattern"]), pair["G"], pair["S_odd"])
    return {"parameter": QUARTIC["parameter"], "table": point["table"], "where": where(point), "F": pair["F"],
            "estimate": bound, "estimate_class": linearity.classify(figures, steps)[0], "class": pair["class"],
            "shift": pair["shift"], "flagged": point["flagged"]}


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


def default_cost(points: int, parameters: int, floor_count: int | None = check_linear.FLOOR_PARAMETERS) -> Cost:
    """One cell whose decks hold the given number of transients each. A parameter takes 12 decks at 4.5 to 5.5 ps
    and 4 at 1 ps. Each varied step adds a zero deck at 4.5 or 5.5 ps and, for each floor parameter, 4 decks at
    0.9 or 1.1 ps."""
    floors = parameters if floor_count is None else min(floor_count, parameters)
    varied = len(linearity.STEP_SPREAD)
    decks = {COARSE: 8 * parameters + varied * (2 * parameters + 1), FINE: 4 * parameters + varied * 4 * floors}
    return Cost(decks, {name: count * points for name, count in decks.items()})


def per_pair_cost(points: int, parameters: int) -> Cost:
    return default_cost(points, parameters, None)


def total(counts: list["CellCount"], rule) -> Cost:
    costs = [rule(count.points, count.judged) for count in counts]
    return sum(costs[1:], costs[0])


@dataclass(frozen=True)
class CellCount:
    cell: str
    points: int                 # transients a deck
    mismatch: int
    judged: int


def cell_counts(build: Path, cells: list[str], kit, process: list[str]) -> list[CellCount]:
    """Every table and unseen point of every group, both edges, from the build's nominal results, and the
    cell's mismatch terms with the given process terms as its judged parameters."""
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
        counts.append(CellCount(cell, points, mismatch, mismatch + len(process)))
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


def write_report(path: Path, context: dict, cells: list[dict], six: list[CellCount]):
    pairs = sum(cell["pairs"] for cell in cells)
    chosen = sum(cell["chosen_pairs"] for cell in cells)
    misses = [(cell, point, miss) for cell in cells for point, miss in cell["misses"]]
    changed = [(cell, point, pair, old) for cell in cells for point, pair, old in cell["changed"]]
    flags = [(cell, point, new) for cell in cells for point, new in cell["flags"]]
    varied = picoseconds(factor * MAX_STEP for factor in linearity.STEP_SPREAD)
    spread = picoseconds([MAX_STEP, *(factor * MAX_STEP for factor in linearity.STEP_SPREAD)])
    fine_spread = picoseconds([ODD_MAX_STEP, *(factor * ODD_MAX_STEP for factor in linearity.STEP_SPREAD)])
    quartic = context["quartic"]
    lines = [
        "Generated by study/floor_study.py. Rerun it rather than editing this file.",
        "",
        "# Odd floor of every pair against the per-point estimate",
        "",
        f"The check-linear command judges each pair against two floors taken over the maximum step. F is the "
        f"spread of R(0.1) over {spread} ps, with the pair's spread over the small steps as a lower bound. G is "
        f"the spread of C(1) − C(0.5) over {fine_spread} ps. Every pair has its own F, from decks at ±0.1 at "
        f"{varied} ps that run for every judged parameter. The G decks run only for the three parameters of "
        f"largest sum of S² over the points judged. Each of them keeps its own G, and every other pair of a point "
        f"takes the largest G of the three.",
        "",
        "We ran the G decks of every judged parameter on the CI sample's check-linear points, reduced them in "
        "memory with check-linear's own functions (as `--floor-parameters all` would), and compared each pair's "
        "own G with the per-point estimate of the default run. An own G equal to the estimate counts as bounded.",
        "",
        "The default run was reproduced from the same decks before any comparison. Its decks are those that the "
        "check-linear result of the CI sample records, and its points equal that result's points in every value. "
        "Both reductions give every pair the same F.",
        "",
        "## Why F is no longer estimated",
        "",
        "Every pair has had its own F since commit 1fe9184. Before that, F was taken from the three floor parameters "
        "like G, and the previous run of this study (commit aa073c4, check-linear result b761a877f7d0) showed "
        f"that an estimate above a pair's own F can hide a quartic. The even rule reads a residual as quadratic "
        f"wherever R(0.1) departs from R(1)/100 by no more than 3F, so a wide F passes a departure. In that run "
        f"{quartic['parameter']} in {quartic['table']} at {quartic['where']} was classed negligible on the "
        f"estimate, while on its own F it departs.",
        "",
        f"The same pair in this run has its own F of {ps(quartic['F'])} ps, while the largest F_step of the three "
        f"floor parameters at that point is {ps(quartic['estimate'])} ps. Judged on that estimate it is "
        f"classed {quartic['estimate_class']}. On its own F it is classed {quartic['class']}, with a sigma shift "
        f"of {quartic['shift'] * 1e12:+.4g} ps, and the point is "
        f"{'flagged' if quartic['flagged'] else 'not flagged'}.",
        "",
        "The odd rule has no such gap, because it adds 3G to |C(1) − S| before it clears a pair. An estimate of G "
        "above a pair's own can turn a pair that departs in its odd part into an unresolved one, but never into "
        "a passing one.",
        "",
        "## Run",
        "",
        f"* Command: `{context['command']}`",
        f"* Source: commit {context['commit']}, run on {context['date']}",
        f"* ngspice: {context['ngspice']}, {context['jobs']} workers, deck cache build/cache",
        f"* Check-linear result of the CI sample: sha256 {context['result']}, {context['flagged']} of "
        f"{context['points']} points flagged",
        f"* Decks: {context['decks']} ({context['cached']} from the cache, {context['simulated']} simulated, "
        f"{context['failed']} failed), {context['transients']:,} transients, wall time {context['wall']:.0f} s",
        f"* Decks beyond the default run: {context['extra_decks']}, {context['extra_transients']:,} transients",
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

    measured = context["measured"]
    lines += [
        "## Cost",
        "",
        "A check-linear deck holds every judged point of one cell, so each deck costs one transient a point. "
        "Beyond the two sens decks, a (point, parameter) pair takes 12 transients at 5 ps and 4 at 1 ps. The "
        "12 are ±0.08, ±0.1, ±0.12 and ±1 at 5 ps and ±0.1 at 4.5 and 5.5 ps for F, and the 4 are ±1 and ±0.5. "
        "A point takes 2 transients at 5 ps, the zero decks at 4.5 and 5.5 ps, and 24 at 1 ps, which are ±1 and "
        "±0.5 at 0.9 and 1.1 ps for each of the three floor parameters. A cell of N points and P judged "
        "parameters runs N·(16P + 26) transients in 16P + 26 decks. With G per pair (`--floor-parameters all`) "
        "every parameter takes its own 8 decks at 0.9 and 1.1 ps in place of the fixed 24, which gives "
        "N·(24P + 2) transients in 24P + 2 decks.",
        "",
        f"The rates come from the cache entries of the {context['default_decks']} decks that the check-linear "
        f"result of the CI sample lists (sha256 {context['result']:.12}), split by the maximum step that each "
        f"deck renders with. Processor time is the worker's time for each transient and load time is the "
        f"worker's start and circuit load, once a deck.",
        "",
        "| Maximum step | Decks | Transients | Processor s a transient | Load s a deck | Time points a transient |",
        "| --- | ---: | ---: | ---: | ---: | ---: |",
        *[f"| {name} ({' / '.join(context['steps'][name])} ps) | {measured[name].decks} | "
          f"{measured[name].transients:,} | {measured[name].per_transient:.4f} | {measured[name].per_deck:.3f} | "
          f"{measured[name].time_points / measured[name].transients:.0f} |" for name in RESOLUTIONS],
        "",
        f"Core-hours below apply these rates, and hours on {CORES} cores assume that the decks spread evenly. "
        "Decks and transients are given as 5 ps + 1 ps. Only the CI sample was simulated, and the rows of the "
        "six study cells are counts at the rates measured there.",
        "",
        "| Case | Decks | Transients | Core-hours | Hours on 8 cores |",
        "| --- | ---: | ---: | ---: | ---: |",
    ]
    sample = [CellCount(cell["cell"], cell["transient_points"], 0, cell["judged"]) for cell in cells]
    lines += [cost_row("CI sample, default run", total(sample, default_cost), measured),
              cost_row("CI sample, G per pair", total(sample, per_pair_cost), measured),
              cost_row("six study cells, default run", total(six, default_cost), measured),
              cost_row("six study cells, G per pair", total(six, per_pair_cost), measured),
              ""]
    lines += [
        f"The six study cells take every table and unseen point of every group, both edges, from the nominal "
        f"results of the six-cell run in build/six. Their judged parameters are assumed to be the mismatch terms "
        f"of the cell's devices and the process terms {' and '.join(context['process'])}. The check-linear result "
        f"of the CI sample lists the other {context['idle']} process terms as moving no judged point, and we "
        f"assume that they move none in any study cell. A cell whose devices those other terms do reach would run "
        f"16 more decks for each of them, or 24 with G per pair. The per-transient rates are those of the CI "
        f"sample's points, whose mix of slews and loads need not match the full tables.",
        "",
        "| Cell | Transients a deck | Mismatch terms | Judged parameters |",
        "| --- | ---: | ---: | ---: |",
        *[f"| {count.cell.removeprefix('sky130_fd_sc_hd__')} | {count.points} | {count.mismatch} | "
          f"{count.judged} |" for count in six],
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
        plan, expected = statistical._plan(item, sample, tables=True, unseen=True)
        sens, _ = check_linear.read_sens(sample_root, CORNER, item)
        second, _ = check_linear.read_second_pass(BUILD, CORNER, item)
        check_linear.check_second_pass(item, plan, second)
        stored = check_linear.read_check_linear(sample_root, CORNER, cell, item.nominal["provenance"]["inputs"])
        steps = Steps(*stored["options"]["eps"], sens["options"]["step"])
        slopes = check_linear._sens_at(item, plan, sens)
        names, idle = check_linear.effective(item.parameters, slopes)
        if idle != stored["no_effect"]:
            raise StudyError(f"{cell}: the parameters that move no judged point are no longer those of the "
                             f"check-linear result")
        chosen = check_linear.floor_parameters(names, slopes, stored["options"]["floor_count"])
        if chosen != stored["options"]["floor_parameters"]:
            raise StudyError(f"{cell}: the floor parameters are no longer those of the check-linear result")
        rendered = check_linear._decks(item, plan, include, ngspice, CORNER, steps, names,
                                       check_linear.floor_parameters(names, slopes, None))
        default = check_linear._decks(item, plan, include, ngspice, CORNER, steps, names, chosen)
        if [deck.sha256 for deck in default.values()] != stored["provenance"]["decks"]:
            raise StudyError(f"{cell}: the default decks are no longer those of the check-linear result")
        if not set(default) <= set(rendered):
            raise StudyError(f"{cell}: the decks of every parameter do not hold the default decks")
        for decks, count in ((default, len(chosen)), (rendered, len(names))):
            if len(decks) != check_linear.deck_count(len(names), count):
                raise StudyError(f"{cell}: {len(decks)} decks where check-linear counts "
                                 f"{check_linear.deck_count(len(names), count)}")
        path = results_path(sample_root, CORNER, check_linear.KIND, cell)
        runs.append(CellRun(item, plan, expected, sens, stored, json.loads(path.read_text())["sha256"], steps,
                            names, chosen, rendered, default))

    decks = [deck for run in runs for deck in run.rendered.values()]
    outcome = Runner(BUILD, arguments.jobs).run(decks, "floor study")
    print(outcome.summary())
    if outcome.failures:
        print(outcome.report(), file=sys.stderr)
        return 1

    # REDUCTION
    cells = []
    for run in runs:
        cell = run.item.setup.cell
        values = dict(zip(run.rendered, statistical._point_values(outcome, list(run.rendered.values()), run.plan,
                                                                  cell)))
        points = check_linear.reduce_cell(run.item, run.plan, run.expected, run.sens, values, run.steps, run.names,
                                          run.names)
        reproduced = check_linear.reduce_cell(run.item, run.plan, run.expected, run.sens, values, run.steps,
                                              run.names, run.chosen)
        if reproduced != run.stored["points"]:
            raise StudyError(f"{cell}: the default reduction differs from the check-linear result")
        found = {"cell": cell, "pairs": 0, "chosen_pairs": 0, "misses": [], "changed": [], "flags": [],
                 "transient_points": len(run.plan.points), "judged": len(run.names), "cleared": [],
                 "departing": [], "hidden": []}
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
    quartic = quartic_pair(runs[0].item.setup.cell, runs[0].stored["points"], runs[0].chosen, runs[0].steps)

    # COST
    stored = runs[0].stored
    process = [entry["name"] for entry in stored["parameters"]
               if entry["kind"] == "process" and entry["sigma"] and entry["name"] not in stored["no_effect"]]
    six = cell_counts(SIX, read_cells(SIX_CELLS, set(subset["cells"])), kit, process)
    default_keyed = {key: deck for run in runs for key, deck in run.default.items()}
    measured = measured_cost(BUILD, default_keyed)
    steps_by_resolution = {name: sorted({f"{key[3] * 1e12:g}" for key in default_keyed
                                         if resolution(key) == name}, key=float) for name in RESOLUTIONS}
    default_decks = list(default_keyed.values())
    extra = [deck for deck in decks if deck.sha256 not in {known.sha256 for known in default_decks}]
    context = {
        "command": command, "commit": source_commit(), "ngspice": ngspice, "jobs": arguments.jobs,
        "date": datetime.datetime.now(datetime.timezone.utc).strftime("%Y-%m-%d"),
        "result": runs[0].stored_sha256, "decks": len(decks), "cached": outcome.cached, "simulated": outcome.simulated,
        "failed": len(outcome.failures), "transients": sum(deck.transients for deck in decks),
        "extra_decks": len(extra), "extra_transients": sum(deck.transients for deck in extra),
        "wall": time.monotonic() - started, "measured": measured, "steps": steps_by_resolution,
        "default_decks": len(default_decks), "process": process,
        "idle": len(stored["no_effect"]), "idle_names": ", ".join(stored["no_effect"]),
        "points": sum(len(check_linear.QUANTITIES) * cell["transient_points"] for cell in cells),
        "transient_points": sum(cell["transient_points"] for cell in cells),
        "judged": ", ".join(str(cell["judged"]) for cell in cells), "quartic": quartic,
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
