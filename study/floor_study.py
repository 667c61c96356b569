import argparse
import datetime
import json
import math
import subprocess
import sys
import time
from collections import Counter
from dataclasses import dataclass
from pathlib import Path

from apex_spread import check_linear, kit as kitmodule, linearity, models, netlists, statistical, statistics
from apex_spread.linearity import Pair, Steps
from apex_spread.nominal import Plan, ngspice_version, read_nominal
from apex_spread.results import read_cells, results_path
from apex_spread.runner import Runner
from apex_spread.second_pass import check_rules

ROOT = Path(__file__).resolve().parent.parent
BUILD = ROOT / "build"
SIX = ROOT / "build" / "six"
SIX_CELLS = ROOT / "study" / "cells_six.txt"
LIBRARY_CELLS = ROOT / "cells.txt"
SAMPLE = ROOT / "tests" / "cases" / "ci_sample.json"
REPORT = ROOT / "reports" / "floor_study.md"
CORNER = "tt"
FLAVOUR = "magic"
JOBS = 2                        # the machine's cores are shared
FLOORS = ("F_step", "G")
TRANSIENT_SECONDS = 0.045       # one core, per transient
DECK_SECONDS = 0.45             # one core, per deck: worker start and circuit load
CORES = 8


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
    chosen: list[str]           # the floor parameters of the default run
    everyone: list[str]
    rendered: dict              # the decks of every parameter's floors, keyed as check-linear keys them
    default: dict               # the decks of the default run


# COMPARISON
def estimate(pairs: list[dict], chosen: list[str]) -> dict[str, float]:
    """The per-point floors of the default run: the largest own floors of the chosen parameters."""
    found = [pair for pair in pairs if pair["parameter"] in chosen]
    if len(found) != len(chosen):
        raise StudyError(f"the point has {len(found)} of the {len(chosen)} chosen parameters")
    return {name: max(pair[f"own_{name}"] for pair in found) for name in FLOORS}


def unbounded(pairs: list[dict], bound: dict[str, float]) -> list[tuple[str, str, float, float]]:
    """(parameter, floor, own, estimate) wherever a pair's own step-varied floor exceeds the per-point estimate."""
    return [(pair["parameter"], name, pair[f"own_{name}"], bound[name])
            for pair in pairs for name in FLOORS if pair[f"own_{name}"] > bound[name]]


def own_pair(pair: dict) -> Pair:
    """The pair judged on its own floors, with the residual pattern kept in F as check-linear keeps it."""
    return Pair(pair["parameter"], pair["S"], pair["C"], pair["R1"], pair["R2"],
                max(pair["own_F_step"], pair["F_pattern"]), pair["own_G"])


# COST
@dataclass(frozen=True)
class Cost:
    decks: int
    transients: int

    @property
    def core_hours(self) -> float:
        return (self.transients * TRANSIENT_SECONDS + self.decks * DECK_SECONDS) / 3600


def default_cost(points: int, parameters: int, floor_count: int = check_linear.FLOOR_PARAMETERS) -> Cost:
    """One cell: 8 decks a parameter at the 5 ps step, and 2·(1 + 6·3) at the varied steps."""
    decks = 8 * parameters + 2 * (1 + 6 * min(floor_count, parameters))
    return Cost(decks, decks * points)


def per_pair_cost(points: int, parameters: int) -> Cost:
    """One cell with the floor decks of every parameter: 8 + 12 decks a parameter and the 2 zero decks."""
    decks = 20 * parameters + 2
    return Cost(decks, decks * points)


def cell_counts(build: Path, cells: list[str], kit) -> list[tuple[str, int, int]]:
    """(cell, transients a deck, parameters of nonzero sigma) over every table and unseen point of every group,
    both edges, read from the build's nominal results and netlists without extracting again."""
    include = models.generate(kit, CORNER, build.resolve() / "models", write=False)
    counts = []
    for cell in cells:
        result = read_nominal(build, CORNER, FLAVOUR, kit, include, cell)
        subckt = netlists.load(build / "netlists" / FLAVOUR / f"{cell}.sp", cell, FLAVOUR)
        points = sum(2 * (len(group["index_1"]) * len(group["index_2"]) + len(group["unseen"]))
                     for group in result["groups"])
        found = statistics.parameters(include, subckt, cell)
        counts.append((cell, points, sum(1 for parameter in found if parameter.sigma)))
    return counts


def total(counts: list[tuple[str, int, int]], rule) -> Cost:
    costs = [rule(points, parameters) for _, points, parameters in counts]
    return Cost(sum(cost.decks for cost in costs), sum(cost.transients for cost in costs))


def measured_cost(outcome, decks: list) -> tuple[float, float]:
    """Mean worker processor seconds a transient and load seconds a deck, from the worker results."""
    seconds = transients = load = 0.0
    for deck in decks:
        result = outcome.results[deck.sha256]
        seconds += sum(result["cpu_seconds"].values())
        transients += len(result["cpu_seconds"])
        load += result["load_seconds"]
    return seconds / transients, load / len(decks)


# REPORT
def ps(value: float) -> str:
    return f"{value * 1e12:.4g}"


def where(point: dict) -> str:
    at = f"interval ({point['interval'][0]},{point['interval'][1]}), " if point["interval"] else ""
    return f"{at}{point['slew'] * 1e12:.4g} ps, {point['load'] * 1e15:.4g} fF"


def short(name: str, cell: str) -> str:
    return name.removeprefix(f"{cell}/")


def cost_row(name: str, cost: Cost) -> str:
    return (f"| {name} | {cost.decks:,} | {cost.transients:,} | {cost.core_hours:.3g} | "
            f"{cost.core_hours / CORES:.3g} |")


def write_report(path: Path, context: dict, cells: list[dict], library: list[tuple[str, int, int]] | None,
                 six: list[tuple[str, int, int]] | None):
    pairs = sum(cell["pairs"] for cell in cells)
    chosen = sum(cell["chosen_pairs"] for cell in cells)
    misses = [(cell, point, miss) for cell in cells for point, miss in cell["misses"]]
    pairs_missed = {(cell["cell"], point["table"], where(point), miss[0]) for cell, point, miss in misses}
    by_floor = {name: sum(1 for _, _, miss in misses if miss[1] == name) for name in FLOORS}
    changed = [(cell, point, pair, old) for cell in cells for point, pair, old in cell["changed"]]
    flags = [(cell, point, new) for cell in cells for point, new in cell["flags"]]
    lines = [
        "Generated by study/floor_study.py. Rerun it rather than editing this file.",
        "",
        "# Step-varied floors of every pair against the per-point estimate",
        "",
        "The check-linear command varies the maximum step to 4.5 and 5.5 ps for only the three parameters of "
        "largest sum of S² over the points judged, and gives every pair of a point the largest of their "
        "step-varied floors: F_step, the spread of R(0.1), and G, the spread of C(1) − S, each over the maximum "
        "steps of 4.5, 5 and 5.5 ps. We ran the floor decks of every parameter on the CI sample's check-linear "
        "points, reduced them in memory with check-linear's own functions, and compared each pair's own F_step "
        "and G with the per-point estimate of the default run. An own floor equal to the estimate counts as "
        "bounded.",
        "",
        "The default run was reproduced from the same decks before any comparison. Its decks are those that the "
        "check-linear result of the CI sample records, and its points equal that result's points in every "
        "value.",
        "",
        "## Run",
        "",
        f"* Command: `{context['command']}`",
        f"* Source: commit {context['commit']}, run on {context['date']}",
        f"* ngspice: {context['ngspice']}, {context['jobs']} workers, deck cache build/cache",
        f"* Check-linear result of the CI sample: sha256 {context['result']}",
        f"* Decks: {context['decks']} ({context['cached']} from the cache, {context['simulated']} simulated, "
        f"{context['failed']} failed), {context['transients']:,} transients, wall time {context['wall']:.0f} s",
        f"* Decks beyond the default run: {context['extra_decks']}, {context['extra_transients']:,} transients",
        "",
        "## Result",
        "",
        f"The sample holds {context['points']} judged points (delay and transition tables at "
        f"{context['transient_points']} transient points) and {context['parameters']} parameters, so "
        f"{pairs} pairs. The {chosen} pairs of the three chosen parameters are bounded by construction.",
        "",
        "| Floor | Pairs bounded by the estimate | Pairs not bounded |",
        "| --- | ---: | ---: |",
        *[f"| {name} | {pairs - by_floor[name]} of {pairs} | {by_floor[name]} |" for name in FLOORS],
        f"| both | {pairs - len(pairs_missed)} of {pairs} | {len(pairs_missed)} |",
        "",
    ]
    if misses:
        cell, point, (parameter, name, own, bound) = max(misses, key=lambda entry: entry[2][2] / entry[2][3]
                                                         if entry[2][3] > 0 else math.inf)
        lines += [
            f"Where the estimate misses, the own floor reaches {own / bound:.3g} times the estimate at most "
            f"({name} of {short(parameter, cell['cell'])} in {point['table']} at {where(point)}, {ps(own)} ps "
            f"against {ps(bound)} ps).",
            "",
            "Every pair whose own floor exceeds the estimate is listed below. The last column gives the pair's "
            "class in the default run and, after the arrow, its class on its own floors.",
            "",
            "| Table | Point | Parameter | Floor | Own (ps) | Estimate (ps) | Own / estimate | Class |",
            "| --- | --- | --- | --- | ---: | ---: | ---: | --- |",
        ]
        for cell, point, (parameter, name, own, bound) in misses:
            pair = next(entry for entry in point["pairs"] if entry["parameter"] == parameter)
            ratio = f"{own / bound:.3g}" if bound > 0 else "no estimate"
            lines.append(f"| {point['table']} | {where(point)} | {short(parameter, cell['cell'])} | {name} | "
                         f"{ps(own)} | {ps(bound)} | {ratio} | {pair['default_class']} → {pair['own_class']} |")
        lines.append("")
    passing = set(linearity.PASSING)
    moves = Counter((old, pair["own_class"]) for _, _, pair, old in changed)
    worse = [(cell, point, pair, old) for cell, point, pair, old in changed
             if old in passing and pair["own_class"] not in passing]
    lines += [
        "## Classes on own floors",
        "",
        f"Each pair was judged again with its own floors in place of the estimate, with F keeping its residual "
        f"pattern term. {len(changed)} of {pairs} pairs change class, and {len(flags)} of {context['points']} "
        f"points change flag.",
        "",
        "| Class of the default run | Class on own floors | Pairs |",
        "| --- | --- | ---: |",
        *[f"| {old} | {new} | {count} |" for (old, new), count in sorted(moves.items(), key=lambda item: -item[1])],
        "",
    ]
    if worse:
        lines += ["These pairs pass in the default run and do not pass on their own floors:", ""]
        lines += [f"* {point['table']} at {where(point)}, {short(pair['parameter'], cell['cell'])}: "
                  f"{old} in the default run, {pair['own_class']} on its own floors, because "
                  f"{pair['own_rule']}" for cell, point, pair, old in worse]
        lines.append("")
        listed = {(point["table"], where(point), miss[0]) for _, point, miss in misses}
        hidden = [pair for _, point, pair, _ in worse
                  if (point["table"], where(point), pair["parameter"]) not in listed]
        if hidden:
            lines += [f"The first class rule subtracts 3G from |C(1) − S|, so an estimate above a pair's own odd "
                      f"floor can hide an odd departure. The estimate bounds both own floors of {len(hidden)} of "
                      f"these {len(worse)} pairs.", ""]
    if flags:
        lines += [f"* {point['table']} at {where(point)}: {'flagged' if new else 'not flagged'} on own floors, "
                  f"{'not flagged' if new else 'flagged'} in the default run" for _, point, new in flags]
        lines.append("")

    lines += [
        "## Cost",
        "",
        "A check-linear deck holds every judged point of one cell, so each deck costs one transient a point. "
        "Beyond the two sens decks, a (point, parameter) pair takes 8 transients (±0.08, ±0.1, ±0.12 and ±1 at "
        "the 5 ps step). A point takes 2·(1 + 6·3) = 38 more at the two varied steps (a zero deck and ±0.1, ±1 "
        "and ±0.5 of three parameters). Floor decks for every pair instead take 8 + 12 = 20 transients a pair and "
        "2 a point for the zero decks. A cell of N points and P parameters therefore runs N·(8P + 38) "
        "transients in 8P + 38 decks, or N·(20P + 2) transients in 20P + 2 decks with floors per pair.",
        "",
        f"Core time is taken at {TRANSIENT_SECONDS} s a transient and {DECK_SECONDS} s a deck. The worker results "
        f"of the {context['default_decks']} decks of the default run, which the check-linear run of the CI sample "
        f"wrote to the cache, give {context['measured'][0]:.3f} s a transient (worker processor time) and "
        f"{context['measured'][1]:.3f} s a deck (worker start and circuit load). Hours on {CORES} cores assume "
        f"that the decks spread evenly.",
        "",
        "| Case | Decks | Transients | Core-hours | Hours on 8 cores |",
        "| --- | ---: | ---: | ---: | ---: |",
    ]
    sample = [(cell["cell"], cell["transient_points"], cell["parameters"]) for cell in cells]
    lines += [cost_row("CI sample, default run", total(sample, default_cost)),
              cost_row("CI sample, floors per pair", total(sample, per_pair_cost))]
    if six is not None:
        lines += [cost_row("six study cells, default run", total(six, default_cost)),
                  cost_row("six study cells, floors per pair", total(six, per_pair_cost))]
    if library is not None:
        lines += [cost_row("cells.txt, default run", total(library, default_cost)),
                  cost_row("cells.txt, floors per pair", total(library, per_pair_cost))]
    lines.append("")
    if six is None:
        lines += ["The full-study cost of the six study cells was not computed, because build/six holds no nominal "
                  "results. The cells.txt rows take every table and unseen point of every group of the library "
                  "cells, both edges, from the nominal results in build.", ""]
    lines += ["| Cell | Transients a deck | Parameters |", "| --- | ---: | ---: |"]
    for name, counts in (("six study cells", six), ("cells.txt", library)):
        for cell, points, parameters in counts or []:
            lines.append(f"| {cell.removeprefix('sky130_fd_sc_hd__')} ({name}) | {points} | {parameters} |")
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text("\n".join(lines).rstrip() + "\n")


# COMMAND
def commit() -> str:
    """The commit, with the product files that differ from it in the working tree."""
    def git(*arguments: str) -> str:
        return subprocess.run(["git", *arguments], cwd=ROOT, capture_output=True, text=True).stdout

    changed = git("status", "--porcelain", "--", "apex_spread", "decks").splitlines()
    source = git("rev-parse", "--short", "HEAD").strip() or "unknown"
    if changed:
        source += " with uncommitted changes to " + ", ".join(line[3:] for line in changed)
    return source


def main(argv: list[str]) -> int:
    parser = argparse.ArgumentParser(description="per-pair step-varied floors against check-linear's per-point "
                                                 "estimate on the CI sample")
    parser.add_argument("-j", "--jobs", type=int, default=JOBS, help=f"worker processes, at most {JOBS}")
    parser.add_argument("--report", type=Path, default=REPORT)
    arguments = parser.parse_args(argv)
    if not 1 <= arguments.jobs <= JOBS:
        parser.error(f"--jobs must lie between 1 and {JOBS}")
    command = " ".join([".venv/bin/python study/floor_study.py", *argv])
    started = time.monotonic()

    # set-up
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
        chosen = check_linear.floor_parameters(item.parameters, slopes, stored["options"]["floor_count"])
        if chosen != stored["options"]["floor_parameters"]:
            raise StudyError(f"{cell}: the floor parameters are no longer those of the check-linear result")
        everyone = check_linear.floor_parameters(item.parameters, slopes, None)
        rendered = check_linear._decks(item, plan, include, ngspice, CORNER, steps, everyone)
        default = check_linear._decks(item, plan, include, ngspice, CORNER, steps, chosen)
        if [deck.sha256 for deck in default.values()] != stored["provenance"]["decks"]:
            raise StudyError(f"{cell}: the default decks are no longer those of the check-linear result")
        if not set(default) <= set(rendered):
            raise StudyError(f"{cell}: the decks of every parameter do not hold the default decks")
        path = results_path(sample_root, CORNER, check_linear.KIND, cell)
        runs.append(CellRun(item, plan, expected, sens, stored, json.loads(path.read_text())["sha256"], steps,
                            chosen, everyone, rendered, default))

    decks = [deck for run in runs for deck in run.rendered.values()]
    outcome = Runner(BUILD, arguments.jobs).run(decks, "floor study")
    print(outcome.summary())
    if outcome.failures:
        print(outcome.report(), file=sys.stderr)
        return 1

    # reduction
    cells = []
    for run in runs:
        cell = run.item.setup.cell
        values = dict(zip(run.rendered, statistical._point_values(outcome, list(run.rendered.values()), run.plan,
                                                                  cell)))
        points = check_linear.reduce_cell(run.item, run.plan, run.expected, run.sens, values, run.steps,
                                          run.everyone)
        reproduced = check_linear.reduce_cell(run.item, run.plan, run.expected, run.sens, values, run.steps,
                                              run.chosen)
        if reproduced != run.stored["points"]:
            raise StudyError(f"{cell}: the default reduction differs from the check-linear result")
        found = {"cell": cell, "pairs": 0, "chosen_pairs": 0, "misses": [], "changed": [], "flags": [],
                 "transient_points": len(run.plan.points), "parameters": len(run.everyone)}
        for point, judged in zip(points, reproduced):
            bound = estimate(point["pairs"], run.chosen)
            if [bound[name] for name in FLOORS] != [judged["floor"][name] for name in FLOORS]:
                raise StudyError(f"{cell}: the estimate differs from the default run's at {where(point)}")
            classes = {pair["parameter"]: pair["class"] for pair in judged["pairs"]}
            own = [own_pair(pair) for pair in point["pairs"]]
            verdict = linearity.judge(own, run.steps)
            for pair in point["pairs"]:
                pair["own_class"], pair["own_rule"] = verdict.classes[pair["parameter"]]
                if pair["own_class"] != classes[pair["parameter"]]:
                    found["changed"].append((point, pair, classes[pair["parameter"]]))
                pair["default_class"] = classes[pair["parameter"]]
            if verdict.flagged != judged["flagged"]:
                found["flags"].append((point, verdict.flagged))
            found["pairs"] += len(point["pairs"])
            found["chosen_pairs"] += len(run.chosen)
            found["misses"] += [(point, miss) for miss in unbounded(point["pairs"], bound)]
        cells.append(found)

    # cost
    library = cell_counts(BUILD, read_cells(LIBRARY_CELLS, set(subset["cells"])), kit)
    six = None
    if (SIX / "results" / CORNER / "nominal").is_dir():
        six = cell_counts(SIX, read_cells(SIX_CELLS, set(subset["cells"])), kit)
    default_decks = [deck for run in runs for deck in run.default.values()]
    extra = [deck for deck in decks if deck.sha256 not in {known.sha256 for known in default_decks}]
    context = {
        "command": command, "commit": commit(), "ngspice": ngspice, "jobs": arguments.jobs,
        "date": datetime.datetime.now(datetime.timezone.utc).strftime("%Y-%m-%d"),
        "result": runs[0].stored_sha256, "decks": len(decks), "cached": outcome.cached, "simulated": outcome.simulated,
        "failed": len(outcome.failures), "transients": sum(deck.transients for deck in decks),
        "extra_decks": len(extra), "extra_transients": sum(deck.transients for deck in extra),
        "wall": time.monotonic() - started, "measured": measured_cost(outcome, default_decks),
        "default_decks": len(default_decks),
        "points": sum(len(check_linear.QUANTITIES) * cell["transient_points"] for cell in cells),
        "transient_points": sum(cell["transient_points"] for cell in cells),
        "parameters": ", ".join(str(cell["parameters"]) for cell in cells),
    }
    write_report(arguments.report, context, cells, library, six)

    for cell in cells:
        pairs_missed = {(point["table"], where(point), miss[0]) for point, miss in cell["misses"]}
        print(f"{cell['cell']}: {cell['pairs']} pairs, {cell['pairs'] - len(pairs_missed)} bounded by the "
              f"estimate, {len(cell['changed'])} change class on their own floors")
        for point, (parameter, name, own, bound) in cell["misses"]:
            print(f"  {point['table']} {where(point)} {parameter} {name}: own {ps(own)} ps, estimate "
                  f"{ps(bound)} ps")
    print(f"wrote {arguments.report}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
