import argparse
import math
import os
import re
import subprocess
import sys
import time
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass
from pathlib import Path

from apex_spread import decks, kit as kitmodule, models, nominal
from apex_spread.results import read_cells
from apex_spread.runner import Deck, Runner

ROOT = Path(__file__).resolve().parent.parent
CELLS = ROOT / "study" / "cells_six.txt"
EXTRA_CELLS = ("sky130_fd_sc_hd__inv_1",)
BUILD = Path("build/study/step")
REPORT = Path("reports/step_study.md")
CORNER = "tt"
JOBS = 5              # other runs share the machine's 8 cores
LIMIT = 0.1e-12       # largest delay or transition error that a step control may keep, s
DELMIN_SHARE = 1e-11  # TRANinit sets delmin to this share of the maximum step

TRAN = re.compile(r"^tran (\S+) (\S+) 0 (\S+)$")


class StudyError(Exception):
    pass


@dataclass(frozen=True)
class Variant:
    name: str
    max_step: float | None                # None leaves the maximum step to ngspice
    options: tuple[str, ...] = ()         # control lines placed before the first point
    method: str = "trapezoidal"
    trtol: float = 7.0
    reltol: float = 1e-3
    no_step_limit: bool = False
    candidate: bool = True

    @property
    def tran(self) -> str:
        if self.max_step is None:
            return "tran 1p T"
        return f"tran 1p T 0 {self.max_step * 1e12:g}p"


PRODUCT = Variant("product", decks.MAX_STEP, candidate=False)
REFERENCE = Variant("reference", 0.05e-12, candidate=False)
VARIANTS = (
    PRODUCT,
    REFERENCE,
    Variant("step 0.1 ps", 0.1e-12, candidate=False),
    Variant("step 1 ps", 1e-12),
    Variant("default", None),
    Variant("trtol 1", None, ("option trtol=1",), trtol=1.0),
    Variant("reltol 1e-4", None, ("option reltol=1e-4",), reltol=1e-4),
    Variant("gear", None, ("option method=gear",), method="gear"),
    Variant("gear trtol 1", None, ("option method=gear", "option trtol=1"), method="gear", trtol=1.0),
    Variant("trtol 1 reltol 1e-4", None, ("option trtol=1", "option reltol=1e-4"), trtol=1.0, reltol=1e-4),
    Variant("no step limit", None, ("set nostepsizelimit",), no_step_limit=True),
    Variant("no step limit trtol 1", None, ("set nostepsizelimit", "option trtol=1"), trtol=1.0,
            no_step_limit=True),
)


# POINTS
@dataclass(frozen=True)
class Corner:
    cell: str
    related_pin: str
    output: str
    sense: str
    state: str
    edge: str                 # output edge
    slew: float
    load: float
    slow: bool                # the last slew of the grid

    @property
    def where(self) -> str:
        sense = "+" if self.sense == "positive_unate" else "-"
        return (f"{self.cell.removeprefix('sky130_fd_sc_hd__')} {self.related_pin} to {self.output} ({sense}), "
                f"{self.state}, {self.edge}, {self.slew * 1e12:.4g} ps, {self.load * 1e15:.4g} fF")


def corner_plan(setup: nominal.CellSetup) -> tuple[nominal.Plan, dict[str, Corner]]:
    plan = nominal.Plan(setup)
    corners = {}
    for index, group in enumerate(setup.groups):
        largest = group.index_2[-1]
        for state, levels in enumerate(group.group.states):
            for edge in nominal.EDGES:
                for slew in (group.index_1[0], group.index_1[-1]):
                    for load in (group.index_2[0], group.index_2[-1]):
                        key = nominal.PointKey("grid", index, state, edge, (slew, load))
                        plan.add(key, pin=group.group.related_pin, input_edge=group.input_edge(edge),
                                 levels=levels, slew=slew, load=load,
                                 window=decks.window(slew, load, largest), output=group.group.output,
                                 output_edge=edge)
                        corners[plan.points[-1].name] = Corner(
                            setup.cell, group.group.related_pin, group.group.output, group.group.timing_sense,
                            " ".join(f"{pin}={level}" for pin, level in levels) or "no side inputs", edge,
                            slew, load, slew == group.index_1[-1])
    return plan, corners


# DECK EDITS
def edit_deck(text: str, max_step: float | None, options: tuple[str, ...] = ()) -> str:
    """The rendered deck with every tran line's maximum step replaced, or dropped where max_step is None,
    and the options placed ahead of the first point."""
    lines = text.splitlines()
    points = [index for index, line in enumerate(lines) if line.startswith("* point ")]
    trans = [index for index, line in enumerate(lines) if line.startswith("tran ")]
    stops = [line for line in lines if line.startswith("stop when ")]
    if not points or len(trans) != len(points) or len(stops) != len(points):
        raise StudyError(f"deck holds {len(points)} points, {len(trans)} tran lines and {len(stops)} stop "
                         f"conditions, where one of each per point belongs")
    for index in trans:
        match = TRAN.match(lines[index])
        if match is None:
            raise StudyError(f"unexpected tran line: {lines[index]}")
        step, stop, _ = match.groups()
        lines[index] = f"tran {step} {stop}" if max_step is None else f"tran {step} {stop} 0 {max_step:.3e}"
    lines[points[0]:points[0]] = list(options)
    return "\n".join(lines) + ("\n" if text.endswith("\n") else "")


def variant_deck(rendered: Deck, cell: str, variant: Variant) -> Deck:
    text = rendered.text if variant is PRODUCT else edit_deck(rendered.text, variant.max_step, variant.options)
    return Deck(text=text, label=f"{cell} step study {variant.name}", transients=rendered.transients,
                files=rendered.files)


# OPTION CHECK
def show_options(deck_path: Path) -> int:
    """Runs the deck's first point in this process and prints ngspice's option listing after it."""
    from apex_spread.ngspice import Ngspice
    from apex_spread.worker import run_blocks, split_deck

    circuit, preamble, blocks = split_deck(deck_path.read_text())
    spice = Ngspice()
    run_blocks(spice, circuit, preamble, blocks[:1])
    spice.output.clear()
    spice.command("option")
    print("\n".join(line.removeprefix("stdout ").rstrip() for line in spice.output))
    return 0


OPTION_PATTERNS = {"method": r"^Integration Method = (\S+)", "trtol": r"^trtol = (\S+)",
                   "reltol": r"^reltol\s+\(current\) = (\S+)", "delmin": r"^delmin = (\S+)"}


def parse_options(listing: str) -> dict:
    found = {}
    for name, pattern in OPTION_PATTERNS.items():
        match = re.search(pattern, listing, re.M)
        if match is None:
            raise StudyError(f"ngspice's option listing lacks {name}")
        found[name] = match.group(1).lower() if name == "method" else float(match.group(1))
    found["max_step"] = found.pop("delmin") / DELMIN_SHARE
    return found


def check_options(deck: Deck, variant: Variant, first_window: float, folder: Path) -> dict:
    folder.mkdir(parents=True, exist_ok=True)
    for name, source in deck.files.items():
        link = folder / name
        if not link.exists():
            link.symlink_to(Path(source).resolve())
    (folder / "deck.sp").write_text(deck.text)
    process = subprocess.run([sys.executable, str(Path(__file__).resolve()), "--show-options", "deck.sp"],
                             cwd=folder, capture_output=True, text=True)
    if process.returncode != 0:
        raise StudyError(f"option check of {deck.label} failed: {process.stderr.strip()[-300:]}")
    reported = parse_options(process.stdout)
    if variant.max_step is not None:
        max_step = variant.max_step
    elif variant.no_step_limit:
        max_step = first_window / 50
    else:
        max_step = decks.STEP
    expected = {"method": variant.method, "trtol": variant.trtol, "reltol": variant.reltol, "max_step": max_step}
    # ngspice prints delmin with six digits
    wrong = [name for name, value in expected.items()
             if (reported[name] != value if name == "method" else not math.isclose(reported[name], value,
                                                                                      rel_tol=1e-5))]
    if wrong:
        raise StudyError(f"{deck.label}: ngspice reports {', '.join(f'{name} {reported[name]}' for name in wrong)}"
                         f", where {', '.join(f'{name} {expected[name]}' for name in wrong)} was set")
    return reported


# REDUCTION
@dataclass(frozen=True)
class Row:
    corner: Corner
    delay: float              # variant less reference, s
    transition: float
    time_points: int
    seconds: float


def _number(mapping, key: str, where: str) -> float:
    if not isinstance(mapping, dict) or key not in mapping:
        raise StudyError(f"{where} lacks {key}")
    value = mapping[key]
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
        raise StudyError(f"{where} holds {value!r} for {key}, where a finite number belongs")
    return float(value)


def point_result(result, name: str, where: str) -> tuple[float, float, int, float]:
    """Delay, transition, time points and processor seconds of one point of a worker result."""
    if not isinstance(result, dict) or result.get("status") != "ok":
        raise StudyError(f"{where} is not a finished worker result")
    delay = _number(result.get("values"), f"{name}_delay", where)
    transition = _number(result.get("values"), f"{name}_slew", where)
    time_points = _number(result.get("time_points"), name, f"{where} time_points")
    if time_points != int(time_points) or time_points < 2:
        raise StudyError(f"{where} gives {time_points!r} time points for {name}")
    seconds = _number(result.get("cpu_seconds"), name, f"{where} cpu_seconds")
    return delay, transition, int(time_points), seconds


def errors(corners: dict[str, Corner], result: dict, reference: dict, where: str = "result") -> list[Row]:
    rows = []
    for name, corner in corners.items():
        delay, transition, time_points, seconds = point_result(result, name, where)
        reference_delay, reference_transition, _, _ = point_result(reference, name, f"{where} reference")
        rows.append(Row(corner, delay - reference_delay, transition - reference_transition, time_points, seconds))
    return rows


def worst(rows: list[Row], quantity: str) -> Row:
    """The row of largest absolute error in quantity, the first of those that tie."""
    if not rows:
        raise StudyError("no rows to pick the worst from")
    best = rows[0]
    for row in rows[1:]:
        if abs(getattr(row, quantity)) > abs(getattr(best, quantity)):
            best = row
    return best


@dataclass(frozen=True)
class Verdict:
    adoptable: bool
    miss: float               # worst error less the limit, s
    over: int                 # delay and transition values beyond the limit


def verdict(rows: list[Row], limit: float = LIMIT) -> Verdict:
    if not rows:
        raise StudyError("no rows to judge")
    largest = max(max(abs(row.delay), abs(row.transition)) for row in rows)
    over = sum((abs(row.delay) > limit) + (abs(row.transition) > limit) for row in rows)
    return Verdict(largest <= limit, largest - limit, over)


def cost(rows: list[Row]) -> dict[str, tuple[float, float]]:
    """Mean time points and processor seconds per transient, over all rows and over each slew half."""
    halves = {"all": rows, "slow": [row for row in rows if row.corner.slow],
              "fast": [row for row in rows if not row.corner.slow]}
    means = {}
    for name, part in halves.items():
        if not part:
            raise StudyError(f"no {name} rows to take a cost from")
        means[name] = (sum(row.time_points for row in part) / len(part), sum(row.seconds for row in part) / len(part))
    return means


# REPORT
def ps(value: float) -> str:
    return f"{value * 1e12:+.3f}"


def options_text(variant: Variant) -> str:
    return ", ".join(f"`{line}`" for line in variant.options) or "none"


def write_report(path: Path, context: dict, rows: dict[str, dict[str, list[Row]]], failed: dict[str, list[str]],
                 reported: dict[str, dict]):
    cells = context["cells"]
    short = [cell.removeprefix("sky130_fd_sc_hd__") for cell in cells]
    lines = [
        "Generated by study/step_study.py; edit the script and rerun it rather than this file.",
        "",
        "# Transient step error at the grid corners",
        "",
        f"We rendered one deck per cell with the product renderer and edited only its `tran` and `option` lines "
        f"to make each variant. Every deck holds every timing group, every side state and both output edges of "
        f"its cell at the four corners of the kit grid (first and last slew, first and last load), "
        f"{context['points']} transients in all. The cells are {', '.join(short)} at tt on their Magic "
        f"netlists. Every point keeps its `stop when` line. Errors are the variant's value less that of the "
        f"0.05 ps run at the same point.",
        "",
        f"Command: `{context['command']}` with {context['ngspice']} and {context['kit']}. The run took "
        f"{context['wall']:.0f} s of wall time with {context['jobs']} workers ({context['simulated']} decks "
        f"simulated, {context['cached']} from the cache, {context['failed']} failed).",
        "",
        "With a 1 ps `tstep` and no maximum step on the `tran` line, ngspice's TRANinit sets the maximum step "
        "to `tstep` (1 ps) wherever the window exceeds 50 ps, and to the window / 50 only under "
        "`set nostepsizelimit`. The maximum step column below is read back from the `delmin` that ngspice "
        "reports (1e-11 of the maximum step) after the first point of every deck.",
        "",
        "## Summary",
        "",
        f"A candidate is adoptable for the Monte Carlo and reference decks only if every delay and every "
        f"transition at every corner stays within {LIMIT * 1e12:g} ps of the 0.05 ps run.",
        "",
        "| Variant | `tran` | Options | Worst delay (ps) | Worst transition (ps) | Values over the limit | "
        "Verdict | Time points per transient (all, slow, fast) | ms per transient (all, slow, fast) |",
        "| --- | --- | --- | --- | --- | --- | --- | --- | --- |",
    ]
    for variant in VARIANTS:
        if variant is REFERENCE:
            part = rows.get(variant.name, {})
            everything = [row for cell_rows in part.values() for row in cell_rows]
            spend = cost(everything) if everything and not failed.get(variant.name) else None
            points = ", ".join(f"{spend[half][0]:.0f}" for half in ("all", "slow", "fast")) if spend else "failed"
            seconds = ", ".join(f"{spend[half][1] * 1e3:.0f}" for half in ("all", "slow", "fast")) if spend else ""
            lines.append(f"| {variant.name} | `{variant.tran}` | none | 0 | 0 | | reference | {points} | {seconds} |")
            continue
        if failed.get(variant.name) or failed.get(REFERENCE.name):
            lines.append(f"| {variant.name} | `{variant.tran}` | {options_text(variant)} | failed | failed | | "
                         f"not judged | | |")
            continue
        everything = [row for cell_rows in rows[variant.name].values() for row in cell_rows]
        delay, transition = worst(everything, "delay"), worst(everything, "transition")
        judged = verdict(everything)
        if judged.adoptable:
            text = "adoptable" if variant.candidate else "within the limit"
        else:
            text = f"misses by {judged.miss * 1e12:.3f} ps"
        if not variant.candidate:
            text += " (not a candidate)"
        spend = cost(everything)
        points = ", ".join(f"{spend[half][0]:.0f}" for half in ("all", "slow", "fast"))
        seconds = ", ".join(f"{spend[half][1] * 1e3:.1f}" for half in ("all", "slow", "fast"))
        lines.append(f"| {variant.name} | `{variant.tran}` | {options_text(variant)} | {ps(delay.delay)} | "
                     f"{ps(transition.transition)} | {judged.over} of {2 * len(everything)} | {text} | {points} | "
                     f"{seconds} |")

    lines += ["", "The slow half holds the corners at the last slew of the grid (1.5 ns), the fast half those at "
              "the first (10 ps). Processor time is the worker's own per point, taken on a shared machine.", "",
              "## Worst points", "", "| Variant | Worst delay at | Worst transition at |", "| --- | --- | --- |"]
    for variant in VARIANTS:
        if variant is REFERENCE or variant.name not in rows or failed.get(variant.name):
            continue
        everything = [row for cell_rows in rows[variant.name].values() for row in cell_rows]
        lines.append(f"| {variant.name} | {worst(everything, 'delay').corner.where} | "
                     f"{worst(everything, 'transition').corner.where} |")

    lines += ["", "## Options as ngspice reports them", "",
              "| Variant | Method | trtol | reltol | Maximum step (ps) |", "| --- | --- | --- | --- | --- |"]
    for variant in VARIANTS:
        if variant.name in reported:
            found = reported[variant.name]
            lines.append(f"| {variant.name} | {found['method']} | {found['trtol']:g} | {found['reltol']:g} | "
                         f"{found['max_step'] * 1e12:.4g} |")

    lines += ["", "## Per cell", "",
              "Each entry gives the largest delay and transition error of the cell in ps, with the point.", ""]
    for variant in VARIANTS:
        if variant is REFERENCE or variant.name not in rows:
            continue
        lines += [f"### {variant.name}", "", "| Cell | Delay (ps) | At | Transition (ps) | At |",
                  "| --- | --- | --- | --- | --- |"]
        for cell, name in zip(cells, short):
            if cell in failed.get(variant.name, []) or cell in failed.get(REFERENCE.name, []):
                lines.append(f"| {name} | failed | | failed | |")
                continue
            cell_rows = rows[variant.name][cell]
            delay, transition = worst(cell_rows, "delay"), worst(cell_rows, "transition")
            lines.append(f"| {name} | {ps(delay.delay)} | {delay.corner.where} | {ps(transition.transition)} | "
                         f"{transition.corner.where} |")
        lines.append("")

    if any(failed.values()):
        lines += ["## Failed decks", ""]
        lines += [f"- {variant}: {', '.join(cells)}" for variant, cells in failed.items() if cells]
        lines.append("")
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text("\n".join(lines).rstrip() + "\n")


# COMMAND
def main(argv: list[str]) -> int:
    if argv[:1] == ["--show-options"]:
        return show_options(Path(argv[1]))
    parser = argparse.ArgumentParser(description="step error and ngspice's step control at the grid corners")
    parser.add_argument("-j", "--jobs", type=int, default=JOBS, help="worker processes, at most 5")
    parser.add_argument("--build", type=Path, default=BUILD)
    parser.add_argument("--report", type=Path, default=REPORT)
    arguments = parser.parse_args(argv)
    if not 1 <= arguments.jobs <= JOBS:
        parser.error(f"--jobs must lie between 1 and {JOBS}")
    started = time.monotonic()

    # set-up
    kit = kitmodule.open_kit(os.environ.get("PDK", "sky130A"))
    subset = kitmodule.liberty_subset(kit, CORNER, arguments.build / "kit")
    cells = read_cells(CELLS, set(subset["cells"])) + list(EXTRA_CELLS)
    include = models.generate(kit, CORNER, arguments.build.resolve() / "models")
    ngspice = nominal.ngspice_version()
    setups = [nominal.setup_cell(cell, subset, kit, "magic", arguments.build) for cell in cells]

    # decks
    plans = {setup.cell: corner_plan(setup) for setup in setups}
    rendered = {setup.cell: nominal._cell_deck(setup, plans[setup.cell][0], "step study", include, ngspice, CORNER)
                for setup in setups}
    for cell, deck in rendered.items():
        if any(TRAN.match(line).group(3) != f"{decks.MAX_STEP:.3e}"
               for line in deck.text.splitlines() if line.startswith("tran ")):
            raise StudyError(f"{cell}: the rendered deck does not carry the product's maximum step")
    work = {(variant.name, cell): variant_deck(deck, cell, variant)
            for variant in VARIANTS for cell, deck in rendered.items()}

    # option check on every deck
    def check(item):
        (name, cell), deck = item
        variant = next(variant for variant in VARIANTS if variant.name == name)
        folder = arguments.build / "options" / deck.sha256[:16]
        return name, cell, check_options(deck, variant, plans[cell][0].points[0].window, folder)

    reported = {}
    with ThreadPoolExecutor(max_workers=arguments.jobs) as pool:
        for name, cell, found in pool.map(check, work.items()):
            reported.setdefault(name, found)

    # runs, slowest decks first
    order = sorted(work.items(), key=lambda item: (item[0][0] != REFERENCE.name,
                                                   item[0][0] != "step 0.1 ps", -item[1].transients))
    outcome = Runner(arguments.build, arguments.jobs).run([deck for _, deck in order], "step study")
    print(outcome.summary())
    if outcome.failures:
        print(outcome.report(), file=sys.stderr)

    # reduction
    failed: dict[str, list[str]] = {}
    for (name, cell), deck in work.items():
        if deck.sha256 not in outcome.results:
            failed.setdefault(name, []).append(cell)
    rows: dict[str, dict[str, list[Row]]] = {}
    for variant in VARIANTS:
        rows[variant.name] = {}
        for cell in cells:
            reference = outcome.results.get(work[(REFERENCE.name, cell)].sha256)
            result = outcome.results.get(work[(variant.name, cell)].sha256)
            if reference is None or result is None:
                continue
            rows[variant.name][cell] = errors(plans[cell][1], result, reference, f"{cell} {variant.name}")

    context = {"cells": cells, "points": sum(len(plan.points) for plan, _ in plans.values()),
               "command": "python study/step_study.py" + "".join(f" {part}" for part in argv), "ngspice": ngspice,
               "kit": f"{kit.name} from {kit.root}", "wall": time.monotonic() - started, "jobs": arguments.jobs,
               "simulated": outcome.simulated, "cached": outcome.cached, "failed": len(outcome.failures)}
    write_report(arguments.report, context, rows, failed, reported)
    print(f"wrote {arguments.report}")
    return 1 if outcome.failures else 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
