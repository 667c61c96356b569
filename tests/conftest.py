import os
import shutil
from pathlib import Path

import pytest

from apex_spread import cli, kit as kitmodule, models, nominal
from apex_spread.store import write_sealed

ROOT = Path(__file__).resolve().parent.parent
INVERTER = "sky130_fd_sc_hd__inv_1"
A2111OI = "sky130_fd_sc_hd__a2111oi_1"


@pytest.fixture(scope="session")
def kit():
    if "PDK_ROOT" not in os.environ:
        pytest.fail("PDK_ROOT is not set; the tests need the sky130A kit")
    return kitmodule.open_kit("sky130A")


@pytest.fixture(scope="session")
def subset(kit, tmp_path_factory):
    # the project's own build/kit cache saves the 10 s parse where it already exists
    cache = ROOT / "build" / "kit"
    if not any(cache.glob(f"liberty-*-{kitmodule.SUBSET_VERSION}.json")):
        cache = tmp_path_factory.mktemp("kit")
    return kitmodule.liberty_subset(kit, "tt", cache)


@pytest.fixture(scope="module")
def include(kit, tmp_path_factory):
    """The generated model include, for tests that render their own decks."""
    return models.generate(kit, "tt", tmp_path_factory.mktemp("models"))


@pytest.fixture(scope="module")
def setup(kit, subset, tmp_path_factory):
    """The Magic netlist and arcs of a2111oi_1."""
    return nominal.setup_cell(A2111OI, subset, kit, "magic", tmp_path_factory.mktemp("build"))


@pytest.fixture(scope="session")
def inv_tree(tmp_path_factory, subset):
    """A build of inv_1 by the nominal command, copied by each test that changes it."""
    top = tmp_path_factory.mktemp("tree")
    (top / "cells.txt").write_text(f"{INVERTER}\n")
    kit_cache = top / "build" / "kit"
    write_sealed(kit_cache / f"liberty-{subset['sha256']}-{subset['version']}.json", kitmodule.SUBSET_FORMAT,
                 subset)
    assert cli.main(["nominal", str(top / "cells.txt"), "--build", str(top / "build"), "-j", "2"]) == 0
    return top


@pytest.fixture
def seeded_build(tmp_path, subset):
    """A build folder whose kit cache already holds the Liberty subset, so a command skips the parse."""
    build = tmp_path / "build"
    write_sealed(build / "kit" / f"liberty-{subset['sha256']}-{kitmodule.SUBSET_VERSION}.json",
                 kitmodule.SUBSET_FORMAT, subset)
    return build


@pytest.fixture
def fake_kit(tmp_path, kit):
    """A copy of the kit's folder layout with links to its files, for damaging one of them."""
    root = tmp_path / "pdk" / "sky130A"
    for folder in ("libs.ref/sky130_fd_sc_hd/lib", "libs.ref/sky130_fd_sc_hd/lef",
                   "libs.ref/sky130_fd_sc_hd/spice", "libs.tech/combined/continuous"):
        (root / folder).mkdir(parents=True)
    for path in [kit.liberty("tt"), kit.lef, kit.spice, *sorted((kit.combined / "continuous").glob("*.spice"))]:
        target = root / path.relative_to(kit.root)
        target.symlink_to(path)
    return kitmodule.Kit("sky130A", root)


def copy_tree(tree: Path, destination: Path) -> Path:
    shutil.copytree(tree, destination, symlinks=True)
    return destination


def replace_file(path: Path, text: str):
    path.unlink()
    path.write_text(text)


def copy_file(path: Path):
    source = path.resolve()
    path.unlink()
    shutil.copy(source, path)
