import ast
from pathlib import Path

import pytest

PACKAGE = Path(__file__).resolve().parents[1] / "src" / "polar"

# Lowest first. The top of the package, "", holds only the command line.
LAYERS = ("run", "library", "receiver", "tables", "net", "sta", "")
TOP = ("cli", "__main__")
BARRED = {"tables": ("polar.receiver.characterise",)}


class LayoutError(Exception):
    pass


def folder(module: str) -> str:
    parts = module.split(".")
    if parts[0] != "polar" or len(parts) < 2:
        raise LayoutError(f"{module} is not a module of the package")
    if len(parts) == 2 and parts[1] in TOP:
        return ""
    if parts[1] in LAYERS[:-1]:
        return parts[1]
    raise LayoutError(f"{module} lies in no layer of {LAYERS}")


def imported(tree: ast.Module, module: str) -> list[str]:
    """Every polar module that a module's source names, relative imports made absolute."""
    package = module.split(".")[:-1]
    found = []
    for node in ast.walk(tree):
        if isinstance(node, ast.Import):
            found += [alias.name for alias in node.names]
        elif isinstance(node, ast.ImportFrom):
            if node.level > len(package):
                raise LayoutError(f"{module}: relative import past the top of the package")
            base = package[:len(package) - node.level + 1] if node.level else []
            target = ".".join([*base, *(node.module.split(".") if node.module else [])])
            found.append(target)

            # The names of a package's import are its modules
            if target == "polar" or target.split(".")[-1] in LAYERS[:-1]:
                found += [f"{target}.{alias.name}" for alias in node.names]
    return [name for name in found if name == "polar" or name.startswith("polar.")]


def upward_imports(source: str, module: str) -> list[str]:
    """Imports of a module from a higher folder, and those its folder is barred from."""
    here = folder(module)
    problems = []
    for target in imported(ast.parse(source), module):
        if target == "polar":
            continue
        there = folder(target)
        if LAYERS.index(there) > LAYERS.index(here):
            problems.append(f"{module} imports {target} from the higher folder {there or 'polar'}")
        if any(target == barred or target.startswith(barred + ".") for barred in BARRED.get(here, ())):
            problems.append(f"{module} imports {target}, which its folder may not")
    return problems


def module_name(path: Path) -> str:
    return ".".join(("polar", *path.relative_to(PACKAGE).with_suffix("").parts))


# THE PACKAGE

def test_no_module_imports_from_a_higher_folder():
    paths = [path for path in PACKAGE.rglob("*.py") if path.name != "__init__.py"]
    assert {folder(module_name(path)) for path in paths} == set(LAYERS)
    problems = [problem for path in paths for problem in upward_imports(path.read_text(), module_name(path))]
    assert problems == []


# THE CHECKER

@pytest.mark.parametrize("module, source, refused", [
    ("polar.tables.nldm", "from . import sinks\n", False),
    ("polar.tables.nldm", "from ..receiver import cbcm\n", False),
    ("polar.tables.nldm", "from ..net import ceff\n", True),
    ("polar.tables.nldm", "from polar.net.ceff import CeffError\n", True),
    ("polar.run.kit", "import polar.library.table\n", True),
    ("polar.net.ceff", "from .. import cli\n", True),
    ("polar.cli", "from .net import ceff\n", False),
])
def test_upward_import_is_refused(module, source, refused):
    assert bool(upward_imports(source, module)) == refused


@pytest.mark.parametrize("module, source, refused", [
    ("polar.tables.sinks", "from ..receiver import characterise\n", True),
    ("polar.tables.sinks", "from ..receiver.characterise import header_lines\n", True),
    ("polar.tables.sinks", "from ..run.files import header_lines\n", False),
    ("polar.net.nets", "from ..receiver import characterise\n", False),
])
def test_tables_may_not_import_characterise(module, source, refused):
    assert bool(upward_imports(source, module)) == refused


def test_garbled_source_raises():
    with pytest.raises(SyntaxError):
        upward_imports("from ..run import (kit\n", "polar.tables.nldm")


@pytest.mark.parametrize("module, source", [
    ("polar.extra.thing", "from ..run import kit\n"),
    ("polar.run.kit", "from .... import kit\n"),
    ("polar.run.kit", "from ..extra import thing\n"),
])
def test_module_outside_the_layers_raises(module, source):
    with pytest.raises(LayoutError):
        upward_imports(source, module)
