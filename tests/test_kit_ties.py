import importlib.util
import json
import math
import re
import shutil
import subprocess
import sys
from pathlib import Path
from string import Template

import pytest

from apex_spread import decks, models, statistics
from apex_spread.nominal import EDGES
from apex_spread.runner import Deck, Runner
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
MISMATCH_PART = re.compile(r"\+\s*sw_mm_vth0_\w+\*mismatch_factor\*MC_MM_SWITCH\*AGAUSS\(0,1\.0,1\)/sqrt\(l\*w\*mult\)")
NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"

# TERMS OF THE STATISTICS BLOCK
# the process terms of a2111oi_1 that the kit's own ngspice Monte Carlo does not draw
BLOCK_TERMS = ["stat_sw_nsd_pw_cj", "stat_sw_psd_nw_cj", "stat_sw_tox_lv_mc", f"stat_sw_vth0_{NFET}_mc",
               f"stat_sw_vth0_{PFET}_mc"]
THRESHOLD_TERMS = {NFET: f"sw_vth0_{NFET}_mc", PFET: f"sw_vth0_{PFET}_mc"}
JUNCTION_TERMS = {NFET: "sw_nsd_pw_cj", PFET: "sw_psd_nw_cj"}
CARD_PARAMETERS = ("lint", "wint", "cjs", "cgso", "cgdo", "toxe")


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


def geometry_factor(kit, device) -> float:
    """The factor by which the delvto expression of models_fet scales the device's process threshold term."""
    text = kit_subckt(kit, device.model)
    expressions = re.findall(r"^\+\s*delvto\s*=\s*\{(.*)\}\s*$", text, re.M)
    assert len(expressions) == 1, f"{device.model} has {len(expressions)} delvto lines"
    expression = expressions[0]
    for name, local in re.findall(r"^\+\s*(swx_vth)\s*=\s*\{(.*)\}\s*$", text, re.M):
        expression = re.sub(rf"\b{name}\b", f"({local})", expression)
    expression, count = MISMATCH_PART.subn("", expression)
    assert count == 1 and THRESHOLD_TERMS[device.model] in expression

    def delvto(term: float) -> float:
        names = {"l": device.params["l"], "w": device.params["w"], "mult": 1.0, f"sw_vth0_{device.model}": 0.0,
                 THRESHOLD_TERMS[device.model]: term}
        return eval(expression, {"__builtins__": {}}, names)
    return delvto(1.0) - delvto(0.0)


def kit_definition(kit, name: str) -> tuple[Path, int, str, float]:
    """The kit file, line index and text up to the value of a term's definition, and its value with the
    switches of the kit's tt section."""
    found = []
    for path in models.source_files(kit, "tt"):
        for index, line in enumerate(path.read_text().splitlines()):
            match = re.match(rf"^(\.param\s+|\+\s*){name}\s*=\s*(.*?)\s*$", line)
            if match:
                found.append((path, index, match.group(1), match.group(2)))
    assert len(found) == 1, f"{name} is defined {len(found)} times in the kit's tt files"
    path, index, prefix, text = found[0]
    corner = re.fullmatch(rf"\{{({NUMBER})\+corner_factor\*({NUMBER})\}}"
                          rf"(?:\s*\+\s*process_mc_factor\*MC_PR_SWITCH\*A?GAUSS\([^()]*\))?", text)
    nominal = float(corner.group(1)) + float(corner.group(2)) if corner else float(text)
    return path, index, prefix, nominal


def block_sigma(kit, name: str) -> float:
    """One sigma of a Gaussian term of the statistics block, absolute."""
    match = re.search(rf"^\*\s*vary\s+{name}\s+dist=gauss\s+std=({NUMBER})\*process_mc_factor(\s+percent=yes)?\s*$",
                      kit_text(kit, "models_global.spice"), re.M)
    assert match, f"the statistics block of models_global.spice does not vary {name}"
    std = float(match.group(1))
    return std / 100 * abs(kit_definition(kit, name)[3]) if match.group(2) else std


def tt_switches(kit) -> list[str]:
    section = re.search(r"^\.lib tt\n(.*?)^\.endl tt", kit_text(kit, "sky130.lib.spice"), re.M | re.S)
    switches = re.findall(r"^\.param .*$", section.group(1), re.M)
    assert ".param MC_PR_SWITCH=0" in switches and ".param MC_MM_SWITCH=0" in switches
    return switches


def kit_files(kit, folder: Path, name: str | None) -> list[Path]:
    """Copies of the kit's tt model files, with the definition of one term at its nominal plus one sigma."""
    folder.mkdir()
    files = []
    for source in models.source_files(kit, "tt"):
        files.append(folder / source.name)
        shutil.copy(source, files[-1])
    if name:
        path, index, prefix, nominal = kit_definition(kit, name)
        lines = (folder / path.name).read_text().splitlines()
        lines[index] = f"{prefix}{name} = {nominal + block_sigma(kit, name)!r}"
        (folder / path.name).write_text("\n".join(lines) + "\n")
    return files


def read(deck: Path, names: list[str]) -> dict[str, float]:
    """Device and model values of a deck's circuit at its operating point, from a libngspice of its own."""
    process = subprocess.run([sys.executable, str(HELPER), deck.name, *names], cwd=deck.parent,
                             capture_output=True, text=True, timeout=300)
    assert process.returncode == 0, process.stderr[-2000:]
    return json.loads(process.stdout.strip().splitlines()[-1])


def instance(name: str, model: str) -> str:
    return f"m.{name.lower()}.m{model}"


def names_of(devices: list[tuple[str, str]], cards: bool = False) -> list[str]:
    """delvto, vth, leff and weff of each device, and lint, wint, cjs, cgso, cgdo and toxe of its model card on
    request."""
    names = []
    for device, model in devices:
        names += [f"@{instance(device, model)}[{parameter}]" for parameter in ("delvto", "vth", "leff", "weff")]
        if cards:
            names += [f"model:{instance(device, model)}[{parameter}]" for parameter in CARD_PARAMETERS]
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
    key = f"model:{instance(device, model)}[{parameter}]" if parameter in CARD_PARAMETERS \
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
        assert change["lint"] == pytest.approx(-polycd, rel=1e-6, abs=0)
        assert change["wint"] == pytest.approx(activecd, rel=1e-6, abs=0)
        assert change["leff"] == pytest.approx(2 * polycd, rel=1e-6, abs=0)
        assert change["weff"] == pytest.approx(-2 * activecd, rel=1e-6, abs=0)
        assert change["delvto"] == 0


# TIE 3: ONE PROCESS VALUE PER SAMPLE
def cell_deck(setup, include, process: dict[str, float], mismatch: dict[str, float]) -> Deck:
    group = setup.groups[0]
    point = decks.Point(name="p0", pin="A1", input_edge="fall", levels=group.group.states[0], slew=282e-12,
                        load=7.9e-15, window=decks.window(282e-12, 7.9e-15, group.index_2[-1]), output="Y",
                        output_edge="rise")
    return decks.CellDeck(cell=CELL, purpose="kit tie", subckt=setup.subckt, netlist_name=f"{CELL}.sp",
                          netlist_sha256="0", include=include, ngspice="ngspice", inputs=setup.inputs,
                          outputs=setup.outputs, vdd=1.8, temperature=25.0, points=[point], process=process,
                          mismatch=mismatch).render()


def cell_text(setup, include, process: dict[str, float], mismatch: dict[str, float]) -> str:
    return cell_deck(setup, include, process, mismatch).text


def cell_devices(setup) -> list[tuple[str, str]]:
    return [(f"xdut.{device.name}", device.model) for device in setup.subckt.devices]


def native_switches(kit, files: list[Path]) -> list[str]:
    """The kit's own statistics with both Monte Carlo switches at 1, as its tt section sets them at 0."""
    return [".param MC_MM_SWITCH=1", ".param MC_PR_SWITCH=1", ".param corner_factor=1",
            ".param process_mc_factor=1", ".param mismatch_factor=1",
            *[f'.include "{path}"' for path in files], f".option seed={NATIVE_SEED}"]


def test_devices_of_one_sample_share_its_process_value(kit, include, setup, unshifted):
    found = statistics.parameters(include, setup.subckt, CELL)
    values = statistics.draw(SEED, SAMPLE, found)
    process, mismatch = statistics.deck_values(values, found)
    assert abs(process["stat_sw_polycd"]) > 0.5 and abs(process["stat_sw_activecd"]) > 0.5
    deck = include.path.parent / "sample.sp"
    deck.write_text(cell_text(setup, include, process, mismatch))
    devices = cell_devices(setup)
    by_name = {device.name: device for device in setup.subckt.devices}
    sample = read(deck, names_of(devices))

    shifts = {"leff": 2 * process["stat_sw_polycd"] * process_sigma(kit, "sw_polycd"),
              "weff": -2 * process["stat_sw_activecd"] * process_sigma(kit, "sw_activecd")}
    for model, reference in ((NFET, "XN0"), (PFET, "XP0")):
        names = [name for name, kind in devices if kind == model]
        assert len(names) == 5
        for parameter, shift in shifts.items():
            seen = {value(sample, name, model, parameter) for name in names}
            assert len(seen) == 1
            assert seen.pop() - value(unshifted, reference, model, parameter) == pytest.approx(shift, rel=1e-6, abs=0)

        # each device keeps its own mismatch draw, and the sample's threshold term of the device type adds
        # its geometry factor times the draw to every device of that type
        threshold = process[f"stat_{THRESHOLD_TERMS[model]}"] * block_sigma(kit, THRESHOLD_TERMS[model])
        assert abs(threshold) > 5e-3
        offsets = [value(sample, name, model, "delvto") - value(unshifted, reference, model, "delvto")
                   for name in names]
        cell = [by_name[name.split(".")[1]] for name in names]
        hand = [hand_shift(kit, device) * mismatch[device.name] + geometry_factor(kit, device) * threshold
                for device in cell]
        assert offsets == pytest.approx(hand, rel=1e-6)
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


# TIE 4: TERMS OF THE STATISTICS BLOCK
def test_block_threshold_terms_at_one_sigma_are_the_kits(kit, include, pair, unshifted):
    for model, factor, hand in ((NFET, 2.995, 17.97e-3), (PFET, 3.037, 27.34e-3)):
        name = THRESHOLD_TERMS[model]
        assert geometry_factor(kit, pair[model]) == pytest.approx(factor, abs=0.0005)
        shift = block_sigma(kit, name) * geometry_factor(kit, pair[model])
        assert shift == pytest.approx(hand, abs=0.01e-3)

        shifted = read(threshold_deck(include, pair, {f"stat_{name}": 1.0}, f"{name}.sp"),
                       names_of(THRESHOLD_DEVICES))
        for device, kind in THRESHOLD_DEVICES:
            change = value(shifted, device, kind, "delvto") - value(unshifted, device, kind, "delvto")
            if kind != model:
                assert change == 0
                continue
            assert change == pytest.approx(shift, rel=1e-6)
            # the reported vth follows delvto to within the 1 % of the mismatch tie, and a pfet's by magnitude
            moved = value(shifted, device, kind, "vth") - value(unshifted, device, kind, "vth")
            assert moved == pytest.approx(shift if kind == NFET else -shift, rel=0.01)


def test_block_junction_terms_at_one_sigma_are_the_kits(kit, include, pair, unshifted):
    for model, name in JUNCTION_TERMS.items():
        ratio = 1 + block_sigma(kit, name) / kit_definition(kit, name)[3]
        assert ratio == pytest.approx(1.025, rel=1e-12)
        shifted = read(threshold_deck(include, pair, {f"stat_{name}": 1.0}, f"{name}.sp"),
                       names_of(THRESHOLD_DEVICES, cards=True))
        for device, kind in THRESHOLD_DEVICES:
            moved = value(shifted, device, kind, "cjs") / value(unshifted, device, kind, "cjs")
            assert moved == (pytest.approx(ratio, rel=1e-9) if kind == model else 1.0)


def test_block_oxide_term_at_one_sigma_is_the_kits(kit, include, pair, unshifted):
    nominal = float(re.search(rf"^\+\s*sw_tox_lv_nom\s*=\s*({NUMBER})\s*$", kit_text(kit, "models_global.spice"),
                              re.M).group(1))
    corner = kit_definition(kit, "sw_tox_lv_corner")[3]
    ratio = nominal / (corner + block_sigma(kit, "sw_tox_lv_mc"))
    assert ratio == pytest.approx(4.148e-9 / (4.148e-9 + 3.75e-11), rel=1e-12)

    # the overlap capacitances scale with the oxide ratio, while toxe and delvto stay, as every device line
    # that names the oxide term directly is a comment
    shifted = read(threshold_deck(include, pair, {"stat_sw_tox_lv_mc": 1.0}, "sw_tox_lv_mc.sp"),
                   names_of(THRESHOLD_DEVICES, cards=True))
    for device, kind in THRESHOLD_DEVICES:
        for parameter in ("cgso", "cgdo"):
            moved = value(shifted, device, kind, parameter) / value(unshifted, device, kind, parameter)
            assert moved == pytest.approx(ratio, rel=1e-9)
        for parameter in ("toxe", "delvto", "cjs"):
            assert value(shifted, device, kind, parameter) == value(unshifted, device, kind, parameter)


def test_block_terms_at_one_sigma_give_the_kits_delay(kit, include, setup, tmp_path):
    found = statistics.parameters(include, setup.subckt, CELL)
    names = [parameter.name for parameter in found if parameter.kind == "process" and not parameter.ngspice]
    assert names == BLOCK_TERMS

    # The tie runs at 282 ps and 7.9 fF, where the nfet's threshold term moves the delay by 0.13 ps. At the
    # grid's slowest point (1.5 ns, 31.14 fF) it moves it by 0.08 ps only, as Y rises through the pfets.
    own = {name: cell_deck(setup, include, {name: 1.0} if name else {}, {}) for name in [None, *names]}
    kits = {}
    for name in own:
        term = name.removeprefix("stat_") if name else None
        files = kit_files(kit, tmp_path / (term or "nominal"), term)
        lines = [*tt_switches(kit), *[f'.include "{path}"' for path in files]]
        vector = f"kit tt, {term} at nominal plus one sigma" if term else "kit tt"
        kits[name] = Deck(native_mismatch.native_text(own[None].text, include, lines, vector), vector, 1)
    outcome = Runner(tmp_path / "runs", jobs=1, progress_stream=None).run([*own.values(), *kits.values()])
    assert not outcome.failures, outcome.report()
    delay = {(source, name): outcome.results[deck.sha256]["values"]["p0_delay"]
             for source, decks_of in (("own", own), ("kit", kits)) for name, deck in decks_of.items()}

    for name in own:
        assert delay["own", name] == pytest.approx(delay["kit", name], abs=0.01e-12), name
    for model in (NFET, PFET):
        name = f"stat_{THRESHOLD_TERMS[model]}"
        assert abs(delay["kit", name] - delay["kit", None]) > 0.1e-12, name
