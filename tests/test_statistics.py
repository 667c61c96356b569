import dataclasses
import math
from pathlib import Path
from statistics import NormalDist

import numpy as np
import pytest

from apex_spread import models, netlists, statistics
from apex_spread.statistics import Parameter, StatisticsError

CELL = "sky130_fd_sc_hd__a2111oi_1"
OTHER_CELL = "sky130_fd_sc_hd__clkbuf_8"
SEED = 7
SAMPLES = 200
Z = NormalDist().inv_cdf(1 - 0.0001 / 2)   # two-sided 99.99 %
ONE = [Parameter("stat_one", "process", 1e-9)]


@pytest.fixture(scope="module")
def include(kit, tmp_path_factory):
    return models.generate(kit, "tt", tmp_path_factory.mktemp("models"), write=False)


@pytest.fixture(scope="module")
def cells(kit, tmp_path_factory):
    folder = tmp_path_factory.mktemp("netlists")
    return {cell: netlists.load(netlists.extract_magic(cell, kit.root.parent, folder), cell, "magic")
            for cell in (CELL, OTHER_CELL)}


@pytest.fixture(scope="module")
def found(include, cells):
    return statistics.parameters(include, cells[CELL], CELL)


def stream(mean: float, spread: float, count: int = SAMPLES) -> list[dict[str, float]]:
    """One parameter's draws with exactly this sample mean and standard deviation."""
    values = np.random.Generator(np.random.PCG64(11)).standard_normal(count)
    values = (values - values.mean()) / values.std(ddof=1) * spread + mean
    return [{"stat_one": float(value)} for value in values]


# PARAMETERS OF A CELL
def test_process_and_mismatch_terms_of_the_cell(include, cells, found):
    process = [parameter for parameter in found if parameter.kind == "process"]
    mismatch = [parameter for parameter in found if parameter.kind == "mismatch"]
    assert len(process) == 8
    assert {parameter.name: parameter.sigma for parameter in process} == include.process
    assert dict((parameter.name, parameter.sigma) for parameter in process)["stat_sw_polycd"] == 1.5e-9

    devices = cells[CELL].devices
    assert len(devices) == 10
    assert [parameter.device for parameter in mismatch] == [device.name for device in devices]
    assert [parameter.model for parameter in mismatch] == [device.model for device in devices]
    assert all(parameter.name == f"{CELL}/{parameter.device}/mismatch_z" and parameter.sigma == 1.0
               for parameter in mismatch)
    assert len({parameter.name for parameter in found}) == len(found) == 18


def test_device_without_mismatch_statistics_fails(include, cells):
    subckt = cells[CELL]
    fake = dataclasses.replace(subckt.devices[3], model="sky130_fd_pr__nfet_fake")
    broken = dataclasses.replace(subckt, devices=(*subckt.devices[:3], fake, *subckt.devices[4:]))
    with pytest.raises(StatisticsError, match=f"{fake.name} is a sky130_fd_pr__nfet_fake.*no mismatch statistics"):
        statistics.parameters(include, broken, CELL)


def test_zero_variance_terms_are_listed(include, cells, found):
    assert statistics.zero_variance(found) == []
    flat = models.ModelInclude(path=Path(), sha256="", sources={},
                               process={"stat_sw_polycd": 1.5e-9, "stat_flat": 0.0, "stat_also_flat": 0.0},
                               mismatch=list(include.mismatch))
    listed = statistics.zero_variance(statistics.parameters(flat, cells[CELL], CELL))
    assert listed == ["stat_also_flat", "stat_flat"]


# KEYED DRAWS
def test_process_draws_are_the_same_in_every_cell(include, cells, found):
    other = statistics.parameters(include, cells[OTHER_CELL], OTHER_CELL)
    for sample in (0, 5, 199):
        here, there = statistics.draw(SEED, sample, found), statistics.draw(SEED, sample, other)
        for name in include.process:
            assert here[name] == there[name]
        assert not (set(here) - set(include.process)) & set(there)


def test_draw_depends_on_the_name_alone(found):
    values = statistics.draw(SEED, 3, found)
    assert statistics.draw(SEED, 3, list(reversed(found))) == values
    for parameter in (found[0], found[-1]):
        assert statistics.draw(SEED, 3, [parameter]) == {parameter.name: values[parameter.name]}
        renamed = Parameter(parameter.name, "mismatch" if parameter.kind == "process" else "process", 42.0,
                            "X99", "sky130_fd_pr__pfet_01v8_hvt")
        assert statistics.draw(SEED, 3, [renamed]) == {parameter.name: values[parameter.name]}

    # every device of the cell has its own value
    mismatch = [values[parameter.name] for parameter in found if parameter.kind == "mismatch"]
    assert len(set(mismatch)) == len(mismatch)


def test_draws_differ_across_samples_and_seeds(found):
    first = statistics.draw(SEED, 0, found)
    for other in (statistics.draw(SEED, 1, found), statistics.draw(SEED + 1, 0, found)):
        assert all(other[name] != first[name] for name in first)
    table = statistics.draws(SEED, 4, found)
    assert table[2] == statistics.draw(SEED, 2, found)


# CHECK OF THE DRAWN STREAMS
def test_good_stream_passes(found):
    statistics.check_draws(statistics.draws(SEED, SAMPLES, found), found)
    statistics.check_draws(stream(0.0, 1.0), ONE)


@pytest.mark.parametrize("sign", (1, -1))
def test_mean_interval(sign):
    half = Z / math.sqrt(SAMPLES)
    statistics.check_draws(stream(sign * half * 0.999, 1.0), ONE)
    with pytest.raises(StatisticsError, match="the mean of 200 draws"):
        statistics.check_draws(stream(sign * half * 1.001, 1.0), ONE)


@pytest.mark.parametrize("sign", (1, -1))
def test_standard_deviation_interval(sign):
    half = Z / math.sqrt(2 * (SAMPLES - 1))
    statistics.check_draws(stream(0.0, 1 + sign * half * 0.999), ONE)
    with pytest.raises(StatisticsError, match="the standard deviation of 200 draws"):
        statistics.check_draws(stream(0.0, 1 + sign * half * 1.001), ONE)


def test_one_seed_for_every_sample_fails(found):
    repeated = [statistics.draw(SEED, 0, found) for _ in range(SAMPLES)]
    with pytest.raises(StatisticsError, match="of 200 draws is"):
        statistics.check_draws(repeated, found)


def test_too_few_samples_fail(found):
    for count in (0, 1):
        with pytest.raises(StatisticsError, match=f"{count} sample cannot give a spread"):
            statistics.check_draws(statistics.draws(SEED, count, found), found)


def test_unreadable_stream_fails(found):
    broken = stream(0.0, 1.0)
    broken[17]["stat_one"] = math.nan
    with pytest.raises(StatisticsError, match="the mean of 200 draws is nan"):
        statistics.check_draws(broken, ONE)

    short = statistics.draws(SEED, SAMPLES, found)
    del short[5][found[2].name]
    with pytest.raises(StatisticsError, match="1 of 200 samples hold no draw"):
        statistics.check_draws(short, found)
    with pytest.raises(StatisticsError, match="no parameters"):
        statistics.check_draws(stream(0.0, 1.0), [])


# REPEATS AND SHARED STREAMS
def test_stream_recurring_every_second_sample_fails(found):
    table = statistics.draws(7, 100, found)
    recurring = [row for row in table for _ in range(2)]
    with pytest.raises(statistics.StatisticsError, match="repeat an earlier one"):
        statistics.check_draws(recurring, found)


def test_stream_shared_by_two_parameters_fails(found):
    table = statistics.draws(7, 200, found)
    statistics.check_draws(table, found)
    shared = [dict(row, **{found[1].name: row[found[0].name]}) for row in table]
    with pytest.raises(statistics.StatisticsError, match="correlate at 1.000"):
        statistics.check_draws(shared, found)
    # just past the bound: a mix whose correlation is a little over 5/sqrt(200)
    weight = 0.38
    mixed = [dict(row, **{found[1].name: weight * row[found[0].name] + math.sqrt(1 - weight ** 2) * row[found[1].name]})
             for row in table]
    with pytest.raises(statistics.StatisticsError, match="correlate"):
        statistics.check_draws(mixed, found)
