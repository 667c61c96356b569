import pytest

from apex_spread import tables

INDEX_1 = [0.0, 1.0, 2.0, 4.0]
INDEX_2 = [0.0, 10.0, 30.0]
# every entry differs, so a swapped axis or corner changes the answer
VALUES = [[1.0, 2.0, 7.0],
          [3.0, 5.0, 11.0],
          [4.0, 9.0, 13.0],
          [6.0, 17.0, 19.0]]


def test_bilinear_on_grid():
    for i, x in enumerate(INDEX_1):
        for j, y in enumerate(INDEX_2):
            assert tables.bilinear(INDEX_1, INDEX_2, VALUES, x, y) == pytest.approx(VALUES[i][j])


def test_bilinear_off_grid_both_axes():
    # x = 0.25 in interval 0, y = 2.5 in interval 0
    expected = 0.75 * 0.75 * 1.0 + 0.25 * 0.75 * 3.0 + 0.75 * 0.25 * 2.0 + 0.25 * 0.25 * 5.0
    assert tables.bilinear(INDEX_1, INDEX_2, VALUES, 0.25, 2.5) == pytest.approx(expected)


def test_bilinear_last_interval():
    # x = 3.5 is 3/4 of the last slew interval, y = 25 is 3/4 of the last load interval
    expected = 0.25 * 0.25 * 9.0 + 0.75 * 0.25 * 17.0 + 0.25 * 0.75 * 13.0 + 0.75 * 0.75 * 19.0
    assert tables.bilinear(INDEX_1, INDEX_2, VALUES, 3.5, 25.0) == pytest.approx(expected)


def test_bilinear_axes_not_swapped():
    forward = tables.bilinear(INDEX_1, INDEX_2, VALUES, 1.5, 10.0)
    assert forward == pytest.approx(0.5 * 5.0 + 0.5 * 9.0)


def test_bilinear_refuses_outside_and_bad_tables():
    with pytest.raises(tables.TableError):
        tables.bilinear(INDEX_1, INDEX_2, VALUES, 4.5, 1.0)
    with pytest.raises(tables.TableError):
        tables.bilinear(INDEX_1, INDEX_2, VALUES, 1.0, -1.0)
    with pytest.raises(tables.TableError):
        tables.bilinear(INDEX_1, INDEX_2, VALUES[:-1], 1.0, 1.0)
    with pytest.raises(tables.TableError):
        tables.bilinear([0.0, 0.0, 1.0, 2.0], INDEX_2, VALUES, 1.0, 1.0)


def _flat_table(axis_1, axis_2, value=100.0):
    return [[value] * len(axis_2) for _ in axis_1]


@pytest.mark.parametrize("miss, refined", [(0.029, False), (0.031, True)])
def test_refinement_just_past_limit(miss, refined):
    axis = [1.0, 2.0, 3.0]
    values = _flat_table(axis, axis)
    simulated = {(0, 0): 100.0 / (1 + miss), (1, 1): 100.0}
    misses = tables.centre_misses(axis, axis, values, simulated)
    assert ((0, 0) in misses) is refined
    assert (1, 1) not in misses


def test_refinement_adds_centres_only():
    axis_1, axis_2 = [1.0, 2.0, 4.0], [10.0, 20.0, 40.0, 80.0]
    new_1, new_2 = tables.refined_axes(axis_1, axis_2, [(1, 2)])
    assert new_1 == [1.0, 2.0, 3.0, 4.0]
    assert new_2 == [10.0, 20.0, 40.0, 60.0, 80.0]


def test_unseen_points_are_never_grid_points_or_centres():
    axis = [0.01, 0.023, 0.053, 0.122, 0.282, 0.651, 1.5]
    points = tables.unseen_points(axis, axis)
    assert [interval for interval, _, _ in points] == [(0, 0), (2, 2), (5, 5), (0, 5), (5, 0)]
    refined, _ = tables.refined_axes(axis, axis, [(i, i) for i in range(6)])
    for _, x, y in points:
        assert x not in refined and y not in refined
    assert points[2][1] == pytest.approx(0.651 + (1.5 - 0.651) / 3)


@pytest.mark.parametrize("delays, expected", [([1.0, 3.0, 2.0], 1), ([3.0, 1.0, 2.0], 0), ([2.0, 1.0, 3.0], 2)])
def test_slowest_state_both_orders(delays, expected):
    assert tables.slowest(delays) == expected
    assert tables.slowest(list(reversed(delays))) == len(delays) - 1 - expected


def test_slowest_of_nothing_fails():
    with pytest.raises(tables.TableError):
        tables.slowest([])
