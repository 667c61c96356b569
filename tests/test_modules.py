import ast
from pathlib import Path

import pytest

from conftest import ROOT

PACKAGE = ROOT / "apex_spread"
SOURCES = sorted([*PACKAGE.glob("*.py"), *(ROOT / "study").glob("*.py")])
MODULES = {path.stem for path in PACKAGE.glob("*.py")}
STATISTICAL_CHAIN = ("statistical", "check_linear", "gate", "compare", "liberty")


def imports(path: Path) -> list[tuple[str, str]]:
    """(module, name) for every name that the file takes from a module of the package; a module imported from
    the package itself gives ("", module)."""
    found = []
    for node in ast.walk(ast.parse(path.read_text())):
        if isinstance(node, ast.ImportFrom):
            module = (node.module or "").removeprefix("apex_spread.").removeprefix("apex_spread")
            if node.level or (node.module or "").startswith("apex_spread"):
                found += [(module, alias.name) for alias in node.names]
    return found


def private_uses(path: Path) -> list[str]:
    """Private names of another package module that the file imports or reaches as module._name."""
    own = path.stem if path.parent == PACKAGE else None
    uses = [f"{module}.{name}" for module, name in imports(path)
            if name.startswith("_") and module in MODULES and module != own]
    for node in ast.walk(ast.parse(path.read_text())):
        if isinstance(node, ast.Attribute) and isinstance(node.value, ast.Name) and node.value.id in MODULES \
                and node.value.id != own and node.attr.startswith("_") and not node.attr.startswith("__"):
            uses.append(f"{node.value.id}.{node.attr}")
    return uses


def imported_modules(path: Path) -> set[str]:
    return {name if module == "" else module for module, name in imports(path)}


@pytest.mark.parametrize("path", SOURCES, ids=lambda path: f"{path.parent.name}/{path.name}")
def test_no_module_reaches_into_another_modules_private_names(path):
    assert private_uses(path) == []


@pytest.mark.parametrize("name", STATISTICAL_CHAIN)
def test_statistical_chain_loads_its_points_from_the_plan_module(name):
    assert "second_pass" not in imported_modules(PACKAGE / f"{name}.py")


def test_the_checks_find_a_private_import_and_the_second_pass(tmp_path):
    probe = tmp_path / "probe.py"
    probe.write_text("from .statistical import _deck\nfrom .second_pass import check_rules\nnominal._cell_deck()\n")
    assert private_uses(probe) == ["statistical._deck", "nominal._cell_deck"]
    assert "second_pass" in imported_modules(probe)
    probe.write_text("from . import nominal, second_pass\n")
    assert "second_pass" in imported_modules(probe)
