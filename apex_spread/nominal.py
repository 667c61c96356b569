import subprocess
import sys
import tempfile
from dataclasses import dataclass, field
from pathlib import Path

from . import arcs, decks, kit as kitmodule, models, netlists, tables
from .kit import Kit, KitError, sha256_file
from .results import ResultsError, read_results, results_path, write_results
from .runner import Deck, Runner

POWER_PINS = ("VGND", "VNB", "VPB", "VPWR")
EDGES = ("rise", "fall")
PIN_CAP_SLEW_INDEX = 3   # middle of the kit's seven slews
TEMPERATURE = {"tt": 25.0}
VDD = {"tt": 1.8}


class NominalError(Exception):
    pass


@dataclass
class GroupSetup:
    group: arcs.TimingGroup
    index_1: list[float]          # input slew, s
    index_2: list[float]          # output load, F

    def input_edge(self, output_edge: str) -> str:
        if self.group.timing_sense == "positive_unate":
            return output_edge
        return "fall" if output_edge == "rise" else "rise"


@dataclass
class CellSetup:
    cell: str
    inputs: list[str]
    outputs: list[str]
    functions: dict[str, str]
    groups: list[GroupSetup]
    subckt: netlists.Subckt
    netlist_path: Path
    area: float


@dataclass
class PointKey:
    kind: str                     # grid, centre, unseen, capacitance
    group: int = -1
    state: int = -1
    edge: str = ""
    coordinate: tuple = ()        # (slew, load) or (i, j) for centres and unseen points


@dataclass
class Plan:
    setup: CellSetup
    points: list[decks.Point] = field(default_factory=list)
    keys: dict[str, PointKey] = field(default_factory=dict)

    def add(self, key: PointKey, **point):
        name = f"p{len(self.points)}"
        self.points.append(decks.Point(name=name, **point))
        self.keys[name] = key


# SET-UP
def netlist_for(cell: str, kit: Kit, flavour: str, build: Path) -> Path:
    folder = build / "netlists" / flavour
    if flavour == "magic":
        return netlists.extract_magic(cell, kit.root.parent, folder)
    if flavour == "kit":
        return netlists.kit_netlist(cell, kitmodule.require(kit.spice, "kit SPICE netlist"), folder)
    raise NominalError(f"unknown netlist flavour {flavour!r} (magic or kit)")


def setup_cell(cell: str, subset: dict, kit: Kit, flavour: str, build: Path) -> CellSetup:
    pins = subset["cells"][cell]["pins"]
    functions = {pin: entry["function"] for pin, entry in pins.items() if "function" in entry}
    outputs = list(functions)
    path = netlist_for(cell, kit, flavour, build)
    subckt = netlists.load(path, cell, flavour)
    inputs = [port for port in subckt.ports if port not in POWER_PINS and port not in outputs]
    kit_inputs = sorted(pin for pin, entry in pins.items() if entry["direction"] == "input")
    if sorted(inputs) != kit_inputs or not set(outputs) <= set(subckt.ports):
        raise NominalError(f"{cell}: netlist ports {' '.join(subckt.ports)} do not match the kit's pins")

    groups = []
    for group in arcs.timing_groups(inputs, functions):
        grid = pins[group.output].get("grids", {}).get(group.related_pin)
        if grid is None:
            raise NominalError(f"{cell}: the kit gives no index grid for {group.output} from {group.related_pin}")
        groups.append(GroupSetup(group, [value * 1e-9 for value in grid["index_1"]],
                                 [value * 1e-12 for value in grid["index_2"]]))
    return CellSetup(cell, inputs, outputs, functions, groups, subckt, path, kitmodule.cell_area(kit, cell))


# POINTS
def _add_arc_point(plan: Plan, key: PointKey, slew: float, load: float, largest: float):
    setup = plan.setup
    group = setup.groups[key.group]
    plan.add(key, pin=group.group.related_pin, input_edge=group.input_edge(key.edge),
             levels=group.group.states[key.state], slew=slew, load=load,
             window=decks.window(slew, load, largest), output=group.group.output, output_edge=key.edge)


def first_round(setup: CellSetup) -> Plan:
    plan = Plan(setup)
    for index, group in enumerate(setup.groups):
        largest = group.index_2[-1]
        coordinates = [("grid", (x, y), x, y) for x in group.index_1 for y in group.index_2]
        mids_1, mids_2 = tables.centres(group.index_1), tables.centres(group.index_2)
        coordinates += [("centre", (i, j), x, y) for i, x in enumerate(mids_1) for j, y in enumerate(mids_2)]
        coordinates += [("unseen", interval, x, y)
                        for interval, x, y in tables.unseen_points(group.index_1, group.index_2)]
        for state in range(len(group.group.states)):
            for edge in EDGES:
                for kind, coordinate, x, y in coordinates:
                    _add_arc_point(plan, PointKey(kind, index, state, edge, coordinate), x, y, largest)

    # pin capacitance, with the pin's first group and state
    for pin in setup.inputs:
        group = next(group for group in setup.groups if group.group.related_pin == pin)
        slew, load = group.index_1[PIN_CAP_SLEW_INDEX], group.index_2[0]
        for edge in EDGES:
            plan.add(PointKey("capacitance", edge=edge, coordinate=(pin,)), pin=pin, input_edge=edge,
                     levels=group.group.states[0], slew=slew, load=load,
                     window=decks.window(slew, load, group.index_2[-1]))
    return plan


def second_round(setup: CellSetup, axes: list[tuple[list[float], list[float]]],
                 known: list[set[tuple[float, float]]]) -> Plan:
    plan = Plan(setup)
    for index, group in enumerate(setup.groups):
        axis_1, axis_2 = axes[index]
        for state in range(len(group.group.states)):
            for edge in EDGES:
                for x in axis_1:
                    for y in axis_2:
                        if (x, y) not in known[index]:
                            _add_arc_point(plan, PointKey("grid", index, state, edge, (x, y)), x, y,
                                           group.index_2[-1])
    return plan


def second_round_bound(setup: CellSetup) -> int:
    count = 0
    for group in setup.groups:
        full = (2 * len(group.index_1) - 1) * (2 * len(group.index_2) - 1)
        already = len(group.index_1) * len(group.index_2) + (len(group.index_1) - 1) * (len(group.index_2) - 1)
        count += (full - already) * len(group.group.states) * len(EDGES)
    return count


# REDUCTION
def envelope(tables_of: list[list[list[float]]]) -> list[list[float]]:
    """The largest value of several tables of one shape, point by point."""
    if not tables_of or any(len(table) != len(tables_of[0]) or
                            any(len(row) != len(first) for row, first in zip(table, tables_of[0]))
                            for table in tables_of):
        raise NominalError("an envelope needs one or more tables of one shape")
    return [[max(values) for values in zip(*rows)] for rows in zip(*tables_of)]


class Measured:
    """Delay, slew and far crossing per (group, state, edge) at every coordinate simulated so far."""

    def __init__(self, setup: CellSetup):
        self.setup = setup
        self.arcs: dict[tuple[int, int, str], dict[tuple, tuple[float, float, float]]] = {}
        self.centres: dict[tuple[int, int, str], dict[tuple[int, int], tuple[float, float, float]]] = {}
        self.unseen: dict[tuple[int, int, str], dict[tuple[int, int], tuple[float, float, float]]] = {}
        self.charges: dict[tuple[str, str], float] = {}

    def take(self, plan: Plan, values: dict[str, float]):
        for name, key in plan.keys.items():
            if key.kind == "capacitance":
                self.charges[(key.coordinate[0], key.edge)] = values[f"{name}_charge"]
                continue
            pair = (values[f"{name}_delay"], values[f"{name}_slew"], values[f"{name}_end"])
            arc = (key.group, key.state, key.edge)
            if key.kind == "grid":
                self.arcs.setdefault(arc, {})[key.coordinate] = pair
            elif key.kind == "centre":
                self.centres.setdefault(arc, {})[key.coordinate] = pair
                group = self.setup.groups[key.group]
                i, j = key.coordinate
                x = tables.centres(group.index_1)[i]
                y = tables.centres(group.index_2)[j]
                self.arcs.setdefault(arc, {})[(x, y)] = pair
            else:
                self.unseen.setdefault(arc, {})[key.coordinate] = pair

    def slowest(self, group: int, edge: str, source: dict, coordinate) -> tuple[int, float, float, float]:
        """State, delay, transition and far crossing of the slowest state."""
        states = range(len(self.setup.groups[group].group.states))
        pairs = [source[(group, state, edge)][coordinate] for state in states]
        state = tables.slowest([pair[0] for pair in pairs])
        return (state, *pairs[state])

    def tables_on(self, group: int, axis_1: list[float], axis_2: list[float]) -> dict:
        result = {}
        for edge in EDGES:
            chosen = [[self.slowest(group, edge, self.arcs, (x, y)) for y in axis_2] for x in axis_1]
            result[f"cell_{edge}"] = [[entry[1] for entry in row] for row in chosen]
            result[f"{edge}_transition"] = [[entry[2] for entry in row] for row in chosen]
            result[f"state_{edge}"] = [[entry[0] for entry in row] for row in chosen]
            result[f"end_{edge}"] = [[entry[3] for entry in row] for row in chosen]
        return result

    def switches(self, group: int) -> bool:
        """The slowest state differs among the kit grid points and interval centres of the first round, on
        either edge. Only these points decide, so that the refinement chosen after the first round is the one
        judged again when the results are written."""
        setup = self.setup.groups[group]
        for edge in EDGES:
            chosen = {self.slowest(group, edge, self.arcs, (x, y))[0] for x in setup.index_1 for y in setup.index_2}
            chosen |= {self.slowest(group, edge, self.centres, coordinate)[0]
                       for coordinate in self.centres[(group, 0, edge)]}
            if len(chosen) > 1:
                return True
        return False

    def state_tables(self, group: int, axis_1: list[float], axis_2: list[float]) -> list[dict]:
        """Each sensitising state's own delay and transition tables, in the order of the group's states."""
        tables_of = []
        for state in range(len(self.setup.groups[group].group.states)):
            entry = {}
            for edge in EDGES:
                measured = self.arcs[(group, state, edge)]
                entry[f"cell_{edge}"] = [[measured[(x, y)][0] for y in axis_2] for x in axis_1]
                entry[f"{edge}_transition"] = [[measured[(x, y)][1] for y in axis_2] for x in axis_1]
            tables_of.append(entry)
        return tables_of

    def written_states(self, group: int, misses: list[tuple[int, int]], axis_1: list[float], axis_2: list[float],
                       chosen: dict) -> list[dict] | None:
        """The states' own tables of a group that switched in its first round or whose written tables switch,
        on the written axes, or None. Where the state changes only at a refined point, the states' tables were
        not judged before the refinement was chosen, so a miss that it did not add stops the run."""
        final = any(len({state for row in chosen[f"state_{edge}"] for state in row}) > 1 for edge in EDGES)
        if not final and not self.switches(group):
            return None
        if not self.switches(group):
            extra = sorted(set(self.misses(group, switching=True)) - set(misses))
            if extra:
                timing = self.setup.groups[group].group
                raise NominalError(f"{self.setup.cell} {timing.related_pin}-{timing.output}/{timing.timing_sense}: "
                                   f"the slowest state changes only at a refined point, and its states' own "
                                   f"tables miss at the centres of intervals {', '.join(map(str, extra))}, which "
                                   f"the refinement did not add")
        return self.state_tables(group, axis_1, axis_2)

    def misses(self, group: int, switching: bool | None = None) -> list[tuple[int, int]]:
        """Intervals whose bilinear centre misses. A group whose slowest state switches is written with one
        conditional group per state and a default group whose transition is the largest of the states', so
        each state's tables and that envelope are judged too."""
        setup = self.setup.groups[group]
        grid = self.tables_on(group, setup.index_1, setup.index_2)
        found = set()
        for edge in EDGES:
            centre_values = {coordinate: self.slowest(group, edge, self.centres, coordinate)
                             for coordinate in self.centres[(group, 0, edge)]}
            for table, column in ((f"cell_{edge}", 1), (f"{edge}_transition", 2)):
                simulated = {coordinate: entry[column] for coordinate, entry in centre_values.items()}
                found.update(tables.centre_misses(setup.index_1, setup.index_2, grid[table], simulated))
        if self.switches(group) if switching is None else switching:
            states = range(len(setup.group.states))
            per_state = self.state_tables(group, setup.index_1, setup.index_2)
            for edge in EDGES:
                centres = [self.centres[(group, state, edge)] for state in states]
                for table, column in ((f"cell_{edge}", 0), (f"{edge}_transition", 1)):
                    for state in states:
                        simulated = {coordinate: pair[column] for coordinate, pair in centres[state].items()}
                        found.update(tables.centre_misses(setup.index_1, setup.index_2, per_state[state][table],
                                                          simulated))
                largest = envelope([entry[f"{edge}_transition"] for entry in per_state])
                simulated = {coordinate: max(centres[state][coordinate][1] for state in states)
                             for coordinate in centres[0]}
                found.update(tables.centre_misses(setup.index_1, setup.index_2, largest, simulated))
        return sorted(found)

    def capacitance(self, pin: str, vdd: float) -> tuple[float, float]:
        rise = -self.charges[(pin, "rise")] / vdd
        fall = self.charges[(pin, "fall")] / vdd
        if rise <= 0 or fall <= 0:
            raise NominalError(f"{self.setup.cell} pin {pin}: input charge has the wrong sign "
                               f"(rise {rise:.3e} F, fall {fall:.3e} F)")
        return rise, fall


# COMMAND
def _values(outcome, deck: Deck, cell: str) -> dict[str, float]:
    result = outcome.results.get(deck.sha256)
    if result is None:
        raise NominalError(f"{cell}: deck {deck.sha256} failed")
    return result["values"]


def cell_deck(setup: CellSetup, plan: Plan, purpose: str, include, ngspice: str, corner: str,
              process: dict[str, float] | None = None, mismatch: dict[str, float] | None = None,
              vector: str = "nominal", max_step: float = decks.MAX_STEP) -> Deck:
    return decks.CellDeck(cell=setup.cell, purpose=purpose, subckt=setup.subckt,
                          netlist_name=setup.netlist_path.name, netlist_sha256=sha256_file(setup.netlist_path),
                          include=include, ngspice=ngspice, inputs=setup.inputs, outputs=setup.outputs,
                          vdd=VDD[corner], temperature=TEMPERATURE[corner], points=plan.points,
                          process=process or {}, mismatch=mismatch or {}, vector=vector,
                          max_step=max_step).render()


def ngspice_version() -> str:
    process = subprocess.run([sys.executable, "-m", "apex_spread.worker", "--version"], capture_output=True,
                             text=True, cwd=Path(__file__).resolve().parent.parent)
    if process.returncode != 0 or not process.stdout.strip():
        raise NominalError(f"libngspice could not be loaded: {process.stderr.strip()[-300:]}")
    return process.stdout.strip()


def input_digests(kit: Kit, corner: str, include, netlist_path: Path) -> dict[str, str]:
    return {"kit_liberty": sha256_file(kit.liberty(corner)), "kit_lef": sha256_file(kit.lef),
            "model_include": include.sha256, "netlist": sha256_file(netlist_path)}


def read_nominal(build: Path, corner: str, flavour: str, kit: Kit, include, cell: str) -> dict:
    """A cell's nominal result, refused when its netlist is missing or any input changed since it was written."""
    netlist = build / "netlists" / flavour / f"{cell}.sp"
    if not netlist.is_file():
        raise ResultsError(f"netlist {netlist} is missing; run apex-spread nominal first")
    return read_results(results_path(build, corner, "nominal", cell), "nominal",
                        input_digests(kit, corner, include, netlist))


def run(cells: list[str], corner: str, flavour: str, kit: Kit, subset: dict, build: Path,
        jobs: int | None, dry_run: bool, out=None) -> int:
    out = out or sys.stdout
    if corner not in VDD:
        raise KitError(f"corner {corner!r} is not characterised (known: {', '.join(VDD)})")

    if dry_run:
        # the netlists go to a scratch folder, so that a dry run writes nothing under the build folder
        models.generate(kit, corner, build.resolve() / "models", write=False)
        with tempfile.TemporaryDirectory(prefix="apex-dry-run-") as scratch:
            setups = [setup_cell(cell, subset, kit, flavour, Path(scratch)) for cell in cells]
        total = bound = 0
        for setup in setups:
            plan = first_round(setup)
            extra = second_round_bound(setup)
            out.write(f"{setup.cell}: 1 deck of {len(plan.points)} transients, then at most 1 deck of "
                      f"{extra} refinement transients\n")
            total += len(plan.points)
            bound += extra
        out.write(f"nominal: {len(setups)} decks of {total} transients, at most {len(setups)} refinement "
                  f"decks of {bound} transients, at most {total + bound} transients in all\n")
        return 0

    include = models.generate(kit, corner, build.resolve() / "models")
    setups = [setup_cell(cell, subset, kit, flavour, build) for cell in cells]
    ngspice = ngspice_version()
    runner = Runner(build, jobs)
    plans = [first_round(setup) for setup in setups]
    first_decks = [cell_deck(setup, plan, "nominal", include, ngspice, corner)
                  for setup, plan in zip(setups, plans)]
    outcome = runner.run(first_decks, "nominal round 1")
    out.write(outcome.summary() + "\n")

    failed = []
    measured = {}
    digests = {setup.cell: [deck.sha256] for setup, deck in zip(setups, first_decks)}
    second = []
    for setup, plan, deck in zip(setups, plans, first_decks):
        if deck.sha256 not in outcome.results:
            failed.append(setup.cell)
            continue
        data = Measured(setup)
        data.take(plan, _values(outcome, deck, setup.cell))
        measured[setup.cell] = data
        axes, known = [], []
        for index, group in enumerate(setup.groups):
            axes.append(tables.refined_axes(group.index_1, group.index_2, data.misses(index)))
            known.append(set(data.arcs[(index, 0, "rise")]))
        refinement = second_round(setup, axes, known)
        if refinement.points:
            deck = cell_deck(setup, refinement, "nominal refinement", include, ngspice, corner)
            second.append((setup, refinement, deck))
            digests[setup.cell].append(deck.sha256)
    if second:
        refined_outcome = runner.run([deck for _, _, deck in second], "nominal round 2 (refinement)")
        out.write(refined_outcome.summary() + "\n")
        outcome.failures += refined_outcome.failures
        for setup, refinement, deck in second:
            if deck.sha256 not in refined_outcome.results:
                failed.append(setup.cell)
                measured.pop(setup.cell, None)
                continue
            measured[setup.cell].take(refinement, _values(refined_outcome, deck, setup.cell))

    for setup in setups:
        if setup.cell in measured:
            data = measured[setup.cell]
            path = results_path(build, corner, "nominal", setup.cell)
            write_results(path, summarise(setup, data, corner, flavour,
                                          input_digests(kit, corner, include, setup.netlist_path),
                                          ngspice, digests[setup.cell]))
            out.write(f"{setup.cell}: {path}\n")
    if outcome.failures:
        sys.stderr.write(outcome.report() + "\n")
    if failed:
        sys.stderr.write(f"nominal failed for {', '.join(sorted(set(failed)))}; no results were written "
                         f"for them\n")
        return 1
    return 0


def summarise(setup: CellSetup, data: Measured, corner: str, flavour: str, inputs: dict[str, str],
              ngspice: str, deck_digests: list[str]) -> dict:
    pins = {}
    for pin in setup.inputs:
        rise, fall = data.capacitance(pin, VDD[corner])
        pins[pin] = {"direction": "input", "rise_capacitance": rise, "fall_capacitance": fall}
    for pin in setup.outputs:
        pins[pin] = {"direction": "output", "function": setup.functions[pin]}

    groups = []
    for index, group in enumerate(setup.groups):
        misses = data.misses(index)
        axis_1, axis_2 = tables.refined_axes(group.index_1, group.index_2, misses)
        entry = {"output": group.group.output, "related_pin": group.group.related_pin,
                 "timing_sense": group.group.timing_sense, "timing_type": group.group.timing_type,
                 "states": [dict(state) for state in group.group.states],
                 "index_1": axis_1, "index_2": axis_2, "kit_index_1": group.index_1,
                 "kit_index_2": group.index_2, "refined_intervals": [list(miss) for miss in misses]}
        entry.update(data.tables_on(index, axis_1, axis_2))
        per_state = data.written_states(index, misses, axis_1, axis_2, entry)
        if per_state is not None:
            entry["state_tables"] = per_state
        unseen = []
        for interval, x, y in tables.unseen_points(group.index_1, group.index_2):
            point = {"interval": list(interval), "slew": x, "load": y}
            for edge in EDGES:
                state, delay, transition, end = data.slowest(index, edge, data.unseen, interval)
                delays = [data.unseen[(index, state_index, edge)][interval][0]
                          for state_index in range(len(group.group.states))]
                point[edge] = {"state": state, "delay": delay, "transition": transition, "end": end,
                               "delays": delays}
            unseen.append(point)
        entry["unseen"] = unseen
        groups.append(entry)

    return {"kind": "nominal", "cell": setup.cell, "corner": corner, "area": setup.area,
            "units": {"time": "s", "capacitance": "F"}, "pins": pins, "groups": groups,
            "provenance": {"inputs": inputs, "netlist": {"flavour": flavour, "path": str(setup.netlist_path)},
                           "ngspice": ngspice, "decks": deck_digests,
                           "options": {"corner": corner, "netlist": flavour,
                                       "temperature": TEMPERATURE[corner], "vdd": VDD[corner],
                                       "refine_limit": tables.REFINE_LIMIT,
                                       "max_step": decks.MAX_STEP, "protocol": decks.PROTOCOL}}}
