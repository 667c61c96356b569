import argparse
import hashlib
import math
import os
import shutil
import statistics
import subprocess
import sys
import time
from pathlib import Path

from apex_spread import store, decks, kit as kitmodule, models
from apex_spread.nominal import cell_deck, first_round, input_digests, ngspice_version, setup_cell
from apex_spread.results import read_cells, read_results, results_path
from apex_spread.runner import Deck, Runner
from apex_spread.plan import check_rules, plan_from_nominal

ROOT = Path(__file__).resolve().parent.parent
CORNER = "tt"
FLAVOUR = "magic"
VARIANTS = ("A", "A0", "B", "B0", "B1")
RATIOS = (("A", "A0"), ("B", "B1"), ("B0", "B1"), ("B", "A0"))
IDENTITIES = (("A", "A0"), ("B", "B0"), ("B", "B1"))
TIME_VALUES = ("_delay", "_slew", "_end")
SAMPLE_TRANSIENTS = 5574    # Monte Carlo transients of one sample over the refined grids of the six cells
SAMPLES = 200
SIX_CELLS = ROOT / "study" / "cells_six.txt"
CORES = 8
STOP_LINE = "stop when "


class StudyError(Exception):
    pass


# REDUCTION
def _number(value, what: str) -> float:
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
        raise StudyError(f"{what} is {value!r}, not a finite number")
    return value


def deck_cost(result: dict, names: list[str]) -> tuple[int, int, float]:
    """Transients, time points and processor seconds of one worker result, summed over the deck's points."""
    if not isinstance(result, dict):
        raise StudyError(f"worker result is a {type(result).__name__}, not an object")
    if not names:
        raise StudyError("deck has no points")
    totals = []
    for key in ("time_points", "cpu_seconds"):
        table = result.get(key)
        if not isinstance(table, dict):
            raise StudyError(f"worker result has no {key} table")
        missing, extra = sorted(set(names) - set(table)), sorted(set(table) - set(names))
        if missing:
            raise StudyError(f"worker {key} lacks point {missing[0]} and {len(missing) - 1} more")
        if extra:
            raise StudyError(f"worker {key} holds point {extra[0]}, which the deck does not have")
        total = 0
        for name in names:
            value = _number(table[name], f"{key}.{name}")
            if value < 0 or (key == "time_points" and (not isinstance(value, int) or value < 2)):
                raise StudyError(f"{key}.{name} is {value!r}")
            total += value
        totals.append(total)
    return len(names), totals[0], float(totals[1])


def spread(values: list[float]) -> tuple[float, float, float]:
    """Mean, least and greatest of one figure over the repeats."""
    if not values:
        raise StudyError("no repeats to reduce")
    numbers = [_number(value, "repeat figure") for value in values]
    return statistics.fmean(numbers), min(numbers), max(numbers)


def ratios(numerators: list[float], denominators: list[float]) -> list[float]:
    """Per-repeat ratios, each taken within one repeat."""
    if len(numerators) != len(denominators) or not numerators:
        raise StudyError(f"{len(numerators)} repeats against {len(denominators)}")
    result = []
    for top, bottom in zip(numerators, denominators):
        if _number(bottom, "denominator") <= 0:
            raise StudyError(f"ratio over {bottom!r}")
        result.append(_number(top, "numerator") / bottom)
    return result


def difference(first: dict, second: dict, names: list[str]) -> tuple[float, int]:
    """Largest absolute difference and the count of values that differ at all, over names."""
    largest, count = 0.0, 0
    for name in names:
        if name not in first or name not in second:
            raise StudyError(f"value {name} is missing")
        one, other = _number(first[name], name), _number(second[name], name)
        if one != other:
            count += 1
            largest = max(largest, abs(one - other))
    return largest, count


# VARIANTS
def without_stop_lines(text: str) -> tuple[str, int]:
    lines = text.splitlines(keepends=True)
    kept = [line for line in lines if not line.startswith(STOP_LINE)]
    return "".join(kept), len(lines) - len(kept)


def with_stop_times(text: str, stops: dict[str, float], expected: dict[str, float]) -> str:
    """The text with each point's tran stop replaced, after checking that the old stop is the point's own."""
    lines, point, done = [], None, set()
    for line in text.splitlines(keepends=True):
        if line.startswith("* point "):
            point = line.split()[2]
        elif line.startswith("tran "):
            fields = line.split()
            if point not in expected or point in done or fields[2] != f"{expected[point]:.6e}":
                raise StudyError(f"tran line of {point} is not the one rendered: {line.strip()}")
            fields[2] = f"{stops[point]:.6e}"
            line = " ".join(fields) + "\n"
            done.add(point)
        lines.append(line)
    if done != set(stops):
        raise StudyError(f"{len(done)} tran lines replaced for {len(stops)} points")
    return "".join(lines)


def marked(text: str, variant: str, repeat: int) -> str:
    # a comment after the title makes every deck of every repeat its own cache entry
    title, rest = text.split("\n", 1)
    return f"{title}\n* repeat {repeat} variant {variant}\n{rest}"


def cell_variants(build: Path, folder: Path, cells_file: Path) -> tuple[dict, dict, str]:
    """The five deck texts of every cell with their point names and the deck they came from, and per cell
    the points of B whose nominal-derived stop time lies past the first-pass stop time."""
    kit = kitmodule.open_kit()
    subset = kitmodule.liberty_subset(kit, CORNER, build / "kit", write=False)
    cells = read_cells(cells_file, set(subset["cells"]))
    include = models.generate(kit, CORNER, build.resolve() / "models", write=False)
    if not include.path.is_file():
        raise StudyError(f"model include {include.path} is missing; run make nominal first")
    ngspice = ngspice_version()

    variants, longer = {}, {}
    for cell in cells:
        # Magic extracts into the study folder to leave the build's netlists alone
        setup = setup_cell(cell, subset, kit, FLAVOUR, folder)
        digests = input_digests(kit, CORNER, include, setup.netlist_path)
        nominal = read_results(results_path(build, CORNER, "nominal", cell), "nominal", digests)
        second = read_results(results_path(build, CORNER, "second-pass", cell), "second-pass", digests)

        first_plan = first_round(setup)
        first = cell_deck(setup, first_plan, "nominal", include, ngspice, CORNER)
        check_rules(cell, nominal, ngspice)
        plan, _ = plan_from_nominal(setup, nominal)
        rendered = cell_deck(setup, plan, "nominal second pass", include, ngspice, CORNER)
        if first.sha256 != nominal["provenance"]["decks"][0]:
            raise StudyError(f"{cell}: the first-pass deck rendered now is not the one in the nominal result")
        if [rendered.sha256] != second["provenance"]["decks"]:
            raise StudyError(f"{cell}: the second-pass deck rendered now is not the one in its result")

        a0, removed_a = without_stop_lines(first.text)
        b0, removed_b = without_stop_lines(rendered.text)
        arcs_a = sum(point.output is not None for point in first_plan.points)
        if (removed_a, removed_b) != (arcs_a, len(plan.points)):
            raise StudyError(f"{cell}: {removed_a} and {removed_b} stop lines for {arcs_a} and "
                             f"{len(plan.points)} arc points")
        old = {point.name: decks.window(point.slew, point.load, setup.groups[plan.keys[point.name].group].index_2[-1])
               for point in plan.points}
        b1 = with_stop_times(b0, old, {point.name: point.window for point in plan.points})
        longer[cell] = sum(point.window > old[point.name] for point in plan.points)

        names_a = [point.name for point in first_plan.points]
        names_b = [point.name for point in plan.points]
        variants[cell] = {"A": (first.text, names_a, first), "A0": (a0, names_a, first),
                          "B": (rendered.text, names_b, rendered), "B0": (b0, names_b, rendered),
                          "B1": (b1, names_b, rendered)}
    return variants, longer, ngspice


# SOURCE
def source_digest() -> str:
    store.check_imported_from(ROOT)
    return store.source_digest()


def commit() -> str:
    def git(*arguments: str) -> str:
        return subprocess.run(["git", "-C", str(ROOT), *arguments], capture_output=True, text=True,
                              check=True).stdout.strip()
    changed = git("status", "--porcelain", "--", "apex_spread", "decks")
    return git("rev-parse", "--short", "HEAD") + (" with local changes to apex_spread or decks" if changed else "")


# RUN
def run(variants: dict, folder: Path, repeats: int, jobs: int) -> tuple[dict, list[float]]:
    """Per variant and cell, one entry per repeat (transients, time points, processor seconds and values), and
    the machine's load average at the start of every repeat."""
    # a cache left by an earlier run would answer, so the study folder starts empty
    for part in ("cache", "run"):
        shutil.rmtree(folder / part, ignore_errors=True)
    runner = Runner(folder, jobs)
    records = {variant: {cell: [] for cell in variants} for variant in VARIANTS}
    loads = []
    for repeat in range(1, repeats + 1):
        loads.append(os.getloadavg()[0])
        batch = []
        for variant in VARIANTS:
            for cell, texts in variants.items():
                text, names, template = texts[variant]
                deck = Deck(text=marked(text, variant, repeat), label=f"{cell} {variant} repeat {repeat}",
                            transients=len(names), files=template.files)
                batch.append((variant, cell, names, deck))
        if len({deck.sha256 for *_, deck in batch}) != len(batch):
            raise StudyError(f"repeat {repeat} holds two equal decks")

        outcome = runner.run([deck for *_, deck in batch], f"window cost, repeat {repeat} of {repeats}")
        if outcome.failures:
            raise StudyError(f"repeat {repeat} failed:\n{outcome.report()}")
        if outcome.cached:
            raise StudyError(f"repeat {repeat}: {outcome.cached} decks came from the cache")
        for variant, cell, names, deck in batch:
            result = outcome.results[deck.sha256]
            transients, points, seconds = deck_cost(result, names)
            records[variant][cell].append({"transients": transients, "time_points": points, "seconds": seconds,
                                           "values": result["values"], "doublings": len(result["doublings"]),
                                           "ngspice": result["ngspice"]})
    return records, loads


# FIGURES
def per_transient(entries: list[dict]) -> list[float]:
    return [entry["seconds"] / entry["transients"] for entry in entries]


def points_per_transient(records: dict, variant: str, cells: list[str]) -> float:
    """Time points per transient of the first repeat over the given cells."""
    return (sum(records[variant][cell][0]["time_points"] for cell in cells)
            / sum(records[variant][cell][0]["transients"] for cell in cells))


def pooled(records: dict, variant: str) -> list[float]:
    """Processor seconds per transient over both cells together, one figure per repeat."""
    cells = list(records[variant])
    repeats = len(records[variant][cells[0]])
    return [sum(records[variant][cell][index]["seconds"] for cell in cells)
            / sum(records[variant][cell][index]["transients"] for cell in cells) for index in range(repeats)]


def time_names(values: dict) -> list[str]:
    return sorted(name for name in values if name.endswith(TIME_VALUES))


def identity(records: dict, first: str, second: str, cell: str) -> tuple[int, int, float]:
    """Values compared, values that differ and largest difference, over every repeat of one cell."""
    compared = differing = 0
    largest = 0.0
    for one, other in zip(records[first][cell], records[second][cell]):
        names = time_names(one["values"])
        if names != time_names(other["values"]):
            raise StudyError(f"{cell}: {first} and {second} hold different values")
        worst, count = difference(one["values"], other["values"], names)
        compared, differing, largest = compared + len(names), differing + count, max(largest, worst)
    return compared, differing, largest


def repeat_identity(entries: list[dict]) -> tuple[int, int]:
    """Values and time points of later repeats that differ from the first repeat's."""
    values = points = 0
    for entry in entries[1:]:
        names = sorted(entries[0]["values"])
        values += difference(entries[0]["values"], entry["values"], names)[1]
        points += entry["time_points"] != entries[0]["time_points"]
    return values, points


def hours(seconds_per_transient: float) -> float:
    return SAMPLE_TRANSIENTS * SAMPLES * seconds_per_transient / CORES / 3600


# REPORT
def short(cell: str) -> str:
    return cell.removeprefix("sky130_fd_sc_hd__")


def listed(names: list[str]) -> str:
    if len(names) < 2:
        return "".join(names)
    return ", ".join(names[:-1]) + " or " + names[-1]


def _cost(values: list[float]) -> str:
    mean, low, high = spread(values)
    return f"{mean * 1e3:.1f} | {low * 1e3:.1f} to {high * 1e3:.1f}"


def _ratio(values: list[float]) -> str:
    mean, low, high = spread(values)
    return f"{mean:.3f} ({low:.3f} to {high:.3f})"


def report(records: dict, longer: dict, ngspice: str, command: str, source: str, repeats: int, jobs: int,
           wall: float, loads: list[float], final_load: float) -> str:
    cells = list(records["A"])
    versions = {entry["ngspice"] for variant in records.values() for entries in variant.values()
                for entry in entries}
    if versions != {ngspice}:
        raise StudyError(f"workers ran {sorted(versions)}, decks were rendered for {ngspice}")
    lines = ["Generated by study/window_cost.py. Rerun it rather than editing this file.", "",
             "# Cost of a transient with and without the stop condition", "",
             "We ran the nominal first-pass decks and the second-pass decks of the two library cells as they are "
             "rendered now, beside copies that show the cost before the stop condition was added:", "",
             "| Variant | Decks | Stop time | `stop when` line |", "| --- | --- | --- | --- |",
             "| A | nominal round 1 (`nominal.first_round`) | `decks.window` | yes |",
             "| A0 | the same | `decks.window` | removed |",
             "| B | second pass (`plan.plan_from_nominal`) | `decks.window_from_nominal` | yes |",
             "| B0 | the same | `decks.window_from_nominal` | removed |",
             "| B1 | the same points | `decks.window`, set in each tran line | removed |", "",
             f"Each repeat ran the ten decks in the order A, A0, B, B0, B1, both cells in each, through the "
             f"project's runner with {jobs} workers on build/study/window. A comment line after the title "
             f"(`* repeat 2 variant B0`) makes every deck its own cache entry, and the script stops if the cache "
             f"answers. The A and B decks were checked to be byte for byte the decks recorded in the nominal and "
             f"second-pass results of build/.", "",
             f"* Command: `{command}`",
             f"* Source: commit {source}",
             f"* ngspice: {ngspice} (libngspice, one worker process a deck)",
             f"* Repeats: {repeats}, wall time {wall / 60:.1f} min",
             f"* Load average of the machine (1 min): {min(loads):.2f} to {max(loads):.2f} at the start of the "
             f"repeats, {final_load:.2f} at the end", "",
             "Other runs shared the machine's 8 cores, so processor time varies from repeat to repeat with their "
             "load, while the time points of a deck are set by ngspice alone.", "",
             "Processor seconds are the worker's own count per point (`cpu_seconds`). They cover the alter "
             "commands, the transient and the measurement of each point, and leave out the start of the worker "
             "and the load of the circuit, which happen once a deck.", ""]

    # COST TABLE
    lines += ["## Cost per transient", "",
              "| Cell | Variant | Transients | Time points per transient | CPU ms per transient, mean | "
              "Range over repeats (ms) |", "| --- | --- | ---: | ---: | ---: | ---: |"]
    varied = []
    for cell in cells:
        for variant in VARIANTS:
            entries = records[variant][cell]
            transients = entries[0]["transients"]
            points = statistics.fmean(entry["time_points"] for entry in entries) / transients
            lines.append(f"| {cell} | {variant} | {transients:,} | {points:.1f} | {_cost(per_transient(entries))} |")
            changed_values, changed_points = repeat_identity(entries)
            if changed_values or changed_points:
                varied.append(f"{cell} {variant} ({changed_values} values, {changed_points} repeats of time points)")
    for variant in VARIANTS:
        transients = sum(records[variant][cell][0]["transients"] for cell in cells)
        points = sum(records[variant][cell][0]["time_points"] for cell in cells) / transients
        lines.append(f"| both cells | {variant} | {transients:,} | {points:.1f} | {_cost(pooled(records, variant))} |")
    doubled = {variant: sum(entry["doublings"] for cell in cells for entry in records[variant][cell])
               for variant in VARIANTS}
    lines += ["", "The time points of every deck were the same in every repeat, and so were its values."
              if not varied else f"Repeats of one deck differed: {', '.join(varied)}.",
              "No point doubled its window in any variant." if not any(doubled.values()) else
              "Points that doubled their window: " + ", ".join(f"{variant} {count}"
                                                              for variant, count in doubled.items()) + ".", ""]

    # RATIOS
    lines += ["## Ratios", "",
              "A processor-time ratio is taken within one repeat, between processor seconds per transient, and is "
              "given as the mean over repeats with the least and greatest in parentheses. The time-point ratio "
              "is the same in every repeat.", "",
              "| Cell | Measure | " + " | ".join(f"{top}/{bottom}" for top, bottom in RATIOS) + " |",
              "| --- | --- |" + " ---: |" * len(RATIOS)]
    for label, group in [*((cell, [cell]) for cell in cells), ("both cells", cells)]:
        if len(group) == 1:
            cpu = [_ratio(ratios(per_transient(records[top][label]), per_transient(records[bottom][label])))
                   for top, bottom in RATIOS]
        else:
            cpu = [_ratio(ratios(pooled(records, top), pooled(records, bottom))) for top, bottom in RATIOS]
        points = [f"{points_per_transient(records, top, group) / points_per_transient(records, bottom, group):.3f}"
                  for top, bottom in RATIOS]
        lines.append(f"| {label} | processor time | " + " | ".join(cpu) + " |")
        lines.append(f"| {label} | time points | " + " | ".join(points) + " |")

    lines += ["", "Processor milliseconds per transient of both cells together, repeat by repeat:", "",
              "| Repeat | Load average at its start | " + " | ".join(VARIANTS) + " |",
              "| ---: | ---: |" + " ---: |" * len(VARIANTS)]
    by_variant = {variant: pooled(records, variant) for variant in VARIANTS}
    for index, load in enumerate(loads):
        lines.append(f"| {index + 1} | {load:.2f} | "
                     + " | ".join(f"{by_variant[variant][index] * 1e3:.1f}" for variant in VARIANTS) + " |")
    stretched = ", ".join(f"{count:,} of {records['B'][cell][0]['transients']:,} on {cell}"
                          for cell, count in longer.items())
    lines += ["", f"The nominal-derived stop time lies past the first-pass stop time at {stretched}, and there "
              f"B0 runs further than B1. B ends at the stop condition whichever stop time it carries.",
              "", "B/A0 compares different points as well as different stop times. A holds every side state at the "
              "kit grid, its centres and the unseen points, and the pin capacitance points, while B holds only "
              "the chosen state at the refined grid and the unseen points. B/B1 is the change for the same points.",
              ""]

    # IDENTITY
    lines += ["## Measured values", "",
              "Every delay, slew and far crossing (`end`) was compared exactly, repeat by repeat, so a difference "
              "of one unit in the last place counts.", "",
              "| Compared | Cell | Values compared | Values that differ | Largest difference (ps) |",
              "| --- | --- | ---: | ---: | ---: |"]
    all_equal = True
    for first, second in IDENTITIES:
        for cell in cells:
            compared, differing, largest = identity(records, first, second, cell)
            all_equal &= differing == 0
            lines.append(f"| {first} with {second} | {cell} | {compared:,} | {differing} | {largest * 1e12:.6g} |")
    charges = sum(difference(one["values"], other["values"],
                             sorted(name for name in one["values"] if name.endswith("_charge")))[1]
                  for cell in cells for one, other in zip(records["A"][cell], records["A0"][cell]))
    lines += ["", ("Every value of A equals A0's, and every value of B equals B0's and B1's."
                   if all_equal else "Some values differ, as counted above."),
              f"The input charges of the pin capacitance points, which carry no stop line, "
              f"{'were equal in A and A0' if charges == 0 else f'differed in {charges} values between A and A0'}.",
              ""]

    # ESTIMATE
    transients = SAMPLE_TRANSIENTS * SAMPLES
    lines += ["## Monte Carlo cost of the full study", "",
              f"The 200-sample study needs {transients:,} Monte Carlo transients ({SAMPLE_TRANSIENTS:,} a sample "
              f"over the refined grids of the six cells). The hours below are that count times the processor "
              f"seconds per transient of both library cells together, shared over {CORES} cores.", "",
              "| Cost taken from | CPU ms per transient | Hours on 8 cores, mean | Range (h) |",
              "| --- | ---: | ---: | ---: |"]
    labels = {"A0": "A0, before the change", "B": "B, after the change", "B1": "B1, second-pass points before"}
    for variant in ("A0", "B", "B1"):
        mean, low, high = spread(pooled(records, variant))
        lines.append(f"| {labels[variant]} | {mean * 1e3:.1f} | {hours(mean):.2f} | "
                     f"{hours(low):.2f} to {hours(high):.2f} |")
    before, after = spread(pooled(records, "A0"))[0], spread(pooled(records, "B"))[0]
    per_cell = ", ".join(f"{cell} {hours(spread(per_transient(records['A0'][cell]))[0]):.2f} h before and "
                         f"{hours(spread(per_transient(records['B'][cell]))[0]):.2f} h after" for cell in cells)
    measured = [short(cell) for cell in cells]
    six = [line.split("#", 1)[0].strip() for line in SIX_CELLS.read_text().splitlines()]
    others = [short(cell) for cell in six if cell and cell not in cells]
    lines += ["", f"At B's cost against A0's, Monte Carlo alone drops from {hours(before):.2f} h to "
              f"{hours(after):.2f} h on 8 cores. Taken from one cell at a time, the figures are {per_cell}.", "",
              f"The per-transient cost of {' and '.join(measured)} stands in for all six cells. It was not "
              f"measured on {listed(others) or 'any other cell'}, nor on a Monte Carlo deck, which adds process "
              f"and mismatch parameters to the same points. The estimate also assumes that 8 workers cost the "
              f"same per transient as the {jobs} measured here, and it leaves out the start and circuit load of "
              f"each deck.", ""]
    return "\n".join(lines)


def main(argv: list[str] | None = None) -> int:
    parser = argparse.ArgumentParser(description="Processor cost of a transient with and without the stop condition")
    parser.add_argument("--cells", type=Path, default=ROOT / "cells.txt")
    parser.add_argument("--build", type=Path, default=ROOT / "build")
    parser.add_argument("--repeats", type=int, default=5)
    parser.add_argument("--jobs", type=int, default=2)
    parser.add_argument("--report", type=Path, default=ROOT / "reports" / "window_cost.md")
    arguments = parser.parse_args(argv)
    if arguments.repeats < 3 or not 1 <= arguments.jobs <= 2:
        parser.error("at least 3 repeats and at most 2 workers")

    folder = arguments.build / "study" / "window"
    command = " ".join([".venv/bin/python study/window_cost.py", *(argv if argv is not None else sys.argv[1:])])
    start = time.monotonic()
    digest, source = source_digest(), commit()
    variants, longer, ngspice = cell_variants(arguments.build, folder, arguments.cells)
    records, loads = run(variants, folder, arguments.repeats, arguments.jobs)
    final_load = os.getloadavg()[0]
    wall = time.monotonic() - start
    if source_digest() != digest:
        raise StudyError("apex_spread or the deck templates changed during the run; run the study again")

    text = report(records, longer, ngspice, command.strip(), source, arguments.repeats, arguments.jobs, wall,
                  loads, final_load)
    arguments.report.parent.mkdir(parents=True, exist_ok=True)
    arguments.report.write_text(text)
    print(text)
    return 0


if __name__ == "__main__":
    sys.exit(main())
