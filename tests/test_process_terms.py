import re
from pathlib import Path

import pytest

from apex_spread import models, statistics
from apex_spread.kit import KitError
from apex_spread.netlists import Device, Subckt
from apex_spread.process_terms import BlockTerm, ModelText, TermsError, evaluate, reach, read_block, terms
from apex_spread.statistics import StatisticsError

from conftest import A2111OI, replace_file

NFET = "sky130_fd_pr__nfet_01v8"
PFET = "sky130_fd_pr__pfet_01v8_hvt"
HIGH_VOLTAGE = "sky130_fd_pr__nfet_20v0"

# SYNTHETIC MODEL FILES
PARAMETERS = """\
.param sw_tox_lv_corner = {4.148e-09+corner_factor*0.0}
.param sw_polycd = {0.0+corner_factor*0.0} + process_mc_factor*MC_PR_SWITCH*AGAUSS(0,1.5e-09,1)
.param sw_nsd_pw_cj = {0.00135+corner_factor*0.0} + process_mc_factor*MC_PR_SWITCH*GAUSS(0,0.025,1)
.param sw_li_cap = {1.0+corner_factor*0.0} + process_mc_factor*MC_PR_SWITCH*EXP(AGAUSS(0,0.1,1))
.param sw_nldd = {1.0+corner_factor*0.0} + process_mc_factor*MC_PR_SWITCH*GAUSS(0,0.025,1)
"""

GLOBAL = """\
.param
+ sw_tox_lv_nom = 4.148E-09
.param
* oxide of the thin devices
+ sw_tox_lv = {sw_tox_lv_corner+sw_tox_lv_mc}
+ sw_func_tox_lv_ratio = {sw_tox_lv/sw_tox_lv_nom} ; to the nominal
.param
+ sw_tox_lv_mc = 0
*    statistics{
*       mismatch{
*          vary mm_z1 dist=gauss std=mismatch_factor
*       }
*    }
*    statistics{
*       process{
*          vary sw_tox_lv_mc     dist=gauss   std=0.375e-10*process_mc_factor
*          vary sw_polycd        dist=gauss   std=1.5e-9*process_mc_factor
*          vary sw_nsd_pw_cj     dist=gauss   std=2.5*process_mc_factor       percent=yes
*          vary sw_nldd          dist=gauss   std=2.5*process_mc_factor       percent=yes
*          vary sw_li_cap        dist=lnorm   std=0.1*process_mc_factor
*       }
*    }
"""

# the oxide reaches the nfet through its gate overlap alone, as the deltox line is a comment, and the pfet
# names sw_nldd only after an inline comment
FET = f"""\
.subckt {NFET} d g s b mult=1
.param l = 1 w = 1
Mn d g s b nmodel l = {{l}} w = {{w}}
* + deltox = sw_tox_lv_mc
.model nmodel nmos
+ lint = {{1.1932E-8-sw_polycd}} cgso = {{2.449068E-10/sw_func_tox_lv_ratio}}
+ cjs = {{sw_nsd_pw_cj}}
.ends
.subckt {PFET} d g s b mult=1
Mp d g s b pmodel
.model pmodel pmos
+ lint = {{1.1932E-8-sw_polycd}} $ cjs = {{sw_nldd}}
+ cjsws = {{1e-11*sw_li_cap}}
.ends
.subckt {HIGH_VOLTAGE} d g s b
Mh d g s b hmodel
.model hmodel nmos rdsw = {{100*sw_nldd}}
.ends
"""


def model_text(*files: tuple[str, str]) -> ModelText:
    text = ModelText()
    for name, content in files:
        text.add_file(content.splitlines(), name)
    return text


def synthetic(parameters: str = PARAMETERS, block: str = GLOBAL, fet: str = FET):
    text = model_text(("parameters_fet_tt.spice", parameters), ("models_global.spice", block),
                      ("models_fet.spice", fet))
    return text, terms(text, read_block(block.splitlines(), "models_global.spice"))


def statistics_block(*lines: str, section: str = "process") -> list[str]:
    return ["*    statistics{", f"*       {section}{{", *[f"*          {line}" for line in lines], "*       }",
            "*    }"]


def line_of(text: str, start: str) -> int:
    return next(number for number, line in enumerate(text.splitlines(), 1) if line.startswith(start))


POLYCD = "vary sw_polycd dist=gauss std=1.5e-9*process_mc_factor"


# STATISTICS BLOCK
def test_block_reads_the_process_section():
    found = read_block(GLOBAL.splitlines(), "models_global.spice")
    assert list(found) == ["sw_tox_lv_mc", "sw_polycd", "sw_nsd_pw_cj", "sw_nldd", "sw_li_cap"]
    where = line_of(GLOBAL, "*          vary sw_nsd_pw_cj")
    assert found["sw_nsd_pw_cj"] == BlockTerm("sw_nsd_pw_cj", "gauss", 2.5, True, f"models_global.spice:{where}")
    assert found["sw_tox_lv_mc"].std == 0.375e-10 and not found["sw_tox_lv_mc"].percent
    assert found["sw_li_cap"].distribution == "lognormal"


@pytest.mark.parametrize("line", [
    "vary sw_polycd dist=gauss std=1.5e-9",
    "vary sw_polycd dist=gauss 1.5e-9*process_mc_factor",
    "vary sw_polycd std=1.5e-9*process_mc_factor",
    "vary dist=gauss std=1.5e-9*process_mc_factor",
    "vary sw_polycd dist=gauss std=1.5e-9*mismatch_factor",
    "vary sw_polycd dist=gauss std=1.5e-9*process_mc_factor percent=maybe",
    "vari sw_polycd dist=gauss std=1.5e-9*process_mc_factor",
])
def test_garbled_vary_line_fails(line):
    lines = statistics_block("vary sw_activecd dist=gauss std=5.0e-9*process_mc_factor", line, POLYCD)
    with pytest.raises(TermsError, match="^global:4: garbled vary line in the process section"):
        read_block(lines, "global")


@pytest.mark.parametrize("std", ["1.2.3", "e", "1e-"])
def test_garbled_std_fails(std):
    with pytest.raises(TermsError, match="global:3"):
        read_block(statistics_block(f"vary sw_polycd dist=gauss std={std}*process_mc_factor"), "global")


def test_vary_outside_a_section_fails():
    lines = statistics_block(POLYCD)
    with pytest.raises(TermsError, match="global:2: a vary line outside a section"):
        read_block([lines[0], f"*       {POLYCD}", *lines[1:]], "global")
    with pytest.raises(TermsError, match="global:2: garbled line in a statistics block"):
        read_block([lines[0], "*       process sw_polycd", *lines[1:]], "global")


def test_unclosed_block_fails():
    lines = statistics_block(POLYCD)
    for unclosed in (lines[:-1], lines[:-2], [*lines[:2], *lines[4:]]):
        with pytest.raises(TermsError, match="global: a statistics block is not closed"):
            read_block(unclosed, "global")


def test_missing_process_section_fails():
    mismatch = statistics_block("vary mm_z1 dist=gauss std=mismatch_factor", section="mismatch")
    misspelled = statistics_block(POLYCD, section="proces")
    for lines in (PARAMETERS.splitlines(), mismatch, misspelled, []):
        with pytest.raises(TermsError, match="global: no process section in a statistics block"):
            read_block(lines, "global")


def test_unknown_distribution_fails():
    with pytest.raises(TermsError, match="sw_polycd has the distribution 'uniform', which apex-spread does not know"):
        read_block(statistics_block("vary sw_polycd dist=uniform std=1.5e-9*process_mc_factor"), "global")


def test_term_varied_twice_fails():
    lines = statistics_block(POLYCD, "vary sw_activecd dist=gauss std=5.0e-9*process_mc_factor", POLYCD)
    with pytest.raises(TermsError, match=r"global:5: sw_polycd is varied twice .*\(first at global:3\)"):
        read_block(lines, "global")


def test_negative_std_fails():
    with pytest.raises(TermsError, match="sw_polycd has a negative std -1.5e-9"):
        read_block(statistics_block("vary sw_polycd dist=gauss std=-1.5e-9*process_mc_factor"), "global")


# TWO FORMS OF ONE TERM
def test_equal_sigmas_draw_once():
    _, found = synthetic()
    assert sorted(found) == ["sw_li_cap", "sw_nldd", "sw_nsd_pw_cj", "sw_polycd", "sw_tox_lv_mc"]
    polycd = found["sw_polycd"]
    assert (polycd.sigma, polycd.ngspice_sigma, polycd.block_sigma) == (1.5e-9, 1.5e-9, 1.5e-9)
    assert polycd.drawn_by_ngspice and polycd.parameter == "stat_sw_polycd"
    assert polycd.ngspice_where == "parameters_fet_tt.spice:2"
    assert polycd.block_where == f"models_global.spice:{line_of(GLOBAL, '*          vary sw_polycd')}"
    assert found["sw_li_cap"].distribution == "lognormal" and found["sw_li_cap"].sigma == 0.1


@pytest.mark.parametrize("ngspice, block", [("1.5e-09", "2.0e-9"), ("2.0e-09", "1.5e-9"), ("1.5e-09", "1.5000001e-9")])
def test_different_sigmas_fail(ngspice, block):
    with pytest.raises(TermsError, match="sw_polycd: the ngspice line parameters_fet_tt.spice:2 gives sigma .* "
                                         "two different sigmas of one term stop the run"):
        synthetic(PARAMETERS.replace("AGAUSS(0,1.5e-09,1)", f"AGAUSS(0,{ngspice},1)"),
                  GLOBAL.replace("std=1.5e-9*", f"std={block}*"))


def test_zero_form_draws_the_other():
    # a GAUSS of a zero nominal draws nothing in ngspice, so the block's sigma is drawn
    _, found = synthetic()
    junction = found["sw_nsd_pw_cj"]
    assert junction.ngspice_sigma == 0 and not junction.drawn_by_ngspice
    assert junction.sigma == junction.block_sigma == pytest.approx(3.375e-5, rel=1e-12, abs=0)

    # and the other way round: a block std of zero leaves the ngspice line's sigma
    _, found = synthetic(block=GLOBAL.replace("std=1.5e-9*", "std=0*"))
    polycd = found["sw_polycd"]
    assert (polycd.sigma, polycd.ngspice_sigma, polycd.block_sigma) == (1.5e-9, 1.5e-9, 0.0)

    # a term that neither form draws keeps sigma 0
    _, found = synthetic(block=GLOBAL.replace("std=2.5*process_mc_factor       percent=yes",
                                              "std=0*process_mc_factor       percent=yes"))
    assert found["sw_nsd_pw_cj"].sigma == 0 and found["sw_nldd"].sigma == 0


def test_percent_term_is_a_share_of_its_nominal():
    _, found = synthetic()
    assert found["sw_nsd_pw_cj"].sigma == pytest.approx(0.025 * 0.00135, rel=1e-12, abs=0)
    assert found["sw_nldd"].sigma == pytest.approx(0.025, rel=1e-12)

    # the nominal is taken at the corner, and by magnitude
    corner = PARAMETERS.replace("{0.00135+corner_factor*0.0}", "{0.00135+corner_factor*-0.00022}") \
        .replace("{1.0+corner_factor*0.0} + process_mc_factor*MC_PR_SWITCH*GAUSS", "{-2.0+corner_factor*0.0} + "
                 "process_mc_factor*MC_PR_SWITCH*GAUSS")
    _, found = synthetic(corner)
    assert found["sw_nsd_pw_cj"].sigma == pytest.approx(0.025 * 0.00113, rel=1e-12, abs=0)
    assert found["sw_nldd"].sigma == pytest.approx(0.05, rel=1e-12)


def test_percent_needs_a_defined_gaussian():
    with pytest.raises(TermsError, match="sw_li_cap is a lognormal given in percent"):
        synthetic(block=GLOBAL.replace("std=0.1*process_mc_factor", "std=10*process_mc_factor percent=yes"))
    undefined = PARAMETERS.replace(".param sw_nldd", ".param sw_other")
    with pytest.raises(TermsError, match="sw_nldd is given in percent of a nominal that the model files do not "
                                         "define"):
        synthetic(undefined)


def test_distributions_of_two_forms_must_agree():
    with pytest.raises(TermsError, match="sw_li_cap: the ngspice line .* draws a lognormal and the statistics block "
                                         ".* a gauss"):
        synthetic(block=GLOBAL.replace("sw_li_cap        dist=lnorm", "sw_li_cap        dist=gauss"))
    with pytest.raises(TermsError, match="sw_polycd: the ngspice line .* draws a gauss and the statistics block "
                                         ".* a lognormal"):
        synthetic(block=GLOBAL.replace("sw_polycd        dist=gauss", "sw_polycd        dist=lnorm"))


def test_term_defined_twice_fails():
    twice = PARAMETERS + ".param sw_polycd = {0.0} + process_mc_factor*MC_PR_SWITCH*AGAUSS(0,1.5e-09,1)\n"
    with pytest.raises(TermsError, match=r"parameters_fet_tt.spice:6: sw_polycd has a random part twice "
                                         r"\(first at parameters_fet_tt.spice:2\)"):
        synthetic(twice)

    # a percent term needs its nominal, which a second definition makes ambiguous
    twice = PARAMETERS + ".param sw_nsd_pw_cj = {0.00135}\n"
    with pytest.raises(TermsError, match="sw_nsd_pw_cj is defined 2 times"):
        synthetic(twice)

    # a block term without a random part passes the comparison, and its definition line fails when it is drawn
    text, found = synthetic(block=GLOBAL + ".param\n+ sw_tox_lv_mc = 0\n")
    assert found["sw_tox_lv_mc"].defined
    first = line_of(GLOBAL, "+ sw_tox_lv_mc")
    with pytest.raises(TermsError, match=rf"sw_tox_lv_mc is defined 2 times \(models_global.spice:{first}, "
                                         rf"models_global.spice:{len(GLOBAL.splitlines()) + 2}\)"):
        text.definition("sw_tox_lv_mc")


@pytest.mark.parametrize("random, message", [
    ("AGAUSS(1e-9,1.5e-09,1)", "draws an AGAUSS about 1e-09, not about zero"),
    ("AGAUSS(0,1.5e-09,0)", "draws at sigma level 0"),
    ("AGAUSS(0,sw_spread,1)", "a random part that apex-spread cannot read"),
    ("AGAUSS(0,1.5e-09,1) + process_mc_factor*MC_PR_SWITCH*AGAUSS(0,1e-09,1)",
     "a random part that apex-spread cannot read"),
])
def test_unreadable_random_part_fails(random, message):
    with pytest.raises(TermsError, match=f"parameters_fet_tt.spice:2: sw_polycd .*{re.escape(message)}"):
        synthetic(PARAMETERS.replace("AGAUSS(0,1.5e-09,1)", random))


# VALUES OF THE MODEL FILES
def test_evaluate_reads_arithmetic():
    names = {"corner_factor": 1.0, "sw_tox_lv": 4.1855e-9, "sw_tox_lv_nom": 4.148e-9}
    assert evaluate("{0.00135+corner_factor*-0.00022}", names.__getitem__, "here") == pytest.approx(0.00113)
    assert evaluate("{sw_tox_lv/sw_tox_lv_nom}", names.__getitem__, "here") == pytest.approx(4.1855 / 4.148)
    assert evaluate("{(1.0+corner_factor*0.0)} + -2*{3}", names.__getitem__, "here") == -5.0


@pytest.mark.parametrize("value", ["sqrt(4)", "AGAUSS(0,1,1)", "{max(0,1)}", "2**3", "7%3", "2//3", "1<2",
                                   "1 if 2 else 3", "True", "'x'", "[1]", "{1+}", ""])
def test_evaluate_refuses_what_it_cannot_read(value):
    with pytest.raises(TermsError, match="^here: cannot"):
        evaluate(value, lambda name: 1.0, "here")


def test_name_without_value_fails():
    text = model_text(("global", ".param\n+ sw_a = {2*sw_missing}\n+ sw_b = {sw_c}\n+ sw_c = {sw_b}\n"))
    with pytest.raises(TermsError, match="sw_missing has no value in the model files"):
        text.nominal("sw_a")
    with pytest.raises(TermsError, match="sw_nothing has no value"):
        text.nominal("sw_nothing")
    with pytest.raises(TermsError, match="the value of sw_[bc] refers to itself"):
        text.nominal("sw_b")

    # a percent term whose nominal cannot be evaluated stops the comparison
    with pytest.raises(TermsError, match="sw_missing has no value"):
        synthetic(PARAMETERS.replace("{0.00135+corner_factor*0.0}", "{0.00135*sw_missing}"))


def test_division_by_zero_fails():
    with pytest.raises(TermsError):
        evaluate("{sw_a/sw_b}", {"sw_a": 1.0, "sw_b": 0.0}.__getitem__, "here")


# DRAWN LINES
@pytest.mark.parametrize("start, drawn", [
    (".param sw_polycd =", ".param sw_polycd = {(0.0+corner_factor*0.0) + process_mc_factor*stat_sw_polycd*1.5e-09}"),
    (".param sw_nsd_pw_cj =", ".param sw_nsd_pw_cj = {(0.00135+corner_factor*0.0) + "
                              "process_mc_factor*stat_sw_nsd_pw_cj*3.375e-05}"),
    ("+ sw_tox_lv_mc =", "+ sw_tox_lv_mc = {0 + process_mc_factor*stat_sw_tox_lv_mc*3.75e-11}"),
])
def test_drawn_line_adds_the_term_in_one_brace(start, drawn):
    _, found = synthetic()
    line = next(line for line in (PARAMETERS + GLOBAL).splitlines() if line.startswith(start))
    name = start.split()[1]
    term = found[name]
    assert models.drawn_line(line + " ; comment", term, "here") == drawn.replace(
        "3.375e-05", repr(term.sigma))

    # at one sigma the drawn line gives its nominal plus that sigma
    values = {"corner_factor": 1.0, "process_mc_factor": 1.0, term.parameter: 1.0}
    value = evaluate(drawn.split("=", 1)[1], values.__getitem__, "here")
    nominal = model_text(("all", PARAMETERS + GLOBAL)).nominal(name)
    assert value == pytest.approx(nominal + term.sigma, rel=1e-12, abs=1e-30)


def test_drawn_line_of_another_form_fails():
    _, found = synthetic()
    with pytest.raises(KitError, match="here: unexpected form of a process term"):
        models.drawn_line("sw_polycd 0", found["sw_polycd"], "here")


# CHAINS FROM A TERM TO A DEVICE
def test_chain_runs_through_the_param_chain():
    text, found = synthetic()
    parents = text.parents(NFET)
    assert text.chain(parents, "sw_tox_lv_mc") == ("sw_tox_lv_mc", "sw_tox_lv", "sw_func_tox_lv_ratio", NFET)
    assert text.chain(parents, "sw_polycd") == ("sw_polycd", NFET)
    assert "sw_nldd" not in parents and "sw_li_cap" not in parents
    assert text.readers("sw_tox_lv_mc") == [NFET]


def test_comments_name_no_readers():
    text, _ = synthetic()
    assert text.readers("sw_nldd") == [HIGH_VOLTAGE]
    assert text.readers("sw_polycd") == [NFET, PFET]


def test_shortest_chain_in_either_order():
    short = "+ sw_short = {2*sw_a}\n"
    long = "+ sw_long = {2*sw_a}\n+ sw_longer = {sw_long+1}\n"
    device = f".subckt {NFET} d g s b\nMn d g s b nmodel\n.model nmodel nmos lint = {{sw_short+sw_longer}}\n.ends\n"
    for order in (short + long, long + short):
        text = model_text(("global", ".param\n+ sw_a = 0\n" + order), ("fet", device))
        assert text.chain(text.parents(NFET), "sw_a") == ("sw_a", "sw_short", NFET)


def test_first_device_model_in_either_order():
    text, found = synthetic()
    for devices in ([NFET, PFET], [PFET, NFET]):
        chains = {item.term.name: item.chain for item in reach(text, found, devices)}
        assert chains["sw_polycd"] == ("sw_polycd", NFET)
        assert chains["sw_nsd_pw_cj"] == ("sw_nsd_pw_cj", NFET)
        assert chains["sw_li_cap"] == ("sw_li_cap", PFET)


def test_idle_term_is_named_with_its_readers():
    text, found = synthetic()
    idle = {item.term.name: item.readers for item in reach(text, found, [NFET]) if not item.chain}
    assert idle == {"sw_nldd": (HIGH_VOLTAGE,), "sw_li_cap": (PFET,)}


def test_unknown_device_model_fails():
    text, found = synthetic()
    with pytest.raises(TermsError, match="the model files define no subcircuit sky130_fd_pr__nfet_fake"):
        reach(text, found, [NFET, "sky130_fd_pr__nfet_fake"])


@pytest.mark.parametrize("content, message", [
    (FET + FET.split(".ends")[0] + ".ends\n",
     f"models_fet.spice:{len(FET.splitlines()) + 1}: subcircuit {NFET} is defined twice"),
    (".subckt\n.ends\n", "models_fet.spice:1: a .subckt line without a name"),
    (".param sw_a 1\n", "models_fet.spice:1: a .param line of another form"),
    (".param\n+ sw_a\n", "models_fet.spice:2: a continued .param line of another form"),
])
def test_model_text_of_another_form_fails(content, message):
    with pytest.raises(TermsError, match=re.escape(message)):
        model_text(("models_fet.spice", content))


# PROCESS TERMS OF A CELL
def synthetic_include(text: ModelText, found: dict) -> models.ModelInclude:
    process = {term.parameter: term.sigma for term in found.values() if term.distribution == "gauss" and term.defined}
    return models.ModelInclude(path=Path(), sha256="", sources={}, process=process, mismatch=[NFET, PFET],
                               terms=found, text=text)


def cell(*device_models: str) -> Subckt:
    devices = tuple(Device(f"X{index}", ("Y", "A", "VGND", "VNB"), model, {"w": 0.65, "l": 0.15})
                    for index, model in enumerate(device_models))
    return Subckt("cell", ("A", "Y", "VGND", "VNB"), devices, "")


def test_lognormal_term_reaching_a_device_stops_the_run():
    include = synthetic_include(*synthetic())
    for order in ((NFET, PFET), (PFET, NFET)):
        with pytest.raises(StatisticsError, match=f"cell: the lognormal process term sw_li_cap reaches {PFET} "
                                                  f"\\(sw_li_cap -> {PFET}\\)"):
            statistics.parameters(include, cell(*order), "cell")

    # a cell whose devices it does not reach is drawn, and the lognormal is listed idle
    found = statistics.parameters(include, cell(NFET, NFET), "cell")
    assert [(parameter.name, parameter.ngspice) for parameter in found if parameter.kind == "process"] == \
        [("stat_sw_nsd_pw_cj", False), ("stat_sw_polycd", True), ("stat_sw_tox_lv_mc", False)]
    assert [item.term.name for item in statistics.idle(include, cell(NFET), "cell")] == ["sw_li_cap", "sw_nldd"]


def test_reached_term_without_a_deck_parameter_fails():
    text, found = synthetic()
    include = synthetic_include(text, found)
    del include.process["stat_sw_tox_lv_mc"]
    with pytest.raises(StatisticsError, match=f"the process term sw_tox_lv_mc reaches {NFET} but is no deck "
                                              "parameter"):
        statistics.parameters(include, cell(NFET), "cell")


# THE KIT
def test_kit_percent_terms_at_hand_values(include):
    for name, nominal, hand in (("sw_nsd_pw_cj", 0.00135, 3.375e-5), ("sw_psd_nw_cj", 0.0007408, 1.852e-5)):
        term = include.terms[name]
        assert term.sigma == pytest.approx(0.025 * nominal, rel=1e-12, abs=0) == pytest.approx(hand, rel=1e-12, abs=0)
        assert term.block_sigma == term.sigma and term.ngspice_sigma == 0
        assert include.process[term.parameter] == term.sigma


def test_kit_idle_term_is_named_with_its_readers(include, setup):
    family = tuple(f"sky130_fd_pr__nfet_20v0{suffix}" for suffix in ("", "_iso", "_nvt", "_zvt"))
    for devices in ([NFET], [PFET], [NFET, PFET]):
        item = next(item for item in include.reach(devices) if item.term.name == "sw_nldd")
        assert item.chain == () and item.readers == family

    idle = {item.term.name: item.readers for item in statistics.idle(include, setup.subckt, A2111OI)}
    assert idle["sw_nldd"] == family
    assert statistics.idle_described(include, setup.subckt, A2111OI)[
        sorted(idle).index("sw_nldd")] == {"name": "sw_nldd", "readers": list(family)}


def test_kit_block_term_without_an_ngspice_line_is_drawn(include, setup):
    term = include.terms["sw_tox_lv_mc"]
    assert term.ngspice_where is None and term.block_where.startswith("models_global.spice:")
    assert include.process["stat_sw_tox_lv_mc"] == term.sigma == 3.75e-11

    found = {parameter.name: parameter for parameter in statistics.parameters(include, setup.subckt, A2111OI)}
    parameter = found["stat_sw_tox_lv_mc"]
    assert not parameter.ngspice and parameter.sigma == 3.75e-11
    assert parameter.chain == ("sw_tox_lv_mc", "sw_tox_lv", "sw_func_tox_lv_ratio", NFET)

    definitions = [line for line in include.path.read_text().splitlines() if re.match(r"\+\s*sw_tox_lv_mc\s*=", line)]
    assert definitions == ["+ sw_tox_lv_mc = {0 + process_mc_factor*stat_sw_tox_lv_mc*3.75e-11}"]


def test_kit_threshold_terms_reach_their_own_devices(include, setup):
    found = {parameter.name: parameter for parameter in statistics.parameters(include, setup.subckt, A2111OI)}
    for model, sigma in ((NFET, 0.006), (PFET, 0.009)):
        parameter = found[f"stat_sw_vth0_{model}_mc"]
        assert (parameter.sigma, parameter.ngspice) == (sigma, False)
        assert parameter.chain == (f"sw_vth0_{model}_mc", model)


def test_kit_lognormal_term_reaching_a_device_stops_the_run(include):
    chains = {item.term.name: item.chain for item in include.reach(["sky130_fd_pr__nfet_g5v0d16v0"])}
    assert include.terms["sw_nw_rs_mult"].distribution == "lognormal"
    assert chains["sw_nw_rs_mult"] == ("sw_nw_rs_mult", "sky130_fd_pr__nfet_g5v0d16v0")


@pytest.mark.parametrize("damage, message", [
    pytest.param(lambda text: text.replace("std=1.5e-9*process_mc_factor", "std=1.5e-9"), "garbled vary line",
                 id="garbled vary"),
    pytest.param(lambda text: text.replace("std=1.5e-9*", "std=1.5.0e-9*"), "garbled", id="garbled std"),
    pytest.param(lambda text: text.replace("std=1.5e-9*", "std=2.0e-9*"), "two different sigmas", id="sigma"),
    pytest.param(lambda text: text.replace("dist=gauss   std=5.0e-9", "dist=flat   std=5.0e-9"), "does not know",
                 id="distribution"),
    pytest.param(lambda text: text.replace("*       process{", "*       processes{"), "no process section",
                 id="no process section"),
    pytest.param(lambda text: text.rsplit("*       }", 1)[0], "not closed", id="unclosed"),
    pytest.param(lambda text: text.replace("+ sw_tox_lv_mc = 0", "+ sw_tox_lv_mc = 0\n+ sw_tox_lv_mc = 0"),
                 "sw_tox_lv_mc is defined 2 times", id="defined twice"),
])
def test_kit_damaged_statistics_fail(fake_kit, tmp_path, damage, message):
    path = fake_kit.combined / "continuous" / "models_global.spice"
    text = path.read_text()
    damaged = damage(text)
    assert damaged != text
    replace_file(path, damaged)
    with pytest.raises(KitError, match=message):
        models.generate(fake_kit, "tt", tmp_path / "models")


@pytest.mark.parametrize("random", ["process_mc_factor*MC_PR_SWITCH*AUNIF(0,1e-09)",
                                    "process_mc_factor*AGAUSS(0,1e-09,1)*MC_PR_SWITCH"])
def test_kit_random_part_of_another_form_fails(fake_kit, tmp_path, random):
    # a term that the statistics block does not vary and whose random part the reader does not see would stay
    # at its nominal in every sample, while the kit's own Monte Carlo draws it
    path = fake_kit.combined / "continuous" / "parameters_fet_tt.spice"
    replace_file(path, path.read_text() + f".param sw_extra_cd = {{0.0+corner_factor*0.0}} + {random}\n")
    with pytest.raises(KitError, match="sw_extra_cd"):
        models.generate(fake_kit, "tt", tmp_path / "models")


def test_model_files_without_models_global_fail(kit):
    with pytest.raises(KitError, match="no models_global.spice among the model files"):
        models.read_terms(models.source_files(kit, "tt")[:1])
