import argparse
import hashlib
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
from apex_spread.cli import ERRORS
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
CHECK = Variant("reference reltol 1e-4", 0.05e-12, ("option reltol=1e-4",), reltol=1e-4, candidate=False)
VARIANTS = (
    PRODUCT,
    REFERENCE,
    Variant("step 0.1 ps", 0.1e-12, candidate=False),
    CHECK,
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
        return (f"{self.related_pin} to {self.output} ({sense}), {self.state}, {self.edge}, "
                f"{self.slew * 1e12:.4g} ps, {self.load * 1e15:.4g} fF")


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
    parts = {"all": rows, "slow": [row for row in rows if row.corner.slow],
             "fast": [row for row in rows if not row.corner.slow]}
    means = {}
    for name, part in parts.items():
        if not part:
            raise StudyError(f"no {name} rows to take a cost from")
        means[name] = (sum(row.time_points for row in part) / len(part),
                       sum(row.seconds for row in part) / len(part))
    return means


# REPORT
def identical_to(name: str, results: dict[str, dict[str, dict]]) -> str | None:
    """The first earlier variant whose values and time points equal those of name, bit for bit, in every cell."""
    names = list(results)
    mine = results[name]
    for other in names[:names.index(name)]:
        theirs = results[other]
        if mine and set(theirs) == set(mine) and all(
                theirs[cell][key] == mine[cell][key] for cell in mine for key in ("values", "time_points")):
            return other
    return None


def ps(value: float) -> str:
    return f"{value * 1e12:+.3f}"


def halves(spend: dict[str, tuple[float, float]], column: int, form: str) -> str:
    return ", ".join(format(spend[half][column], form) for half in ("all", "slow", "fast"))


def findings(judged: dict, against: dict[str, list[Row]], same: dict[str, str | None], short: dict) -> list[str]:
    def at(row: Row) -> str:
        return f"{short[row.corner.cell]} {row.corner.where}"

    def span(ratios: list[float]) -> str:
        low, high = f"{ratios[0]:.1f}", f"{ratios[-1]:.1f}"
        return low if low == high else f"between {low} and {high}"

    def largest(rows: list[Row]) -> str:
        return f"{ps(worst(rows, 'delay').delay)} ps in delay and {ps(worst(rows, 'transition').transition)} ps"

    lines = []
    if PRODUCT.name in judged:
        everything = judged[PRODUCT.name][0]
        delay, transition = worst(everything, "delay"), worst(everything, "transition")
        lines.append(f"- The step error of the product (5 ps) is {ps(delay.delay)} ps in delay at {at(delay)}, and "
                     f"{ps(transition.transition)} ps in transition at {at(transition)}.")
    candidates = [variant for variant in VARIANTS if variant.candidate and variant.name in judged]
    adoptable = [variant for variant in candidates if judged[variant.name][1].adoptable]
    if adoptable and PRODUCT.name in judged:
        product = judged[PRODUCT.name][2]["all"]
        points = sorted(judged[variant.name][2]["all"][0] / product[0] for variant in adoptable)
        seconds = sorted(judged[variant.name][2]["all"][1] / product[1] for variant in adoptable)
        lines.append(f"- {len(adoptable)} of {len(candidates)} candidates are adoptable. They take {span(points)} "
                     f"times the product's time points per transient, and {span(seconds)} times its processor "
                     f"time.")
    repeats = [f"`{name}` (as `{other}`)" for name, other in same.items() if other]
    if repeats:
        lines.append(f"- These variants repeat an earlier one's values and time points bit for bit: "
                     f"{', '.join(repeats)}. Where a tighter trtol changes nothing, ngspice's truncation error "
                     f"control never asked for a step below the maximum step.")
    if CHECK.name in judged and "step 0.1 ps" in judged:
        agree = all(verdict(against[variant.name]).adoptable == judged[variant.name][1].adoptable
                    for variant in candidates if variant.name in against)
        lines.append(f"- The reference moves by up to {largest(judged[CHECK.name][0])} in transition when reltol "
                     f"is tightened to 1e-4, and by up to {largest(judged['step 0.1 ps'][0])} in transition when "
                     f"its step is doubled to 0.1 ps. The last two columns measure every variant against the "
                     f"reltol 1e-4 run, and the verdicts {'are the same' if agree else 'differ'} against it.")
    return lines


def write_report(path: Path, context: dict, rows: dict[str, dict[str, list[Row]]],
                 checked: dict[str, dict[str, list[Row]]], failed: dict[str, list[str]], reported: dict[str, dict],
                 same: dict[str, str | None]):
    cells = context["cells"]
    short = {cell: cell.removeprefix("sky130_fd_sc_hd__") for cell in cells}
    judged = {}
    for variant in VARIANTS:
        if any(failed.get(name) for name in (variant.name, REFERENCE.name)):
            continue
        everything = [row for cell in cells for row in rows[variant.name][cell]]
        judged[variant.name] = (everything, verdict(everything), cost(everything))
    against = {}
    if not failed.get(CHECK.name):
        against = {name: [row for cell in cells for row in part[cell]] for name, part in checked.items()
                   if len(part) == len(cells)}

    lines = [
        "Generated by study/step_study.py. Edit the script and rerun it rather than this file.",
        "",
        "# Transient step error at the grid corners",
        "",
        f"We rendered one deck per cell with the product renderer and made each variant by editing only its "
        f"`tran` lines and the option lines ahead of the first point. A deck holds every timing group, every "
        f"side state and both output edges of its cell at the four corners of the kit grid (first and last slew, "
        f"first and last load), {context['points']} transients per variant over the cells "
        f"{', '.join(short.values())}, at tt on their Magic netlists. Every point keeps its `stop when` line. "
        f"An error is the variant's value less that of the 0.05 ps run at the same point.",
        "",
        f"Command: `{context['command']}`, with {context['ngspice']} and {context['kit']}, on the product code "
        f"of commit {context['commit']} (apex_spread/ and decks/ digest {context['code'][:12]}). This run took "
        f"{context['wall']:.0f} s of wall time with {context['jobs']} workers ({context['simulated']} decks "
        f"simulated, {context['cached']} taken from the cache, {context['failed']} failed). The decks hold "
        f"{context['seconds'] / 60:.0f} min of worker processor time, and {context['doublings']} points needed a "
        f"window doubling.",
        "",
        "## Step control",
        "",
        "With a 1 ps `tstep` and no maximum step on the `tran` line, ngspice's TRANinit sets the maximum step to "
        "`tstep` wherever the window exceeds 50 steps, and to the window / 50 only under `set nostepsizelimit`. "
        "Every window here exceeds 500 ps, so the default maximum step is 1 ps. The table gives the options as "
        "ngspice lists them after the first point of each deck, with the maximum step taken from the listed "
        f"`delmin` (TRANinit sets it to {DELMIN_SHARE:g} of the maximum step). Every deck of a variant was "
        "checked. The `nostepsizelimit` row shows the first deck's value, because the step follows each window.",
        "",
        "| Variant | `tran` | Control lines | Method | trtol | reltol | Maximum step (ps) |",
        "| --- | --- | --- | --- | --- | --- | --- |",
    ]
    for variant in VARIANTS:
        found = reported[variant.name]
        control = ", ".join(f"`{line}`" for line in variant.options) or "none"
        lines.append(f"| {variant.name} | `{variant.tran}` | {control} | {found['method']} | {found['trtol']:g} | "
                     f"{found['reltol']:g} | {found['max_step'] * 1e12:.4g} |")

    lines += [
        "",
        "## Errors and cost",
        "",
        f"A candidate is adoptable for the Monte Carlo and reference decks only if every delay and every "
        f"transition at every corner stays within {LIMIT * 1e12:g} ps of the 0.05 ps run. Time points and "
        f"processor seconds are means per transient over every corner, then over the slow half (last slew of the "
        f"grid, 1.5 ns) and the fast half (first slew, 10 ps). Processor time is the worker's own per point, on a "
        f"shared machine. A variant whose values and time points equal an earlier one's at every point names it.",
        "",
        "| Variant | Worst delay (ps) | Worst transition (ps) | Values over the limit | Verdict | "
        "Time points (all, slow, fast) | Seconds (all, slow, fast) | Same results as | "
        "Worst delay against reltol 1e-4 (ps) | Worst transition against reltol 1e-4 (ps) |",
        "| --- | --- | --- | --- | --- | --- | --- | --- | --- | --- |",
    ]
    for variant in VARIANTS:
        if variant.name in against:
            second = (f"{ps(worst(against[variant.name], 'delay').delay)} | "
                      f"{ps(worst(against[variant.name], 'transition').transition)}")
        else:
            second = "failed | failed"
        if variant.name not in judged:
            lines.append(f"| {variant.name} | failed | failed | | not judged | | | | {second} |")
            continue
        everything, outcome, spend = judged[variant.name]
        if variant is REFERENCE:
            text = "reference"
        elif outcome.adoptable:
            text = "adoptable" if variant.candidate else "within the limit"
        else:
            text = f"misses by {outcome.miss * 1e12:.3f} ps"
        if not variant.candidate and variant is not REFERENCE:
            text += " (not a candidate)"
        lines.append(f"| {variant.name} | {ps(worst(everything, 'delay').delay)} | "
                     f"{ps(worst(everything, 'transition').transition)} | {outcome.over} of {2 * len(everything)} | "
                     f"{text} | {halves(spend, 0, '.0f')} | {halves(spend, 1, '.3f')} | "
                     f"{same.get(variant.name) or ''} | {second} |")

    lines += ["", "## Findings", "", *findings(judged, against, same, short)]

    lines += ["", "## Worst points", "",
              "Each point is given as cell, arc (sense), side state, output edge, input slew and load.", "",
              "| Variant | Worst delay at | Worst transition at |", "| --- | --- | --- |"]
    for variant in VARIANTS:
        if variant is REFERENCE or variant.name not in judged:
            continue
        everything = judged[variant.name][0]
        delay, transition = worst(everything, "delay").corner, worst(everything, "transition").corner
        lines.append(f"| {variant.name} | {short[delay.cell]} {delay.where} | "
                     f"{short[transition.cell]} {transition.where} |")

    lines += ["", "## Per cell", "", "Each entry gives the largest delay and transition error of the cell in ps, "
              "with the point where it occurs.", ""]
    for variant in VARIANTS:
        if variant is REFERENCE:
            continue
        lines += [f"### {variant.name}", "", "| Cell | Delay (ps) | At | Transition (ps) | At |",
                  "| --- | --- | --- | --- | --- |"]
        for cell in cells:
            if cell not in rows[variant.name]:
                lines.append(f"| {short[cell]} | failed | | failed | |")
                continue
            delay = worst(rows[variant.name][cell], "delay")
            transition = worst(rows[variant.name][cell], "transition")
            lines.append(f"| {short[cell]} | {ps(delay.delay)} | {delay.corner.where} | "
                         f"{ps(transition.transition)} | {transition.corner.where} |")
        lines.append("")

    if any(failed.values()):
        lines += ["## Failed decks", "", "A failed deck is given no value, and every variant of its cell that "
                  "needs it is left unjudged.", ""]
        lines += [f"- {name}: {', '.join(short[cell] for cell in lost)}" for name, lost in failed.items()]
        lines.append("")
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text("\n".join(lines).rstrip() + "\n")


# COMMAND
def product_state() -> tuple[str, str]:
    """The commit and a digest of the product code and deck templates as they stand in the working tree."""
    commit = subprocess.run(["git", "rev-parse", "--short", "HEAD"], cwd=ROOT, capture_output=True,
                            text=True).stdout.strip() or "unknown"
    digest = hashlib.sha256()
    for path in sorted([*(ROOT / "apex_spread").glob("*.py"), *(ROOT / "decks").glob("*.sp")]):
        digest.update(path.name.encode() + b"\0" + path.read_bytes())
    return commit, digest.hexdigest()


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
    commit, code = product_state()

    # set-up
    kit = kitmodule.open_kit(os.environ.get("PDK", "sky130A"))
    subset = kitmodule.liberty_subset(kit, CORNER, arguments.build / "kit")
    cells = read_cells(CELLS, set(subset["cells"])) + list(EXTRA_CELLS)
    include = models.generate(kit, CORNER, arguments.build.resolve() / "models")
    ngspice = nominal.ngspice_version()
    setups = [nominal.setup_cell(cell, subset, kit, "magic", arguments.build) for cell in cells]

    # decks
    plans = {setup.cell: corner_plan(setup) for setup in setups}
    rendered = {setup.cell: nominal.cell_deck(setup, plans[setup.cell][0], "step study", include, ngspice,
                                              CORNER)
                for setup in setups}
    for cell, deck in rendered.items():
        if any((match := TRAN.match(line)) is None or match.group(3) != f"{decks.MAX_STEP:.3e}"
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

    # runs, finest steps and largest cells first
    steps = {variant.name: variant.max_step or decks.STEP for variant in VARIANTS}
    order = sorted(work.items(), key=lambda item: (steps[item[0][0]], -item[1].transients))
    outcome = Runner(arguments.build, arguments.jobs).run([deck for _, deck in order], "step study")
    print(outcome.summary())
    if outcome.failures:
        print(outcome.report(), file=sys.stderr)

    # The product code is edited by others while a run can last half an hour, and a worker started after an
    # edit would run other code than the decks were rendered with. Such a run is refused.
    if product_state()[1] != code:
        raise StudyError("apex_spread/ or decks/ changed during the run; rerun the study")

    # reduction
    failed: dict[str, list[str]] = {}
    for (name, cell), deck in work.items():
        if deck.sha256 not in outcome.results:
            failed.setdefault(name, []).append(cell)
    results = {variant.name: {cell: outcome.results[work[(variant.name, cell)].sha256] for cell in cells
                              if work[(variant.name, cell)].sha256 in outcome.results} for variant in VARIANTS}
    rows: dict[str, dict[str, list[Row]]] = {}
    for variant in VARIANTS:
        rows[variant.name] = {}
        for cell, result in results[variant.name].items():
            if cell in results[REFERENCE.name]:
                rows[variant.name][cell] = errors(plans[cell][1], result, results[REFERENCE.name][cell],
                                                  f"{cell} {variant.name}")
    checked: dict[str, dict[str, list[Row]]] = {}
    for variant in VARIANTS:
        checked[variant.name] = {cell: errors(plans[cell][1], result, results[CHECK.name][cell],
                                              f"{cell} {variant.name} against {CHECK.name}")
                                 for cell, result in results[variant.name].items() if cell in results[CHECK.name]}
    same = {variant.name: identical_to(variant.name, results) for variant in VARIANTS
            if not failed.get(variant.name)}

    context = {"cells": cells, "points": sum(len(plan.points) for plan, _ in plans.values()),
               "command": " ".join([".venv/bin/python study/step_study.py", *argv]), "ngspice": ngspice,
               "kit": f"{kit.name} from {kit.root}", "wall": time.monotonic() - started, "jobs": arguments.jobs,
               "commit": commit, "code": code,
               "seconds": sum(sum(result["cpu_seconds"].values()) for result in outcome.results.values()),
               "doublings": sum(len(result["doublings"]) for result in outcome.results.values()),
               "simulated": outcome.simulated, "cached": outcome.cached, "failed": len(outcome.failures)}
    write_report(arguments.report, context, rows, checked, failed, reported, same)
    print(f"wrote {arguments.report}")
    return 1 if outcome.failures else 0


if __name__ == "__main__":
    try:
        sys.exit(main(sys.argv[1:]))
    except (StudyError, *ERRORS) as error:
        print(f"step_study: {error}", file=sys.stderr)
        sys.exit(2)
