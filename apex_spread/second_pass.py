"""Points rendered from a nominal result, and nominal's second pass over them.

Every deck that is rendered from a nominal result measures each table point and each unseen point in the side
state that nominal chose there, and stops it at a time taken from nominal's far crossing in that state
(decks.window_from_nominal). The statistical decks take their points from here; the second pass runs them at
the nominal parameters and compares every value with the first pass, which ran to the full window."""
import sys
from dataclasses import dataclass
from pathlib import Path

from . import decks, models
from .kit import Kit, sha256_file
from .nominal import (EDGES, VDD, CellSetup, NominalError, Plan, PointKey, _cell_deck, ngspice_version,
                      read_nominal, setup_cell)
from .results import results_path, write_results
from .runner import Runner

LIMIT = 0.01e-12      # every value of the second pass stays this close to the first pass, s
QUANTITIES = ("delay", "transition", "end")


def _check_group(setup: CellSetup, index: int, entry: dict):
    group = setup.groups[index].group
    recorded = (entry["output"], entry["related_pin"], entry["timing_sense"], [dict(s) for s in group.states])
    expected = (group.output, group.related_pin, group.timing_sense, entry["states"])
    if recorded != expected:
        raise NominalError(f"{setup.cell}: group {index} of the nominal result ({entry['related_pin']} to "
                           f"{entry['output']}) does not match the cell's arcs; rerun apex-spread nominal")


def check_rules(cell: str, result: dict, ngspice: str | None):
    """A nominal result chooses states and stop times for later decks only under the deck rules of today."""
    recorded = result["provenance"]
    options = recorded.get("options", {})
    now = {"worker protocol": (options.get("protocol"), decks.PROTOCOL),
           "maximum step": (options.get("max_step"), decks.MAX_STEP)}
    if ngspice is not None:
        now["ngspice"] = (recorded.get("ngspice"), ngspice)
    changed = [f"{name} {then!r} against {current!r}" for name, (then, current) in now.items() if then != current]
    if changed:
        raise NominalError(f"{cell}: the nominal result was made under other deck rules ({'; '.join(changed)}); "
                           f"rerun apex-spread nominal")


@dataclass(frozen=True)
class Selection:
    """The points of one group that a deck measures: table rows and columns by index, and unseen intervals."""
    rows: tuple[int, ...]
    columns: tuple[int, ...]
    intervals: tuple[tuple[int, int], ...]


def everything(index: int, entry: dict) -> Selection:
    return Selection(tuple(range(len(entry["index_1"]))), tuple(range(len(entry["index_2"]))),
                     tuple(tuple(point["interval"]) for point in entry["unseen"]))


def plan_from_nominal(setup: CellSetup, result: dict, select=everything) -> tuple[Plan, dict[str, dict[str, float]]]:
    """The table and unseen points of a nominal result that select chooses per group (every one by default,
    none for a group where it gives None), each in its chosen state with its stop time, and the nominal
    values of each point by quantity."""
    if len(result["groups"]) != len(setup.groups):
        raise NominalError(f"{setup.cell}: the nominal result holds {len(result['groups'])} timing groups "
                           f"where the cell has {len(setup.groups)}; rerun apex-spread nominal")
    plan = Plan(setup)
    expected: dict[str, dict[str, float]] = {}

    def add(key: PointKey, slew: float, load: float, values: dict[str, float]):
        group = setup.groups[key.group]
        try:
            stop = decks.window_from_nominal(values["end"], slew)
        except ValueError as error:
            raise NominalError(f"{setup.cell}: group {key.group} {key.edge} at slew {slew:.4g} s, load "
                               f"{load:.4g} F: {error}; rerun apex-spread nominal") from None
        plan.add(key, pin=group.group.related_pin, input_edge=group.input_edge(key.edge),
                 levels=group.group.states[key.state], slew=slew, load=load, window=stop,
                 output=group.group.output, output_edge=key.edge)
        expected[plan.points[-1].name] = values

    for index, entry in enumerate(result["groups"]):
        _check_group(setup, index, entry)
        chosen_points = select(index, entry)
        if chosen_points is None:
            continue
        for edge in EDGES:
            for i in chosen_points.rows:
                for j in chosen_points.columns:
                    slew, load = entry["index_1"][i], entry["index_2"][j]
                    values = {"delay": entry[f"cell_{edge}"][i][j], "transition": entry[f"{edge}_transition"][i][j],
                              "end": entry[f"end_{edge}"][i][j]}
                    add(PointKey("grid", index, entry[f"state_{edge}"][i][j], edge, (slew, load)), slew, load,
                        values)
            for point in entry["unseen"]:
                if tuple(point["interval"]) not in chosen_points.intervals:
                    continue
                chosen = point[edge]
                add(PointKey("unseen", index, chosen["state"], edge, tuple(point["interval"])), point["slew"],
                    point["load"], {quantity: chosen[quantity] for quantity in QUANTITIES})
    return plan, expected


def differences(plan: Plan, expected: dict[str, dict[str, float]], values: dict[str, float]) -> list[dict]:
    """One row per point: the second pass's values less the first pass's, by quantity."""
    rows = []
    for point in plan.points:
        key = plan.keys[point.name]
        names = {"delay": f"{point.name}_delay", "transition": f"{point.name}_slew", "end": f"{point.name}_end"}
        missing = [name for name in names.values() if name not in values]
        if missing:
            raise NominalError(f"{plan.setup.cell}: the second pass has no value {missing[0]}")
        measured = {quantity: values[name] for quantity, name in names.items()}
        rows.append({"point": point.name, "kind": key.kind, "group": key.group, "state": key.state,
                     "edge": key.edge, "slew": point.slew, "load": point.load, "stop": point.window,
                     **{quantity: measured[quantity] - expected[point.name][quantity] for quantity in QUANTITIES}})
    return rows


def worst(rows: list[dict], quantity: str) -> dict | None:
    """The row of largest absolute difference in quantity; the first such row where several tie."""
    best = None
    for row in rows:
        if best is None or abs(row[quantity]) > abs(best[quantity]):
            best = row
    return best


def misses(rows: list[dict], limit: float = LIMIT) -> list[dict]:
    return [row for row in rows if any(abs(row[quantity]) > limit for quantity in QUANTITIES)]


def load_cells(cells: list[str], corner: str, flavour: str, kit: Kit, subset: dict, build: Path):
    """The model include, and each cell's set-up with the nominal result that later decks are rendered from."""
    if corner not in VDD:
        raise NominalError(f"corner {corner!r} is not characterised (known: {', '.join(VDD)})")
    include = models.generate(kit, corner, build.resolve() / "models", write=False)
    loaded = []
    for cell in cells:
        result = read_nominal(build, corner, flavour, kit, include, cell)
        check_rules(cell, result, None)
        setup = setup_cell(cell, subset, kit, flavour, build)
        if sha256_file(setup.netlist_path) != result["provenance"]["inputs"]["netlist"]:
            raise NominalError(f"{cell}: the netlist extracted now differs from the nominal result's; rerun "
                               f"apex-spread nominal")
        loaded.append((setup, result))
    return include, loaded


def run(cells: list[str], corner: str, flavour: str, kit: Kit, subset: dict, build: Path, jobs: int | None,
        dry_run: bool, out=None) -> int:
    out = out or sys.stdout
    include, loaded = load_cells(cells, corner, flavour, kit, subset, build)
    work = [(setup, result, *plan_from_nominal(setup, result)) for setup, result in loaded]
    if dry_run:
        for setup, _, plan, _ in work:
            out.write(f"{setup.cell}: 1 deck of {len(plan.points)} transients\n")
        return 0

    ngspice = ngspice_version()
    for setup, result, _, _ in work:
        check_rules(setup.cell, result, ngspice)
    rendered = [_cell_deck(setup, plan, "nominal second pass", include, ngspice, corner)
                for setup, _, plan, _ in work]
    outcome = Runner(build, jobs).run(rendered, "nominal second pass")
    out.write(outcome.summary() + "\n")
    status = 0
    for (setup, result, plan, expected), deck in zip(work, rendered):
        data = outcome.results.get(deck.sha256)
        if data is None:
            status = 1
            continue
        rows = differences(plan, expected, data["values"])
        missed = misses(rows)
        summary = {quantity: worst(rows, quantity) for quantity in QUANTITIES}
        identical = sum(all(row[quantity] == 0.0 for quantity in QUANTITIES) for row in rows)
        path = results_path(build, corner, "second-pass", setup.cell)
        write_results(path, {
            "kind": "second-pass", "cell": setup.cell, "corner": corner, "limit": LIMIT, "rows": rows,
            "worst": summary, "misses": len(missed), "identical": identical, "doublings": data["doublings"],
            "time_points": sum(data["time_points"].values()),
            "provenance": {"inputs": result["provenance"]["inputs"], "nominal_decks": result["provenance"]["decks"],
                           "decks": [deck.sha256], "ngspice": ngspice}})
        text = ", ".join(f"{quantity} {abs(summary[quantity][quantity]) * 1e12:.4f} ps"
                         for quantity in QUANTITIES)
        out.write(f"{setup.cell}: {len(rows)} points, {identical} equal to the first pass in every value, "
                  f"largest difference {text}; {len(missed)} past {LIMIT * 1e12:g} ps, "
                  f"{len(data['doublings'])} doubled windows; {path}\n")
        for row in missed:
            out.write(f"  miss: {row['point']} group {row['group']} {row['edge']} slew {row['slew'] * 1e12:.4g} ps "
                      f"load {row['load'] * 1e15:.4g} fF: "
                      + ", ".join(f"{quantity} {row[quantity] * 1e12:+.4f} ps" for quantity in QUANTITIES) + "\n")
        if missed:
            status = 1
    if outcome.failures:
        sys.stderr.write(outcome.report() + "\n")
        status = 1
    return status
