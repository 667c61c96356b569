from bisect import bisect_right
from collections.abc import Sequence

REFINE_LIMIT = 0.03      # relative miss of the bilinear value at an interval centre
UNSEEN_INTERVALS = ((0, 0), (2, 2), (5, 5), (0, 5), (5, 0))
UNSEEN_FRACTION = 1.0 / 3.0


class TableError(Exception):
    pass


def _interval(axis: Sequence[float], value: float, name: str) -> int:
    if len(axis) < 2 or any(b <= a for a, b in zip(axis, axis[1:])):
        raise TableError(f"{name} is not a strictly rising axis of two or more values")
    if not axis[0] <= value <= axis[-1]:
        raise TableError(f"{name} value {value:g} lies outside {axis[0]:g} to {axis[-1]:g}")
    return min(bisect_right(axis, value) - 1, len(axis) - 2)


def bilinear(index_1: Sequence[float], index_2: Sequence[float], values: Sequence[Sequence[float]],
             x: float, y: float) -> float:
    """Bilinear value of a table at (x, y), inside the grid only, as OpenSTA reads NLDM."""
    if len(values) != len(index_1) or any(len(row) != len(index_2) for row in values):
        raise TableError(f"table of {len(values)} rows does not fit axes of {len(index_1)} x {len(index_2)}")
    i = _interval(index_1, x, "index_1")
    j = _interval(index_2, y, "index_2")
    u = (x - index_1[i]) / (index_1[i + 1] - index_1[i])
    v = (y - index_2[j]) / (index_2[j + 1] - index_2[j])
    return ((1 - u) * (1 - v) * values[i][j] + u * (1 - v) * values[i + 1][j]
            + (1 - u) * v * values[i][j + 1] + u * v * values[i + 1][j + 1])


def centres(axis: Sequence[float]) -> list[float]:
    return [0.5 * (a + b) for a, b in zip(axis, axis[1:])]


def unseen_points(index_1: Sequence[float], index_2: Sequence[float]) -> list[tuple[tuple[int, int], float, float]]:
    if len(index_1) < 7 or len(index_2) < 7:
        raise TableError("unseen points need a grid of at least 7 x 7")
    points = []
    for i, j in UNSEEN_INTERVALS:
        x = index_1[i] + UNSEEN_FRACTION * (index_1[i + 1] - index_1[i])
        y = index_2[j] + UNSEEN_FRACTION * (index_2[j + 1] - index_2[j])
        points.append(((i, j), x, y))
    return points


def centre_misses(index_1: Sequence[float], index_2: Sequence[float], values: Sequence[Sequence[float]],
                  simulated: dict[tuple[int, int], float], limit: float = REFINE_LIMIT) -> list[tuple[int, int]]:
    """Intervals whose bilinear centre value misses the simulated centre by more than the limit."""
    misses = []
    for (i, j), value in sorted(simulated.items()):
        if value == 0:
            raise TableError(f"simulated centre of interval ({i}, {j}) is zero")
        estimate = 0.25 * (values[i][j] + values[i + 1][j] + values[i][j + 1] + values[i + 1][j + 1])
        if abs(estimate - value) / abs(value) > limit:
            misses.append((i, j))
    return misses


def refined_axes(index_1: Sequence[float], index_2: Sequence[float],
                 misses: list[tuple[int, int]]) -> tuple[list[float], list[float]]:
    """Axes that gain the centres of every missed interval, and nothing else."""
    mids_1, mids_2 = centres(index_1), centres(index_2)
    axis_1 = sorted(set(index_1) | {mids_1[i] for i, _ in misses})
    axis_2 = sorted(set(index_2) | {mids_2[j] for _, j in misses})
    return axis_1, axis_2


def slowest(delays: Sequence[float]) -> int:
    """Index of the slowest state; the first one wins a tie."""
    if not delays:
        raise TableError("no states to choose from")
    best = 0
    for index, delay in enumerate(delays):
        if delay > delays[best]:
            best = index
    return best
