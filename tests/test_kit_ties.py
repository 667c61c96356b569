import importlib.util
import json
import math
import re
import subprocess
import sys
from pathlib import Path
from string import Template

import pytest

from apex_spread import decks, models, statistics
from apex_spread.nominal import EDGES
from apex_spread.store import write_sealed

from conftest import A2111OI

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases"
HELPER = CASES / "device_values.py"
STUDY = ROOT / "study" / "native_mismatch.py"
SPEC = importlib.util.spec_from_file_location("native_mismatch", STUDY)
native_mismatch = importlib.util.module_from_spec(SPEC)
SPEC.loader.exec_module(native_mismatch)
StudyError = native_mismatch.StudyError

CELL = A2111OI
NFET = "sky130_fd_pr__nfet_01v8"
PFET = "sky130_fd_pr__pfet_01v8_hvt"
SEED = 7
SAMPLE = 4              # stat_sw_polycd -0.86 and stat_sw_activecd 1.35 under seed 7
NATIVE_SEED = 11
THRESHOLD_DEVICES = [("XN0", NFET), ("XN1", NFET), ("XP0", PFET), ("XP1", PFET)]   # mismatch_z 0, 1, 0, 1

# MISMATCH EXPRESSIONS OF models_fet.spice
# The nfet's mismatch term goes through swx_vth and is scaled by the geometry factors of its delvto, while the
# pfet's term is added to its delvto alone.
NFET_TERM = f"sw_mm_vth0_{NFET}*mismatch_factor*MC_MM_SWITCH*AGAUSS(0,1.0,1)/sqrt(l*w*mult)"
NFET_DELVTO = "delvto = {swx_vth*(0.008*8/l+0.992)*(0.035*7/w+0.965)*(0.001*56/(w*l)+0.999)}"
PFET_TERM = f"+sw_mm_vth0_{PFET}*mismatch_factor*MC_MM_SWITCH*AGAUSS(0,1.0,1)/sqrt(l*w*mult)}}"


def kit_text(kit, name: str) -> str:
    return (kit.combined / "continuous" / name).read_text()


def kit_subckt(kit, model: str) -> str:
    match = re.search(rf"^\.subckt\s+{model}\s.*?^\.ends", kit_text(kit, "models_fet.spice"), re.M | re.S)
    assert match, f"models_fet.spice has no subcircuit {model}"
    return match.group(0)


def slope(kit, model: str) -> float:
    match = re.search(rf"^\+\s*sw_mm_vth0_{model}\s*=\s*([-+0-9.eE]+)", kit_text(kit, "models_global.spice"), re.M)
    assert match, f"models_global.spice has no mismatch slope for {model}"
    return float(match.group(1))


def process_sigma(kit, name: str) -> float:
    match = re.search(rf"^\.param {name} = .*MC_PR_SWITCH\*AGAUSS\(0,([-+0-9.eE]+),1\)\s*$",
                      kit_text(kit, "parameters_fet_tt.spice"), re.M)
    assert match, f"parameters_fet_tt.spice has no process term {name}"
    return float(match.group(1))


def hand_shift(kit, device) -> float:
    """Threshold shift of the device at one sigma of mismatch, from the kit's constants, V."""
    w, l = device.params["w"], device.params["l"]   # microns, under the kit's scale of 1u
    if device.model == NFET:
        assert NFET_TERM in kit_subckt(kit, NFET) and NFET_DELVTO in kit_subckt(kit, NFET)
        return (slope(kit, NFET) / math.sqrt(l * w) * (0.008 * 8 / l + 0.992) * (0.035 * 7 / w + 0.965)
                * (0.001 * 56 / (w * l) + 0.999))
    assert PFET_TERM in kit_subckt(kit, PFET)
    return slope(kit, PFET) / math.sqrt(l * w)


def read(deck: Path, names: list[str]) -> dict[str, float]:
    """Device and model values of a deck's circuit at its operating point, from a libngspice of its own."""
    process = subprocess.run([sys.executable, str(HELPER), deck.name, *names], cwd=deck.parent,
                             capture_output=True, text=True, timeout=300)
    assert process.returncode == 0, process.stderr[-2000:]
    return json.loads(process.stdout.strip().splitlines()[-1])


def instance(name: str, model: str) -> str:
    return f"m.{name.lower()}.m{model}"


def names_of(devices: list[tuple[str, str]], cards: bool = False) -> list[str]:
    """delvto, vth, leff and weff of each device, and lint and wint of its model card on request."""
    names = []
    for device, model in devices:
        names += [f"@{instance(device, model)}[{parameter}]" for parameter in ("delvto", "vth", "leff", "weff")]
        if cards:
            names += [f"model:{instance(device, model)}[{parameter}]" for parameter in ("lint", "wint")]
    return names


@pytest.fixture(scope="module")
def pair(setup):
    """The cell's nfet and pfet on A1."""
    return {model: next(device for device in setup.subckt.devices if device.model == model
                        and device.nodes[1] == "A1") for model in (NFET, PFET)}


def threshold_deck(include, pair, process: dict[str, float], name: str) -> Path:
    def geometry(device):
        return " ".join(f"{key}={device.params[key]:g}" for key in ("w", "l", "ad", "as", "pd", "ps"))

    text = Template((CASES / "decks" / "threshold.sp").read_text()).substitute(
        models="\n".join([*include.parameter_lines(process), f".include {include.path.name}"]),
        nfet=geometry(pair[NFET]), pfet=geometry(pair[PFET]))
    path = include.path.parent / name
    path.write_text(text)
    return path


@pytest.fixture(scope="module")
def unshifted(include, pair):
    return read(threshold_deck(include, pair, {}, "threshold.sp"), names_of(THRESHOLD_DEVICES, cards=True))


def value(values: dict, device: str, model: str, parameter: str) -> float:
    key = f"model:{instance(device, model)}[{parameter}]" if parameter in ("lint", "wint") \
        else f"@{instance(device, model)}[{parameter}]"
    return values[key]


# TIE 1: THRESHOLD SHIFT AND PROCESS TERMS
def test_threshold_shift_at_one_sigma_is_the_kits(kit, pair, unshifted):
    hand = {model: hand_shift(kit, device) for model, device in pair.items()}
    assert hand[NFET] == pytest.approx(32.19e-3, abs=0.01e-3)
    assert hand[PFET] == pytest.approx(14.20e-3, abs=0.01e-3)

    # delvto is the device's own offset; vth is the threshold that the operating point reports
    for model, zero, one in ((NFET, "XN0", "XN1"), (PFET, "XP0", "XP1")):
        shift = value(unshifted, one, model, "delvto") - value(unshifted, zero, model, "delvto")
        assert shift == pytest.approx(hand[model], rel=0.01)
    assert value(unshifted, "XN1", NFET, "vth") - value(unshifted, "XN0", NFET, "vth") \
        == pytest.approx(hand[NFET], rel=0.01)
    # ngspice reports a pfet's threshold by magnitude, which a positive delvto lowers
    assert value(unshifted, "XP0", PFET, "vth") - value(unshifted, "XP1", PFET, "vth") \
        == pytest.approx(hand[PFET], rel=0.01)


def test_process_term_at_one_sigma_is_the_kits(kit, include, pair, unshifted):
    shifted = read(threshold_deck(include, pair, {"stat_sw_polycd": 1.0, "stat_sw_activecd": 1.0}, "shifted.sp"),
                   names_of(THRESHOLD_DEVICES, cards=True))
    polycd, activecd = process_sigma(kit, "sw_polycd"), process_sigma(kit, "sw_activecd")
    assert (polycd, activecd) == (1.5e-9, 5e-9)
    for device, model in THRESHOLD_DEVICES:
        # the model card takes sw_polycd off lint and adds sw_activecd to wint, and the device's
        # effective length and width move by twice those
        change = {parameter: value(shifted, device, model, parameter) - value(unshifted, device, model, parameter)
                  for parameter in ("lint", "wint", "leff", "weff", "delvto")}
        assert change["lint"] == pytest.approx(-polycd, rel=1e-6)
        assert change["wint"] == pytest.approx(activecd, rel=1e-6)
        assert change["leff"] == pytest.approx(2 * polycd, rel=1e-6)
        assert change["weff"] == pytest.approx(-2 * activecd, rel=1e-6)
        assert change["delvto"] == 0


# TIE 3: ONE PROCESS VALUE PER SAMPLE
def cell_text(setup, include, process: dict[str, float], mismatch: dict[str, float]) -> str:
    group = setup.groups[0]
    point = decks.Point(name="p0", pin="A1", input_edge="fall", levels=group.group.states[0], slew=282e-12,
                        load=7.9e-15, window=decks.window(282e-12, 7.9e-15, group.index_2[-1]), output="Y",
                        output_edge="rise")
    return decks.CellDeck(cell=CELL, purpose="kit tie", subckt=setup.subckt, netlist_name=f"{CELL}.sp",
                          netlist_sha256="0", include=include, ngspice="ngspice", inputs=setup.inputs,
                          outputs=setup.outputs, vdd=1.8, temperature=25.0, points=[point], process=process,
                          mismatch=mismatch).render().text


def cell_devices(setup) -> list[tuple[str, str]]:
    return [(f"xdut.{device.name}", device.model) for device in setup.subckt.devices]


def native_switches(kit, files: list[Path]) -> list[str]:
    """The kit's own statistics with both Monte Carlo switches at 1, as its tt section sets them at 0."""
    return [".param MC_MM_SWITCH=1", ".param MC_PR_SWITCH=1", ".param corner_factor=1",
            ".param process_mc_factor=1", ".param mismatch_factor=1",
            *[f'.include "{path}"' for path in files], f".option seed={NATIVE_SEED}"]


def test_devices_of_one_sample_share_its_process_value(kit, include, setup, pair, unshifted):
    found = statistics.parameters(include, setup.subckt, CELL)
    values = statistics.draw(SEED, SAMPLE, found)
    process, mismatch = statistics.deck_values(values, found)
    assert abs(process["stat_sw_polycd"]) > 0.5 and abs(process["stat_sw_activecd"]) > 0.5
    deck = include.path.parent / "sample.sp"
    deck.write_text(cell_text(setup, include, process, mismatch))
    devices = cell_devices(setup)
    sample = read(deck, names_of(devices))

    shifts = {"leff": 2 * process["stat_sw_polycd"] * process_sigma(kit, "sw_polycd"),
              "weff": -2 * process["stat_sw_activecd"] * process_sigma(kit, "sw_activecd")}
    for model, reference in ((NFET, "XN0"), (PFET, "XP0")):
        names = [name for name, kind in devices if kind == model]
        assert len(names) == 5
        for parameter, shift in shifts.items():
            seen = {value(sample, name, model, parameter) for name in names}
            assert len(seen) == 1
            assert seen.pop() - value(unshifted, reference, model, parameter) == pytest.approx(shift, rel=1e-6)

        # each device keeps its own mismatch draw
        hand = hand_shift(kit, pair[model])
        offsets = [value(sample, name, model, "delvto") - value(unshifted, reference, model, "delvto")
                   for name in names]
        assert offsets == pytest.approx([hand * mismatch[name.split(".")[1]] for name in names], rel=1e-6)
        assert len(set(offsets)) == len(names)


def test_native_monte_carlo_gives_every_device_its_own_process_value(kit, include, setup, unshifted):
    template = cell_text(setup, include, {}, {})
    lines = native_switches(kit, models.source_files(kit, "tt"))
    deck = include.path.parent / "native.sp"
    deck.write_text(native_mismatch.native_text(template, include, lines, f"native seed {NATIVE_SEED}"))
    devices = cell_devices(setup)
    native = read(deck, names_of(devices))

    polycd = process_sigma(kit, "sw_polycd")
    for model, reference in ((NFET, "XN0"), (PFET, "XP0")):
        draws = [(value(native, name, model, "leff") - value(unshifted, reference, model, "leff")) / (2 * polycd)
                 for name, kind in devices if kind == model]
        assert len(set(draws)) == len(draws)
        assert all(abs(draw) < 6 for draw in draws)


def test_two_references_to_a_process_parameter(kit, include, tmp_path):
    template = Template((CASES / "decks" / "two_uses.sp").read_text())
    native = tmp_path / "native.sp"
    native.write_text(template.substitute(models="\n".join(native_switches(kit, models.source_files(kit, "tt")[:1]))))
    first, second = read(native, ["@r1[resistance]", "@r2[resistance]"]).values()
    assert first != second

    own = include.path.parent / "own.sp"
    own.write_text(template.substitute(models="\n".join([*include.parameter_lines({"stat_sw_polycd": 0.8}),
                                                          f".include {include.path.name}"])))
    first, second = read(own, ["@r1[resistance]", "@r2[resistance]"]).values()
    assert first == second == pytest.approx(1e6 + 0.8 * process_sigma(kit, "sw_polycd") * 1e12, rel=1e-9)


def test_native_deck_keeps_no_parameter_of_the_include(include, setup):
    text = native_mismatch.native_text(cell_text(setup, include, {}, {}), include,
                                       [".lib sky130.lib.spice tt_mm", ".option seed=3"], "tt_mm seed 3")
    assert "stat_" not in text and "mismatch_z" not in text and include.path.name not in text
    assert ".lib sky130.lib.spice tt_mm\n.option seed=3\n" in text
    assert "* parameters tt_mm seed 3" in text
    with pytest.raises(StudyError, match="mismatch values"):
        native_mismatch.native_text(cell_text(setup, include, {}, {"X3": 0.5}), include, [], "")
    with pytest.raises(StudyError, match="include"):
        native_mismatch.native_text(cell_text(setup, include, {}, {}).replace(".include ", "* "), include, [], "")


# TIE 2: MISMATCH ALONE, FROM THE FIXTURE
def test_mismatch_sigma_agrees_with_the_kits_native_monte_carlo():
    payload = native_mismatch.read_fixture(native_mismatch.FIXTURE)
    project, native = payload["runs"]["project_mismatch"], payload["runs"]["native_mismatch"]
    assert project["process"] == "every stat_ parameter at 0"
    assert native["section"] == "sky130.lib.spice tt_mm"
    for quantity in ("delay", "transition"):
        for edge in EDGES:
            own, kits = project[quantity][edge], native[quantity][edge]
            own_sigma, kit_sigma = native_mismatch.sigma(own), native_mismatch.sigma(kits)
            error = math.hypot(native_mismatch.sigma_error(own_sigma, len(own)),
                               native_mismatch.sigma_error(kit_sigma, len(kits)))
            assert abs(own_sigma - kit_sigma) <= 3 * error, (quantity, edge, own_sigma, kit_sigma, error)

            mean_error = math.hypot(own_sigma / math.sqrt(len(own)), kit_sigma / math.sqrt(len(kits)))
            assert abs(sum(own) / len(own) - sum(kits) / len(kits)) <= 3 * mean_error, (quantity, edge)


def test_include_reproduces_each_native_sample_at_its_draws():
    payload = native_mismatch.read_fixture(native_mismatch.FIXTURE)
    own, kits = payload["runs"]["project_native_draws"], payload["runs"]["native_mismatch"]
    assert own["seeds"] == kits["seeds"]
    for quantity in ("delay", "transition"):
        for edge in EDGES:
            worst = max(abs(a - b) for a, b in zip(own[quantity][edge], kits[quantity][edge]))
            assert worst <= 0.01e-12, (quantity, edge, worst)

    # the kit's draws pass the same check as the project's own streams
    found = [statistics.Parameter(device, "mismatch", 1.0, device) for device in own["draws"]]
    assert len(found) == 10
    table = [dict(zip(own["draws"], row)) for row in zip(*own["draws"].values())]
    statistics.check_draws(table, found)


def test_fixture_holds_both_full_switch_runs():
    runs = native_mismatch.read_fixture(native_mismatch.FIXTURE)["runs"]
    assert runs["native_full"]["section"] == "sky130.lib.spice tt with MC_PR_SWITCH=1 and MC_MM_SWITCH=1"
    assert runs["project_full"]["seed"] == runs["project_mismatch"]["seed"] == SEED
    assert not set(runs["native_full"]["seeds"]) & set(runs["native_mismatch"]["seeds"])


def test_missing_or_damaged_fixture_fails(tmp_path):
    with pytest.raises(StudyError, match="is missing"):
        native_mismatch.read_fixture(tmp_path / "none.json")

    text = native_mismatch.FIXTURE.read_text()
    damaged = tmp_path / "damaged.json"
    damaged.write_text(text[: len(text) // 2])
    with pytest.raises(StudyError, match="is garbled"):
        native_mismatch.read_fixture(damaged)
    damaged.write_text(text.replace('"samples": 200', '"samples": 201', 1))
    with pytest.raises(StudyError, match="own sha256"):
        native_mismatch.read_fixture(damaged)

    payload = json.loads(text)["payload"]
    payload["runs"]["native_mismatch"]["delay"]["rise"].pop()
    write_sealed(damaged, native_mismatch.FORMAT, payload)
    with pytest.raises(StudyError, match="199 values at runs.native_mismatch.delay.rise"):
        native_mismatch.read_fixture(damaged)

    payload = json.loads(text)["payload"]
    payload["runs"]["project_mismatch"]["sigma"]["delay"]["fall"] *= 1.01
    write_sealed(damaged, native_mismatch.FORMAT, payload)
    with pytest.raises(StudyError, match="samples do not give"):
        native_mismatch.read_fixture(damaged)
