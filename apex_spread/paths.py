import datetime
import itertools
import os
import re
import subprocess
import sys
from dataclasses import dataclass, field
from pathlib import Path
from string import Template

from . import decks, kit as kitmodule, models, netlists, nominal, tables
from .arcs import ArcError, parse_function
from .kit import Kit, sha256_file
from .nominal import POWER_PINS, TEMPERATURE, VDD, ngspice_version
from .results import read_results, results_path
from .runner import Deck, Runner
from .store import source_commit, write_text
from .worker import PROTOCOL

ROOT = Path(__file__).resolve().parent.parent
SCRIPT = ROOT / "sta" / "timed_paths.tcl"
TEMPLATE = ROOT / "decks" / "path.sp"
TOP = "map_design"
LIMIT = 0.10               # of the ngspice path delay
GOAL = 0.03
SLEW_INDEX = 2             # of the kit's index_1, for every input
LOAD_INDEX = 2             # of the kit's index_2 of the cell that drives each output
SECTIONS = ("worst", "carry", "non_unate", "buffer")
MAX_STATES = 32            # side-state combinations timed a path
MAX_INPUTS = 16            # primary inputs, whose every vector is simulated in logic
WORST_ENDPOINTS = 5
LOOKUP_FLOOR = 0.5e-12     # s, a table lookup against OpenSTA's printed stage delay
LOOKUP_SHARE = 0.002
TIME = 1e-9                # OpenSTA reports ns
CAPACITANCE = 1e-12        # and pF
TOLERANCE = 2e-5           # ns, of the report's five digits
LEVEL = 0.5                # of VDD, both for delay and OpenSTA's thresholds


class PathError(Exception):
    pass


# OPENSTA REPORT
PIN_LINE = re.compile(r"^\s*(?P<numbers>(?:-?\d+\.\d+\s+){2,4})(?P<edge>[\^v])\s+(?P<pin>\S+)\s+"
                      r"\((?P<kind>[^)]+)\)\s*$")
ARRIVAL = re.compile(r"^\s*(-?\d+\.\d+)\s+data arrival time\s*$")
QUIET = re.compile(r"^\s*$|^-+$|^\s*Cap\s+Slew\s+Delay\s+Time\s+Description\s*$|^Path (Group|Type): |"
                   r"^\s*(-?\d+\.\d+\s+)+(clock \S+ \((rise|fall) edge\)|clock network delay \(ideal\)|"
                   r"[\^v] input external delay|clock reconvergence pessimism|output external delay|"
                   r"data required time)\s*$|^\s*-?\d+\.\d+\s+slack \((MET|VIOLATED)\)\s*$")
EDGES = {"^": "rise", "v": "fall"}
NO_PATHS = "No paths found."     # one pair of edges of a section may have none


@dataclass(frozen=True)
class Stage:
    instance: str
    cell: str
    input_pin: str
    output_pin: str
    input_edge: str
    output_edge: str
    delay: float                  # s
    slew: float                   # s, at the output
    arrival: float                # s, at the output
    load: float = 0.0             # F, on the output net

    @property
    def sense(self) -> str:
        return "positive_unate" if self.input_edge == self.output_edge else "negative_unate"


@dataclass(frozen=True)
class TimingPath:
    section: str
    start: str
    start_edge: str
    end: str
    end_edge: str
    slew: float                   # s, at the start port
    stages: tuple[Stage, ...]
    arrival: float                # s

    @property
    def key(self) -> tuple:
        return (self.start, self.start_edge,
                tuple((stage.instance, stage.input_pin, stage.output_pin, stage.output_edge)
                      for stage in self.stages))

    @property
    def name(self) -> str:
        mark = {"rise": "^", "fall": "v"}
        cells = " ".join(f"{stage.instance}:{stage.input_pin}-{stage.output_pin}" for stage in self.stages)
        return f"{self.start} {mark[self.start_edge]} to {self.end} {mark[self.end_edge]} through {cells}"


def _pin_line(line: str):
    match = PIN_LINE.match(line)
    if match is None:
        return None
    numbers = [float(value) for value in match["numbers"].split()]
    if len(numbers) == 4:
        cap, slew, delay, time = numbers
    elif len(numbers) == 3:
        cap, (slew, delay, time) = None, numbers
    else:
        return None
    return match["pin"], match["kind"], EDGES[match["edge"]], slew, delay, time, cap


def parse_path(section: str, lines: list[str]) -> TimingPath:
    """One path of report_checks with the fields slew, cap and input_pins."""
    start = end = None
    pins, arrival, summed = [], None, False
    for line in lines:
        if line.startswith("Startpoint: "):
            start = line.split()[1]
        elif line.startswith("Endpoint: "):
            end = line.split()[1]
        elif (entry := _pin_line(line)) is not None:
            if arrival is None:
                pins.append(entry)
        elif (match := ARRIVAL.match(line)) is not None:
            # the slack summary repeats the arrival time with its sign turned
            if arrival is None:
                arrival = float(match[1])
            elif abs(float(match[1]) + arrival) > TOLERANCE or summed:
                raise PathError(f"section {section}: a path gives its data arrival time twice")
            else:
                summed = True
        elif not QUIET.match(line):
            raise PathError(f"section {section}: unparsed line in the OpenSTA report: {line.strip()!r}")
    if start is None or end is None or arrival is None:
        raise PathError(f"section {section}: a path lacks its startpoint, endpoint or data arrival time")
    if len(pins) < 4 or pins[0][1] != "in" or pins[-1][1] != "out" or len(pins) % 2:
        raise PathError(f"section {section}: the path from {start} to {end} is not an input port, pairs of "
                        f"cell pins and an output port")
    if pins[0][0] != start or pins[-1][0] != end:
        raise PathError(f"section {section}: the pins of the path from {start} to {end} name other ports")

    stages = []
    for (in_pin, in_cell, in_edge, _, wire, in_time, _), (out_pin, out_cell, out_edge, slew, delay, time, cap) \
            in zip(pins[1:-1:2], pins[2:-1:2]):
        instance, _, input_pin = in_pin.rpartition("/")
        out_instance, _, output_pin = out_pin.rpartition("/")
        if not instance or instance != out_instance or in_cell != out_cell:
            raise PathError(f"section {section}: {in_pin} and {out_pin} are not one cell's input and output")
        if cap is None:
            raise PathError(f"section {section}: {out_pin} has no load in the report")
        if abs(wire) > TOLERANCE:
            raise PathError(f"section {section}: the wire to {in_pin} has a delay of {wire} ns; the paths are "
                            f"timed with ideal wires")
        stages.append(Stage(instance, in_cell, input_pin, output_pin, in_edge, out_edge, delay * TIME,
                            slew * TIME, time * TIME, cap * CAPACITANCE))
    total = sum(stage.delay for stage in stages) / TIME
    if abs(total - arrival) > TOLERANCE * (len(stages) + 1) or abs(pins[-1][5] - arrival) > TOLERANCE:
        raise PathError(f"section {section}: the stage delays of the path from {start} to {end} add up to "
                        f"{total:.5f} ns, not its arrival time of {arrival:.5f} ns")
    return TimingPath(section, start, pins[0][2], end, pins[-1][2], pins[0][3] * TIME, tuple(stages), arrival * TIME)


def parse_report(text: str) -> dict[str, list[TimingPath]]:
    """Paths of every section of the script's output. A section, a path or the closing line that is missing
    fails, and so does any line that is not understood."""
    sections: dict[str, list[TimingPath]] = {}
    current, block, done = None, [], False
    for line in text.splitlines():
        if line.startswith("=== paths: "):
            if current is not None:
                raise PathError(f"section {current} has no end line")
            current, block = line.split(": ", 1)[1].strip(), []
            if current in sections:
                raise PathError(f"section {current} appears twice")
            sections[current] = []
        elif line.startswith("=== end: "):
            if current is None or line.split(": ", 1)[1].strip() != current:
                raise PathError(f"unexpected end line: {line!r}")
            paths = [part for part in _split_paths(block)]
            if any(entry.startswith("no instance of ") for entry in block):
                raise PathError(f"section {current}: {next(e for e in block if e.startswith('no instance'))}")
            sections[current] = [parse_path(current, part) for part in paths]
            if not sections[current]:
                raise PathError(f"section {current} holds no path")
            current = None
        elif line.strip() == "=== done":
            if current is not None:
                raise PathError(f"section {current} has no end line")
            done = True
        elif current is not None:
            block.append(line)
        elif line.strip() and not done:
            # OpenSTA's own messages before the first section
            if re.search(r"\b(warning|error)\b", line, re.IGNORECASE):
                raise PathError(f"OpenSTA: {line.strip()}")
    if current is not None or not done:
        raise PathError("the OpenSTA report is truncated: it has no closing line")
    missing = [name for name in SECTIONS if name not in sections]
    if missing:
        raise PathError(f"the OpenSTA report lacks the section {', '.join(missing)}")
    return sections


def _split_paths(block: list[str]) -> list[list[str]]:
    paths, current = [], None
    for line in block:
        if line.strip() == NO_PATHS:
            current = None
        elif line.startswith("Startpoint: "):
            current = [line]
            paths.append(current)
        elif current is not None:
            current.append(line)
        elif line.strip() and not line.startswith("no instance of "):
            raise PathError(f"unparsed line before the first path: {line.strip()!r}")
    return paths


# NETLIST
@dataclass
class Instance:
    name: str
    cell: str
    pins: dict[str, str]          # pin: net


@dataclass
class Netlist:
    top: str
    inputs: list[str]
    outputs: list[str]
    instances: list[Instance]
    aliases: dict[str, str] = field(default_factory=dict)   # net: the net it is tied to

    def net(self, name: str) -> str:
        while name in self.aliases:
            name = self.aliases[name]
        return name


def _bits(declaration: str) -> list[str]:
    match = re.fullmatch(r"(?:\[(\d+):(\d+)\]\s*)?([\w$]+)", declaration.strip())
    if match is None:
        raise PathError(f"unparsed declaration {declaration!r} in the mapped netlist")
    if match[1] is None:
        return [match[3]]
    high, low = int(match[1]), int(match[2])
    step = -1 if high >= low else 1
    return [f"{match[3]}[{index}]" for index in range(high, low + step, step)]


def _references(text: str) -> list[str]:
    text = text.strip()
    if text.startswith("{"):
        if not text.endswith("}"):
            raise PathError(f"unparsed concatenation {text!r} in the mapped netlist")
        return [item.strip() for item in text[1:-1].split(",")]
    return [text]


def parse_netlist(text: str) -> Netlist:
    """A flat gate-level netlist as Yosys writes it: ports, wires, assigns between nets and cell instances."""
    text = re.sub(r"/\*.*?\*/", "", text, flags=re.DOTALL)
    text = re.sub(r"//[^\n]*", "", text)
    modules = re.findall(r"\bmodule\s+(\w+)\s*\(.*?\);(.*?)\bendmodule\b", text, flags=re.DOTALL)
    if len(modules) != 1:
        raise PathError(f"the mapped netlist holds {len(modules)} modules, not one")
    top, body = modules[0]
    netlist = Netlist(top, [], [], [])
    buses: dict[str, int] = {}
    for statement in (part.strip() for part in body.split(";")):
        if not statement:
            continue
        words = statement.split(None, 1)
        if words[0] in ("input", "output", "wire"):
            range_match = re.match(r"(\[\d+:\d+\])?\s*(.*)", words[1])
            for name in range_match[2].split(","):
                bits = _bits(f"{range_match[1] or ''}{name.strip()}")
                buses[name.strip()] = len(bits)
                if words[0] == "input":
                    netlist.inputs += bits
                elif words[0] == "output":
                    netlist.outputs += bits
        elif words[0] == "assign":
            left, _, right = words[1].partition("=")
            targets, sources = _references(left), _references(right)
            if len(targets) != len(sources) or not right:
                raise PathError(f"unparsed assign {statement!r} in the mapped netlist")
            for target, source in zip(targets, sources):
                if re.fullmatch(r"\d+'[bh][01]", source):
                    raise PathError(f"{target} is tied to a constant, which the path decks do not drive")
                netlist.aliases[target] = source
        else:
            match = re.fullmatch(r"([\w$]+)\s+([\w$\\.\[\]]+)\s*\((.*)\)", statement, flags=re.DOTALL)
            if match is None:
                raise PathError(f"unparsed statement {statement[:60]!r} in the mapped netlist")
            pins = dict(re.findall(r"\.(\w+)\s*\(\s*([^()\s]+)\s*\)", match[3]))
            for net in pins.values():
                if "[" not in net and buses.get(net, 1) != 1:
                    raise PathError(f"instance {match[2]} connects the whole bus {net}")
            netlist.instances.append(Instance(match[2], match[1], pins))
    if not netlist.inputs or not netlist.outputs or not netlist.instances:
        raise PathError("the mapped netlist lacks inputs, outputs or instances")
    return netlist


# LOGIC
def functions_of(netlist: Netlist, subset: dict) -> dict[str, dict[str, tuple[list[str], object]]]:
    """Per cell, each output pin's input pins and evaluator, from the kit's Liberty functions."""
    result = {}
    for cell in sorted({instance.cell for instance in netlist.instances}):
        entry = subset["cells"].get(cell)
        if entry is None:
            raise PathError(f"cell {cell} of the mapped netlist is not in the kit's Liberty")
        inputs = sorted(pin for pin, data in entry["pins"].items() if data["direction"] == "input")
        try:
            result[cell] = {pin: (inputs, parse_function(data["function"]))
                            for pin, data in entry["pins"].items() if "function" in data}
        except ArcError as error:
            raise PathError(f"cell {cell}: {error}") from None
    return result


def evaluate(netlist: Netlist, functions: dict, levels: dict[str, int]) -> dict[str, int]:
    """Every net's level for levels of the primary inputs."""
    values = {netlist.net(name): level for name, level in levels.items()}
    pending = list(netlist.instances)
    while pending:
        left = []
        for instance in pending:
            nets = {pin: netlist.net(net) for pin, net in instance.pins.items()}
            outputs = functions[instance.cell]
            inputs = next(iter(outputs.values()))[0]
            if all(nets.get(pin) in values for pin in inputs):
                known = {pin: values[nets[pin]] for pin in inputs}
                for pin, (_, function) in outputs.items():
                    if pin in nets:
                        values[nets[pin]] = int(function(known))
            else:
                left.append(instance)
        if len(left) == len(pending):
            raise PathError(f"the mapped netlist has a loop or an undriven net at {left[0].name}")
        pending = left
    return values


class Logic:
    """Every net's level under every vector of the primary inputs, simulated once."""

    def __init__(self, netlist: Netlist, functions: dict):
        if len(netlist.inputs) > MAX_INPUTS:
            raise PathError(f"the design has {len(netlist.inputs)} inputs, past the {MAX_INPUTS} whose every "
                            f"vector the sensitisation simulates")
        self.netlist, self.functions = netlist, functions
        self.values = {bits: evaluate(netlist, functions, dict(zip(netlist.inputs, bits)))
                       for bits in itertools.product((0, 1), repeat=len(netlist.inputs))}

    def levels(self, vector: dict[str, int]) -> dict[str, int]:
        return self.values[tuple(vector[name] for name in self.netlist.inputs)]


@dataclass(frozen=True)
class Vector:
    levels: dict                  # the other primary inputs
    states: tuple                 # per stage, the side inputs' final levels as (pin, level) pairs
    moving: tuple = ()            # (stage index, pin, net, edge) of each side input that switches


def sensitising(logic: Logic, path: TimingPath) -> tuple[list[Vector], bool]:
    """Vectors of the other primary inputs under which every net of the path switches with its reported edge,
    the first one for each combination of side states along the path.

    Vectors under which every side input of every stage holds its level come first. Only where there are none
    (a side input fed by the launch input too, such as a2111oi_1 A1 beside C1 on the carry path) are vectors
    taken under which each stage's output follows its path input once the side inputs have their final levels,
    and the second value says so. Such a vector times the path only if every switching side input crosses
    before the stage's path input, which the decks measure."""
    netlist, functions = logic.netlist, logic.functions
    instances = {instance.name: instance for instance in netlist.instances}
    others = [name for name in netlist.inputs if name != path.start]
    first = 0 if path.start_edge == "rise" else 1
    nets = [(netlist.net(path.start), path.start_edge)]
    sides = []
    for stage in path.stages:
        instance = instances.get(stage.instance)
        if instance is None or instance.cell != stage.cell:
            raise PathError(f"{stage.instance} ({stage.cell}) of the OpenSTA path is not in the mapped netlist")
        if netlist.net(instance.pins[stage.input_pin]) != nets[-1][0]:
            raise PathError(f"{stage.instance}/{stage.input_pin} is not driven by the previous net of the path")
        nets.append((netlist.net(instance.pins[stage.output_pin]), stage.output_edge))
        inputs = next(iter(functions[stage.cell].values()))[0]
        sides.append([(pin, netlist.net(instance.pins[pin])) for pin in inputs if pin != stage.input_pin])

    def controls(stage: Stage, levels: dict[str, int]) -> bool:
        function = functions[stage.cell][stage.output_pin][1]
        return function({**levels, stage.input_pin: 0}) != function({**levels, stage.input_pin: 1})

    held: dict[tuple, Vector] = {}
    moving: dict[tuple, Vector] = {}
    for bits in itertools.product((0, 1), repeat=len(others)):
        vector = dict(zip(others, bits))
        before = logic.levels({**vector, path.start: first})
        after = logic.levels({**vector, path.start: 1 - first})
        if not all(before[net] == (0 if edge == "rise" else 1) and after[net] == 1 - before[net]
                   for net, edge in nets):
            continue
        starts = [{pin: before[net] for pin, net in side} for side in sides]
        ends = [{pin: after[net] for pin, net in side} for side in sides]
        states = tuple(tuple(end.items()) for end in ends)
        if starts == ends:
            held.setdefault(states, Vector(vector, states))
        elif all(controls(stage, end) for stage, end in zip(path.stages, ends)):
            switching = tuple((index, pin, net, "rise" if after[net] else "fall")
                              for index, side in enumerate(sides) for pin, net in side if before[net] != after[net])
            key = (tuple(tuple(start.items()) for start in starts), states)
            moving.setdefault(key, Vector(vector, states, switching))
    found, relaxed = (list(held.values()), False) if held else (list(moving.values()), True)
    if len(found) > MAX_STATES:
        raise PathError(f"{path.name}: {len(found)} side-state combinations, past the {MAX_STATES} that are timed")
    return found, relaxed


# SIMULATED PATHS
def node(net: str) -> str:
    return "n" + re.sub(r"\W", "_", net)


NO_VECTOR = "no vector switches every net of the path with OpenSTA's edge"
LATE_SIDE = "every vector lets a side input switch after the path input, or puts a glitch on a net of the path"


@dataclass
class Timed:
    path: TimingPath
    vectors: list[Vector]
    relaxed: bool = False         # side inputs switch with the path, because no vector holds them
    points: list[str] = field(default_factory=list)        # deck point of each vector
    deck: Deck | None = None
    crossings: list[list[float]] = field(default_factory=list)   # per vector: start port, then each stage
    slews: list[list[float]] = field(default_factory=list)
    rejected: dict[int, str] = field(default_factory=dict)       # vector index: why it times nothing
    lookups: list[tuple[float | None, float | None]] = field(default_factory=list)   # per stage, see lookup
    table_states: list[dict] = field(default_factory=list)       # per stage, the table's state near the point
    alone: dict[int, tuple[float, float]] = field(default_factory=dict)   # stage: the cell alone, see side_decks

    @property
    def kept(self) -> list[int]:
        return [index for index in range(len(self.crossings)) if index not in self.rejected]

    @property
    def false(self) -> bool:
        return not self.vectors or (bool(self.crossings) and not self.kept)

    @property
    def reason(self) -> str:
        return NO_VECTOR if not self.vectors else LATE_SIDE if self.false else ""

    @property
    def slowest(self) -> int:
        """The vector whose path delay is the largest; the first one wins a tie."""
        kept = self.kept
        if not kept:
            raise PathError(f"{self.path.name} has no simulated vector")
        chosen = kept[0]
        for index in kept[1:]:
            if self.delay_of(index) > self.delay_of(chosen):
                chosen = index
        return chosen

    def delay_of(self, index: int) -> float:
        row = self.crossings[index]
        return row[-1] - row[0]

    @property
    def delay(self) -> float:
        return self.delay_of(self.slowest)

    @property
    def error(self) -> float:
        return (self.path.arrival - self.delay) / self.delay

    @property
    def passed(self) -> bool:
        return abs(self.error) <= LIMIT


def path_nodes(netlist: Netlist, path: TimingPath) -> list[str]:
    instances = {instance.name: instance for instance in netlist.instances}
    return [node(netlist.net(path.start))] + [node(netlist.net(instances[stage.instance].pins[stage.output_pin]))
                                              for stage in path.stages]


def path_deck(netlist: Netlist, timed: Timed, subckts: dict[str, "CellNetlist"], include, ngspice: str,
              loads: dict[str, float], corner: str) -> Deck:
    vdd = VDD[corner]
    path = timed.path
    ramp = path.slew / 0.6
    window = decks.START + ramp + 2 * path.arrival + 1e-9
    nodes = path_nodes(netlist, path)
    edges = [path.start_edge] + [stage.output_edge for stage in path.stages]
    opposite = {"rise": "fall", "fall": "rise"}
    watched = dict.fromkeys(nodes + [node(net) for vector in timed.vectors for _, _, net, _ in vector.moving])
    saved = " ".join(f"v({name})" for name in watched)
    point_template = Template((decks.TEMPLATES / "point.sp").read_text())
    half = f"{LEVEL * vdd:.6g}"

    blocks = []
    timed.points = []
    for index, vector in enumerate(timed.vectors):
        name = f"p{index}"
        timed.points.append(name)
        alters = []
        for port in netlist.inputs:
            source = f"v_{node(netlist.net(port))}"
            if port == path.start:
                first = 0.0 if path.start_edge == "rise" else vdd
                alters.append(f"alter @{source}[pwl] = {decks.pwl(first, vdd - first, decks.START, ramp)}")
            else:
                level = vdd * vector.levels[port]
                alters.append(f"alter @{source}[pwl] = {decks.pwl(level, level, decks.START, 1e-9)}")
        measures = [f"* measure {name}_c{number} cross v({target}) {edge} {half}"
                    for number, (target, edge) in enumerate(zip(nodes, edges))]
        measures += [f"* measure {name}_s{number} slew v({target}) {edge} {0.2 * vdd:.6g} {0.8 * vdd:.6g}"
                     for number, (target, edge) in enumerate(zip(nodes, edges)) if number]
        measures += [f"* measure {name}_n{number} count v({target}) {edge} {half}"
                     for number, (target, edge) in enumerate(zip(nodes, edges)) if number]
        measures += [f"* measure {name}_m{number} count v({target}) {opposite[edge]} {half}"
                     for number, (target, edge) in enumerate(zip(nodes, edges)) if number]
        measures += [f"* measure {name}_x{number} cross v({node(net)}) {edge} {half}"
                     for number, (_, _, net, edge) in enumerate(vector.moving)]
        state = " ".join(f"{port}={level}" for port, level in vector.levels.items())
        blocks.append(point_template.substitute(
            name=name, description=f"{path.name}, {state}", alters="\n".join(alters), stop_when="",
            saved=saved, step=f"{decks.STEP:.3e}", stop=f"{window:.6e}", max_step=f"{decks.MAX_STEP:.3e}",
            measures="\n".join(measures)).strip())

    instances = []
    for instance in netlist.instances:
        subckt = subckts[instance.cell].subckt
        ports = []
        for port in subckt.ports:
            if port in POWER_PINS:
                ports.append(port)
            elif port in instance.pins:
                ports.append(node(netlist.net(instance.pins[port])))
            else:
                raise PathError(f"instance {instance.name} leaves pin {port} of {instance.cell} unconnected")
        instances.append(f"X{node(instance.name)} {' '.join(ports)} {instance.cell}")
    inputs = dict.fromkeys(node(netlist.net(port)) for port in netlist.inputs)
    # two output ports on one net load it once each
    capacitors: dict[str, float] = {}
    for port in netlist.outputs:
        capacitors[node(netlist.net(port))] = capacitors.get(node(netlist.net(port)), 0.0) + loads[port]
    text = Template(TEMPLATE.read_text()).substitute(
        design=netlist.top, purpose="timed path", protocol=PROTOCOL, ngspice=ngspice,
        model_sha256=include.sha256, model_name=include.path.name,
        netlist_lines="\n".join(f"* sha256 {sha256_file(subckts[cell].path)} {subckts[cell].path.name}"
                                for cell in sorted(subckts)),
        parameters="\n".join(include.parameter_lines({})),
        subckts="\n\n".join(decks.subckt_with_mismatch(subckts[cell].subckt, {}) for cell in sorted(subckts)),
        temp=f"{TEMPERATURE[corner]:g}", vdd=f"{vdd:g}",
        sources="\n".join(f"V_{name} {name} 0 PWL(0 0 1n 0 2n 0)" for name in inputs),
        instances="\n".join(instances),
        loads="\n".join(f"C_{name} {name} 0 {load:.6e}" for name, load in capacitors.items()),
        saved=saved, points="\n".join(blocks))
    return Deck(text=text, label=f"timed path {path.name}", transients=len(blocks),
                files={include.path.name: include.path})


def take_values(timed: Timed, values: dict[str, float]):
    """Crossings and slews of every vector, and the vectors that time nothing: a net of the path that crosses
    50 % more than once or against its edge, or a switching side input that crosses after its stage's input."""
    count = len(timed.path.stages)
    timed.crossings, timed.slews, timed.rejected = [], [], {}
    for index, (name, vector) in enumerate(zip(timed.points, timed.vectors)):
        row = [values[f"{name}_c{number}"] for number in range(count + 1)]
        timed.crossings.append(row)
        timed.slews.append([values[f"{name}_s{number}"] for number in range(1, count + 1)])
        glitches = [timed.path.stages[number - 1] for number in range(1, count + 1)
                    if values[f"{name}_n{number}"] != 1 or values[f"{name}_m{number}"] != 0]
        if glitches:
            stage = glitches[0]
            timed.rejected[index] = f"{stage.instance}/{stage.output_pin} crosses 50 % more than once"
            continue
        late = [(stage, pin) for number, (stage, pin, _, _) in enumerate(vector.moving)
                if not values[f"{name}_x{number}"] < row[stage]]
        if late:
            stage, pin = late[0]
            timed.rejected[index] = (f"{timed.path.stages[stage].instance}/{pin} switches after the path input "
                                     f"{timed.path.stages[stage].input_pin}")
            continue
        early = first_early_stage(row)
        if early is not None:
            stage = timed.path.stages[early]
            raise PathError(f"{timed.path.name}, point {name}: {stage.instance}/{stage.output_pin} crosses 50 % "
                            f"before its input does")


@dataclass
class CellNetlist:
    subckt: netlists.Subckt
    path: Path


# TABLE LOOKUPS
def stage_group(results: dict, stage: Stage) -> dict:
    """The nominal result's timing group of a stage's arc; its delay tables are the default group's."""
    found = [group for group in results[stage.cell]["groups"]
             if (group["related_pin"], group["output"], group["timing_sense"])
             == (stage.input_pin, stage.output_pin, stage.sense)]
    if len(found) != 1:
        raise PathError(f"the nominal results of {stage.cell} hold {len(found)} groups of "
                        f"{stage.input_pin}-{stage.output_pin}/{stage.sense}")
    return found[0]


def lookup(results: dict, stage: Stage, slew: float) -> float | None:
    """The bilinear delay of a stage's arc at an input slew and OpenSTA's load, or None outside the grid."""
    group = stage_group(results, stage)
    try:
        return tables.bilinear(group["index_1"], group["index_2"], group[f"cell_{stage.output_edge}"], slew,
                               stage.load)
    except tables.TableError:
        return None


def table_state(results: dict, stage: Stage, slew: float) -> dict[str, int]:
    """The side state that the table holds at the grid point nearest to the stage's slew and load."""
    group = stage_group(results, stage)
    i = min(range(len(group["index_1"])), key=lambda index: abs(group["index_1"][index] - slew))
    j = min(range(len(group["index_2"])), key=lambda index: abs(group["index_2"][index] - stage.load))
    return dict(group["states"][group[f"state_{stage.output_edge}"][i][j]])


def stage_lookups(timed: Timed, results: dict):
    """Each stage's table delay at OpenSTA's propagated slew and at the slew that ngspice measured, and the
    table's state. The first must give OpenSTA's own stage delay, or OpenSTA read another library than the
    nominal results."""
    measured = timed.slews[timed.slowest]
    timed.lookups, timed.table_states = [], []
    for index, stage in enumerate(timed.path.stages):
        ahead = timed.path.stages[index - 1].slew if index else timed.path.slew
        spice = measured[index - 1] if index else timed.path.slew
        again = lookup(results, stage, ahead)
        if again is not None and abs(again - stage.delay) > max(LOOKUP_FLOOR, LOOKUP_SHARE * stage.delay):
            raise PathError(f"{timed.path.name}: the nominal table of {stage.instance} gives {again * 1e12:.2f} ps "
                            f"at OpenSTA's slew and load, and OpenSTA {stage.delay * 1e12:.2f} ps")
        timed.lookups.append((again, lookup(results, stage, spice)))
        timed.table_states.append(table_state(results, stage, ahead))


def differing(timed: Timed) -> list[int]:
    """Stages whose side state in the slowest vector is not the state that the table holds there, or whose side
    inputs switch during the path."""
    vector = timed.vectors[timed.slowest]
    moving = {stage for stage, _, _, _ in vector.moving}
    return [index for index, state in enumerate(timed.table_states)
            if dict(vector.states[index]) != state or index in moving]


def side_decks(timed: list[Timed], subckts: dict[str, "CellNetlist"], subset: dict, include, ngspice: str,
               corner: str) -> tuple[list[Deck], list[tuple[Timed, int, Deck, list[str]]]]:
    """One deck of the cell alone for each stage whose side state differs from the table's: a ramp at the slew
    that ngspice measured and OpenSTA's load, once in the path's side state and once in the table's. The two
    delays part what the side state adds from what the real input waveform and the load add."""
    made, where = [], []
    for entry in timed:
        if entry.false:
            continue
        for index in differing(entry):
            stage = entry.path.stages[index]
            cell = subckts[stage.cell]
            functions = {pin: data["function"] for pin, data in subset["cells"][stage.cell]["pins"].items()
                         if "function" in data}
            inputs = [port for port in cell.subckt.ports if port not in POWER_PINS and port not in functions]
            setup = nominal.CellSetup(stage.cell, inputs, list(functions), functions, [], cell.subckt, cell.path, 0.0)
            plan = nominal.Plan(setup)
            slew = entry.slews[entry.slowest][index - 1] if index else entry.path.slew
            path_state = dict(entry.vectors[entry.slowest].states[index])
            for state in (path_state, entry.table_states[index]):
                plan.add(nominal.PointKey("side state", edge=stage.output_edge), pin=stage.input_pin,
                         input_edge=stage.input_edge, levels=tuple(sorted(state.items())), slew=slew,
                         load=stage.load, window=decks.window(slew, stage.load, stage.load), output=stage.output_pin,
                         output_edge=stage.output_edge)
            deck = nominal.cell_deck(setup, plan, "timed path side state", include, ngspice, corner)
            made.append(deck)
            where.append((entry, index, deck, [point.name for point in plan.points]))
    return made, where


# CONSTRAINTS
def constraints(netlist: Netlist, subset: dict) -> tuple[float, dict[str, float], str]:
    """The input slew and each output's load, both values of the kit's grids, and the Tcl that sets them."""
    drivers = {}
    for instance in netlist.instances:
        for pin, net in instance.pins.items():
            if subset["cells"][instance.cell]["pins"][pin]["direction"] == "output":
                drivers[netlist.net(net)] = (instance.cell, pin)
    slews, loads = set(), {}
    for port in netlist.outputs:
        driver = drivers.get(netlist.net(port))
        if driver is None:
            raise PathError(f"output {port} is driven by no cell")
        cell, pin = driver
        grids = subset["cells"][cell]["pins"][pin].get("grids", {})
        if not grids:
            raise PathError(f"output {port}: the kit gives {cell} pin {pin} no index grid")
        grid = next(iter(grids.values()))
        loads[port] = grid["index_2"][LOAD_INDEX] * 1e-12
        slews.add(grid["index_1"][SLEW_INDEX] * 1e-9)
    if len(slews) != 1:
        raise PathError(f"the kit's grids give {len(slews)} slews at index {SLEW_INDEX}, not one")
    slew = slews.pop()
    lines = [f"set_input_transition {slew / TIME:.7g} [all_inputs]"]
    lines += [f"set_load {loads[port] * 1e12:.7g} [get_ports {{{port}}}]" for port in netlist.outputs]
    return slew, loads, "\n".join(lines) + "\n"


# OPENSTA
def run_sta(liberty: Path, netlist: Path, constraints_path: Path, log: Path) -> str:
    """The script's report for one library. Any warning or error of OpenSTA fails."""
    environment = dict(os.environ, PATHS_LIBERTY=str(liberty), PATHS_NETLIST=str(netlist), PATHS_TOP=TOP,
                       PATHS_CONSTRAINTS=str(constraints_path))
    try:
        process = subprocess.run(["sta", "-no_init", "-no_splash", "-exit", str(SCRIPT)], capture_output=True,
                                 text=True, env=environment, timeout=300)
    except FileNotFoundError:
        raise PathError("OpenSTA (sta) is not on PATH") from None
    except subprocess.TimeoutExpired:
        raise PathError(f"OpenSTA did not finish on {liberty} within 300 s") from None
    output = process.stdout + process.stderr
    write_text(log, output)
    if process.returncode != 0:
        raise PathError(f"OpenSTA stopped with status {process.returncode} on {liberty} (log {log})")
    complaints = [line for line in output.splitlines() if re.search(r"\b(warning|error)\b", line, re.IGNORECASE)]
    if complaints:
        raise PathError(f"OpenSTA on {liberty}: {complaints[0].strip()} (log {log})")
    return process.stdout


# CHOICE
@dataclass
class Choice:
    paths: list[TimingPath]                                       # to time, each once, in section order
    vectors: dict[tuple, tuple[list[Vector], bool]]               # path key: its vectors
    skipped: list[TimingPath] = field(default_factory=list)       # false paths passed over for a later one
    untimed: list[str] = field(default_factory=list)              # endpoints with no true reported path


def choose(sections: dict[str, list[TimingPath]], logic: Logic) -> Choice:
    """The worst true path to each of the WORST_ENDPOINTS worst endpoints, and the worst true path of every
    other section. OpenSTA lists several paths to each endpoint, worst first, and a false one is passed over
    for the next."""
    vectors: dict[tuple, tuple[list[Vector], bool]] = {}

    def true(path: TimingPath) -> bool:
        if path.key not in vectors:
            vectors[path.key] = sensitising(logic, path)
        return bool(vectors[path.key][0])

    chosen: dict[tuple, TimingPath] = {}
    skipped, untimed = [], []
    by_endpoint: dict[str, list[TimingPath]] = {}
    for path in sorted(sections["worst"], key=lambda path: -path.arrival):
        if path.key not in {other.key for other in by_endpoint.get(path.end, [])}:
            by_endpoint.setdefault(path.end, []).append(path)
    found = []
    for end, listed in by_endpoint.items():
        first = next((path for path in listed if true(path)), None)
        if first is None:
            untimed.append(end)
            skipped += listed[:1]
            continue
        skipped += listed[:listed.index(first)]
        found.append(first)
    found.sort(key=lambda path: -path.arrival)
    for path in found[:WORST_ENDPOINTS]:
        chosen[path.key] = path
    for name in SECTIONS[1:]:
        first = next((path for path in sorted(sections[name], key=lambda path: -path.arrival) if true(path)), None)
        if first is None:
            raise PathError(f"section {name}: every reported path is false, so it times nothing")
        if first.key in chosen:
            earlier = chosen[first.key]
            chosen[first.key] = TimingPath(**{**earlier.__dict__, "section": f"{earlier.section}, {name}"})
        else:
            chosen[first.key] = first
    if len(found) < WORST_ENDPOINTS:
        raise PathError(f"the worst section gives {len(found)} endpoints with a true path, not {WORST_ENDPOINTS}")
    return Choice(list(chosen.values()), vectors, skipped, untimed)


# GATE
def check_sections(paths: list[Timed]):
    """Each section must time at least one path once ngspice has run."""
    for name in SECTIONS:
        if not any(not entry.false for entry in paths if name in entry.path.section.split(", ")):
            raise PathError(f"section {name}: every chosen path of it times nothing in ngspice")


def first_early_stage(crossings: list[float]) -> int | None:
    """The first stage whose output crosses no later than its input, from the crossings of the start port and
    of each stage's output."""
    for index, (before, after) in enumerate(zip(crossings, crossings[1:])):
        if not after > before:
            return index
    return None


def misses(timed: list[Timed]) -> list[Timed]:
    return [entry for entry in timed if not entry.false and not entry.passed]


# REPORT
def ps(value: float) -> str:
    return f"{value * 1e12:.1f}"


def worst(timed: list[Timed]) -> Timed:
    """The timed path with the largest error in size; the first one wins a tie."""
    paths = [entry for entry in timed if not entry.false]
    if not paths:
        raise PathError("no path was timed")
    chosen = paths[0]
    for entry in paths[1:]:
        if abs(entry.error) > abs(chosen.error):
            chosen = entry
    return chosen


def levels_text(pairs) -> str:
    return " ".join(f"{pin}={level}" for pin, level in pairs)


def report(timed: list[Timed], choice: Choice, slew: float, loads: dict[str, float], command: str,
           libraries: list[Path], ngspice: str, cost: str) -> str:
    passed = not misses(timed)
    lines = ["Generated by apex-spread paths. Rebuild it with the command under Run rather than editing it.", "",
             "# Timed paths", "",
             f"OpenSTA times the mapped design (`{TOP}`) on the nominal library with ideal wires, and ngspice "
             f"runs the same netlist on the cells' Magic netlists. Each path's launch input gets the same ramp "
             f"(a {slew * 1e12:.2f} ps slew, index {SLEW_INDEX} of the kit's slews), each output the load at "
             f"index {LOAD_INDEX} of the kit's loads of the cell that drives it, and every other input a level "
             f"under which each net of the path switches with OpenSTA's edge. Vectors that hold every side input "
             f"are taken where there are any. Otherwise a side input may switch with the launch input, if each "
             f"stage's output follows its path input at the side inputs' final levels and ngspice sees the side "
             f"input cross before the path input. A vector that puts a second crossing on a net of the path "
             f"times nothing. Each combination of side states is simulated, and the slowest stands for the path, "
             f"because OpenSTA takes the slowest state of each arc. Delays run from 50 % to 50 %. The bound is "
             f"{LIMIT * 100:g} % of the ngspice delay, and the goal {GOAL * 100:g} %.", "",
             "## Run", "",
             "| Item | Value |", "| --- | --- |",
             f"| Command | `{command}` |",
             f"| Commit | {source_commit()} |",
             f"| Date | {datetime.datetime.now(datetime.timezone.utc).strftime('%Y-%m-%d %H:%M UTC')} |",
             f"| ngspice | {ngspice} |",
             f"| Libraries read by the script | {', '.join(f'`{path}`' for path in libraries)} |",
             f"| Cost | {cost} |",
             f"| Result | {'PASS' if passed else 'FAIL'} |", "",
             "## Paths", "",
             "| Path | Sections | Vectors | OpenSTA (ps) | ngspice (ps) | Error (ps) | Error (%) | Result |",
             "| --- | --- | ---: | ---: | ---: | ---: | ---: | --- |"]
    for entry in timed:
        if entry.false:
            lines.append(f"| {entry.path.name} | {entry.path.section} | {len(entry.vectors)} | "
                         f"{ps(entry.path.arrival)} | | | | false: {entry.reason} |")
            continue
        vectors = f"{len(entry.kept)}{' (side inputs switch)' if entry.relaxed else ''}"
        lines.append(f"| {entry.path.name} | {entry.path.section} | {vectors} | {ps(entry.path.arrival)} | "
                     f"{ps(entry.delay)} | {ps(entry.path.arrival - entry.delay)} | {entry.error * 100:+.1f} | "
                     f"{'pass' if entry.passed else 'MISS'} |")
    if choice.skipped or choice.untimed:
        lines += ["", "OpenSTA's worst path to an endpoint is passed over when it is false, for the next path to "
                  "the same endpoint:", ""]
        lines += [f"- {path.name} ({ps(path.arrival)} ps): {NO_VECTOR}" for path in choice.skipped]
        lines += [f"- {end}: no reported path to it is true, so it is not timed" for end in choice.untimed]
    rejected = [(entry, index, why) for entry in timed for index, why in entry.rejected.items()]
    if rejected:
        lines += ["", "Vectors that time nothing:", ""]
        lines += [f"- {entry.path.name}, {levels_text(entry.vectors[index].levels.items())}: {why}"
                  for entry, index, why in rejected]
    lines += ["", "## Stages", "",
              "Each stage of each timed path, in its slowest vector. The ngspice delay of a stage runs from its "
              "input's crossing to its output's, and the slew is the output's 20 to 80 % time. The two table "
              "columns are the bilinear delay of the nominal result's table for the arc (the default group's) at "
              "OpenSTA's load, once at the input slew that OpenSTA propagated, which must repeat OpenSTA's own "
              "lookup, and once at the slew that ngspice measured. The difference between OpenSTA and the second "
              "is what the propagated slew adds. The difference between the second and ngspice is what remains: "
              "the side state, which the last two columns give (the table's is that of the nearest grid point), "
              "the load as the gates see it, and the real input waveform against a ramp. A blank lies outside the "
              "table's grid.", "",
              "| Path | Stage | Edges | OpenSTA delay (ps) | Table at OpenSTA's slew (ps) | Table at ngspice's slew "
              "(ps) | ngspice delay (ps) | OpenSTA slew (ps) | ngspice slew (ps) | ngspice arrival (ps) | "
              "Side state in ngspice | Table's side state |",
              "| --- | --- | --- | ---: | ---: | ---: | ---: | ---: | ---: | ---: | --- | --- |"]
    alone_rows = []
    for number, entry in enumerate(timed, 1):
        if entry.false:
            continue
        slowest = entry.slowest
        row, slews, vector = entry.crossings[slowest], entry.slews[slowest], entry.vectors[slowest]
        for index, stage in enumerate(entry.path.stages):
            ahead, spice = entry.lookups[index] if entry.lookups else (None, None)
            simulated = levels_text(vector.states[index]) or "none"
            table = levels_text(entry.table_states[index].items()) if entry.table_states else ""
            mark = "" if not table or table == simulated or (simulated == "none" and not table) else " (differs)"
            if index in entry.alone:
                path_state, table_state_delay = entry.alone[index]
                alone_rows.append(f"| {number} | {stage.instance} {stage.cell.removeprefix('sky130_fd_sc_hd__')} "
                                  f"{stage.input_pin}-{stage.output_pin} | {ps(row[index + 1] - row[index])} | "
                                  f"{ps(path_state)} | {ps(table_state_delay)} | "
                                  f"{ps(spice) if spice is not None else ''} |")
            lines.append(f"| {number} | {stage.instance} {stage.cell.removeprefix('sky130_fd_sc_hd__')} "
                         f"{stage.input_pin}-{stage.output_pin} | {stage.input_edge} to {stage.output_edge} | "
                         f"{ps(stage.delay)} | {ps(ahead) if ahead is not None else ''} | "
                         f"{ps(spice) if spice is not None else ''} | {ps(row[index + 1] - row[index])} | "
                         f"{ps(stage.slew)} | {ps(slews[index])} | {ps(row[index + 1] - row[0])} | "
                         f"{simulated} | {(table or 'none') + mark} |")
    if alone_rows:
        lines += ["", "## Side states", "",
                  "Each stage whose side state differs from the table's, or whose side inputs switch during the "
                  "path, simulated again as the cell alone with a ramp at the input slew that ngspice measured in "
                  "the path and OpenSTA's load, once in the path's final side state, held from the start, and once "
                  "in the table's. The first against the stage in the path is what the real waveform, the load and "
                  "any switching side input add, the second against the first what the side state adds.", "",
                  "| Path | Stage | In the path (ps) | Alone, path's state (ps) | Alone, table's state (ps) | "
                  "Table at ngspice's slew (ps) |",
                  "| --- | --- | ---: | ---: | ---: | ---: |"]
        lines += alone_rows
    lines += ["", "## Loads", "", "| Output | Load (fF) |", "| --- | ---: |"]
    lines += [f"| {port} | {load * 1e15:.4f} |" for port, load in loads.items()]
    return "\n".join(lines) + "\n"


# COMMAND
def run(liberty: Path, others: list[Path], netlist_path: Path, kit: Kit, subset: dict, build: Path, corner: str,
        jobs: int, report_path: Path, command: str, out=None) -> int:
    out = out or sys.stdout
    folder = build / "paths"
    netlist = parse_netlist(netlist_path.read_text())
    slew, loads, tcl = constraints(netlist, subset)
    constraints_path = folder / "constraints.tcl"
    write_text(constraints_path, tcl)

    text = run_sta(liberty, netlist_path, constraints_path, folder / f"{liberty.stem}.log")
    for other in others:
        run_sta(other, netlist_path, constraints_path, folder / f"{other.stem}.log")
    sections = parse_report(text)
    for path in (path for listed in sections.values() for path in listed):
        if abs(path.slew - slew) > TOLERANCE * TIME:
            raise PathError(f"{path.name}: OpenSTA's input slew {path.slew:.4e} s is not the set {slew:.4e} s")

    logic = Logic(netlist, functions_of(netlist, subset))
    choice = choose(sections, logic)
    timed = [Timed(path, *choice.vectors[path.key]) for path in choice.paths]

    include = models.generate(kit, corner, build.resolve() / "models", write=False)
    if not include.path.is_file() or sha256_file(include.path) != include.sha256:
        raise PathError(f"model include {include.path} is missing or stale; run apex-spread nominal first")
    subckts, results = {}, {}
    for cell in sorted({instance.cell for instance in netlist.instances}):
        path = build / "netlists" / "magic" / f"{cell}.sp"
        if not path.is_file():
            raise PathError(f"netlist {path} is missing; run apex-spread nominal first")
        subckts[cell] = CellNetlist(netlists.load(path, cell, "magic"), path)
        results[cell] = read_results(results_path(build, corner, "nominal", cell), "nominal", {})
    ngspice = ngspice_version()
    for entry in timed:
        entry.deck = path_deck(netlist, entry, subckts, include, ngspice, loads, corner)

    deck_list = [entry.deck for entry in timed]
    outcome = Runner(build, jobs).run(deck_list, "timed paths")
    out.write(outcome.summary() + "\n")
    if outcome.failures:
        raise PathError(f"{len(outcome.failures)} path decks failed:\n{outcome.report()}")
    processor = 0.0
    for entry in timed:
        result = outcome.results[entry.deck.sha256]
        processor += sum(result["cpu_seconds"].values()) + result["load_seconds"]
        take_values(entry, result["values"])
        if not entry.false:
            stage_lookups(entry, results)
    check_sections(timed)

    extra, where = side_decks(timed, subckts, subset, include, ngspice, corner)
    if extra:
        side_outcome = Runner(build, jobs).run(extra, "timed paths, side states")
        out.write(side_outcome.summary() + "\n")
        if side_outcome.failures:
            raise PathError(f"{len(side_outcome.failures)} side-state decks failed:\n{side_outcome.report()}")
        for entry, index, deck, names in where:
            result = side_outcome.results[deck.sha256]
            processor += sum(result["cpu_seconds"].values()) + result["load_seconds"]
            entry.alone[index] = tuple(result["values"][f"{name}_delay"] for name in names)
    deck_list += extra
    cost = (f"{len(deck_list)} decks of {sum(deck.transients for deck in deck_list)} transients, "
            f"{processor:.1f} s of worker processor time")
    write_text(report_path, report(timed, choice, slew, loads, command, [liberty, *others], ngspice, cost))

    for entry in timed:
        verdict = (f"false ({entry.reason})" if entry.false else
                   f"{entry.error * 100:+.1f} % ({ps(entry.path.arrival)} against {ps(entry.delay)} ps, "
                   f"{len(entry.kept)} vectors)")
        out.write(f"{entry.path.name}: {verdict}\n")
    for end in choice.untimed:
        out.write(f"{end}: no reported path is true\n")
    chosen = worst(timed)
    out.write(f"worst: {chosen.error * 100:+.1f} % on {chosen.path.name}; report {report_path}\n")
    missed = misses(timed)
    if missed:
        sys.stderr.write(f"{len(missed)} timed paths miss {LIMIT * 100:g} %\n")
        return 1
    return 0
