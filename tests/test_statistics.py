import dataclasses
import math
from pathlib import Path
from statistics import NormalDist

import numpy as np
import pytest

from apex_spread import models, netlists, process_terms, statistics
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
BLOCK_TERMS = ["stat_sw_nsd_pw_cj", "stat_sw_psd_nw_cj", "stat_sw_tox_lv_mc", "stat_sw_vth0_sky130_fd_pr__nfet_01v8_mc",
               "stat_sw_vth0_sky130_fd_pr__pfet_01v8_hvt_mc"]


def test_process_and_mismatch_terms_of_the_cell(include, cells, found):
    process = [parameter for parameter in found if parameter.kind == "process"]
    mismatch = [parameter for parameter in found if parameter.kind == "mismatch"]
    assert [parameter.name for parameter in process] == sorted(["stat_sw_activecd", "stat_sw_polycd", *BLOCK_TERMS])
    assert [parameter.name for parameter in process if not parameter.ngspice] == BLOCK_TERMS
    assert all(parameter.sigma == include.process[parameter.name] for parameter in process)
    assert dict((parameter.name, parameter.sigma) for parameter in process)["stat_sw_polycd"] == 1.5e-9

    # every defined Gaussian term is a deck parameter, and most of them reach neither device
    gaussian = {term.parameter for term in include.terms.values() if term.distribution == "gauss" and term.defined}
    assert len(include.process) == 40 and set(include.process) == gaussian
    idle = statistics.idle(include, cells[CELL], CELL)
    assert len(idle) == len(include.terms) - len(process)
    assert not {item.term.parameter for item in idle} & {parameter.name for parameter in process}

    devices = cells[CELL].devices
    assert len(devices) == 10
    assert [parameter.device for parameter in mismatch] == [device.name for device in devices]
    assert [parameter.model for parameter in mismatch] == [device.model for device in devices]
    assert all(parameter.name == f"{CELL}/{parameter.device}/mismatch_z" and parameter.sigma == 1.0
               for parameter in mismatch)
    assert len({parameter.name for parameter in found}) == len(found) == 17


def test_device_without_mismatch_statistics_fails(include, cells):
    # the kit's g5v0d16v0 pfet wraps its _base subcircuit and holds no mismatch term of its own
    subckt = cells[CELL]
    model = "sky130_fd_pr__pfet_g5v0d16v0"
    assert model not in include.mismatch
    fake = dataclasses.replace(subckt.devices[3], model=model)
    broken = dataclasses.replace(subckt, devices=(*subckt.devices[:3], fake, *subckt.devices[4:]))
    with pytest.raises(StatisticsError, match=f"{fake.name} is a {model}.*no mismatch statistics"):
        statistics.parameters(include, broken, CELL)

    unknown = dataclasses.replace(fake, model="sky130_fd_pr__nfet_fake")
    broken = dataclasses.replace(subckt, devices=(*subckt.devices[:3], unknown, *subckt.devices[4:]))
    with pytest.raises(StatisticsError, match="the model files define no subcircuit sky130_fd_pr__nfet_fake"):
        statistics.parameters(include, broken, CELL)


# two Gaussian terms that neither form draws: a GAUSS of a zero nominal that the statistics block does not vary
FLAT_PARAMETERS = """\
.param sw_polycd = {0.0+corner_factor*0.0} + process_mc_factor*MC_PR_SWITCH*AGAUSS(0,1.5e-09,1)
.param sw_flat = {0.0+corner_factor*0.0} + process_mc_factor*MC_PR_SWITCH*GAUSS(0,0.025,1)
.param sw_also_flat = {0.0+corner_factor*0.0} + process_mc_factor*MC_PR_SWITCH*GAUSS(0,0.025,1)
"""
FLAT_BLOCK = ["*    statistics{", "*       process{",
              "*          vary sw_polycd dist=gauss std=1.5e-9*process_mc_factor", "*       }", "*    }"]
FLAT_DEVICES = """\
.subckt sky130_fd_pr__nfet_01v8 d g s b
Mn d g s b nmodel
.model nmodel nmos lint = {1.1932E-8-sw_polycd} wint = {sw_flat}
.ends
.subckt sky130_fd_pr__pfet_01v8_hvt d g s b
Mp d g s b pmodel
.model pmodel pmos lint = {1.1932E-8-sw_polycd} wint = {sw_also_flat}
.ends
"""


def test_zero_variance_terms_are_listed(include, cells, found):
    assert statistics.zero_variance(found) == []
    text = process_terms.ModelText()
    text.add_file(FLAT_PARAMETERS.splitlines(), "parameters_fet_tt.spice")
    text.add_file(FLAT_DEVICES.splitlines(), "models_fet.spice")
    terms = process_terms.terms(text, process_terms.read_block(FLAT_BLOCK, "models_global.spice"))
    flat = models.ModelInclude(path=Path(), sha256="", sources={},
                               process={term.parameter: term.sigma for term in terms.values()},
                               mismatch=list(include.mismatch), terms=terms, text=text)
    listed = statistics.zero_variance(statistics.parameters(flat, cells[CELL], CELL))
    assert listed == ["stat_sw_also_flat", "stat_sw_flat"]


# KEYED DRAWS
def test_process_draws_are_the_same_in_every_cell(include, cells, found):
    other = statistics.parameters(include, cells[OTHER_CELL], OTHER_CELL)
    process = [parameter.name for parameter in found if parameter.kind == "process"]
    assert [parameter.name for parameter in other if parameter.kind == "process"] == process
    for sample in (0, 5, 199):
        here, there = statistics.draw(SEED, sample, found), statistics.draw(SEED, sample, other)
        for name in process:
            assert here[name] == there[name]
        assert not (set(here) - set(process)) & set(there)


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
