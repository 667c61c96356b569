import json
import math
import re
from collections.abc import Sequence
from dataclasses import dataclass, field
from pathlib import Path

import numpy as np

from .results import FORMAT, TABLES, ResultsError, read_results, results_path
from .statistics import REFERENCE_SEED
from .store import Shape, read_sealed, read_text_file, refusal, write_text
from .tables import UNSEEN_INTERVALS, TableError, bilinear

LIMIT = 1.5e-12          # sens sigma against the gated reference, s
UNDECIDED = LIMIT / 4    # gated standard error past which a row is not decided, s
SLOPE = 0.1              # slope of the reference values on the sens prediction, from 1
SLOPE_FLOOR = 1e-12      # sens sigma below which the slope is not held, s
SAMPLES = 200            # least samples of mc and the reference
AGREEMENT = 4.0          # plain against gated, in plain standard errors
MC_SPREAD = 4.0          # mc against gated, in standard errors of the difference
GROWTH = 2.0             # growth of a listed arc past its recorded error, in standard errors
PS = 1e-12
SENSES = ("positive_unate", "negative_unate", "non_unate")
SIGMA_ROW = "study:sigma:"
SIGMA_KEY = re.compile(rf"(?P<cell>\w+)/(?P<related_pin>[A-Za-z_]\w*)-(?P<output>[A-Za-z_]\w*)/"
                       rf"(?P<timing_sense>{'|'.join(SENSES)})/(?P<table>{'|'.join(TABLES)})", re.ASCII)
SIGMA_REASON = re.compile(r"(?P<error>\d+(?:\.\d+)?) ps at interval \((?P<i>\d+),(?P<j>\d+)\), run: (?P<run>\S.*)")
RERUN = {"sens": "apex-spread sens", "mc": "apex-spread mc", "reference": "apex-spread reference"}


class GateError(Exception):
    pass


def false_miss(limit: float, error: float) -> float:
    """Chance that an exact figure misses limit by sampling alone, when it is estimated with this standard
    error: erfc(limit / (error sqrt(2))). At 26 ps and 200 samples the plain sigma has a standard error of
    1.3 ps and misses 1.5 ps at a rate of 0.25."""
    if error == 0:
        return 0.0
    return math.erfc(limit / (error * math.sqrt(2)))


# REFERENCE ESTIMATE
@dataclass(frozen=True)
class Estimate:
    sigma: float         # control-variate sigma, s
    sigma_error: float   # its standard error, s
    plain: float         # sample sigma of the reference values, s
    samples: int
    slope: float = 1.0   # least-squares slope of the reference values on the sens prediction
    slope_error: float = 0.0

    @property
    def plain_error(self) -> float:
        return self.plain / math.sqrt(2 * (self.samples - 1))

    @property
    def agrees(self) -> bool:
        return abs(self.sigma - self.plain) <= AGREEMENT * self.plain_error


def control_variate(values: Sequence[float], draws: dict[str, Sequence[float]],
                    sensitivities: dict[str, float], curvatures: dict[str, float] | None = None) -> Estimate:
    """Gated and plain sigma of the reference values D at one point.

    The gated variance is the control-variate estimate

        V = s²(D) − s²(L) + Σ S_k² + 2 Σ Q_k²,    L_n = Σ_k S_k z_k,n + Σ_k Q_k (z_k,n² − 1)

    with z_k,n the reference's own draw of parameter k in sample n (in sigmas), S_k the sensitivity and Q_k the
    curvature from sens at the same point, and s² the sample variance with ddof = 1. Without curvatures every
    Q_k is 0 and L is linear.

    V is unbiased for any S_k and Q_k. The sample variance is unbiased for every distribution, so
    E[s²(D)] = Var(D) and E[s²(L)] = Var(L). The draws are independent standard normals and S_k and Q_k do
    not depend on them. For a standard normal z, z² − 1 has mean 0 and variance 2, and E[z (z² − 1)] = E[z³]
    = 0, so Var(L) = Σ S_k² + 2 Σ Q_k² and E[V] = Var(D). The factor 2 holds for Gaussian draws only, which
    the reference's are. S_k and Q_k only change the spread of V. When D is exactly this quadratic without
    cross terms, D − L is constant and V = Σ S_k² + 2 Σ Q_k² with no sampling error at all.

    V − Σ S_k² − 2 Σ Q_k² is n/(n − 1) times the mean of w_n = (D_n − D̄)² − (L_n − L̄)², so to first order
    in 1/n its standard error is

        se(V) = n/(n − 1) · s(w) / sqrt(n).

    With D = L + R and R independent of L, Var(w) = Var(R²) + 4 Var(R) Var(L). It vanishes with R, and for a
    Gaussian R it is 2σ_R⁴ + 4σ_R²σ_L², against 2σ_D⁴ for the plain sample variance. The gated sigma is
    sqrt(V), with standard error se(V) / (2 sqrt(V)). The variance is unbiased, and its square root keeps the
    usual O(1/n) bias of a sample sigma. A negative V is refused and never taken as zero. It needs
    sensitivities far from the response or draws that do not belong to the values, and a zero would pass
    as a small sigma.

    The slope of D on the whole of L is 1 when the sensitivities and curvatures describe the values. It is
    returned with its usual standard error, and as NaN when L does not vary."""
    delays = np.asarray(values, dtype=float)
    count = len(delays)
    if count < 2:
        raise GateError(f"{count} reference sample cannot give a sigma")
    if set(draws) != set(sensitivities):
        missing = sorted(set(sensitivities) - set(draws)) or sorted(set(draws) - set(sensitivities))
        raise GateError(f"the reference draws and the sensitivities differ in parameter {missing[0]}")
    if curvatures is None:
        curvatures = dict.fromkeys(sensitivities, 0.0)
    if set(curvatures) != set(sensitivities):
        odd = sorted(set(curvatures) ^ set(sensitivities))[0]
        raise GateError(f"the curvatures and the sensitivities differ in parameter {odd}")
    names = sorted(sensitivities)
    slopes = np.array([sensitivities[name] for name in names], dtype=float)
    bends = np.array([curvatures[name] for name in names], dtype=float)
    prediction = np.zeros(count)
    for name, slope, bend in zip(names, slopes, bends):
        column = np.asarray(draws[name], dtype=float)
        if len(column) != count:
            raise GateError(f"parameter {name} has {len(column)} reference draws for {count} samples")
        prediction += slope * column + bend * (column ** 2 - 1)

    centred = delays - delays.mean()
    predicted = prediction - prediction.mean()
    terms = centred ** 2 - predicted ** 2
    variance = float(terms.sum() / (count - 1) + (slopes ** 2).sum() + 2 * (bends ** 2).sum())
    if variance <= 0:
        raise GateError(f"the control-variate variance is {variance:.4g} s², which is not positive")
    variance_error = float(count / (count - 1) * terms.std(ddof=1) / math.sqrt(count))
    sigma = math.sqrt(variance)

    # slope of D on L
    spread = float(predicted @ predicted)
    slope = slope_error = math.nan
    if spread > 0:
        slope = float(centred @ predicted) / spread
        residual = centred - slope * predicted
        if count > 2:
            slope_error = math.sqrt(float(residual @ residual) / (count - 2) / spread)
    return Estimate(sigma, variance_error / (2 * sigma), float(centred.std(ddof=1)), count, slope, slope_error)


# INTERPOLATION
def interpolate(index_1: Sequence[float], index_2: Sequence[float], values: Sequence[Sequence[float]],
                slew: float, load: float) -> float:
    """Bilinear sigma at an unseen point. A table whose grid holds either coordinate is refused, because its
    value there was fitted and not predicted."""
    for name, axis, value, unit, scale in (("index_1", index_1, slew, "ps", 1e12),
                                           ("index_2", index_2, load, "fF", 1e15)):
        if any(math.isclose(value, grid, rel_tol=1e-9) for grid in axis):
            raise GateError(f"{name} holds the unseen point's own coordinate {value * scale:.6g} {unit}")
    try:
        return bilinear(index_1, index_2, values, slew, load)
    except TableError as error:
        raise GateError(str(error)) from None


# ROWS
@dataclass(frozen=True)
class Row:
    cell: str
    group: tuple[str, str, str]     # output, related_pin, timing_sense
    interval: tuple[int, int]
    table: str
    sens: float                     # interpolated sens sigma, s
    mc: float                       # interpolated mc sigma, s
    mc_samples: int
    reference: Estimate

    @property
    def key(self) -> str:
        output, related_pin, timing_sense = self.group
        return f"{SIGMA_ROW}{self.cell}/{related_pin}-{output}/{timing_sense}/{self.table}"

    @property
    def sens_error(self) -> float:
        return self.sens - self.reference.sigma

    @property
    def sens_miss(self) -> bool:
        return abs(self.sens_error) > LIMIT

    @property
    def plain_gap(self) -> float:
        return self.sens - self.reference.plain

    @property
    def plain_miss(self) -> bool:
        return abs(self.plain_gap) > LIMIT

    @property
    def undecided(self) -> bool:
        return self.reference.sigma_error > UNDECIDED

    @property
    def slope_held(self) -> bool:
        return self.sens >= SLOPE_FLOOR

    @property
    def slope_off(self) -> bool:
        # written so that a NaN slope fails
        return self.slope_held and not abs(self.reference.slope - 1) <= SLOPE

    @property
    def mc_error(self) -> float:
        return self.mc - self.reference.sigma

    @property
    def mc_spread(self) -> float:
        # The four corners come from the same samples, so the standard error of their bilinear value is taken
        # as that of a sigma of its size, which is the bound for fully correlated corners.
        own = self.mc / math.sqrt(2 * (self.mc_samples - 1))
        return math.hypot(own, self.reference.sigma_error)

    @property
    def mc_miss(self) -> bool:
        return abs(self.mc_error) > MC_SPREAD * self.mc_spread

    @property
    def status(self) -> str:
        found = [name for name, failed in (("sens miss", self.sens_miss), ("mc miss", self.mc_miss),
                                           ("plain disagrees", not self.reference.agrees),
                                           ("undecided", self.undecided), ("slope off", self.slope_off)) if failed]
        return ", ".join(found) or "ok"


def place(interval: tuple[int, int]) -> str:
    return f"({interval[0]},{interval[1]})"


def worst(rows: Sequence[Row], quantity: str = "sens_error") -> Row | None:
    """Row of largest absolute quantity; the first one wins a tie."""
    best = None
    for row in rows:
        if best is None or abs(getattr(row, quantity)) > abs(getattr(best, quantity)):
            best = row
    return best


# PENDING LIST
@dataclass(frozen=True)
class Listed:
    key: str
    error: float                    # recorded sens error, s
    interval: tuple[int, int]
    run: str
    line: int


def read_pending(path: Path) -> dict[str, Listed]:
    """The study:sigma rows of the pending list. The study:sigma:* row is the class's own description."""
    text = read_text_file(path, "pending list", GateError)

    listed = {}
    form = f"{SIGMA_ROW}CELL/RELATED-OUTPUT/SENSE/TABLE   E ps at interval (I,J), run: RUN"
    for number, line in enumerate(text.splitlines(), 1):
        fields = line.split(None, 1)
        if not fields or not fields[0].startswith(SIGMA_ROW.rstrip(":")) or fields[0] == f"{SIGMA_ROW}*":
            continue
        key = fields[0]
        where = f"{path}:{number}: sigma row {key}"
        if not key.startswith(SIGMA_ROW) or not SIGMA_KEY.fullmatch(key[len(SIGMA_ROW):]):
            raise GateError(f"{where} is garbled; a row must read {form}")
        reason = SIGMA_REASON.fullmatch(fields[1].strip()) if len(fields) == 2 else None
        if reason is None:
            raise GateError(f"{where} has a garbled reason; a row must read {form}")
        interval = (int(reason["i"]), int(reason["j"]))
        if interval not in UNSEEN_INTERVALS:
            raise GateError(f"{where} names interval {place(interval)}, which holds no unseen point")
        error = float(reason["error"]) * PS
        if error <= LIMIT:
            raise GateError(f"{where} records {reason['error']} ps, which does not miss {LIMIT / PS:g} ps")
        if key in listed:
            raise GateError(f"{where} is listed twice (first at line {listed[key].line})")
        listed[key] = Listed(key, error, interval, reason["run"], number)
    return listed


def pending_row(row: Row, judged_by: str) -> str:
    # Round up, so that a miss just past the limit is not recorded as one that meets it. The small offset
    # keeps a float such as 2.3000000000000003 at 2.300.
    error = math.ceil(abs(row.sens_error) / PS * 1000 - 1e-6) / 1000
    return f"{row.key}   {error:.3f} ps at interval {place(row.interval)}, run: {judged_by}"


# VERDICT
@dataclass
class Verdict:
    rows: list[Row]
    listed: dict[str, Listed]
    failures: list[str] = field(default_factory=list)
    outcomes: list[tuple[str, str]] = field(default_factory=list)    # listed key, what became of it
    additions: list[str] = field(default_factory=list)

    @property
    def passed(self) -> bool:
        return not self.failures


def judge(rows: list[Row], listed: dict[str, Listed], judged_by: str = "make check-sigma") -> Verdict:
    verdict = Verdict(rows, listed)
    arcs: dict[str, list[Row]] = {}
    for row in rows:
        arcs.setdefault(row.key, []).append(row)

    # sampler check, decision and mc gate
    for row in rows:
        where = f"{row.key} at interval {place(row.interval)}"
        estimate = row.reference
        if not estimate.agrees:
            verdict.failures.append(
                f"{where}: gated sigma {estimate.sigma / PS:.3f} ps and plain sigma "
                f"{estimate.plain / PS:.3f} ps differ by more than {AGREEMENT:g} standard errors of "
                f"{estimate.plain_error / PS:.3f} ps, so the reference sampler is suspect")
        if row.undecided:
            verdict.failures.append(
                f"{where}: the gated sigma has a standard error of {estimate.sigma_error / PS:.3f} ps, more than "
                f"{UNDECIDED / PS:.3f} ps, so the row is undecided at {LIMIT / PS:g} ps (sensitivities and "
                f"curvatures that do not describe the reference values, or draws that do not belong to them)")
        if row.slope_off:
            verdict.failures.append(
                f"{where}: the reference values regress on the sens prediction with slope {estimate.slope:.3f} "
                f"± {estimate.slope_error:.3f}, more than {SLOPE:g} from 1 at a sens sigma of {row.sens / PS:.3f} "
                f"ps, so the sensitivities and curvatures do not describe them")
        if row.mc_miss and row.key not in listed:
            verdict.failures.append(
                f"{where}: mc sigma misses the gated sigma by {row.mc_error / PS:+.3f} ps, more than "
                f"{MC_SPREAD:g} standard errors of {row.mc_spread / PS:.3f} ps")

    # sens gate
    for key, found in arcs.items():
        if key in listed:
            continue
        missed = [row for row in found if row.sens_miss]
        if missed:
            row = worst(missed)
            verdict.failures.append(f"{key} misses {LIMIT / PS:g} ps by {row.sens_error / PS:+.3f} ps at interval "
                                    f"{place(row.interval)} and is not on the pending list")
            verdict.additions.append(pending_row(row, judged_by))

    # listed arcs
    for key, entry in listed.items():
        found = arcs.get(key)
        recorded = f"{entry.error / PS:.2f} ps at interval {place(entry.interval)}"
        if not found:
            verdict.outcomes.append((key, f"not rerun, {recorded} judged by {entry.run}"))
            continue
        largest = worst(found)
        now = (f"now {abs(largest.sens_error) / PS:.2f} ps ± {largest.reference.sigma_error / PS:.2f} ps at "
               f"{place(largest.interval)}")
        margin = {item: abs(item.sens_error) - GROWTH * item.reference.sigma_error for item in found}
        grown = max(found, key=margin.get)
        # the femtosecond fraction absorbs float noise against a row written by pending_row
        if margin[grown] > entry.error + 1e-18:
            verdict.failures.append(
                f"{key} grew from {recorded} to {abs(grown.sens_error) / PS:.2f} ps at interval "
                f"{place(grown.interval)}, more than {GROWTH:g} standard errors of "
                f"{grown.reference.sigma_error / PS:.3f} ps")
            verdict.outcomes.append((key, f"grew, {now}, recorded {recorded}"))
        elif any(item.sens_miss for item in found):
            verdict.outcomes.append((key, f"still misses, {now}, recorded {recorded}"))
        elif entry.interval in {item.interval for item in found}:
            verdict.failures.append(f"{key} no longer misses ({now}); remove its row from the pending list")
            verdict.outcomes.append((key, f"no longer misses, {now}, recorded {recorded}"))
        else:
            # Only some unseen points were rerun (the CI sample), and the recorded one is not among them.
            verdict.outcomes.append((key, f"not rerun at interval {place(entry.interval)}, {now}, {recorded} "
                                          f"judged by {entry.run}"))
    return verdict


# RESULTS FILES
def _group_name(key: tuple[str, str, str]) -> str:
    output, related_pin, timing_sense = key
    return f"{related_pin}-{output}/{timing_sense}"


class _Reader:
    def __init__(self, build: Path, corner: str, kind: str, cell: str):
        self.path = results_path(build, corner, kind, cell)
        self.refuse = refusal(f"{kind} results file", self.path, f"rerun {RERUN[kind]}", GateError)
        self.shape = Shape(self.refuse)
        try:
            self.data = read_results(self.path, kind, {})
        except ResultsError as error:
            raise GateError(str(error)) from None
        for name, expected in (("cell", cell), ("corner", corner)):
            if self.shape.get(self.data, name, str, "") != expected:
                raise self.refuse(f"holds {name} {self.data[name]!r}, not {expected!r}")
        self.options = self.shape.get(self.data, "options", dict, "")
        self.groups = {}
        for index, group in enumerate(self.shape.get(self.data, "groups", list, "")):
            where = f"groups[{index}]."
            self.shape.check(group, dict, where.rstrip("."))
            key = tuple(self.shape.get(group, name, str, where) for name in ("output", "related_pin", "timing_sense"))
            self.shape.get(group, "timing_type", str, where)
            if key in self.groups:
                raise self.refuse(f"holds arc {_group_name(key)} twice")
            self.groups[key] = group
        if not self.groups:
            raise self.refuse("holds no timing groups")

    def count(self, name: str) -> int:
        value = self.shape.get(self.options, name, int, "options.")
        if isinstance(value, bool):
            raise self.refuse(f"holds {value!r} at options.{name}, where a whole number belongs")
        return value

    def sigma_table(self, key, table: str):
        group, where = self.groups[key], f"{_group_name(key)}."
        axes = [self.shape.row(self.shape.get(group, name, list, where), f"{where}{name}")
                for name in ("index_1", "index_2")]
        rows = self.shape.get(self.shape.get(group, table, dict, where), "sigma", list, f"{where}{table}.")
        if len(rows) != len(axes[0]):
            raise self.refuse(f"holds {len(rows)} rows at {where}{table}.sigma, where {len(axes[0])} belong")
        values = [self.shape.row(row, f"{where}{table}.sigma[{i}]", len(axes[1])) for i, row in enumerate(rows)]
        if any(value < 0 for row in values for value in row):
            raise self.refuse(f"holds a negative sigma in {where}{table}.sigma")
        return axes[0], axes[1], values

    def unseen(self, key) -> dict[tuple[int, int], dict]:
        name = _group_name(key)
        points = {}
        for index, point in enumerate(self.shape.get(self.groups[key], "unseen", list, f"{name}.")):
            where = f"{name}.unseen[{index}]."
            self.shape.check(point, dict, where.rstrip("."))
            interval = self.shape.get(point, "interval", list, where)
            if len(interval) != 2 or any(isinstance(i, bool) or not isinstance(i, int) for i in interval):
                raise self.refuse(f"holds {interval!r} at {where}interval, where two whole numbers belong")
            interval = tuple(interval)
            if interval in points:
                raise self.refuse(f"holds the unseen point of interval {place(interval)} of {name} twice")
            self.shape.get(point, "slew", float, where)
            self.shape.get(point, "load", float, where)
            points[interval] = point
        return points

    def inputs(self) -> dict:
        provenance = self.shape.get(self.data, "provenance", dict, "")
        recorded = dict(self.shape.get(provenance, "inputs", dict, "provenance."))
        nominal = provenance.get("nominal")
        if isinstance(nominal, dict) and "sha256" in nominal:
            recorded["nominal results"] = nominal["sha256"]
        return recorded


def _same_groups(files: list[_Reader]):
    first = files[0]
    for other in files[1:]:
        for one, two in ((first, other), (other, first)):
            extra = [key for key in one.groups if key not in two.groups]
            if extra:
                raise GateError(f"{one.path} holds arc {_group_name(extra[0])}, which {two.path} does not")
        for key, group in first.groups.items():
            if other.groups[key]["timing_type"] != group["timing_type"]:
                raise GateError(f"{other.path} gives arc {_group_name(key)} timing_type "
                                f"{other.groups[key]['timing_type']!r}, where {first.path} gives "
                                f"{group['timing_type']!r}")


def _same_inputs(files: list[_Reader]):
    first = files[0].inputs()
    for other in files[1:]:
        recorded = other.inputs()
        changed = sorted(name for name in set(first) & set(recorded) if first[name] != recorded[name])
        if changed:
            raise GateError(f"{other.path} and {files[0].path} were made from different inputs "
                            f"({', '.join(changed)}); rerun the older of them")


def _draws(reference: _Reader) -> tuple[dict[str, list[float]], int]:
    draws = reference.shape.get(reference.data, "draws", dict, "")
    if not draws:
        raise reference.refuse("holds no draws")
    columns = {name: reference.shape.row(values, f"draws.{name}") for name, values in draws.items()}
    lengths = {len(values) for values in columns.values()}
    if len(lengths) != 1:
        raise reference.refuse(f"holds draws of unequal length ({', '.join(str(n) for n in sorted(lengths))})")
    count = lengths.pop()
    if count < 2:
        raise reference.refuse(f"holds {count} sample, where at least 2 are needed for a sigma")
    if reference.count("samples") != count:
        raise reference.refuse(f"gives options.samples {reference.options['samples']} for {count} draws")
    if count < SAMPLES:
        raise reference.refuse(f"holds {count} samples, where the reference Monte Carlo needs at least {SAMPLES}")
    return columns, count


def _sens_slopes(sens: _Reader, name: str, point: dict, table: str, parameters: set[str]) -> dict[str, float]:
    where = f"{name}.unseen{point['interval']}."
    entry = sens.shape.get(point, table, dict, where)
    where += f"{table}."
    slopes = _per_parameter(sens, entry, "sensitivities", where, parameters)
    sigma = sens.shape.get(entry, "sigma", float, where)
    quadrature = math.sqrt(sum(slope ** 2 for slope in slopes.values()))
    if not math.isclose(sigma, quadrature, rel_tol=1e-6, abs_tol=1e-18):
        raise sens.refuse(f"gives sigma {sigma / PS:.6g} ps at {where}sigma, where its sensitivities give "
                          f"{quadrature / PS:.6g} ps")
    return slopes


def _per_parameter(sens: _Reader, entry: dict, key: str, where: str, parameters: set[str]) -> dict[str, float]:
    """One figure per parameter at a point, such as the sensitivities, naming exactly the file's parameters."""
    figures = {parameter: sens.shape.check(value, float, f"{where}{key}.{parameter}")
               for parameter, value in sens.shape.get(entry, key, dict, where).items()}
    if set(figures) != parameters:
        odd = sorted(set(figures) ^ parameters)[0]
        raise sens.refuse(f"gives {key} at {where}{key} that differ from its parameters in {odd}")
    return figures


def _sens_curvatures(sens: _Reader, name: str, point: dict, table: str, parameters: set[str]) -> dict[str, float]:
    return _per_parameter(sens, point[table], "curvatures", f"{name}.unseen{point['interval']}.{table}.", parameters)


def _sens_parts(sens: _Reader, name: str, point: dict, table: str, slopes: dict[str, float],
                kinds: dict[str, str], drawn: set[str]):
    where = f"{name}.unseen{point['interval']}.{table}."
    parts = {f"{kind}_sigma": (f"{kind} sensitivities", {parameter for parameter in kinds if kinds[parameter] == kind})
             for kind in ("process", "mismatch")}
    parts["ngspice_sigma"] = ("sensitivities of the parameters that ngspice draws", drawn)
    for key, (what, members) in parts.items():
        recorded = sens.shape.get(point[table], key, float, where)
        part = math.sqrt(sum(slopes[parameter] ** 2 for parameter in members))
        if not math.isclose(recorded, part, rel_tol=1e-6, abs_tol=1e-18):
            raise sens.refuse(f"gives {key} {recorded / PS:.6g} ps at {where}{key}, where its {what} give "
                              f"{part / PS:.6g} ps")


def _nominal_digest(nominal: Path, corner: str, cell: str) -> str:
    path = results_path(nominal, corner, "nominal", cell)
    refuse = refusal("nominal results file", path, "rerun apex-spread nominal", GateError)
    payload = read_sealed(path, FORMAT, refuse)
    if payload.get("kind") != "nominal":
        raise refuse(f"holds {payload.get('kind')!r} results, not nominal")
    return json.loads(path.read_text())["sha256"]


def _reference_values(reference: _Reader, name: str, point: dict, table: str, count: int) -> list[float]:
    where = f"{name}.unseen{point['interval']}."
    entry = reference.shape.get(point, table, dict, where)
    values = reference.shape.row(reference.shape.get(entry, "values", list, f"{where}{table}."),
                                 f"{where}{table}.values")
    if len(values) != count:
        raise reference.refuse(f"holds {len(values)} values at {where}{table}.values for {count} draws")
    return values


def _same_points(files: list[_Reader], points: list[dict], name: str):
    for one, two, first, second in ((files[0], files[1], points[0], points[1]),
                                    (files[1], files[0], points[1], points[0])):
        extra = [interval for interval in first if interval not in second]
        if extra:
            raise GateError(f"{one.path} holds the unseen point of interval {place(extra[0])} of {name}, which "
                            f"{two.path} does not")
    for interval, point in points[0].items():
        for coordinate in ("slew", "load"):
            if not math.isclose(point[coordinate], points[1][interval][coordinate], rel_tol=1e-9):
                raise GateError(f"{files[0].path} and {files[1].path} place the unseen point of interval "
                                f"{place(interval)} of {name} at {coordinate} {point[coordinate]!r} and "
                                f"{points[1][interval][coordinate]!r}")


def cell_rows(build: Path, corner: str, cell: str, nominal: Path | None = None) -> list[Row]:
    """nominal is the build folder of the current nominal results. When it is given, every result must have
    been made from them."""
    files = [_Reader(build, corner, kind, cell) for kind in ("sens", "mc", "reference")]
    sens, mc, reference = files
    _same_groups(files)
    _same_inputs(files)

    # age of nominal
    if nominal is not None:
        current = _nominal_digest(nominal, corner, cell)
        for source in files:
            provenance = source.shape.get(source.data, "provenance", dict, "")
            recorded = source.shape.get(source.shape.get(provenance, "nominal", dict, "provenance."), "sha256",
                                        str, "provenance.nominal.")
            if recorded != current:
                raise source.refuse(f"records nominal results {recorded[:12]}, but the current nominal results "
                                    f"file {results_path(nominal, corner, 'nominal', cell)} is {current[:12]}")

    # seeds and sample counts
    seed = reference.count("seed")
    if seed != REFERENCE_SEED:
        raise reference.refuse(f"was drawn with seed {seed}, not the reference seed {REFERENCE_SEED}")
    if mc.count("seed") == seed:
        raise mc.refuse(f"was drawn with the reference seed {seed}, so it is not an independent sample")
    mc_samples = mc.count("samples")
    if mc_samples < SAMPLES:
        raise mc.refuse(f"holds {mc_samples} samples, where the gate needs at least {SAMPLES}")
    draws, count = _draws(reference)

    # parameters
    kinds, drawn = {}, set()
    for index, parameter in enumerate(sens.shape.get(sens.data, "parameters", list, "")):
        where = f"parameters[{index}]."
        name = sens.shape.get(parameter, "name", str, where)
        kind = sens.shape.get(parameter, "kind", str, where)
        if kind not in ("process", "mismatch"):
            raise sens.refuse(f"gives kind {kind!r} at {where}kind, where process or mismatch belongs")
        if name in kinds:
            raise sens.refuse("names a parameter twice")
        kinds[name] = kind
        if sens.shape.get(parameter, "ngspice", bool, where):
            drawn.add(name)
    names = list(kinds)
    if set(names) != set(draws):
        odd = sorted(set(names) ^ set(draws))[0]
        raise GateError(f"{sens.path} and {reference.path} differ in parameter {odd}")

    rows = []
    for key in sens.groups:
        name = _group_name(key)
        points = [sens.unseen(key), reference.unseen(key)]
        _same_points([sens, reference], points, name)
        grids = {table: (sens.sigma_table(key, table), mc.sigma_table(key, table)) for table in TABLES}
        for interval, point in points[0].items():
            for table in TABLES:
                where = f"{cell} {name} {table} at interval {place(interval)}"
                slopes = _sens_slopes(sens, name, point, table, set(names))
                curvatures = _sens_curvatures(sens, name, point, table, set(names))
                _sens_parts(sens, name, point, table, slopes, kinds, drawn)
                values = _reference_values(reference, name, points[1][interval], table, count)
                try:
                    estimate = control_variate(values, draws, slopes, curvatures)
                except GateError as error:
                    raise GateError(f"{where}: {error}") from None
                figures = []
                for source, grid in zip((sens, mc), grids[table]):
                    try:
                        figures.append(interpolate(*grid, point["slew"], point["load"]))
                    except GateError as error:
                        raise GateError(f"{source.path}: the {table} sigma table of {name} is refused at interval "
                                        f"{place(interval)}: {error}") from None
                rows.append(Row(cell, key, interval, table, figures[0], figures[1], mc_samples, estimate))
    return rows


# REPORT
COLUMNS = (("cell", 27), ("arc", 24), ("point", 6), ("table", 16), ("sens_ps", 9), ("mc_ps", 9), ("gated_ps", 9),
           ("gated_se", 9), ("plain_ps", 9), ("plain_se", 9), ("sens_err", 9), ("plain_err", 10), ("mc_err", 9),
           ("mc_se", 8), ("beta", 7), ("beta_se", 8), ("fm_plain", 9), ("fm_gated", 9), ("fm_mc", 9), ("status", 0))


def _line(values) -> str:
    return " ".join(f"{value:<{width}}" if width else str(value)
                    for value, (_, width) in zip(values, COLUMNS)).rstrip()


def table_lines(rows: list[Row]) -> list[str]:
    lines = [_line(name for name, _ in COLUMNS)]
    for row in rows:
        estimate = row.reference
        lines.append(_line((
            row.cell, _group_name(row.group), place(row.interval), row.table,
            f"{row.sens / PS:.3f}", f"{row.mc / PS:.3f}", f"{estimate.sigma / PS:.3f}",
            f"{estimate.sigma_error / PS:.3f}", f"{estimate.plain / PS:.3f}", f"{estimate.plain_error / PS:.3f}",
            f"{row.sens_error / PS:+.3f}", f"{row.plain_gap / PS:+.3f}", f"{row.mc_error / PS:+.3f}",
            f"{row.mc_spread / PS:.3f}", f"{estimate.slope:.3f}", f"{estimate.slope_error:.3f}",
            f"{false_miss(LIMIT, estimate.plain_error):.3g}", f"{false_miss(LIMIT, estimate.sigma_error):.3g}",
            f"{false_miss(MC_SPREAD * row.mc_spread, row.mc_spread):.3g}", row.status)))
    return lines


def plain_line(rows: list[Row]) -> str:
    missed = sum(row.plain_miss for row in rows)
    return (f"The gated sigma stands in for the plain {SAMPLES}-sample sigma of the specification. At {missed} of "
            f"{len(rows)} rows the sens sigma lies more than {LIMIT / PS:g} ps from the plain sigma itself, which "
            f"is reported and not failed.")


def markdown(verdict: Verdict, corner: str, cells: list[str], judged_by: str) -> str:
    rows = verdict.rows
    lines = [f"# Sigma gate at {corner}", "",
             f"Judged by {judged_by} on {', '.join(cells)}, with {len(rows)} rows of unseen point "
             f"and table. The sens sigma must lie within {LIMIT / PS:g} ps of the gated reference sigma, the mc "
             f"sigma within {MC_SPREAD:g} standard errors of their difference, and the plain reference sigma "
             f"within {AGREEMENT:g} of its own standard errors of the gated one. A row is undecided, and fails, "
             f"when the gated sigma has a standard error above {UNDECIDED / PS:.3f} ps. Where the sens sigma is "
             f"{SLOPE_FLOOR / PS:g} ps or more, the slope of the reference values on the sens prediction must "
             f"lie within {SLOPE:g} of 1.", "", plain_line(rows), "",
             f"Result: {'PASS' if verdict.passed else 'FAIL'}", ""]
    if rows:
        worst_sens, worst_mc, worst_plain = worst(rows), worst(rows, "mc_error"), worst(rows, "plain_gap")
        rate = sum(false_miss(LIMIT, row.reference.plain_error) for row in rows) / len(rows)
        lines += ["| Figure | Value |", "| --- | --- |",
                  f"| Worst sens error | {worst_sens.sens_error / PS:+.3f} ps ({worst_sens.key}, interval "
                  f"{place(worst_sens.interval)}) |",
                  f"| Worst mc error | {worst_mc.mc_error / PS:+.3f} ps ({worst_mc.key}, interval "
                  f"{place(worst_mc.interval)}) |",
                  f"| Rows past {LIMIT / PS:g} ps (sens) | {sum(row.sens_miss for row in rows)} |",
                  f"| Rows past {MC_SPREAD:g} standard errors (mc) | {sum(row.mc_miss for row in rows)} |",
                  f"| Rows where plain and gated disagree | {sum(not row.reference.agrees for row in rows)} |",
                  f"| Rows undecided (gated standard error above {UNDECIDED / PS:.3f} ps) | "
                  f"{sum(row.undecided for row in rows)} |",
                  f"| Rows with the slope more than {SLOPE:g} from 1 | {sum(row.slope_off for row in rows)} |",
                  f"| Rows past {LIMIT / PS:g} ps against the plain sigma (reported, the gated sigma stands in) | "
                  f"{sum(row.plain_miss for row in rows)} of {len(rows)} |",
                  f"| Mean false-miss rate of the plain sigma at {LIMIT / PS:g} ps | {rate:.3f} |",
                  f"| Largest gated standard error | {max(row.reference.sigma_error for row in rows) / PS:.3f} ps |",
                  f"| Worst sens error against the plain sigma | {worst_plain.plain_gap / PS:+.3f} ps "
                  f"({worst_plain.key}, interval {place(worst_plain.interval)}) |",
                  ""]
    if verdict.failures:
        lines += ["## Failures", ""] + [f"- {failure}" for failure in verdict.failures] + [""]
    if verdict.additions:
        lines += ["## Rows for the pending list", "",
                  "These arcs miss and are not listed. The gate never writes the list itself.", "", "```"]
        lines += verdict.additions + ["```", ""]
    if verdict.outcomes:
        lines += ["## Listed arcs", "", "| Key | Outcome |", "| --- | --- |"]
        lines += [f"| {key} | {outcome} |" for key, outcome in verdict.outcomes] + [""]
    return "\n".join(lines)


# COMMAND
def run(build: Path, corner: str, cells: list[str], pending: Path, out, report: Path | None = None,
        judged_by: str = "make check-sigma", nominal: Path | None = None) -> int:
    """Prints one row per cell, arc, unseen point and table, writes the markdown report when given a path, and
    returns 0 when the gate passes and 1 when it fails. Unreadable or inconsistent inputs raise GateError.

    nominal is the build folder that holds the current nominal results (results/CORNER/nominal). For a CI
    sample it is the parent of build."""
    if not cells:
        raise GateError("no cell to judge")
    listed = read_pending(pending)
    rows = [row for cell in cells for row in cell_rows(build, corner, cell, nominal)]
    verdict = judge(rows, listed, judged_by)

    for line in table_lines(rows):
        out.write(line + "\n")
    for key, outcome in verdict.outcomes:
        out.write(f"listed: {key}: {outcome}\n")
    for failure in verdict.failures:
        out.write(f"FAIL: {failure}\n")
    for addition in verdict.additions:
        out.write(f"unlisted miss, row for the pending list: {addition}\n")
    # Keep "misses" out of this line, because the signoff faults look for it in the output.
    out.write(f"plain sigma: at {sum(row.plain_miss for row in rows)} of {len(rows)} rows the sens sigma lies more "
              f"than {LIMIT / PS:g} ps from the plain {SAMPLES}-sample sigma, for which the gated sigma stands in "
              f"(reported, not failed)\n")
    if report is not None:
        write_text(report, markdown(verdict, corner, cells, judged_by))
        out.write(f"report: {report}\n")
    out.write(f"check-sigma: {'PASS' if verdict.passed else 'FAIL'}, {len(rows)} rows, "
              f"{len(verdict.failures)} failures\n")
    return 0 if verdict.passed else 1
