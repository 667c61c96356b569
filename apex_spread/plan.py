from dataclasses import dataclass
from pathlib import Path

from . import decks, models
from .kit import Kit, sha256_file
from .nominal import EDGES, VDD, CellSetup, NominalError, Plan, PointKey, read_nominal, setup_cell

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


def plan_from_nominal(setup: CellSetup, result: dict, select=everything,
                      statistical: bool = False) -> tuple[Plan, dict[str, dict[str, float]]]:
    """The table and unseen points of a nominal result that select chooses per group (every one by default,
    none for a group where it gives None), each in its chosen state with its stop time from nominal's far
    crossing there (decks.window_from_nominal), and the nominal values of each point by quantity. A
    statistical plan also scales each point's maximum step by the rule of decks.statistical_step, while the
    second pass keeps nominal's own step."""
    if len(result["groups"]) != len(setup.groups):
        raise NominalError(f"{setup.cell}: the nominal result holds {len(result['groups'])} timing groups "
                           f"where the cell has {len(setup.groups)}; rerun apex-spread nominal")
    plan = Plan(setup)
    expected: dict[str, dict[str, float]] = {}

    def add(key: PointKey, slew: float, load: float, values: dict[str, float]):
        group = setup.groups[key.group]
        try:
            stop = decks.window_from_nominal(values["end"], slew)
            scale = decks.statistical_step(values["transition"]) / decks.MAX_STEP if statistical else 1.0
        except ValueError as error:
            raise NominalError(f"{setup.cell}: group {key.group} {key.edge} at slew {slew:.4g} s, load "
                               f"{load:.4g} F: {error}; rerun apex-spread nominal") from None
        plan.add(key, pin=group.group.related_pin, input_edge=group.input_edge(key.edge),
                 levels=group.group.states[key.state], slew=slew, load=load, window=stop,
                 output=group.group.output, output_edge=key.edge, step_scale=scale)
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
