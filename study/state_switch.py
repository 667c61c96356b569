import argparse
import datetime
import os
import sys
import time
from dataclasses import dataclass, field
from pathlib import Path

from apex_spread import decks, kit as kitmodule, liberty, models, store, tables
from apex_spread.kit import KitError, sha256_file
from apex_spread.netlists import NetlistError
from apex_spread.nominal import (EDGES, NominalError, Plan, PointKey, cell_deck, input_digests, ngspice_version,
                                 setup_cell)
from apex_spread.results import ResultsError, read_results, results_path
from apex_spread.runner import Deck, Runner

ROOT = Path(__file__).resolve().parent.parent
CORNER = "tt"
FLAVOUR = "magic"
PURPOSE = "state switch"
# of each axis: the centre, the thirds, and a point near each corner, so that a cell with one corner of
# another state has points on that corner's side of the change too
FRACTIONS = ((0.5, 0.5), (1 / 3, 1 / 3), (1 / 3, 2 / 3), (2 / 3, 1 / 3), (2 / 3, 2 / 3),
             (0.1, 0.1), (0.1, 0.9), (0.9, 0.1), (0.9, 0.9))
SHARE = 0.05              # of the ngspice value
FLOOR = 2e-12             # s


class StudyError(Exception):
    pass


# GRID CELLS
def mixed_cells(states: list[list[int]]) -> list[tuple[int, int]]:
    """Grid cells (i, j) whose four corners do not all carry the same state."""
    if len(states) < 2 or len(states[0]) < 2 or any(len(row) != len(states[0]) for row in states):
        raise StudyError("a state table must be a rectangle of at least 2 x 2")
    return [(i, j) for i in range(len(states) - 1) for j in range(len(states[0]) - 1)
            if len({states[i][j], states[i + 1][j], states[i][j + 1], states[i + 1][j + 1]}) > 1]


def corner_states(states: list[list[int]], cell: tuple[int, int]) -> tuple[int, int, int, int]:
    i, j = cell
    return states[i][j], states[i + 1][j], states[i][j + 1], states[i + 1][j + 1]


def cell_points(index_1: list[float], index_2: list[float], cell: tuple[int, int]) -> list[tuple[float, float]]:
    """Slew and load of the points of FRACTIONS in one grid cell."""
    i, j = cell
    if not (0 <= i < len(index_1) - 1 and 0 <= j < len(index_2) - 1):
        raise StudyError(f"grid cell ({i}, {j}) lies outside axes of {len(index_1)} x {len(index_2)}")
    low_1, high_1, low_2, high_2 = index_1[i], index_1[i + 1], index_2[j], index_2[j + 1]
    if not (high_1 > low_1 and high_2 > low_2):
        raise StudyError(f"grid cell ({i}, {j}) has no width")
    return [(low_1 + u * (high_1 - low_1), low_2 + v * (high_2 - low_2)) for u, v in FRACTIONS]


def switching_arcs(payload: dict, held: dict | None = None) -> list[tuple[int, str]]:
    """Group index and edge of every table that holds more than one state, in the groups that are written with
    their states' own tables and not held out of the library."""
    held = held or {}
    return [(index, edge) for index, group in enumerate(payload["groups"]) for edge in EDGES
            if (payload.get("cell"), liberty.group_key(group)) not in held
            and len({state for row in group[f"state_{edge}"] for state in row}) > 1]


# ERRORS
def bound(simulated: float) -> float:
    return max(SHARE * abs(simulated), FLOOR)


@dataclass(frozen=True)
class Error:
    slew: float
    load: float
    table: float          # bilinear value of the result's table
    simulated: float      # ngspice, slowest state

    @property
    def error(self) -> float:
        return self.table - self.simulated

    @property
    def percent(self) -> float:
        return 100 * self.error / self.simulated

    @property
    def share(self) -> float:
        return abs(self.error) / bound(self.simulated)

    @property
    def missed(self) -> bool:
        return abs(self.error) > bound(self.simulated)


def worst(errors: list[Error]) -> Error:
    """The error that takes the largest share of its own bound; the first one wins a tie."""
    if not errors:
        raise StudyError("no points to choose from")
    chosen = errors[0]
    for error in errors[1:]:
        if error.share > chosen.share:
            chosen = error
    return chosen


@dataclass
class Verdict:
    """One point of a switching arc against the tables that the Liberty writer makes of it."""
    state: int                        # the slowest state at the point
    delay: Error                      # the default group's delay against the slowest state's
    transition: Error                 # the default group's transition against the largest of the states'
    single: Error                     # the slowest-delay state's transition table, as written before the rule
    state_delays: list[Error]         # each state's when group against that state
    state_transitions: list[Error]

    def errors(self) -> list[Error]:
        """Every error that the rule is judged by; single only shows what the rule replaced."""
        return [self.delay, self.transition, *self.state_delays, *self.state_transitions]


def compare(group: dict, edge: str, slew: float, load: float, delays: list[float],
            transitions: list[float]) -> Verdict:
    """Every table that the Liberty writer makes of a switching group, at one point, against ngspice."""
    if len(delays) != len(transitions) or len(delays) != len(group["states"]):
        raise StudyError(f"{len(delays)} delays and {len(transitions)} transitions for "
                         f"{len(group['states'])} states")
    if "state_tables" not in group:
        raise StudyError(f"{group['related_pin']}-{group['output']}/{group['timing_sense']}: the nominal result "
                         f"holds no tables of its states; rerun apex-spread nominal")
    state = tables.slowest(delays)
    default = liberty.default_tables(group)

    def value(table: list[list[float]]) -> float:
        return tables.bilinear(group["index_1"], group["index_2"], table, slew, load)

    return Verdict(
        state=state,
        delay=Error(slew, load, value(default[f"cell_{edge}"]), delays[state]),
        transition=Error(slew, load, value(default[f"{edge}_transition"]), max(transitions)),
        single=Error(slew, load, value(group[f"{edge}_transition"]), transitions[state]),
        state_delays=[Error(slew, load, value(entry[f"cell_{edge}"]), delays[index])
                      for index, entry in enumerate(group["state_tables"])],
        state_transitions=[Error(slew, load, value(entry[f"{edge}_transition"]), transitions[index])
                           for index, entry in enumerate(group["state_tables"])])


# RESULTS
def read_nominal_file(path: Path, digests: dict[str, str]) -> dict:
    data = read_results(path, "nominal", digests)
    if data["cell"] != path.stem:
        raise StudyError(f"results file {path} holds cell {data['cell']}, not {path.stem}")
    return data


def result_paths(build: Path) -> list[Path]:
    folder = results_path(build, CORNER, "nominal", "x").parent
    paths = sorted(folder.glob("*.json"))
    if not paths:
        raise StudyError(f"{folder} holds no nominal results; run apex-spread nominal first")
    return paths


# POINTS
@dataclass
class Sample:
    cell: tuple[int, int]
    slew: float
    load: float
    names: list[str]                 # deck point of each state
    deck: Deck | None = None
    delays: list[float] = field(default_factory=list)
    transitions: list[float] = field(default_factory=list)
    verdict: Verdict | None = None


@dataclass
class Arc:
    cell: str
    index: int
    edge: str
    group: dict
    cells: list[tuple[int, int]]
    samples: list[Sample] = field(default_factory=list)

    @property
    def name(self) -> str:
        return f"{self.group['related_pin']}-{self.group['output']}/{self.group['timing_sense']}"

    def errors(self, kind: str) -> list[Error]:
        """delay, transition or single: one error a point; state delay or state transition: one a state a point."""
        if kind in ("delay", "transition", "single"):
            return [getattr(sample.verdict, kind) for sample in self.samples]
        name = {"state delay": "state_delays", "state transition": "state_transitions"}[kind]
        return [error for sample in self.samples for error in getattr(sample.verdict, name)]

    def slowest_counts(self) -> dict[int, int]:
        """How many points each state was the slowest at: two or more states are both sides of the change."""
        counts: dict[int, int] = {}
        for sample in self.samples:
            counts[sample.verdict.state] = counts.get(sample.verdict.state, 0) + 1
        return dict(sorted(counts.items()))

    def misses(self) -> list[tuple[Sample, Error]]:
        return [(sample, error) for sample in self.samples for error in sample.verdict.errors() if error.missed]


def check_group(cell: str, index: int, setup_group, entry: dict):
    group = setup_group.group
    same = ((group.related_pin, group.output, group.timing_sense)
            == (entry["related_pin"], entry["output"], entry["timing_sense"])
            and [dict(state) for state in group.states] == entry["states"]
            and setup_group.index_2[-1] == entry["index_2"][-1])
    if not same:
        raise StudyError(f"{cell}: timing group {index} of the netlist is not the one in the nominal result")


def plan_arcs(build: Path, folder: Path) -> tuple[list[Arc], list[str], list[Deck], str]:
    """The switching arcs of every nominal result, with one deck of every state a mixed grid cell."""
    kit = kitmodule.open_kit()
    subset = kitmodule.liberty_subset(kit, CORNER, build / "kit", write=False)
    include = models.generate(kit, CORNER, build.resolve() / "models", write=False)
    if not include.path.is_file() or sha256_file(include.path) != include.sha256:
        raise StudyError(f"model include {include.path} is missing or stale; run apex-spread nominal first")
    ngspice = ngspice_version()

    held = liberty.pending_arcs(liberty.PENDING, set(subset["cells"]))
    arcs, steady, deck_list = [], [], []
    for path in result_paths(build):
        cell = path.stem
        netlist = build / "netlists" / FLAVOUR / f"{cell}.sp"
        if not netlist.is_file():
            raise StudyError(f"netlist {netlist} is missing; run apex-spread nominal first")
        data = read_nominal_file(path, input_digests(kit, CORNER, include, netlist))
        if data["provenance"]["ngspice"] != ngspice:
            raise StudyError(f"{cell}: the result was made with {data['provenance']['ngspice']}, "
                             f"the workers run {ngspice}")
        switching = switching_arcs(data, held)
        if not switching:
            steady.append(cell)
            continue

        # Magic extracts into the study folder to leave the build's netlists alone
        setup = setup_cell(cell, subset, kit, FLAVOUR, folder)
        if sha256_file(setup.netlist_path) != data["provenance"]["inputs"]["netlist"]:
            raise StudyError(f"{cell}: Magic gave another netlist than the one of the nominal result")
        if len(setup.groups) != len(data["groups"]):
            raise StudyError(f"{cell}: {len(setup.groups)} timing groups, the result holds {len(data['groups'])}")
        for index, edge in switching:
            entry, setup_group = data["groups"][index], setup.groups[index]
            check_group(cell, index, setup_group, entry)
            arc = Arc(cell, index, edge, entry, mixed_cells(entry[f"state_{edge}"]))
            largest = setup_group.index_2[-1]
            for grid_cell in arc.cells:
                plan = Plan(setup)
                for slew, load in cell_points(entry["index_1"], entry["index_2"], grid_cell):
                    sample = Sample(grid_cell, slew, load, [])
                    for state, levels in enumerate(setup_group.group.states):
                        sample.names.append(f"p{len(plan.points)}")
                        plan.add(PointKey("state switch", index, state, edge, (slew, load)),
                                 pin=setup_group.group.related_pin, input_edge=setup_group.input_edge(edge),
                                 levels=levels, slew=slew, load=load, window=decks.window(slew, load, largest),
                                 output=setup_group.group.output, output_edge=edge)
                    arc.samples.append(sample)
                deck = cell_deck(setup, plan, PURPOSE, include, ngspice, CORNER)
                deck_list.append(deck)
                for sample in arc.samples[-len(FRACTIONS):]:
                    sample.deck = deck
            arcs.append(arc)
    return arcs, steady, deck_list, ngspice


# RUN
@dataclass
class Cost:
    decks: int
    transients: int
    simulated: int
    cached: int
    processor: float      # worker seconds over every deck, loads included
    wall: float = 0.0


def run(arcs: list[Arc], deck_list: list[Deck], folder: Path, jobs: int) -> Cost:
    outcome = Runner(folder, jobs).run(deck_list, PURPOSE)
    if outcome.failures:
        raise StudyError(f"{len(outcome.failures)} decks failed, so no comparison was made:\n{outcome.report()}")
    for arc in arcs:
        for sample in arc.samples:
            values = outcome.results[sample.deck.sha256]["values"]
            sample.delays = [values[f"{name}_delay"] for name in sample.names]
            sample.transitions = [values[f"{name}_slew"] for name in sample.names]
            sample.verdict = compare(arc.group, arc.edge, sample.slew, sample.load, sample.delays,
                                     sample.transitions)
    unique = {deck.sha256: deck for deck in deck_list}
    processor = 0.0
    for sha256 in unique:
        result = outcome.results[sha256]
        processor += sum(result["cpu_seconds"].values()) + result["load_seconds"]
    return Cost(len(unique), sum(deck.transients for deck in unique.values()), outcome.simulated, outcome.cached,
                processor)


# REPORT
def short(cell: str) -> str:
    return cell.removeprefix("sky130_fd_sc_hd__")


def levels(state: dict) -> str:
    return " ".join(f"{pin}={level}" for pin, level in state.items())


def where(error: Error) -> str:
    return f"{error.slew * 1e12:.1f} ps, {error.load * 1e15:.3f} fF"


def figure(error: Error) -> str:
    return f"{error.error * 1e12:.3f} ps ({error.percent:.1f} %)"


KINDS = (("delay", "Default delay"), ("transition", "Default transition"), ("state delay", "When-group delay"),
         ("state transition", "When-group transition"))


def sample_of(arc: Arc, error: Error) -> Sample:
    return next(sample for sample in arc.samples
                if error is sample.verdict.single or any(error is item for item in sample.verdict.errors()))


def summary_line(arc: Arc) -> str:
    error = worst(arc.errors("transition"))
    sides = ", ".join(f"state {state} at {count}" for state, count in arc.slowest_counts().items())
    return (f"{arc.cell} {arc.name} {arc.edge}: slowest {sides}; worst default transition error {figure(error)} "
            f"at {where(error)}; {len(arc.misses())} errors past the bound")


def both_sides(arc: Arc) -> bool:
    return len(arc.slowest_counts()) > 1


def report(arcs: list[Arc], steady: list[str], cost: Cost, command: str, source: str, ngspice: str, build: Path,
           jobs: int) -> str:
    points = sum(len(arc.samples) for arc in arcs)
    processors = len(os.sched_getaffinity(0))
    lines = ["Generated by study/state_switch.py; rerun it rather than editing this file.", "",
             "# Tables of the timing groups whose slowest state changes", "",
             f"Nominal keeps, at every grid point and edge, the side state with the slowest delay. Where "
             f"neighbouring grid points took different states, a transition table that took the slowest-delay "
             f"state's transition would jump from one state's surface to the other's. Such a group is written "
             f"as a default timing group, whose delay is the slowest state's and whose transition is the largest "
             f"of every sensitising state's at each point (both continuous), and one timing group per state "
             f"with its `when` and `sdf_cond`, holding that state's own tables. We took every timing group and "
             f"edge of the nominal results in {build} whose state table holds more than one state, and found the "
             f"cells of its refined grid whose four corners do not all carry the same state. In each such cell "
             f"every sensitising state was simulated at the centre, at the four points at 1/3 and 2/3 of both "
             f"axes and at the four points at 0.1 and 0.9 of both axes, with the product's own decks "
             f"(`nominal.cell_deck`, the window of a first-round point) on "
             f"the Magic netlists the results were made from. At each point the bilinear value of each table is "
             f"compared with ngspice: the default delay with the slowest state's delay, the default transition "
             f"with the largest transition of the states, and each when group with its own state. An error is "
             f"the table value less ngspice, and its bound is the larger of {SHARE * 100:g} % of the ngspice "
             f"value and {FLOOR * 1e12:g} ps. The last column gives, for the record, the error of the "
             f"slowest-delay state's transition table that the writer would have written without the rule, "
             f"against that state's own transition.", "",
             f"* Command: `{command}`",
             f"* Source: commit {source}",
             f"* Date: {datetime.date.today().isoformat()}",
             f"* ngspice: {ngspice}, one worker process a deck",
             f"* Cost: {cost.decks} decks of {cost.transients:,} transients ({cost.simulated} simulated, "
             f"{cost.cached} taken from the cache), {cost.processor:.1f} s of worker processor time as the workers "
             f"recorded it, {cost.wall:.1f} s of wall time with {jobs} workers on {processors} processors", ""]
    if steady:
        lines += [f"The results of {', '.join(short(cell) for cell in steady)} keep one state in every table, "
                  f"so they need no points.", ""]
    if not arcs:
        lines += ["No table of any result changes state, so there was nothing to simulate.", ""]
        return "\n".join(lines)

    # SUMMARY
    lines += ["## Errors", "",
              "The worst point of a column is the one whose error takes the largest share of its own bound. A "
              "point lies on one side of the change or the other by the state that was slowest there in ngspice; "
              "the Slowest column counts the points of each state.", "",
              "| Cell | Arc | Edge | Mixed cells | Points | Slowest | " + " | ".join(name for _, name in KINDS)
              + " | Misses | Without the rule |",
              "| --- | --- | --- | ---: | ---: | --- | " + " | ".join("---:" for _ in KINDS) + " | ---: | ---: |"]
    for arc in arcs:
        sides = ", ".join(f"{state}: {count}" for state, count in arc.slowest_counts().items())
        row = [short(arc.cell), arc.name, arc.edge, str(len(arc.cells)), str(len(arc.samples)), sides]
        for kind, _ in KINDS:
            error = worst(arc.errors(kind))
            row.append(f"{figure(error)} at {where(error)}")
        single = worst(arc.errors("single"))
        row += [str(len(arc.misses())), f"{figure(single)} at {where(single)}"]
        lines.append("| " + " | ".join(row) + " |")
    missed = sum(len(arc.misses()) for arc in arcs)
    one_sided = [arc for arc in arcs if not both_sides(arc)]
    before = sum(error.missed for arc in arcs for error in arc.errors("single"))
    lines += ["", f"{missed} errors of the {points} points lie past the bound. "
              f"{len(arcs) - len(one_sided)} of the {len(arcs)} arcs had points on both sides of the change"
              + (f"; {', '.join(f'{short(arc.cell)} {arc.name} {arc.edge}' for arc in one_sided)} had the same "
                 f"slowest state at every point" if one_sided else "")
              + f". Without the rule, {before} of the points would lie past the bound in transition.", ""]

    # WORST POINTS
    lines += ["## States at the worst default transition", "",
              "Corner states are those of the grid cell's corners in the order (slew i, load j), (i+1, j), "
              "(i, j+1), (i+1, j+1), where i and j count from 0 on the refined axes. Table values are bilinear "
              "values at the point.", "",
              "| Cell | Arc | Edge | Point | Grid cell | Corner states | Group | Side inputs | Delay (ps) | "
              "Transition (ps) | ngspice delay (ps) | ngspice transition (ps) |",
              "| --- | --- | --- | --- | --- | --- | --- | --- | ---: | ---: | ---: | ---: |"]
    for arc in arcs:
        error = worst(arc.errors("transition"))
        sample = sample_of(arc, error)
        verdict = sample.verdict
        corners = ", ".join(map(str, corner_states(arc.group[f"state_{arc.edge}"], sample.cell)))
        head = f"| {short(arc.cell)} | {arc.name} | {arc.edge} | {where(error)} | {sample.cell} | {corners}"
        lines.append(f"{head} | default | | {verdict.delay.table * 1e12:.3f} | {verdict.transition.table * 1e12:.3f} "
                     f"| {verdict.delay.simulated * 1e12:.3f} | {verdict.transition.simulated * 1e12:.3f} |")
        for state, side in enumerate(arc.group["states"]):
            mark = " (slowest)" if state == verdict.state else ""
            lines.append(f"{head} | when{mark} | {levels(side)} | {verdict.state_delays[state].table * 1e12:.3f} | "
                         f"{verdict.state_transitions[state].table * 1e12:.3f} | {sample.delays[state] * 1e12:.3f} | "
                         f"{sample.transitions[state] * 1e12:.3f} |")
    lines.append("")

    # MISSES
    rows = [(arc, sample, error) for arc in arcs for sample, error in arc.misses()]
    lines += ["## Points past the bound", ""]
    if not rows:
        lines += ["No table of the rule misses the bound at any point.", ""]
        return "\n".join(lines)
    lines += ["| Cell | Arc | Edge | Point | Grid cell | Slowest state | Error |",
              "| --- | --- | --- | --- | --- | ---: | ---: |"]
    for arc, sample, error in rows:
        lines.append(f"| {short(arc.cell)} | {arc.name} | {arc.edge} | {where(error)} | {sample.cell} | "
                     f"{sample.verdict.state} | {figure(error)} |")
    lines.append("")
    return "\n".join(lines)


def main(argv: list[str] | None = None) -> int:
    parser = argparse.ArgumentParser(description="Nominal tables against ngspice inside the grid cells where the "
                                                 "slowest side state changes")
    parser.add_argument("--build", type=Path, default=Path("build"))
    parser.add_argument("--folder", type=Path, default=Path("build/study/state_switch"))
    parser.add_argument("--jobs", type=int, default=5)
    parser.add_argument("--report", type=Path, default=ROOT / "reports" / "state_switch.md")
    arguments = parser.parse_args(argv)
    if arguments.jobs < 1:
        parser.error("at least one worker")

    store.check_imported_from(ROOT)
    command = " ".join([".venv/bin/python study/state_switch.py", *(argv if argv is not None else sys.argv[1:])])
    start = time.monotonic()
    digest, source = store.source_digest(), store.source_commit()
    try:
        arcs, steady, deck_list, ngspice = plan_arcs(arguments.build, arguments.folder)
        cost = run(arcs, deck_list, arguments.folder, arguments.jobs) if deck_list else Cost(0, 0, 0, 0, 0.0)
    except (StudyError, ResultsError, KitError, NominalError, NetlistError, tables.TableError) as error:
        print(f"state switch: {error}", file=sys.stderr)
        return 1
    cost.wall = time.monotonic() - start
    if store.source_digest() != digest:
        print("state switch: apex_spread or the deck templates changed during the run; run the study again",
              file=sys.stderr)
        return 1

    text = report(arcs, steady, cost, command.strip(), source, ngspice, arguments.build, arguments.jobs)
    store.write_text(arguments.report, text)
    for arc in arcs:
        print(summary_line(arc))
    print(f"report: {arguments.report}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
