import argparse
import datetime
import hashlib
import json
import math
import subprocess
import sys
import time
from dataclasses import dataclass, field
from pathlib import Path

from apex_spread import store, kit as kitmodule, statistical, statistics
from apex_spread.nominal import ngspice_version
from apex_spread.plan import Selection, check_rules, plan_from_nominal
from apex_spread.results import ResultsError, read_results, results_path
from apex_spread.runner import Outcome, Runner
from apex_spread.store import write_text

ROOT = Path(__file__).resolve().parent.parent
SAMPLE = ROOT / "tests" / "cases" / "ci_sample.json"
CORNER = "tt"
FLAVOUR = "magic"
CLKBUF = "sky130_fd_sc_hd__clkbuf_8"
STUDIED = (CLKBUF, "sky130_fd_sc_hd__a2111oi_1")
LIGHT_LOAD = 1.75e-15     # the CI sample's light-load columns end here
INTERVAL = (0, 0)
SENS_STEPS = (5e-12, 3e-12, 2e-12, 1e-12, 0.25e-12)
MC_STEPS = (5e-12, 1e-12)
SENS_STEP = 0.5           # sigma
SAMPLES = 200
SEED = 7
SETTLE = 0.05e-12
BOUND = 3.0               # mc standard errors
QUANTITIES = ("slew", "delay")
QUANTITY_NAMES = {"slew": "transition", "delay": "delay"}
TABLE = {value: key for key, value in statistical.TABLES.items()}


class StudyError(Exception):
    pass


# REDUCTION
def number(value, what: str) -> float:
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
        raise StudyError(f"{what} is {value!r}, not a finite number")
    return float(value)


def sens_sigma(plus: dict[str, float], minus: dict[str, float], step: float) -> float:
    """Root sum of squares of the central differences (D+ - D-) / (2 step), over every parameter."""
    if not plus:
        raise StudyError("no parameter was run")
    if not step > 0:
        raise StudyError(f"step {step!r} must be positive")
    unpaired = sorted(set(plus) ^ set(minus))
    if unpaired:
        raise StudyError(f"parameter {unpaired[0]} lacks its {'minus' if unpaired[0] in plus else 'plus'} run")
    return math.sqrt(sum(((number(plus[name], f"{name} +") - number(minus[name], f"{name} -")) / (2 * step)) ** 2
                         for name in plus))


def mc_sigma(values: list[float]) -> tuple[float, float]:
    """Sample sigma (ddof 1) and its standard error s / sqrt(2 (n - 1))."""
    if len(values) < 2:
        raise StudyError(f"{len(values)} sample cannot give a sigma")
    numbers = [number(value, "mc sample") for value in values]
    mean = math.fsum(numbers) / len(numbers)
    sigma = math.sqrt(math.fsum((value - mean) ** 2 for value in numbers) / (len(numbers) - 1))
    return sigma, sigma / math.sqrt(2 * (len(numbers) - 1))


def step_error(coarse: list[float], fine: list[float]) -> tuple[float, float]:
    """Mean and spread (ddof 1) over decks of one value at a coarse step less the same deck's value at a fine
    step."""
    if len(coarse) != len(fine) or len(coarse) < 2:
        raise StudyError(f"{len(coarse)} decks against {len(fine)}, where two or more pairs are needed")
    differences = [number(one, "coarse value") - number(other, "fine value") for one, other in zip(coarse, fine)]
    mean = math.fsum(differences) / len(differences)
    return mean, math.sqrt(math.fsum((value - mean) ** 2 for value in differences) / (len(differences) - 1))


def within(value: float, sigma: float, error: float, bound: float = BOUND) -> bool:
    return abs(value - sigma) <= bound * error


def settle_step(values: dict[float, float], tolerance: float) -> float:
    """The largest step at which this value and that of every finer step lie within tolerance of the finest
    step's value."""
    if len(values) < 2:
        raise StudyError(f"{len(values)} step cannot show settling")
    if not tolerance > 0:
        raise StudyError(f"tolerance {tolerance!r} must be positive")
    steps = sorted(values)
    if not steps[0] > 0:
        raise StudyError(f"step {steps[0]!r} must be positive")
    finest = number(values[steps[0]], f"value at step {steps[0]!r}")
    settled = steps[0]
    for step in steps[1:]:
        if abs(number(values[step], f"value at step {step!r}") - finest) > tolerance:
            break
        settled = step
    return settled


def rule_fraction(entries: list[tuple[str, float, float]], steps: tuple[float, ...]):
    """From (label, nominal transition, settle step) per point: the largest k of the rule
    min(coarsest step, k * transition) that keeps every point at or below its settle step on these steps, with
    the point that sets it, and the smallest step / transition seen unsettled, with its point. None where no
    point limits k or none was seen unsettled."""
    if not entries:
        raise StudyError("no point to set a step rule")
    ordered = sorted(steps)
    sufficient = failing = None
    for label, transition, settled in entries:
        if number(transition, f"transition of {label}") <= 0:
            raise StudyError(f"{label}: transition {transition!r} must be positive")
        if settled not in ordered:
            raise StudyError(f"{label}: settle step {settled!r} is none of the steps run")
        if settled == ordered[-1]:
            continue
        ratio = settled / transition
        if sufficient is None or ratio < sufficient[0]:
            sufficient = (ratio, label)
        unsettled = ordered[ordered.index(settled) + 1] / transition
        if failing is None or unsettled < failing[0]:
            failing = (unsettled, label)
    return sufficient, failing


# POINTS
def light_load_select(sample: statistical.Sample, cell: str):
    """clkbuf_8's sample points at the light loads with interval (0,0), and interval (0,0) alone elsewhere."""
    chosen = sample.select(cell)

    def select(index: int, entry: dict) -> Selection | None:
        found = chosen(index, entry)
        if found is None:
            return None
        if INTERVAL not in found.intervals:
            raise StudyError(f"{cell}: the CI sample has no unseen interval {INTERVAL}")
        if cell != CLKBUF:
            return Selection((), (), (INTERVAL,))
        columns = tuple(j for j in found.columns if entry["index_2"][j] <= LIGHT_LOAD)
        return Selection(found.rows, columns, (INTERVAL,))
    return select


@dataclass
class Cell:
    work: statistical.CellWork
    plan: object
    expected: dict
    zero: dict = field(default_factory=dict)       # step: deck
    pairs: dict = field(default_factory=dict)      # step: [(parameter, sign, deck)]
    samples: dict = field(default_factory=dict)    # step: [deck]

    @property
    def name(self) -> str:
        return self.work.setup.cell

    @property
    def varied(self) -> list:
        return [parameter for parameter in self.work.parameters if parameter.sigma]


def load(build: Path, sample_path: Path) -> tuple[object, list[Cell]]:
    kit = kitmodule.open_kit()
    subset = kitmodule.liberty_subset(kit, CORNER, build / "kit", write=False)
    sample = statistical.read_sample(sample_path, "sens")
    # the two cells whose light-load points the study was made for; later sample cells run at (5,5) only
    studied = [cell for cell in sample.cells() if cell in STUDIED]
    include, works = statistical.prepare(studied, CORNER, FLAVOUR, kit, subset, build)
    cells = []
    for work in works:
        plan, expected = plan_from_nominal(work.setup, work.nominal, light_load_select(sample, work.setup.cell))
        if not plan.points:
            raise StudyError(f"{work.setup.cell}: the selection holds no point")
        cells.append(Cell(work, plan, expected))
    return include, cells


def render(include, cells: list[Cell], ngspice: str):
    for cell in cells:
        check_rules(cell.name, cell.work.nominal, ngspice)
        zero = {parameter.name: 0.0 for parameter in cell.work.parameters}
        table = statistics.draws(SEED, SAMPLES, cell.work.parameters)
        statistics.check_draws(table, cell.work.parameters)
        for step in SENS_STEPS:
            cell.zero[step] = statistical.parameter_deck(cell.work, cell.plan, "sens", include, ngspice, CORNER, zero,
                                                         "sens zero", max_step=step)
            cell.pairs[step] = [
                (parameter, sign, statistical.parameter_deck(
                    cell.work, cell.plan, "sens", include, ngspice, CORNER,
                    {**zero, parameter.name: sign * SENS_STEP}, f"sens {parameter.name} {sign * SENS_STEP:+g}",
                    max_step=step))
                for parameter in cell.varied for sign in (1, -1)]
        for step in MC_STEPS:
            cell.samples[step] = [statistical.parameter_deck(cell.work, cell.plan, "mc", include, ngspice, CORNER,
                                                             values, f"mc seed {SEED}", max_step=step)
                                  for values in table]


# RUN
def sens_decks(cell: Cell, step: float) -> list:
    return [cell.zero[step], *(deck for _, _, deck in cell.pairs[step])]


@dataclass
class Batch:
    kind: str
    step: float
    decks: list
    wall: float = 0.0
    simulated: int = 0
    cached: int = 0
    recorded: dict | None = None    # wall time and workers of the run that simulated every deck

    @property
    def key(self) -> str:
        return hashlib.sha256("".join(deck.sha256 for deck in self.decks).encode()).hexdigest()


def run(cells: list[Cell], folder: Path, jobs: int) -> tuple[dict, list[Batch]]:
    runner = Runner(folder, jobs)
    results, batches = {}, []
    # a rerun from the cache takes seconds, so the wall time of the run that simulated a batch is kept beside it
    walls = folder / "wall.json"
    recorded = json.loads(walls.read_text()) if walls.is_file() else {}
    order = [("sens", step, [deck for cell in cells for deck in sens_decks(cell, step)]) for step in SENS_STEPS]
    order += [("mc", step, [deck for cell in cells for deck in cell.samples[step]]) for step in MC_STEPS]
    for kind, step, decks in order:
        start = time.monotonic()
        outcome = runner.run(decks, f"{kind} at {step * 1e12:g} ps")
        batch = Batch(kind, step, decks, time.monotonic() - start, outcome.simulated, outcome.cached)
        print(outcome.summary(), file=sys.stderr)
        if outcome.failures:
            raise StudyError(f"{kind} at {step * 1e12:g} ps:\n{outcome.report()}")
        results.update(outcome.results)
        if not outcome.cached:
            recorded[batch.key] = {"wall": batch.wall, "jobs": jobs}
            write_text(walls, json.dumps(recorded, indent=1, sort_keys=True))
        batch.recorded = recorded.get(batch.key)
        batches.append(batch)
    return results, batches


def values_of(results: dict, cell: Cell, decks: list) -> list[dict]:
    # measured_values stops at the first deck without a result, so no figure takes a default
    return statistical.measured_values(Outcome(results=results), decks, cell.plan, cell.name)


# FIGURES
@dataclass
class Row:
    cell: str
    arc: tuple                      # related pin, output
    kind: str
    edge: str
    slew: float
    load: float
    interval: tuple | None
    quantity: str
    nominal: float
    transition: float
    zero: dict = field(default_factory=dict)
    sens: dict = field(default_factory=dict)
    mc: dict = field(default_factory=dict)            # step: (sigma, standard error)
    pair_rms: dict = field(default_factory=dict)      # step: root mean square of D+ - D- over parameters
    pair_error: dict = field(default_factory=dict)    # step: the same of D+ - D- less its value at the finest
    step_error: dict = field(default_factory=dict)    # step: mean and spread against the finest, over sens decks
    time_points: dict = field(default_factory=dict)
    settled: float = 0.0
    ci: dict = field(default_factory=dict)            # kind: sigma of the CI sample's own results

    @property
    def label(self) -> str:
        where = f"unseen ({self.interval[0]},{self.interval[1]})" if self.interval else \
            f"({self.slew * 1e12:.4g} ps, {self.load * 1e15:.3g} fF)"
        return f"{short(self.cell)} {self.edge} {where}"


def short(cell: str) -> str:
    return cell.removeprefix("sky130_fd_sc_hd__")


def figures(cells: list[Cell], results: dict) -> list[Row]:
    rows = []
    for cell in cells:
        zero = {step: values_of(results, cell, [cell.zero[step]])[0] for step in SENS_STEPS}
        pairs = {}
        for step in SENS_STEPS:
            measured = values_of(results, cell, [deck for _, _, deck in cell.pairs[step]])
            pairs[step] = {(parameter.name, sign): values
                           for (parameter, sign, _), values in zip(cell.pairs[step], measured)}
        samples = {step: values_of(results, cell, cell.samples[step]) for step in MC_STEPS}
        raw = {step: [results[deck.sha256] for deck in sens_decks(cell, step)] for step in SENS_STEPS}
        finest = min(SENS_STEPS)
        for point in cell.plan.points:
            key = cell.plan.keys[point.name]
            expected = cell.expected[point.name]
            for quantity in QUANTITIES:
                value = f"{point.name}_{quantity}"
                entry = cell.work.nominal["groups"][key.group]
                row = Row(cell.name, (entry["related_pin"], entry["output"]), key.kind, key.edge, point.slew,
                          point.load, tuple(key.coordinate) if key.kind == "unseen" else None, quantity,
                          number(expected[statistical.NOMINAL_KEY[quantity]], "nominal value"),
                          number(expected["transition"], "nominal transition"))
                for step in SENS_STEPS:
                    row.zero[step] = number(zero[step][value], f"zero {value}")
                    plus = {parameter.name: pairs[step][(parameter.name, 1)][value] for parameter in cell.varied}
                    minus = {parameter.name: pairs[step][(parameter.name, -1)][value] for parameter in cell.varied}
                    row.sens[step] = sens_sigma(plus, minus, SENS_STEP)
                    row.pair_rms[step] = math.sqrt(math.fsum((plus[name] - minus[name]) ** 2 for name in plus)
                                                   / len(plus))
                    row.time_points[step] = sum(result["time_points"][point.name] for result in raw[step]) \
                        / len(raw[step])
                by_deck = {step: [result["values"][value] for result in raw[step]] for step in SENS_STEPS}
                differences = {step: [pairs[step][(parameter.name, 1)][value] - pairs[step][(parameter.name, -1)][value]
                                      for parameter in cell.varied] for step in SENS_STEPS}
                for step in SENS_STEPS:
                    if step != finest:
                        row.step_error[step] = step_error(by_deck[step], by_deck[finest])
                        row.pair_error[step] = math.sqrt(math.fsum(
                            (one - other) ** 2 for one, other in zip(differences[step], differences[finest]))
                            / len(cell.varied))
                for step in MC_STEPS:
                    row.mc[step] = mc_sigma([values[value] for values in samples[step]])
                row.settled = settle_step(row.sens, SETTLE)
                rows.append(row)
    return rows


def sample_figures(rows: list[Row], cells: list[Cell], build: Path) -> list[str]:
    """The CI sample's own sens, mc and reference sigma at the same points, for a check of the 5 ps run. Gives
    the problems that kept any of them out."""
    problems = []
    for cell in cells:
        inputs = cell.work.nominal["provenance"]["inputs"]
        for kind in ("sens", "mc", "reference"):
            try:
                data = read_results(results_path(build / statistical.SAMPLE_ROOT, CORNER, kind, cell.name), kind,
                                    inputs)
            except ResultsError as error:
                problems.append(str(error))
                continue
            groups = {(group["related_pin"], group["output"]): group for group in data["groups"]}
            for row in (row for row in rows if row.cell == cell.name and row.arc in groups):
                group = groups[row.arc]
                table = TABLE[(row.edge, row.quantity)]
                if row.interval:
                    found = [point for point in group["unseen"] if tuple(point["interval"]) == row.interval]
                    if not found:
                        continue
                    entry = found[0][table]
                    row.ci[kind] = mc_sigma(entry["values"])[0] if kind == "reference" else entry["sigma"]
                elif row.slew in group["index_1"] and row.load in group["index_2"]:
                    i, j = group["index_1"].index(row.slew), group["index_2"].index(row.load)
                    row.ci[kind] = group[table]["sigma"][i][j]
    return problems


# SOURCE
def commit() -> str:
    return store.source_commit()


# REPORT
def ps(value: float) -> str:
    return f"{value * 1e12:.3f}"


def step_name(step: float) -> str:
    return f"{step * 1e12:g} ps"


def compare_mark(row: Row, step: float) -> str:
    sigma, error = row.mc[step if step in row.mc else min(MC_STEPS)]
    return "yes" if within(row.sens[step], sigma, error) else "no"


def sigma_table(rows: list[Row], quantity: str) -> list[str]:
    head = ("| Point | " + " | ".join(f"sens {step_name(step)}" for step in SENS_STEPS) + " | "
            + " | ".join(f"mc {step_name(step)}" for step in MC_STEPS) + " | Within 3 SE at "
            + ", ".join(step_name(step) for step in SENS_STEPS) + " | CI sens | CI mc, or plain reference |")
    lines = [head, "| --- |" + " ---: |" * (len(SENS_STEPS) + len(MC_STEPS)) + " --- | ---: | ---: |"]
    for row in rows:
        if row.quantity != quantity:
            continue
        ci_sens = ps(row.ci["sens"]) if "sens" in row.ci else ""
        other = ps(row.ci["mc"]) if "mc" in row.ci else ps(row.ci["reference"]) if "reference" in row.ci else ""
        lines.append(f"| {row.label} | " + " | ".join(ps(row.sens[step]) for step in SENS_STEPS) + " | "
                     + " | ".join(f"{ps(row.mc[step][0])} ± {ps(row.mc[step][1])}" for step in MC_STEPS) + " | "
                     + ", ".join(compare_mark(row, step) for step in SENS_STEPS) + f" | {ci_sens} | {other} |")
    return lines


def misses(rows: list[Row], quantity: str, step: float) -> list[Row]:
    return [row for row in rows if row.quantity == quantity and compare_mark(row, step) == "no"]


def batch_cost(batch: Batch, results: dict) -> tuple[int, float, float, float]:
    """Transients, processor seconds of the transients, of the deck loads, and time points, over the batch."""
    transients = seconds = loads = points = 0
    for deck in batch.decks:
        result = results[deck.sha256]
        transients += deck.transients
        seconds += sum(number(value, "cpu_seconds") for value in result["cpu_seconds"].values())
        points += sum(result["time_points"].values())
        loads += number(result["load_seconds"], "load_seconds")
    return transients, seconds, loads, points


def report(rows: list[Row], cells: list[Cell], batches: list[Batch], results: dict, problems: list[str],
           command: str, source: str, ngspice: str, jobs: int, wall: float) -> str:
    costs = {(batch.kind, batch.step): batch_cost(batch, results) for batch in batches}
    processor = sum(seconds + loads for _, seconds, loads, _ in costs.values())
    simulated = sum(batch.simulated for batch in batches)
    cached = sum(batch.cached for batch in batches)
    doubled = sum(len(results[deck.sha256]["doublings"]) for batch in batches for deck in batch.decks)
    counts = ", ".join(f"{short(cell.name)} {len(cell.plan.points)}" for cell in cells)
    if all(batch.recorded for batch in batches):
        workers = sorted({batch.recorded["jobs"] for batch in batches})
        recorded = (f"{sum(batch.recorded['wall'] for batch in batches) / 60:.1f} min of wall time in the runs "
                    f"that simulated the decks, with {' or '.join(map(str, workers))} workers")
    else:
        recorded = "no wall time recorded for a run that simulated every deck of a batch"
    parameters = ", ".join(f"{short(cell.name)} {len(cell.varied)}" for cell in cells)
    lines = ["Generated by study/step_rule_study.py; rerun it rather than editing this file.", "",
             "# Maximum transient step and the sens sigma at light loads", "",
             f"We rendered the CI sample's clkbuf_8 A to X table points at loads up to 1.75 fF, at every sampled "
             f"slew and both output edges, and the unseen points of interval (0,0) of clkbuf_8 A to X and "
             f"a2111oi_1 A1 to Y, each in the state that nominal chose and with nominal's stop time "
             f"(`plan.plan_from_nominal`). That gives {counts} transients a deck. The decks are the product's "
             f"(`statistical.parameter_deck`) with only the maximum step of the `tran` line changed. At each step "
             f"of {', '.join(step_name(step) for step in SENS_STEPS)} we ran a zero deck, with every parameter at "
             f"0, and a ±{SENS_STEP:g} sigma pair for every parameter with a variance ({parameters}). At "
             f"{' and '.join(step_name(step) for step in MC_STEPS)} we ran mc with {SAMPLES} samples of seed "
             f"{SEED}, drawn and checked as the product draws them.", "",
             f"* Command: `{command}`",
             f"* Source: commit {source}",
             f"* Date: {datetime.date.today().isoformat()}",
             f"* ngspice: {ngspice}, one worker process a deck, {jobs} workers in this invocation",
             f"* Cost: {recorded}, {processor / 60:.1f} min of worker processor time over every deck as the "
             f"workers recorded it, and {wall / 60:.1f} min of wall time in this invocation ({simulated} decks "
             f"simulated, {cached} taken from the cache)",
             f"* Window doublings: {doubled} points over every deck", ""]

    # COST
    lines += ["## Cost per step", "",
              "Processor seconds are the worker's own count per transient (`cpu_seconds`). Time points are counted "
              "by the worker over the whole transient, so they are no count across the output edge. Load seconds "
              "cover the worker start and the circuit load, once a deck.", "",
              "| Run | Maximum step | Decks | Transients | Processor ms a transient | Against 5 ps | "
              "Time points a transient | Load s a deck | Wall s when simulated |",
              "| --- | ---: | ---: | ---: | ---: | ---: | ---: | ---: | ---: |"]
    for batch in batches:
        transients, seconds, loads, points = costs[(batch.kind, batch.step)]
        base = costs[(batch.kind, max(SENS_STEPS))]
        lines.append(f"| {batch.kind} | {step_name(batch.step)} | {len(batch.decks)} | {transients:,} | "
                     f"{seconds / transients * 1e3:.1f} | {(seconds / transients) / (base[1] / base[0]):.1f} | "
                     f"{points / transients:.0f} | {loads / len(batch.decks):.3f} | "
                     + (f"{batch.recorded['wall']:.0f}" if batch.recorded else "") + " |")
    lines.append("")

    # POINTS
    finest, coarsest, middle = min(SENS_STEPS), max(SENS_STEPS), min(MC_STEPS)
    lines += ["## Points and the zero deck", "",
              "The nominal transition is the 20 to 80 % output transition of nominal's 5 ps run at the point. The "
              "zero deck is given against nominal's value. The step error is each sens deck's value at 5 ps less "
              "the same deck's value at 0.25 ps, as a mean and a spread (ddof 1) over the zero deck and every "
              "pair deck of the cell. Only the spread reaches a pair difference D+ − D−, and the root mean square "
              "of D+ − D− over the parameters at 0.25 ps is given beside it. Time points are counted over the "
              "whole transient.",
              "",
              "| Point | Quantity | Nominal (ps) | Nominal transition (ps) | Zero − nominal at "
              + ", ".join(step_name(step) for step in SENS_STEPS)
              + " (ps) | Step error at 5 ps, mean ± spread (ps) | RMS pair difference at 0.25 ps (ps) | "
              "Time points a transient at " + ", ".join(step_name(step) for step in SENS_STEPS) + " |",
              "| --- | --- | ---: | ---: | --- | --- | ---: | --- |"]
    for row in rows:
        mean, spread = row.step_error[coarsest]
        lines.append(f"| {row.label} | {QUANTITY_NAMES[row.quantity]} | {ps(row.nominal)} | {ps(row.transition)} | "
                     + ", ".join(f"{(row.zero[step] - row.nominal) * 1e12:+.3f}" for step in SENS_STEPS)
                     + f" | {mean * 1e12:+.3f} ± {ps(spread)} | {ps(row.pair_rms[finest])} | "
                     + ", ".join(f"{row.time_points[step]:.0f}" for step in SENS_STEPS) + " |")
    lines.append("")

    # SIGMA
    lines += ["## Transition sigma", "",
              f"Sigma in ps. mc is given ± its standard error s / sqrt(2 (n − 1)). A sens figure is within 3 SE "
              f"when it lies within {BOUND:g} standard errors of mc at the same step, and the 0.25 ps figure is "
              f"held against mc at {step_name(middle)}. The CI columns come from the CI sample's own 5 ps results "
              f"(build/sample/results). At the unseen points the CI sample has no mc, and the column gives the "
              f"plain sample sigma of its reference values (seed {statistics.REFERENCE_SEED}), not the gate's "
              f"control-variate sigma, which takes the sens sensitivities in and was not recomputed here.", "",
              *sigma_table(rows, "slew"), "", "## Delay sigma", "", *sigma_table(rows, "delay"), ""]
    if problems:
        lines += ["These CI sample results were not read, and their columns stay empty:", "",
                  *(f"* {problem}" for problem in problems), ""]

    # SETTLING
    lines += ["## Settling and the step rule", "",
              f"A point settles at the largest step at which its sens sigma, and that of every finer step, lies "
              f"within {SETTLE * 1e12:g} ps of its 0.25 ps value. The ratio is that step over the point's nominal "
              f"transition, and the last column gives the next coarser step, at which the point was seen "
              f"unsettled, over the same transition. A rule min(5 ps, k × transition) keeps a point settled when k "
              f"stays at or below its settle ratio, and the point rules out every k at or above its unsettled "
              f"ratio, provided that the error does not grow again between the steps run.", "",
              "| Point | Quantity | Nominal transition (ps) | Settles at | Step / transition | "
              "Unsettled step / transition |", "| --- | --- | ---: | ---: | ---: | ---: |"]
    ordered = sorted(SENS_STEPS)
    for row in rows:
        coarser = ordered[ordered.index(row.settled) + 1] if row.settled != ordered[-1] else None
        lines.append(f"| {row.label} | {QUANTITY_NAMES[row.quantity]} | {ps(row.transition)} | "
                     f"{step_name(row.settled)} | {row.settled / row.transition:.3f} | "
                     + (f"{coarser / row.transition:.3f}" if coarser else "") + " |")
    lines.append("")

    for title, chosen in (("transition", [row for row in rows if row.quantity == "slew"]),
                          ("delay", [row for row in rows if row.quantity == "delay"]), ("both quantities", rows)):
        sufficient, failing = rule_fraction([(f"{row.label} {QUANTITY_NAMES[row.quantity]}", row.transition,
                                              row.settled) for row in chosen], SENS_STEPS)
        if sufficient is None:
            lines.append(f"* {title.capitalize()}: every point settles at 5 ps, and these runs limit no k.")
            continue
        lines.append(f"* {title.capitalize()}: k = {sufficient[0]:.4f} is enough for every point and is set by "
                     f"{sufficient[1]}. k = {failing[0]:.4f} fails at {failing[1]}, so the largest k that a rule "
                     f"may use lies between the two.")
    unconfirmed = [row for row in rows if row.settled == finest]
    lines += ["", (f"{len(unconfirmed)} of {len(rows)} point quantities settle only at 0.25 ps, which no finer run "
                   "confirms: " + ", ".join(f"{row.label} {QUANTITY_NAMES[row.quantity]}" for row in unconfirmed)
                   + "." if unconfirmed else
                   f"Every point quantity settles at {step_name(middle)} or above, so no point needs the 0.25 ps "
                   f"step." + ("" if any(middle < step < coarsest for step in SENS_STEPS) else
                               f" No step between {step_name(middle)} and {step_name(coarsest)} was run, and the "
                               f"bracket on k stays as wide as that gap.")), ""]
    sufficient, _ = rule_fraction([(f"{row.label} {QUANTITY_NAMES[row.quantity]}", row.transition, row.settled)
                                   for row in rows], SENS_STEPS)
    if sufficient and not unconfirmed:
        limiting = next(row for row in rows if f"{row.label} {QUANTITY_NAMES[row.quantity]}" == sufficient[1])
        points = [row for row in rows if row.quantity == "slew"]
        below = [row for row in points if sufficient[0] * row.transition < middle]
        lines += [f"At k = {sufficient[0]:.4f} the rule gives a step below {step_name(middle)} wherever the nominal "
                  f"transition is under {middle / sufficient[0] * 1e12:.1f} ps, which holds at {len(below)} of "
                  f"{len(points)} points here, while a flat {step_name(middle)} step settles every point. The point "
                  f"that sets k misses the limit only narrowly at 5 ps, where its sens lies "
                  f"{abs(limiting.sens[coarsest] - limiting.sens[finest]) * 1e12:.3f} ps from its 0.25 ps value.", ""]

    # FINDINGS
    lines += ["## Findings", ""]
    checked = [(abs(row.sens[coarsest] - row.ci["sens"]), abs(row.mc[coarsest][0] - row.ci["mc"]))
               for row in rows if "sens" in row.ci and "mc" in row.ci]
    if checked:
        sens_gap, mc_gap = (max(item[index] for item in checked) for index in (0, 1))
        lines.append(f"* The 5 ps run reproduces the CI sample. At the {len(checked)} point quantities that both "
                     f"hold, sens differs from the CI sample's sens by at most {sens_gap * 1e12:.1e} ps and mc from "
                     f"its mc by at most {mc_gap * 1e12:.1e} ps"
                     + (", which is rounding." if max(sens_gap, mc_gap) < 1e-21 else "."))
    for quantity in QUANTITIES:
        chosen = [row for row in rows if row.quantity == quantity]
        counted = {step: misses(rows, quantity, step) for step in SENS_STEPS}
        tables = sum(row.kind == "grid" for row in counted[coarsest])
        shift = max(abs(row.sens[coarsest] - row.sens[finest]) for row in chosen)
        settle = max(abs(row.sens[middle] - row.sens[finest]) for row in chosen)
        drift = max(abs(row.mc[coarsest][0] - row.mc[middle][0]) / row.mc[middle][1] for row in chosen)
        split = f" ({tables} table points and {len(counted[coarsest]) - tables} unseen)" if counted[coarsest] else ""
        lines.append(f"* {QUANTITY_NAMES[quantity].capitalize()}: sens lies past 3 mc standard errors at "
                     f"{len(counted[coarsest])} of {len(chosen)} points with the 5 ps step{split}, and at "
                     f"{len(counted[middle])} and {len(counted[finest])} points with the 1 ps and 0.25 ps steps. "
                     f"sens moves by up to {shift * 1e12:.3f} ps from 5 ps to 0.25 ps and by up to "
                     f"{settle * 1e12:.3f} ps from 1 ps to 0.25 ps, while mc moves by at most {drift:.1f} standard "
                     f"errors from 5 ps to 1 ps.")
    transition_rows = [row for row in rows if row.quantity == "slew"]
    below = [row for row in transition_rows if row.sens[finest] < row.mc[middle][0]]
    far = [row for row in below if row.mc[middle][0] - row.sens[finest] > 2 * row.mc[middle][1]]
    lines.append(f"* At 0.25 ps, sens lies below mc at 1 ps at {len(below)} of {len(transition_rows)} transition "
                 f"points, and by more than 2 standard errors at {len(far)}"
                 + (f" ({', '.join(row.label for row in far)})" if far else "")
                 + ". mc draws the same samples at every point, so these are not independent checks.")
    missed = misses(rows, "slew", coarsest)
    transition_misses = {step: len(misses(rows, "slew", step)) for step in SENS_STEPS}
    settle = max(abs(row.sens[middle] - row.sens[finest]) for row in rows)
    residual = max(rows, key=lambda row: abs(row.sens[finest] - row.mc[middle][0]) / row.mc[middle][1])
    lines.append(f"* At 0.25 ps the largest distance of sens from mc at 1 ps is "
                 f"{abs(residual.sens[finest] - residual.mc[middle][0]) / residual.mc[middle][1]:.1f} standard "
                 f"errors, at {residual.label} {QUANTITY_NAMES[residual.quantity]} (sens {ps(residual.sens[finest])} "
                 f"ps, mc {ps(residual.mc[middle][0])} ± {ps(residual.mc[middle][1])} ps).")
    if not missed:
        lines += ["", "sens meets mc within 3 standard errors at every transition point at 5 ps, so these runs show "
                      "no step error in the transition sigma.", ""]
        return "\n".join(lines)

    edges = [row.transition / coarsest for row in missed]
    signed = [row.step_error[coarsest][0] for row in missed]
    means = [abs(mean) for mean in signed]
    change = "lengthens" if min(signed) > 0 else "shortens" if max(signed) < 0 else "moves"
    spreads = [row.step_error[coarsest][1] for row in missed]
    shares = [row.pair_error[coarsest] / row.pair_rms[finest] for row in missed]
    added = max(math.hypot(row.mc[middle][0], row.step_error[coarsest][1]) - row.mc[middle][0] for row in missed)
    lines += [f"* At the {len(missed)} transition points that miss at 5 ps, the output edge lasts "
              f"{min(edges):.1f} to {max(edges):.1f} maximum steps. The 5 ps step {change} each deck's transition "
              f"by {min(means) * 1e12:.2f} to {max(means) * 1e12:.2f} ps on average, with a spread of "
              f"{min(spreads) * 1e12:.3f} to {max(spreads) * 1e12:.3f} ps from deck to deck. The step error of a "
              f"pair difference D+ − D− (5 ps against 0.25 ps, root mean square over the parameters) is "
              f"{min(shares):.2f} to {max(shares):.2f} times the root mean square of the pair difference itself.",
              ""]
    if transition_misses[middle] or transition_misses[finest] or settle > SETTLE:
        lines += [f"sens lies past 3 mc standard errors at {transition_misses[coarsest]}, "
                  f"{transition_misses[middle]} and {transition_misses[finest]} transition points at 5 ps, 1 ps and "
                  f"0.25 ps, and moves by up to {settle * 1e12:.3f} ps from 1 ps to 0.25 ps, so a smaller step "
                  f"alone does not bring every point to mc.", ""]
        return "\n".join(lines)
    lines += [f"The erratic transition sigma comes from the 5 ps maximum step. At these points the output edge "
              f"spans only {min(edges):.1f} to {max(edges):.1f} steps, and the error of ngspice's interpolated "
              f"crossing times changes from one parameter vector to the next. In a ±0.5 sigma pair that error is "
              f"{min(shares):.2f} to {max(shares):.2f} times the difference being measured, so the slopes, and the "
              f"root sum of their squares, come out too small at one point and too large at the next. mc takes the "
              f"same deck-to-deck spread in quadrature beside a much larger sigma, which moves it by at most "
              f"{added * 1e12:.3f} ps. At 1 ps sens lies within {settle * 1e12:.3f} ps of its 0.25 ps value at "
              f"every point and meets mc within 3 standard errors.", ""]
    return "\n".join(lines)


def main(argv: list[str] | None = None) -> int:
    parser = argparse.ArgumentParser(description="sens and mc sigma of clkbuf_8 at light loads against the maximum "
                                                 "transient step")
    parser.add_argument("--jobs", type=int, default=5)
    parser.add_argument("--build", type=Path, default=Path("build"))
    parser.add_argument("--sample", type=Path, default=SAMPLE)
    parser.add_argument("--report", type=Path, default=ROOT / "reports" / "step_rule_study.md")
    arguments = parser.parse_args(argv)
    if arguments.jobs < 1:
        parser.error("at least one worker")

    store.check_imported_from(ROOT)
    command = " ".join([".venv/bin/python study/step_rule_study.py", *(argv if argv is not None else sys.argv[1:])])
    start = time.monotonic()
    digest, source = store.source_digest(), commit()
    include, cells = load(arguments.build, arguments.sample)
    ngspice = ngspice_version()
    render(include, cells, ngspice)
    results, batches = run(cells, arguments.build / "study" / "step_rule", arguments.jobs)
    wall = time.monotonic() - start
    if store.source_digest() != digest:
        raise StudyError("apex_spread or the deck templates changed during the run; run the study again")

    rows = figures(cells, results)
    problems = sample_figures(rows, cells, arguments.build)
    text = report(rows, cells, batches, results, problems, command.strip(), source, ngspice, arguments.jobs, wall)
    arguments.report.parent.mkdir(parents=True, exist_ok=True)
    arguments.report.write_text(text)
    print(text)
    return 0


if __name__ == "__main__":
    sys.exit(main())
