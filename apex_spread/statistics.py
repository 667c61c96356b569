import math
import zlib
from dataclasses import dataclass

import numpy as np

from .kit import KitError
from .models import ModelInclude
from .netlists import Subckt
from .process_terms import Reach

INTERVAL_Z = 3.8906     # two-sided 99.99 % of a standard normal
CORRELATION_Z = 5.0     # bound on the correlation of two parameters' draws, in standard errors 1/sqrt(n)
CORRELATION_SAMPLES = 50
REFERENCE_SEED = 1007


class StatisticsError(Exception):
    pass


@dataclass(frozen=True)
class Parameter:
    name: str            # full name, unique over every cell
    kind: str            # process or mismatch
    sigma: float         # the kit's sigma of the term; a mismatch term is in sigmas already
    device: str = ""     # instance of a mismatch term
    model: str = ""
    ngspice: bool = True          # drawn by the kit's own ngspice Monte Carlo as well
    chain: tuple[str, ...] = ()   # of a process term: the names from it to a device model of the cell

    @property
    def ident(self) -> int:
        return zlib.crc32(self.name.encode())


def _reach(include: ModelInclude, subckt: Subckt, cell: str) -> list[Reach]:
    try:
        return include.reach(sorted({device.model for device in subckt.devices}))
    except KitError as error:
        raise StatisticsError(f"{cell}: {error}") from None


def parameters(include: ModelInclude, subckt: Subckt, cell: str) -> list[Parameter]:
    """Every process term of the kit that reaches a device of the cell through the model text, and one mismatch
    term per device of the cell. A lognormal term that reaches a device stops the run, as apex-spread draws
    only Gaussian terms."""
    found = []
    for item in _reach(include, subckt, cell):
        term = item.term
        if not item.chain:
            continue
        if term.distribution != "gauss":
            raise StatisticsError(f"{cell}: the {term.distribution} process term {term.name} reaches "
                                  f"{item.chain[-1]} ({' -> '.join(item.chain)}), and apex-spread draws Gaussian "
                                  f"terms only")
        if term.parameter not in include.process:
            raise StatisticsError(f"{cell}: the process term {term.name} reaches {item.chain[-1]} but is no deck "
                                  f"parameter of the include")
        found.append(Parameter(term.parameter, "process", term.sigma, ngspice=term.drawn_by_ngspice,
                               chain=item.chain))
    found.sort(key=lambda parameter: parameter.name)
    for device in subckt.devices:
        if device.model not in include.mismatch:
            raise StatisticsError(f"{cell}: device {device.name} is a {device.model}, for which the kit's models "
                                  f"give no mismatch statistics")
        found.append(Parameter(f"{cell}/{device.name}/mismatch_z", "mismatch", 1.0, device.name, device.model))

    # two names of one CRC32 would draw the same stream, which check_draws cannot see
    idents = {}
    for parameter in found:
        other = idents.setdefault(parameter.ident, parameter.name)
        if other != parameter.name:
            raise StatisticsError(f"{cell}: parameters {other} and {parameter.name} share the key {parameter.ident}")
    return found


def idle(include: ModelInclude, subckt: Subckt, cell: str) -> list[Reach]:
    """The process terms that reach no device of the cell, each with the subcircuits that do read it."""
    return [item for item in _reach(include, subckt, cell) if not item.chain]


def described(found: list[Parameter]) -> list[dict]:
    """The parameters as a results file lists them."""
    return [{"name": parameter.name, "kind": parameter.kind, "sigma": parameter.sigma, "device": parameter.device,
             "ngspice": parameter.ngspice, "chain": list(parameter.chain)} for parameter in found]


def idle_described(include: ModelInclude, subckt: Subckt, cell: str) -> list[dict]:
    return [{"name": item.term.name, "readers": list(item.readers)} for item in idle(include, subckt, cell)]


def zero_variance(found: list[Parameter]) -> list[str]:
    return [parameter.name for parameter in found if parameter.sigma == 0]


def draw(seed: int, sample: int, found: list[Parameter]) -> dict[str, float]:
    """One sample, in sigmas. Each value depends on the seed, the sample and its parameter's name alone."""
    values = {}
    for parameter in found:
        stream = np.random.Generator(np.random.PCG64(np.random.SeedSequence(seed, spawn_key=(sample,
                                                                                         parameter.ident))))
        values[parameter.name] = float(stream.standard_normal())
    return values


def draws(seed: int, samples: int, found: list[Parameter]) -> list[dict[str, float]]:
    return [draw(seed, sample, found) for sample in range(samples)]


def check_draws(table: list[dict[str, float]], found: list[Parameter]):
    """Stops a collapsed or repeated stream before any deck runs: every parameter's sample mean and standard
    deviation must lie inside their 99.99 % sampling intervals, no draw may repeat, and from 50 samples on no
    two parameters may correlate past 5/sqrt(n)."""
    count = len(table)
    if count < 2:
        raise StatisticsError(f"{count} sample cannot give a spread")
    if not found:
        raise StatisticsError("no parameters to check")
    half_mean = INTERVAL_Z / math.sqrt(count)
    half_spread = INTERVAL_Z / math.sqrt(2 * (count - 1))
    for parameter in found:
        missing = sum(parameter.name not in row for row in table)
        if missing:
            raise StatisticsError(f"{parameter.name}: {missing} of {count} samples hold no draw")
        values = np.array([row[parameter.name] for row in table], dtype=float)
        mean, spread = float(values.mean()), float(values.std(ddof=1))
        # written as "not inside", so that a NaN fails too
        if not abs(mean) <= half_mean:
            raise StatisticsError(f"{parameter.name}: the mean of {count} draws is {mean:.4f}, outside "
                                  f"±{half_mean:.4f}")
        if not abs(spread - 1.0) <= half_spread:
            raise StatisticsError(f"{parameter.name}: the standard deviation of {count} draws is {spread:.4f}, "
                                  f"outside 1 ± {half_spread:.4f}")
        # a continuous draw never repeats, while a stream that recurs every few samples passes the intervals
        if len(set(values.tolist())) < count:
            raise StatisticsError(f"{parameter.name}: {count - len(set(values.tolist()))} of {count} draws "
                                  f"repeat an earlier one")

    # a stream shared by two parameters passes every check of one column
    if count >= CORRELATION_SAMPLES and len(found) > 1:
        columns = np.array([[row[parameter.name] for row in table] for parameter in found], dtype=float)
        correlation = np.abs(np.corrcoef(columns))
        np.fill_diagonal(correlation, 0.0)
        first, second = np.unravel_index(int(correlation.argmax()), correlation.shape)
        bound = CORRELATION_Z / math.sqrt(count)
        if not correlation[first, second] <= bound:
            raise StatisticsError(f"{found[first].name} and {found[second].name}: their {count} draws correlate "
                                  f"at {correlation[first, second]:.3f}, past {bound:.3f}")


def deck_values(values: dict[str, float], found: list[Parameter]) -> tuple[dict[str, float], dict[str, float]]:
    """Process values by deck parameter and mismatch values by device, for decks.CellDeck."""
    process = {parameter.name: values[parameter.name] for parameter in found if parameter.kind == "process"}
    mismatch = {parameter.device: values[parameter.name] for parameter in found if parameter.kind == "mismatch"}
    return process, mismatch
