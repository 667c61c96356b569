import re

import pytest

from apex_spread import decks, models, netlists
from apex_spread.runner import Deck, Runner

from conftest import A2111OI

CELL = A2111OI


def one_arc_deck(setup, include, process=None, mismatch=None) -> Deck:
    # A1 falling to Y rising at 282 ps and 7.9 fF
    group = setup.groups[0]
    point = decks.Point(name="p0", pin="A1", input_edge="fall", levels=group.group.states[0], slew=282e-12,
                        load=7.9e-15, window=decks.window(282e-12, 7.9e-15, group.index_2[-1]), output="Y",
                        output_edge="rise")
    return decks.CellDeck(cell=CELL, purpose="model check", subckt=setup.subckt, netlist_name="a2111oi_1.sp",
                          netlist_sha256="0", include=include, ngspice="ngspice", inputs=setup.inputs,
                          outputs=setup.outputs, vdd=1.8, temperature=25.0, points=[point],
                          process=process or {}, mismatch=mismatch or {}).render()


def delay(tmp_path, deck: Deck) -> float:
    outcome = Runner(tmp_path, jobs=1, progress_stream=None).run([deck])
    assert not outcome.failures, outcome.report()
    return outcome.results[deck.sha256]["values"]["p0_delay"]


def test_include_names_the_statistics(include):
    assert include.process["stat_sw_polycd"] == 1.5e-9
    assert include.process["stat_sw_activecd"] == 5e-9
    assert include.process["stat_sw_tox_lv_mc"] == 3.75e-11
    assert include.process["stat_sw_nsd_pw_cj"] == pytest.approx(3.375e-5, rel=1e-12, abs=0)
    assert {"sky130_fd_pr__nfet_01v8", "sky130_fd_pr__pfet_01v8_hvt"} <= set(include.mismatch)

    # every Gaussian term is drawn, whether its ngspice line holds AGAUSS, GAUSS or nothing; the
    # lognormal terms alone keep their switch
    lognormal = sorted(term.name for term in include.terms.values() if term.distribution == "lognormal")
    assert len(lognormal) == 9 and sorted(include.untouched) == lognormal
    assert len(include.process) == 40
    text = include.path.read_text()
    left = [line for line in text.splitlines() if not line.startswith(("*", models.SWITCHES))
            and "MC_PR_SWITCH" in line.upper()]
    assert len(left) == len(lognormal)
    assert all("MC_PR_SWITCH*EXP(AGAUSS(" in line for line in left)
    assert not [line for line in text.splitlines() if not line.startswith("*") and re.search(r"\bGAUSS\(", line)]
    for name in include.process:
        assert len(re.findall(rf"\b{name}\*", text)) == 1, name


def test_zero_parameters_reproduce_the_kit_tt_section(kit, include, setup, tmp_path):
    own = one_arc_deck(setup, include)
    assert f"* sha256 {include.sha256} " in own.text
    assert re.findall(r"^\.include .*$", own.text, re.M) == [f".include {include.path.name}"]
    lines = [line for line in own.text.splitlines() if not line.startswith(".param stat_")]
    text = re.sub(r"^\.include .*$", f".lib {kit.combined / 'sky130.lib.spice'} tt", "\n".join(lines), flags=re.M)
    kit_deck = Deck(text=re.sub(r" mismatch_z=0\b", "", text), label="kit tt section")
    assert delay(tmp_path, own) == pytest.approx(delay(tmp_path, kit_deck), abs=0.01e-12)


def test_parameters_reach_the_devices(include, setup, tmp_path):
    base = delay(tmp_path, one_arc_deck(setup, include))
    shifted = delay(tmp_path, one_arc_deck(setup, include, process={"stat_sw_polycd": 1.0}))
    # a longer channel on every device slows the arc
    assert shifted > base + 0.1e-12
    pull_up = next(device.name for device in setup.subckt.devices
                   if device.model.endswith("pfet_01v8_hvt") and "A1" in device.nodes[1:2])
    mismatched = delay(tmp_path, one_arc_deck(setup, include, mismatch={pull_up: 3.0}))
    assert mismatched != pytest.approx(base, abs=0.1e-12)


def test_unknown_parameter_fails(include):
    with pytest.raises(Exception, match="no such process parameter"):
        include.parameter_lines({"stat_nothing": 1.0})


def test_missing_model_file_fails(fake_kit, tmp_path):
    (fake_kit.combined / "continuous" / "models_fet.spice").unlink()
    with pytest.raises(Exception, match="kit model file"):
        models.generate(fake_kit, "tt", tmp_path)


def test_netlist_without_geometry_fails(tmp_path):
    path = tmp_path / "cell.sp"
    path.write_text(".subckt c A Y VGND VNB VPB VPWR\n"
                    "X0 Y A VGND VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 ad=0.1 pd=1 ps=1\n.ends\n")
    with pytest.raises(netlists.NetlistError, match="as"):
        netlists.load(path, "c", "magic")
