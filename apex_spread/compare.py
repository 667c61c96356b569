"""apex-spread compare: the sigma errors of sens and mc by arc class and table region, the points where
linearisation fails, and check-linear's flag against the sens − mc comparison."""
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

from . import check_linear, gate
from .results import TABLES, ResultsError, read_results, results_path
from .store import Shape, digest, refusal, source_commit, write_bytes, write_text

SPREAD = 3.0             # |sens − mc| in standard errors of the mc sigma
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
class Failure:
    """One reason of a point that check-linear flagged."""
    cell: str
    group: tuple[str, str, str]
    table: str
    interval: tuple[int, int] | None    # None at a table point
    slew: float
    load: float
    parameter: str | None               # None for the passing pairs together
    kind: str | None
    ratio: float | None
    shift: float
    reason: str

    @property
    def point(self) -> str:
        return "table" if self.interval is None else f"unseen {gate.place(self.interval)}"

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
        output, related_pin, timing_sense = self.group
        return (f"{self.cell} {related_pin} to {output} {timing_sense} {self.table} {self.point} at "
                f"{self.slew / PS:.4g} ps and {self.load / FF:.4g} fF: {self.parameter or 'passing pairs'} "
                f"{self.kind or 'together'}, ratio {self.ratio_text}, sigma shift {self.shift / PS:.3g} ps: "
                f"{self.cause}")


@dataclass
class Comparison:
    points: list[TablePoint] = field(default_factory=list)
    rows: list[gate.Row] = field(default_factory=list)
    failures: list[Failure] = field(default_factory=list)
    files: list[tuple[Path, str]] = field(default_factory=list)     # path, sealed sha256
    linear: dict[str, bool] = field(default_factory=dict)          # cell: has check-linear results
    ratios: set[float] = field(default_factory=set)

    def confusion(self) -> dict[str, tuple[int, int]]:
        """Points above and within three standard errors, by flag."""
        counts = {"flagged": [0, 0], "unflagged": [0, 0], "not checked": [0, 0]}
        for point in self.points:
            name = "not checked" if point.flagged is None else "flagged" if point.flagged else "unflagged"
            counts[name][0 if point.above else 1] += 1
        return {name: (above, within) for name, (above, within) in counts.items()}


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


def _verdicts(cell: str, data: dict, shape: Shape, comparison: Comparison) -> dict[tuple, bool]:
    """The flag of every table point that check-linear judged, and the reasons of every flagged point."""
    flags = {}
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
            if key in flags:
                raise shape.refuse(f"judges the {table} point of {arc_name(cell, group)} at {slew / PS:.4g} ps and "
                                   f"{load / FF:.4g} fF twice")
            flags[key] = flagged
        elif kind == "unseen":
            pair = shape.get(point, "interval", list, where)
            if len(pair) != 2 or any(isinstance(i, bool) or not isinstance(i, int) for i in pair):
                raise shape.refuse(f"holds {pair!r} at {where}interval, where two whole numbers belong")
            interval = tuple(pair)
        else:
            raise shape.refuse(f"gives kind {kind!r} at {where}kind, where grid or unseen belongs")

        for number, entry in enumerate(reasons):
            place = f"{where}reasons[{number}]."
            shape.check(entry, dict, place.rstrip("."))
            parameter = _optional(shape, entry, "parameter", str, place)
            kind_of_pair = _optional(shape, entry, "class", str, place)
            if kind_of_pair not in (*DEPARTING, UNRESOLVED, None) or (parameter is None) != (kind_of_pair is None):
                raise shape.refuse(f"gives class {kind_of_pair!r} for parameter {parameter!r} at {place}class, "
                                   f"which does not flag a point")
            comparison.failures.append(Failure(
                cell, group, table, interval, slew, load, parameter, kind_of_pair,
                _optional(shape, entry, "ratio", float, place), shape.get(entry, "shift", float, place),
                shape.get(entry, "reason", str, place)))
    return flags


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

        flags = None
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
            flags = _verdicts(cell, linear, shape, comparison)

        # the gate's own reading also refuses too few samples, before any standard error is taken
        comparison.rows += gate.cell_rows(results_root, corner, cell, nominal=nominal_root)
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


def _confusion_lines(comparison: Comparison) -> list[str]:
    counts = comparison.confusion()
    lines = [f"| check-linear | \\|sens − mc\\| > {SPREAD:g} SE | ≤ {SPREAD:g} SE | Points |",
             "| --- | --- | --- | --- |"]
    for name, (above, within) in counts.items():
        lines.append(f"| {name} | {above} | {within} | {above + within} |")
    above = sum(pair[0] for pair in counts.values())
    within = sum(pair[1] for pair in counts.values())
    return lines + [f"| every point | {above} | {within} | {above + within} |"]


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


def _failure_lines(failures: list[Failure]) -> list[str]:
    if not failures:
        return ["None.", ""]
    lines = ["| Cell | Output | Related pin | Sense | Table | Point | Slew (ps) | Load (fF) | Parameter | Class | "
             "R(e2)/R(e1) | Sigma shift (ps) | Reason |",
             "| --- | --- | --- | --- | --- | --- | --- | --- | --- | --- | --- | --- | --- |"]
    for failure in failures:
        output, related_pin, timing_sense = failure.group
        lines.append(f"| {failure.cell} | {output} | {related_pin} | {timing_sense} | {failure.table} | "
                     f"{failure.point} | {failure.slew / PS:.4g} | {failure.load / FF:.4g} | "
                     f"{failure.parameter or 'passing pairs'} | {failure.kind or 'together'} | {failure.ratio_text} | "
                     f"{failure.shift / PS:.3g} | {failure.cause} |")
    return lines + [""]


PARTS = (("Departing pairs", "departing"), ("Unresolved pairs", "unresolved"),
         ("Passing pairs together", "passing pairs together"))


def markdown(comparison: Comparison, corner: str, cells: list[str], run: Run) -> str:
    points = comparison.points
    caption = f"Run `{run.command}` at commit {run.commit}, {run.date} UTC."
    lines = [
        "Generated by apex-spread compare. Rebuild it with the command under Run rather than editing it.", "",
        f"# Sigma comparison at {corner}", "",
        "We compare the two sigma methods of the study with each other and with the reference Monte Carlo, and hold "
        "check-linear's flags against the first comparison.", "",
        f"- At every table point that both hold, the sens sigma is compared with the mc sigma. The mc sigma has a "
        f"standard error of s/sqrt(2(m − 1)) for m samples and sens carries no sampling error, so a difference "
        f"past {SPREAD:g} of these standard errors is more than the mc sampling explains (at a Gaussian rate of "
        f"0.27 %).",
        f"- At the unseen points, the bilinear value of each method's sigma table is compared with the gated sigma of "
        f"the reference Monte Carlo, the figure that check-sigma holds sens to within {gate.LIMIT / PS:g} ps.",
        "- Every table point that check-linear judged is counted by its flag against the sens − mc comparison. A "
        "point without a verdict is counted as not checked and never as unflagged.", "",
        "Errors are split by arc class (delay or transition, rise or fall, and the timing sense) and by table "
        "region. The regions are the quadrants of the kit's own 7 × 7 index grid of the pin. A value lies in "
        "interval i when kit[i] ≤ v < kit[i + 1], and the last kit value lies in interval 5. Intervals 0 to 2 are "
        "fast slew or light load, and 3 to 5 slow slew or heavy load. Errors and slews are in ps, loads in fF.", "",
        "Every mc table point of a cell comes from the same samples, so the comparisons at neighbouring points are "
        "correlated and the counts below are not independent trials.", "",
        "## Run", "",
        "| Item | Value |", "| --- | --- |",
        f"| Command | `{run.command}` |", f"| Commit | {run.commit} |", f"| Date | {run.date} UTC |",
        f"| Corner | {corner} |", f"| Cells | {', '.join(cells)} |", "",
        "The results files read, with the first 12 hex digits of their sha256:", "",
        "| File | sha256 |", "| --- | --- |"]
    lines += [f"| {path} | {sealed[:12]} |" for path, sealed in comparison.files] + [""]

    # check-linear coverage
    lines += ["## Check-linear coverage", "",
              "| Cell | Table points | Judged by check-linear | Flagged | Not checked |",
              "| --- | --- | --- | --- | --- |"]
    for cell in cells:
        own = [point for point in points if point.cell == cell]
        judged = [point for point in own if point.flagged is not None]
        lines.append(f"| {cell} | {len(own)} | {len(judged)} | {sum(point.flagged for point in judged)} | "
                     f"{len(own) - len(judged)} |")
    missing = [cell for cell in cells if not comparison.linear[cell]]
    lines.append("")
    if missing:
        lines.append(f"No check-linear verdict was read for {', '.join(missing)}, because the run's check-linear "
                     f"cells (those of the CI sample's check-linear list) do not include "
                     f"{'it' if len(missing) == 1 else 'them'}. Every table point of "
                     f"{'this cell' if len(missing) == 1 else 'these cells'} is counted as not checked.")
    else:
        lines.append("Every cell has check-linear results.")
    lines.append("Table points that check-linear did not judge are counted as not checked.")

    lines += ["", "## Flag against the comparison", "",
              f"A point is above when |sens − mc| exceeds {SPREAD:g} standard errors of its own mc sigma.", ""]
    lines += _confusion_lines(comparison) + [""]

    found = charts(comparison)
    lines += ["## sens − mc at the table points", ""]
    for number, chart in enumerate(found[:2], 1):
        lines += _chart_lines(chart, number, caption)
    lines += ["## Against the reference at the unseen points", "",
              f"The dashed lines mark ±{gate.LIMIT / PS:g} ps, the limit of check-sigma for sens. The mc figure is "
              f"held by check-sigma to four standard errors of its difference instead.", ""]
    for number, chart in enumerate(found[2:], 3):
        lines += _chart_lines(chart, number, caption)

    ratios = ", ".join(f"{ratio:g}" for ratio in sorted(comparison.ratios)) or "none"
    lines += ["## Points where linearisation fails", "",
              f"Every reason of every point that check-linear flagged, at its table points and its unseen points. A "
              f"quadratic residual gives R(e2)/R(e1) = (e2/e1)², here {ratios}. The ratio reads none where R(e1) is "
              f"zero. The sigma shift is that of the pair, or for the passing pairs together the shift that they "
              f"may hide.", ""]
    for title, part in PARTS:
        lines += [f"### {title}", ""] + _failure_lines([item for item in comparison.failures if item.part == part])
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
        judged = sum(point.flagged is not None for point in own)
        state = f"{judged} judged by check-linear" if comparison.linear[cell] else "no check-linear verdict"
        out.write(f"{cell}: {len(own)} table points, {state}\n")
    out.write(f"flag against |sens - mc| > {SPREAD:g} SE:\n")
    for name, (above, within) in comparison.confusion().items():
        out.write(f"  {name}: {above} above, {within} within\n")
    for title, part in PARTS:
        failures = [item for item in comparison.failures if item.part == part]
        out.write(f"linearisation fails, {title.lower()}: {len(failures)}\n")
        for failure in failures:
            out.write(f"  {failure.line()}\n")
    for chart in found:
        out.write(f"figure: {report / chart.name}\n")
    out.write(f"report: {report / SUMMARY}\n")
    return 0
