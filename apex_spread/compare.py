"""apex-spread compare: the sigma errors of sens and mc by arc class and table region, the points where
linearisation fails, and check-linear's flag against the gated reference at the unseen points."""
import io
import math
import textwrap
from bisect import bisect_right
from dataclasses import dataclass, field
from datetime import datetime, timezone
from pathlib import Path

import numpy as np
from matplotlib.backends.backend_agg import FigureCanvasAgg
from matplotlib.figure import Figure
from matplotlib.ticker import MaxNLocator

from . import check_linear, gate, linearity
from .decks import MAX_STEP
from .results import TABLES, ResultsError, read_results, results_path
from .store import Shape, digest, refusal, source_commit, write_bytes, write_text

SPREAD = 3.0             # |sens − mc| in standard errors of the mc sigma, and of the gated sigma
FLAG = linearity.SHIFT_LIMIT    # sigma change that a flag concerns, s
KIT_VALUES = 7           # values of a kit index axis
FAST = 3                 # kit intervals 0 to 2 are fast slew or light load
PS = 1e-12
FF = 1e-15
SUMMARY = "compare.md"
TABLE_KINDS = {"cell_rise": "delay rise", "cell_fall": "delay fall", "rise_transition": "transition rise",
               "fall_transition": "transition fall"}
SENSES = {"positive_unate": "positive", "negative_unate": "negative", "non_unate": "non-unate"}
CLASSES = tuple(f"{TABLE_KINDS[table]}, {sense}" for table in TABLES for sense in SENSES.values())
REGIONS = tuple(f"{slew} slew, {load} load" for slew in ("fast", "slow") for load in ("light", "heavy"))
DEPARTING = ("departs", "departs (odd part)")
UNRESOLVED = "unresolved"


class CompareError(Exception):
    pass


# CLASSES AND REGIONS
def arc_class(timing_sense: str, table: str) -> str:
    if timing_sense not in SENSES:
        raise CompareError(f"timing sense {timing_sense!r} is none of {', '.join(SENSES)}")
    return f"{TABLE_KINDS[table]}, {SENSES[timing_sense]}"


def kit_interval(kit: list[float], value: float) -> int:
    """Interval i of the kit axis with kit[i] <= value < kit[i + 1]; the last kit value is in the last one."""
    if not kit[0] <= value <= kit[-1]:
        raise CompareError(f"value {value:.6g} lies outside the kit axis {kit[0]:.6g} to {kit[-1]:.6g}")
    return min(bisect_right(kit, value) - 1, len(kit) - 2)


def region(interval: tuple[int, int]) -> str:
    slew, load = interval
    return f"{'fast' if slew < FAST else 'slow'} slew, {'light' if load < FAST else 'heavy'} load"


def arc_name(cell: str, group: tuple[str, str, str]) -> str:
    output, related_pin, timing_sense = group
    return f"{cell} {related_pin}-{output}/{timing_sense}"


# POINTS
@dataclass(frozen=True)
class TablePoint:
    cell: str
    group: tuple[str, str, str]     # output, related_pin, timing_sense
    table: str
    slew: float
    load: float
    interval: tuple[int, int]       # kit intervals of slew and load
    sens: float
    mc: float
    samples: int                    # of mc
    flagged: bool | None            # None where check-linear gave no verdict

    @property
    def error(self) -> float:
        return self.sens - self.mc

    @property
    def standard_error(self) -> float:
        # sens carries no sampling error, so the comparison rests on the mc sigma's alone
        return self.mc / math.sqrt(2 * (self.samples - 1))

    @property
    def above(self) -> bool:
        return abs(self.error) > SPREAD * self.standard_error

    @property
    def arc_class(self) -> str:
        return arc_class(self.group[2], self.table)

    @property
    def region(self) -> str:
        return region(self.interval)

    @property
    def where(self) -> str:
        return f"{arc_name(self.cell, self.group)} {self.table} at {self.slew / PS:.4g} ps, {self.load / FF:.4g} fF"


def unseen_where(row: gate.Row) -> str:
    return f"{arc_name(row.cell, row.group)} {row.table} at interval {gate.place(row.interval)}"


@dataclass(frozen=True)
class Judged:
    """One point that check-linear judged."""
    cell: str
    group: tuple[str, str, str]
    table: str
    interval: tuple[int, int] | None    # None at a table point
    slew: float
    load: float
    flagged: bool
    quadrature_shift: float             # measured change of the point's sigma, s
    step_shift: float                   # what the slopes of sens lose against those at the odd check's step, s

    @property
    def place(self) -> str:
        return "table" if self.interval is None else f"unseen {gate.place(self.interval)}"

    @property
    def where(self) -> str:
        output, related_pin, timing_sense = self.group
        return (f"{self.cell} {related_pin} to {output} {timing_sense} {self.table} {self.place} at "
                f"{self.slew / PS:.4g} ps and {self.load / FF:.4g} fF")


@dataclass(frozen=True)
class UnseenPoint:
    """The gated reference against sens's own sigma at one unseen point and table."""
    row: gate.Row
    sens: float                         # sens's own sigma at the point, not its table's bilinear value, s
    judged: Judged | None

    @property
    def gated(self) -> float:
        return self.row.reference.sigma

    @property
    def standard_error(self) -> float:
        return self.row.reference.sigma_error

    @property
    def error(self) -> float:
        return self.gated - self.sens

    @property
    def limit(self) -> float:
        return max(FLAG, SPREAD * self.standard_error)

    @property
    def above(self) -> bool:
        return abs(self.error) > self.limit

    @property
    def flagged(self) -> bool | None:
        return None if self.judged is None else self.judged.flagged


@dataclass(frozen=True)
class Failure:
    """One reason of a point that check-linear flagged."""
    judged: Judged
    parameter: str | None               # None for the passing pairs together
    kind: str | None
    ratio: float | None
    shift: float                        # polynomial estimate of the pair's sigma shift, s
    reason: str

    @property
    def part(self) -> str:
        if self.kind in DEPARTING:
            return "departing"
        return "unresolved" if self.kind == UNRESOLVED else "passing pairs together"

    @property
    def cause(self) -> str:
        """The reason text without the parameter and class that check-linear writes ahead of it."""
        head = f"{self.parameter} {self.kind}: "
        return self.reason[len(head):] if self.parameter and self.reason.startswith(head) else self.reason

    @property
    def ratio_text(self) -> str:
        return "none" if self.ratio is None else f"{self.ratio:.4g}"

    def line(self) -> str:
        return (f"{self.judged.where}: {self.parameter or 'passing pairs'} {self.kind or 'together'}, ratio "
                f"{self.ratio_text}, polynomial estimate {self.shift / PS:.3g} ps, measured change of the point "
                f"{self.judged.quadrature_shift / PS:+.3f} ps: {self.cause}")


def confusion(items: list) -> dict[str, tuple[int, int]]:
    """Items above and within their limit, by flag."""
    counts = {"flagged": [0, 0], "unflagged": [0, 0], "not checked": [0, 0]}
    for item in items:
        name = "not checked" if item.flagged is None else "flagged" if item.flagged else "unflagged"
        counts[name][0 if item.above else 1] += 1
    return {name: (above, within) for name, (above, within) in counts.items()}


@dataclass
class Comparison:
    points: list[TablePoint] = field(default_factory=list)
    rows: list[gate.Row] = field(default_factory=list)
    unseen: list[UnseenPoint] = field(default_factory=list)
    judged: list[Judged] = field(default_factory=list)
    failures: list[Failure] = field(default_factory=list)
    files: list[tuple[Path, str]] = field(default_factory=list)     # path, sealed sha256
    linear: dict[str, bool] = field(default_factory=dict)          # cell: has check-linear results
    ratios: set[float] = field(default_factory=set)

    def confusion(self) -> dict[str, tuple[int, int]]:
        """Table points above and within three mc standard errors, by flag."""
        return confusion(self.points)

    def gated_confusion(self) -> dict[str, tuple[int, int]]:
        """Unseen points above and within max(0.15 ps, 3 SE) of the gated sigma, by flag."""
        return confusion(self.unseen)

    def step_errors(self) -> list[Judged]:
        return [point for point in self.judged if abs(point.step_shift) >= FLAG]


# READING
def _read(root: Path, corner: str, kind: str, cell: str, comparison: Comparison) -> tuple[dict, str]:
    path = results_path(root, corner, kind, cell)
    if kind == check_linear.KIND:
        data = check_linear.read_check_linear(root, corner, cell)
    else:
        data = read_results(path, kind, {})
    for name, expected in (("cell", cell), ("corner", corner)):
        if data.get(name) != expected:
            raise ResultsError(f"results file {path} holds {name} {data.get(name)!r}, not {expected!r}; rerun "
                               f"apex-spread {kind}")
    # read_results has checked the seal, so the payload's digest is the file's own sha256
    sealed = digest(data)
    comparison.files.append((path, sealed))
    return data, sealed


def _shape(root: Path, corner: str, kind: str, cell: str) -> Shape:
    return Shape(refusal(f"{kind} results file", results_path(root, corner, kind, cell), f"rerun apex-spread {kind}",
                         ResultsError))


def _sigma_tables(data: dict, shape: Shape) -> dict[tuple[str, str, str], tuple[list, list, dict]]:
    """Per arc: the axes and every sigma table that the file holds."""
    groups = {}
    for index, group in enumerate(shape.get(data, "groups", list, "")):
        where = f"groups[{index}]."
        shape.check(group, dict, where.rstrip("."))
        key = tuple(shape.get(group, name, str, where) for name in ("output", "related_pin", "timing_sense"))
        if key in groups:
            raise shape.refuse(f"holds arc {arc_name('', key).strip()} twice")
        axis_1 = shape.row(shape.get(group, "index_1", list, where), f"{where}index_1")
        axis_2 = shape.row(shape.get(group, "index_2", list, where), f"{where}index_2")
        tables = {}
        for table in TABLES:
            if table not in group:
                continue
            rows = shape.get(shape.get(group, table, dict, where), "sigma", list, f"{where}{table}.")
            if len(rows) != len(axis_1):
                raise shape.refuse(f"holds {len(rows)} rows at {where}{table}.sigma, where {len(axis_1)} belong")
            values = [shape.row(row, f"{where}{table}.sigma[{i}]", len(axis_2)) for i, row in enumerate(rows)]
            if any(value < 0 for row in values for value in row):
                raise shape.refuse(f"holds a negative sigma in {where}{table}.sigma")
            tables[table] = values
        groups[key] = (axis_1, axis_2, tables)
    return groups


def _kit_axes(nominal: dict, shape: Shape) -> dict[tuple[str, str, str], tuple[list, list]]:
    axes = {}
    for index, group in enumerate(nominal["groups"]):
        where = f"groups[{index}]."
        key = (group["output"], group["related_pin"], group["timing_sense"])
        pair = tuple(shape.row(shape.get(group, name, list, where), f"{where}{name}")
                     for name in ("kit_index_1", "kit_index_2"))
        for name, axis in zip(("kit_index_1", "kit_index_2"), pair):
            if len(axis) != KIT_VALUES or any(b <= a for a, b in zip(axis, axis[1:])):
                raise shape.refuse(f"holds {where}{name}, which is not a rising axis of {KIT_VALUES} values")
        axes[key] = pair
    return axes


def _nominal_digest(data: dict, shape: Shape) -> str:
    provenance = shape.get(data, "provenance", dict, "")
    return shape.get(shape.get(provenance, "nominal", dict, "provenance."), "sha256", str, "provenance.nominal.")


def _optional(shape: Shape, mapping: dict, key: str, kind, where: str):
    if key not in mapping:
        raise shape.refuse(f"lacks key {where}{key}")
    return None if mapping[key] is None else shape.check(mapping[key], kind, f"{where}{key}")


def _verdicts(cell: str, data: dict, shape: Shape, comparison: Comparison) -> list[Judged]:
    """Every point that check-linear judged, and the reasons of every flagged point."""
    judged, seen = [], set()
    for index, point in enumerate(shape.get(data, "points", list, "")):
        where = f"points[{index}]."
        shape.check(point, dict, where.rstrip("."))
        group = tuple(shape.get(point, name, str, where) for name in ("output", "related_pin", "timing_sense"))
        table = shape.get(point, "table", str, where)
        if table not in TABLES:
            raise shape.refuse(f"names table {table!r} at {where}table")
        slew = shape.get(point, "slew", float, where)
        load = shape.get(point, "load", float, where)
        flagged = shape.get(point, "flagged", bool, where)
        reasons = shape.get(point, "reasons", list, where)
        if flagged != bool(reasons):
            raise shape.refuse(f"gives flagged {flagged} with {len(reasons)} reasons at {where.rstrip('.')}")
        kind = shape.get(point, "kind", str, where)
        if kind == "grid":
            interval = None
            key = (group, table, slew, load)
            place = f"{slew / PS:.4g} ps and {load / FF:.4g} fF"
        elif kind == "unseen":
            pair = shape.get(point, "interval", list, where)
            if len(pair) != 2 or any(isinstance(i, bool) or not isinstance(i, int) for i in pair):
                raise shape.refuse(f"holds {pair!r} at {where}interval, where two whole numbers belong")
            interval = tuple(pair)
            key = (group, table, interval)
            place = f"interval {gate.place(interval)}"
        else:
            raise shape.refuse(f"gives kind {kind!r} at {where}kind, where grid or unseen belongs")
        if key in seen:
            raise shape.refuse(f"judges the {table} point of {arc_name(cell, group)} at {place} twice")
        seen.add(key)
        # an older result, made before the quadrature round, lacks both and is refused
        current = Judged(cell, group, table, interval, slew, load, flagged,
                         shape.get(point, "quadrature_shift", float, where),
                         shape.get(point, "step_shift", float, where))
        judged.append(current)

        for number, entry in enumerate(reasons):
            place = f"{where}reasons[{number}]."
            shape.check(entry, dict, place.rstrip("."))
            parameter = _optional(shape, entry, "parameter", str, place)
            kind_of_pair = _optional(shape, entry, "class", str, place)
            if kind_of_pair not in (*DEPARTING, UNRESOLVED, None) or (parameter is None) != (kind_of_pair is None):
                raise shape.refuse(f"gives class {kind_of_pair!r} for parameter {parameter!r} at {place}class, "
                                   f"which does not flag a point")
            comparison.failures.append(Failure(
                current, parameter, kind_of_pair, _optional(shape, entry, "ratio", float, place),
                shape.get(entry, "shift", float, place), shape.get(entry, "reason", str, place)))
    return judged


def _table_points(cell: str, sens: dict, mc: dict, axes: dict, flags: dict[tuple, bool] | None,
                  shapes: dict[str, Shape]) -> list[TablePoint]:
    sens_tables = _sigma_tables(sens, shapes["sens"])
    mc_tables = _sigma_tables(mc, shapes["mc"])
    for one, two, first, second in (("sens", "mc", sens_tables, mc_tables), ("mc", "sens", mc_tables, sens_tables)):
        extra = [key for key in first if key not in second]
        if extra:
            raise CompareError(f"{cell}: the {one} results hold arc {arc_name(cell, extra[0])}, which the {two} "
                               f"results do not")
    samples = shapes["mc"].get(shapes["mc"].get(mc, "options", dict, ""), "samples", int, "options.")

    points, used = [], set()
    for key, (axis_1, axis_2, tables) in sens_tables.items():
        mc_axis_1, mc_axis_2, mc_grids = mc_tables[key]
        if (axis_1, axis_2) != (mc_axis_1, mc_axis_2) or set(tables) != set(mc_grids):
            raise CompareError(f"{arc_name(cell, key)}: sens and mc hold other table points; rerun both on the "
                               f"same points")
        if tables and key not in axes:
            raise CompareError(f"{arc_name(cell, key)}: the nominal result holds no kit grid of this arc")
        for table, grid in tables.items():
            for i, slew in enumerate(axis_1):
                for j, load in enumerate(axis_2):
                    verdict = None
                    if flags is not None:
                        verdict = flags.get((key, table, slew, load))
                        used.add((key, table, slew, load))
                    interval = (kit_interval(axes[key][0], slew), kit_interval(axes[key][1], load))
                    points.append(TablePoint(cell, key, table, slew, load, interval, grid[i][j],
                                             mc_grids[table][i][j], samples, verdict))
    stray = [key for key in flags or {} if key not in used]
    if stray:
        group, table, slew, load = stray[0]
        raise CompareError(f"check-linear judged the {table} point of {arc_name(cell, group)} at {slew / PS:.4g} ps "
                           f"and {load / FF:.4g} fF, which sens and mc do not hold")
    return points


def _unseen_sigma(data: dict, shape: Shape) -> dict[tuple, tuple[float, float, float]]:
    """sens's own sigma at each unseen point, with the point's slew and load, by arc, interval and table."""
    found = {}
    for index, group in enumerate(shape.get(data, "groups", list, "")):
        where = f"groups[{index}]."
        key = tuple(shape.get(group, name, str, where) for name in ("output", "related_pin", "timing_sense"))
        for number, point in enumerate(shape.get(group, "unseen", list, where)):
            place = f"{where}unseen[{number}]."
            shape.check(point, dict, place.rstrip("."))
            interval = tuple(shape.get(point, "interval", list, place))
            slew = shape.get(point, "slew", float, place)
            load = shape.get(point, "load", float, place)
            for table in TABLES:
                if table in point:
                    sigma = shape.get(shape.get(point, table, dict, place), "sigma", float, f"{place}{table}.")
                    found[(key, interval, table)] = (slew, load, sigma)
    return found


def _unseen_points(cell: str, rows: list[gate.Row], sigmas: dict,
                   judged: list[Judged] | None) -> list[UnseenPoint]:
    verdicts = {(point.group, point.table, point.interval): point for point in judged or []
                if point.interval is not None}
    points, used = [], set()
    for row in rows:
        # the gate has read the same sens file, so every row has its sigma
        key = (row.group, row.table, row.interval)
        slew, load, sigma = sigmas[(row.group, row.interval, row.table)]
        point = verdicts.get(key)
        if point is not None:
            used.add(key)
            if not (math.isclose(point.slew, slew, rel_tol=1e-9) and math.isclose(point.load, load, rel_tol=1e-9)):
                raise CompareError(f"check-linear judged {unseen_where(row)} at {point.slew / PS:.6g} ps and "
                                   f"{point.load / FF:.6g} fF, where sens places it at {slew / PS:.6g} ps and "
                                   f"{load / FF:.6g} fF; rerun apex-spread check-linear")
        points.append(UnseenPoint(row, sigma, point))
    stray = [key for key in verdicts if key not in used]
    if stray:
        group, table, interval = stray[0]
        raise CompareError(f"check-linear judged the {table} point of {arc_name(cell, group)} at interval "
                           f"{gate.place(interval)}, which sens and the reference do not hold")
    return points


def collect(results_root: Path, nominal_root: Path, corner: str, cells: list[str],
            linear_cells: list[str] | None = None) -> Comparison:
    """Reads every results file of the cells. With linear_cells None every cell must have check-linear results;
    otherwise exactly those cells must, and the points of the others are not checked."""
    if not cells:
        raise CompareError("no cell to compare")
    stray = [cell for cell in linear_cells or [] if cell not in cells]
    if stray:
        raise CompareError(f"check-linear results are required of {stray[0]}, which is not among the cells compared")
    required = set(cells if linear_cells is None else linear_cells)

    comparison = Comparison()
    for cell in cells:
        nominal, nominal_sha256 = _read(nominal_root, corner, "nominal", cell, comparison)
        sens, sens_sha256 = _read(results_root, corner, "sens", cell, comparison)
        mc, _ = _read(results_root, corner, "mc", cell, comparison)
        _read(results_root, corner, "reference", cell, comparison)
        shapes = {kind: _shape(results_root, corner, kind, cell) for kind in ("sens", "mc", check_linear.KIND)}

        # one nominal result behind both
        made_from = {kind: _nominal_digest(data, shapes[kind]) for kind, data in (("sens", sens), ("mc", mc))}
        if made_from["sens"] != made_from["mc"]:
            raise CompareError(f"{cell}: sens was made from nominal result {made_from['sens'][:12]} and mc from "
                               f"{made_from['mc'][:12]}; rerun the older of them")
        if made_from["sens"] != nominal_sha256:
            raise CompareError(f"{cell}: sens and mc were made from nominal result {made_from['sens'][:12]}, but the "
                               f"current nominal result {results_path(nominal_root, corner, 'nominal', cell)} is "
                               f"{nominal_sha256[:12]}; rerun them")

        flags = judged = None
        comparison.linear[cell] = cell in required
        if cell in required:
            linear, _ = _read(results_root, corner, check_linear.KIND, cell, comparison)
            shape = shapes[check_linear.KIND]
            provenance = shape.get(linear, "provenance", dict, "")
            judged = shape.get(shape.get(provenance, "sens", dict, "provenance."), "sha256", str, "provenance.sens.")
            if judged != sens_sha256:
                raise CompareError(f"{cell}: check-linear judged sens result {judged[:12]}, but the sens result read "
                                   f"is {sens_sha256[:12]}; rerun apex-spread check-linear")
            comparison.ratios.add(shape.get(shape.get(linear, "options", dict, ""), "expected_ratio", float,
                                            "options."))
            judged = _verdicts(cell, linear, shape, comparison)
            comparison.judged += judged
            flags = {(point.group, point.table, point.slew, point.load): point.flagged for point in judged
                     if point.interval is None}

        # the gate's own reading also refuses too few samples, before any standard error is taken
        rows = gate.cell_rows(results_root, corner, cell, nominal=nominal_root)
        comparison.rows += rows
        comparison.unseen += _unseen_points(cell, rows, _unseen_sigma(sens, shapes["sens"]), judged)
        axes = _kit_axes(nominal, _shape(nominal_root, corner, "nominal", cell))
        comparison.points += _table_points(cell, sens, mc, axes, flags, shapes)
    return comparison


# RUN
@dataclass(frozen=True)
class Run:
    command: str
    commit: str
    date: str


# FIGURES
def item_class(item) -> str:
    return item.arc_class if isinstance(item, TablePoint) else arc_class(item.group[2], item.table)


def item_region(item) -> str:
    return item.region if isinstance(item, TablePoint) else region(item.interval)


def split(items: list, classes: bool) -> list[tuple[str, list]]:
    """Every item, then the items of each arc class that holds any, or of each of the four regions."""
    if classes:
        parts = [(name, [item for item in items if item_class(item) == name]) for name in CLASSES]
        parts = [(name, members) for name, members in parts if members]
    else:
        parts = [(name, [item for item in items if item_region(item) == name]) for name in REGIONS]
    return [("every point", list(items))] + parts


def largest(items: list, error):
    """The item of largest |error|; the first one wins a tie."""
    best = None
    for item in items:
        if best is None or abs(error(item)) > abs(error(best)):
            best = item
    return best


@dataclass(frozen=True)
class Spread:
    count: int
    median: float | None
    largest: float | None
    where: str


def spread(items: list, error, where) -> Spread:
    if not items:
        return Spread(0, None, None, "")
    worst = largest(items, error)
    return Spread(len(items), float(np.median([error(item) for item in items])), error(worst), where(worst))


@dataclass(frozen=True)
class Chart:
    name: str               # file name of the PNG
    title: str
    items: list
    series: dict            # label: error of an item, s
    where: object           # place of an item
    classes: bool           # split by arc class, else by region
    limit: float | None = None


def charts(comparison: Comparison) -> list[Chart]:
    table = {"sens − mc": lambda point: point.error}
    unseen = {"sens − reference": lambda row: row.sens_error, "mc − reference": lambda row: row.mc_error}
    found = []
    for classes, name in ((True, "class"), (False, "region")):
        found.append(Chart(f"sens_mc_{name}.png", f"sens − mc sigma at every table point, by "
                                                  f"{'arc class' if classes else 'table region'}",
                           comparison.points, table, lambda point: point.where, classes))
    for classes, name in ((True, "class"), (False, "region")):
        found.append(Chart(f"reference_{name}.png", f"sens and mc sigma against the gated reference at the unseen "
                                                    f"points, by {'arc class' if classes else 'table region'}",
                           comparison.rows, unseen, unseen_where, classes, gate.LIMIT))
    return found


def histogram(path: Path, chart: Chart, run: Run):
    """One panel a split, on bins shared by every panel and centred on zero. The PNG carries no time stamp, so
    the same results and code give the same bytes."""
    parts = split(chart.items, chart.classes)
    every = [abs(error(item)) / PS for _, members in parts for item in members for error in chart.series.values()]
    span = max(every + [chart.limit / PS if chart.limit else 0.0, 0.1]) * 1.1
    edges = np.linspace(-span, span, 27)
    columns = min(4, math.ceil(math.sqrt(len(parts))))
    rows = math.ceil(len(parts) / columns)
    figure = Figure(figsize=(3.9 * columns, 2.9 * rows + 1.0), dpi=100)
    FigureCanvasAgg(figure)
    axes = figure.subplots(rows, columns, squeeze=False, sharex=True)
    styles = ({"histtype": "stepfilled", "alpha": 0.55, "color": "tab:blue"},
              {"histtype": "step", "linewidth": 1.6, "color": "tab:red"})
    for ax, (title, members) in zip(axes.flat, parts):
        ax.set_title(f"{title} ({len(members)})", fontsize=9)
        ax.axvline(0.0, color="0.5", linewidth=0.8)
        if chart.limit:
            for side in (-1, 1):
                ax.axvline(side * chart.limit / PS, color="0.3", linestyle="--", linewidth=0.8)
        if members:
            for (label, error), style in zip(chart.series.items(), styles):
                ax.hist([error(item) / PS for item in members], bins=edges, label=label, **style)
        else:
            ax.text(0.5, 0.5, "no point", transform=ax.transAxes, ha="center", va="center", color="0.4")
        ax.set_xlabel("error (ps)", fontsize=8)
        ax.set_ylabel("points", fontsize=8)
        ax.tick_params(labelsize=8, labelbottom=True)
        ax.yaxis.set_major_locator(MaxNLocator(integer=True))
    for ax in list(axes.flat)[len(parts):]:
        ax.set_visible(False)
    axes.flat[0].legend(fontsize=8)
    heading = f"{chart.title}\nrun at commit {run.commit}: {run.command}"
    figure.suptitle("\n".join(textwrap.fill(line, 150) for line in heading.splitlines()), fontsize=10)
    figure.tight_layout()
    buffer = io.BytesIO()
    figure.savefig(buffer, format="png", metadata={"Software": None})
    write_bytes(path, buffer.getvalue())


# SUMMARY
def _ps(value: float | None) -> str:
    return "" if value is None else f"{value / PS:+.3f}"


def _span(values: list[float]) -> str:
    return f"{min(values) / PS:.3g} ps to {max(values) / PS:.3g} ps"


def _confusion_lines(counts: dict[str, tuple[int, int]], above_title: str, within_title: str) -> list[str]:
    lines = [f"| check-linear | {above_title} | {within_title} | Points |", "| --- | --- | --- | --- |"]
    for name, (above, within) in counts.items():
        lines.append(f"| {name} | {above} | {within} | {above + within} |")
    above = sum(pair[0] for pair in counts.values())
    within = sum(pair[1] for pair in counts.values())
    return lines + [f"| every point | {above} | {within} | {above + within} |"]


def _context_lines(comparison: Comparison) -> list[str]:
    """Why the sens − mc table cannot judge a flag, from the standard errors of this run."""
    table = [SPREAD * point.standard_error for point in comparison.points if point.flagged is not None]
    unseen = [point.standard_error for point in comparison.unseen if point.flagged is not None]
    if not table:
        return ["No table point was judged by check-linear, so this table counts not checked points alone."]
    text = (f"This table is context only and does not judge a flag. At the {len(table)} table points that "
            f"check-linear judged, {SPREAD:g} standard errors of the mc sigma run from {_span(table)}, while a flag "
            f"concerns a sigma change of {FLAG / PS:g} ps.")
    if unseen:
        text += (f" The gated reference has a standard error of {_span(unseen)} at the {len(unseen)} judged unseen "
                 f"points, so the flag is judged there instead (Flag against the gated reference).")
    return [text]


def _chart_lines(chart: Chart, number: int, caption: str) -> list[str]:
    lines = [f"![{chart.title}]({chart.name})", "", f"Figure {number}. {chart.title}. {caption}", "",
             "| Panel | Error | Points | Median (ps) | Largest \\|error\\| (ps) | At |",
             "| --- | --- | --- | --- | --- | --- |"]
    for title, members in split(chart.items, chart.classes):
        for label, error in chart.series.items():
            figures = spread(members, error, chart.where)
            lines.append(f"| {title} | {label} | {figures.count} | {_ps(figures.median)} | {_ps(figures.largest)} | "
                         f"{figures.where or 'no point'} |")
    return lines + [""]


def _unseen_lines(points: list[UnseenPoint]) -> list[str]:
    judged = [point for point in points if point.judged is not None]
    if not judged:
        return ["No unseen point was judged by check-linear.", ""]
    lines = ["| Cell | Arc | Sense | Table | Interval | Flagged | Quadrature shift (ps) | Step shift (ps) | "
             "sens (ps) | Gated (ps) | Gated SE (ps) | Gated − sens (ps) | Limit (ps) | Above the limit |",
             "| --- | --- | --- | --- | --- | --- | --- | --- | --- | --- | --- | --- | --- | --- |"]
    for point in judged:
        output, related_pin, timing_sense = point.row.group
        lines.append(f"| {point.row.cell} | {related_pin} to {output} | {timing_sense} | {point.row.table} | "
                     f"{gate.place(point.row.interval)} | {'yes' if point.flagged else 'no'} | "
                     f"{_ps(point.judged.quadrature_shift)} | {_ps(point.judged.step_shift)} | "
                     f"{point.sens / PS:.3f} | {point.gated / PS:.3f} | {point.standard_error / PS:.3f} | "
                     f"{_ps(point.error)} | {point.limit / PS:.3f} | {'yes' if point.above else 'no'} |")
    return lines + [""]


def _failure_lines(failures: list[Failure]) -> list[str]:
    if not failures:
        return ["None.", ""]
    lines = ["| Cell | Output | Related pin | Sense | Table | Point | Slew (ps) | Load (fF) | Parameter | Class | "
             "R(e2)/R(e1) | Polynomial estimate (ps) | Measured change of the point (ps) | Reason |",
             "| --- | --- | --- | --- | --- | --- | --- | --- | --- | --- | --- | --- | --- | --- |"]
    for failure in failures:
        point = failure.judged
        output, related_pin, timing_sense = point.group
        lines.append(f"| {point.cell} | {output} | {related_pin} | {timing_sense} | {point.table} | "
                     f"{point.place} | {point.slew / PS:.4g} | {point.load / FF:.4g} | "
                     f"{failure.parameter or 'passing pairs'} | {failure.kind or 'together'} | {failure.ratio_text} | "
                     f"{failure.shift / PS:.3g} | {_ps(point.quadrature_shift)} | {failure.cause} |")
    return lines + [""]


def _step_lines(comparison: Comparison) -> list[str]:
    if not comparison.judged:
        return ["No point was judged by check-linear.", ""]
    found = comparison.step_errors()
    if not found:
        drift = largest(comparison.judged, lambda point: point.step_shift)
        return [f"None of the {len(comparison.judged)} judged points reaches {FLAG / PS:g} ps. The largest step "
                f"shift is {_ps(drift.step_shift)} ps, at {drift.where}.", ""]
    lines = ["| Cell | Output | Related pin | Sense | Table | Point | Slew (ps) | Load (fF) | Flagged | "
             "Step shift (ps) |", "| --- | --- | --- | --- | --- | --- | --- | --- | --- | --- |"]
    for point in found:
        output, related_pin, timing_sense = point.group
        lines.append(f"| {point.cell} | {output} | {related_pin} | {timing_sense} | {point.table} | {point.place} | "
                     f"{point.slew / PS:.4g} | {point.load / FF:.4g} | {'yes' if point.flagged else 'no'} | "
                     f"{_ps(point.step_shift)} |")
    return lines + [""]


PARTS = (("Departing pairs", "departing"), ("Unresolved pairs", "unresolved"),
         ("Passing pairs together", "passing pairs together"))


def markdown(comparison: Comparison, corner: str, cells: list[str], run: Run) -> str:
    points = comparison.points
    caption = f"Run `{run.command}` at commit {run.commit}, {run.date} UTC."
    odd_step = f"{check_linear.ODD_MAX_STEP / PS:g} ps"
    lines = [
        "Generated by apex-spread compare. Rebuild it with the command under Run rather than editing it.", "",
        f"# Sigma comparison at {corner}", "",
        "We compare the two sigma methods of the study with each other and with the reference Monte Carlo, and hold "
        "check-linear's flags against the gated reference at the unseen points that it judged.", "",
        f"- At every table point that both hold, the sens sigma is compared with the mc sigma. The mc sigma has a "
        f"standard error of s/sqrt(2(m − 1)) for m samples and sens carries no sampling error, so a difference "
        f"past {SPREAD:g} of these standard errors is more than the mc sampling explains (at a Gaussian rate of "
        f"0.27 %).",
        f"- At the unseen points, the bilinear value of each method's sigma table is compared with the gated sigma of "
        f"the reference Monte Carlo, the figure that check-sigma holds sens to within {gate.LIMIT / PS:g} ps.",
        f"- At every unseen point that check-linear judged, its flag is held against gated − sens, where sens is "
        f"the sens sigma at the point itself and not its table's bilinear value. The point is above when "
        f"|gated − sens| exceeds the larger of {FLAG / PS:g} ps, the sigma change that a flag concerns, and "
        f"{SPREAD:g} standard errors of the gated sigma.",
        "- The flag against sens − mc at the judged table points is kept as context. A point without a verdict is "
        "counted as not checked and never as unflagged.", "",
        "Errors are split by arc class (delay or transition, rise or fall, and the timing sense) and by table "
        "region. The regions are the quadrants of the kit's own 7 × 7 index grid of the pin. A value lies in "
        "interval i when kit[i] ≤ v < kit[i + 1], and the last kit value lies in interval 5. Intervals 0 to 2 are "
        "fast slew or light load, and 3 to 5 slow slew or heavy load. Errors and slews are in ps, loads in fF.", "",
        "Every mc table point of a cell comes from the same samples, so the comparisons at neighbouring points are "
        "correlated and the counts below are not independent trials. The same holds for the reference at the "
        "unseen points.", "",
        "## Run", "",
        "| Item | Value |", "| --- | --- |",
        f"| Command | `{run.command}` |", f"| Commit | {run.commit} |", f"| Date | {run.date} UTC |",
        f"| Corner | {corner} |", f"| Cells | {', '.join(cells)} |", "",
        "The results files read, with the first 12 hex digits of their sha256:", "",
        "| File | sha256 |", "| --- | --- |"]
    lines += [f"| {path} | {sealed[:12]} |" for path, sealed in comparison.files] + [""]

    # check-linear coverage
    lines += ["## Check-linear coverage", "",
              "| Cell | Table points | Judged by check-linear | Flagged | Not checked | Unseen points | "
              "Unseen judged | Unseen flagged |",
              "| --- | --- | --- | --- | --- | --- | --- | --- |"]
    for cell in cells:
        own = [point for point in points if point.cell == cell]
        judged = [point for point in own if point.flagged is not None]
        unseen = [point for point in comparison.unseen if point.row.cell == cell]
        unseen_judged = [point for point in unseen if point.flagged is not None]
        lines.append(f"| {cell} | {len(own)} | {len(judged)} | {sum(point.flagged for point in judged)} | "
                     f"{len(own) - len(judged)} | {len(unseen)} | {len(unseen_judged)} | "
                     f"{sum(point.flagged for point in unseen_judged)} |")
    missing = [cell for cell in cells if not comparison.linear[cell]]
    lines.append("")
    if missing:
        lines.append(f"No check-linear verdict was read for {', '.join(missing)}, because the run's check-linear "
                     f"cells (those of the CI sample's check-linear list) do not include "
                     f"{'it' if len(missing) == 1 else 'them'}. Every point of "
                     f"{'this cell' if len(missing) == 1 else 'these cells'} is counted as not checked.")
    else:
        lines.append("Every cell has check-linear results.")
    lines.append("Points that check-linear did not judge are counted as not checked.")

    lines += ["", "## Flag against the gated reference", "",
              f"The quadrature shift is check-linear's measured change of the point's sigma when every departing or "
              f"unresolved parameter is taken by {check_linear.QUADRATURE_NODES}-node Gauss-Hermite quadrature at a "
              f"{odd_step} maximum step instead of its slope, against the slopes at that step. The step shift is "
              f"kept apart. It is what the slopes of sens at their {MAX_STEP / PS:g} ps maximum step lose against "
              f"those at {odd_step}, which is a step error of sens and not a departure from linearity. Both can show "
              f"in gated − sens, beside the reference's own sampling error.", ""]
    lines += _unseen_lines(comparison.unseen)
    lines += [f"A point is above when |gated − sens| exceeds max({FLAG / PS:g} ps, {SPREAD:g} SE), with SE the "
              f"standard error of its gated sigma. Unseen points without a verdict are counted as not checked.", ""]
    lines += _confusion_lines(comparison.gated_confusion(), f"above max({FLAG / PS:g} ps, {SPREAD:g} SE)",
                              "within") + [""]

    lines += ["## Flag against sens − mc", "",
              f"A table point is above when |sens − mc| exceeds {SPREAD:g} standard errors of its own mc sigma.", ""]
    lines += _context_lines(comparison) + [""]
    lines += _confusion_lines(comparison.confusion(), f"\\|sens − mc\\| > {SPREAD:g} SE",
                              f"≤ {SPREAD:g} SE") + [""]

    found = charts(comparison)
    lines += ["## sens − mc at the table points", ""]
    for number, chart in enumerate(found[:2], 1):
        lines += _chart_lines(chart, number, caption)
    lines += ["## Against the reference at the unseen points", "",
              f"The dashed lines mark ±{gate.LIMIT / PS:g} ps, the limit of check-sigma for sens. The mc figure is "
              f"held by check-sigma to four standard errors of its difference instead. Both figures take the "
              f"bilinear value of the method's table, as check-sigma does.", ""]
    for number, chart in enumerate(found[2:], 3):
        lines += _chart_lines(chart, number, caption)

    ratios = ", ".join(f"{ratio:g}" for ratio in sorted(comparison.ratios)) or "none"
    lines += ["## Points where linearisation fails", "",
              f"Every reason of every point that check-linear flagged, at its table points and its unseen points. A "
              f"quadratic residual gives R(e2)/R(e1) = (e2/e1)², here {ratios}. The ratio reads none where R(e1) is "
              f"zero.", "",
              "The polynomial estimate is the pair's own sigma shift from a polynomial of degree four through its "
              "measured steps, or for the passing pairs together the shift that they may hide. It can overstate "
              "the change many times over where the response is not a polynomial. The measured change of the "
              "point is its quadrature shift, the figure to read.", ""]
    for title, part in PARTS:
        lines += [f"### {title}", ""] + _failure_lines([item for item in comparison.failures if item.part == part])

    lines += ["## Step error of sens", "",
              f"The judged points whose step shift reaches {FLAG / PS:g} ps either way are listed here as a step "
              f"error of sens and not as a linearity flag.", ""]
    lines += _step_lines(comparison)
    return "\n".join(lines).rstrip() + "\n"


# COMMAND
def run(results_root: Path, nominal_root: Path, corner: str, cells: list[str], report: Path, out,
        linear_cells: list[str] | None = None, command: str = "apex-spread compare") -> int:
    comparison = collect(Path(results_root), Path(nominal_root), corner, cells, linear_cells)
    stamp = Run(command, source_commit(), datetime.now(timezone.utc).strftime("%Y-%m-%d %H:%M"))
    report = Path(report)
    found = charts(comparison)
    for chart in found:
        histogram(report / chart.name, chart, stamp)
    write_text(report / SUMMARY, markdown(comparison, corner, cells, stamp))

    for cell in cells:
        own = [point for point in comparison.points if point.cell == cell]
        unseen = [point for point in comparison.unseen if point.row.cell == cell]
        judged = sum(point.flagged is not None for point in own)
        unseen_judged = sum(point.flagged is not None for point in unseen)
        state = (f"{judged} and {unseen_judged} judged by check-linear" if comparison.linear[cell]
                 else "no check-linear verdict")
        out.write(f"{cell}: {len(own)} table points and {len(unseen)} unseen points, {state}\n")

    out.write(f"gated - sens at the judged unseen points, against max({FLAG / PS:g} ps, {SPREAD:g} SE):\n")
    for point in comparison.unseen:
        if point.judged is not None:
            out.write(f"  {point.judged.where}: {'flagged' if point.flagged else 'unflagged'}, quadrature shift "
                      f"{_ps(point.judged.quadrature_shift)} ps, step shift {_ps(point.judged.step_shift)} ps, "
                      f"gated - sens {_ps(point.error)} ps, SE {point.standard_error / PS:.3f} ps, "
                      f"{'above' if point.above else 'within'}\n")
    out.write(f"flag against gated - sens above max({FLAG / PS:g} ps, {SPREAD:g} SE):\n")
    for name, (above, within) in comparison.gated_confusion().items():
        out.write(f"  {name}: {above} above, {within} within\n")
    out.write(f"flag against |sens - mc| > {SPREAD:g} SE (context only):\n")
    for name, (above, within) in comparison.confusion().items():
        out.write(f"  {name}: {above} above, {within} within\n")

    for title, part in PARTS:
        failures = [item for item in comparison.failures if item.part == part]
        out.write(f"linearisation fails, {title.lower()}: {len(failures)}\n")
        for failure in failures:
            out.write(f"  {failure.line()}\n")
    steps = comparison.step_errors()
    out.write(f"step error of sens, step shift of {FLAG / PS:g} ps or more: {len(steps)}\n")
    for point in steps:
        out.write(f"  {point.where}: step shift {_ps(point.step_shift)} ps\n")
    for chart in found:
        out.write(f"figure: {report / chart.name}\n")
    out.write(f"report: {report / SUMMARY}\n")
    return 0
