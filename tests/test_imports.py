# ---------------------------------------------------------------------------
# test_imports.py: which drylo modules import which
# ---------------------------------------------------------------------------
import ast
from pathlib import Path

import pytest

ROOT    = Path(__file__).resolve().parents[1]
PACKAGE = ROOT / "drylo"


def module_name(path):
    parts = path.relative_to(ROOT).with_suffix("").parts
    return ".".join(parts[:-1] if parts[-1] == "__init__" else parts)


def imports(path):
    """(module imported, line, inside a function) of every drylo import of a file."""
    found = []
    tree = ast.parse(path.read_text())

    def visit(node, deferred):
        for child in ast.iter_child_nodes(node):
            inner = deferred or isinstance(child, (ast.FunctionDef, ast.AsyncFunctionDef))
            if isinstance(child, ast.Import):
                found.extend((alias.name, child.lineno, deferred) for alias in child.names
                             if alias.name.startswith("drylo"))
            elif isinstance(child, ast.ImportFrom) and (child.module or "").startswith("drylo"):
                found.extend((f"{child.module}.{alias.name}", child.lineno, deferred) for alias in child.names)
            visit(child, inner)
    visit(tree, False)
    return found


def files(*folders):
    return [path for folder in folders for path in sorted((PACKAGE / folder).rglob("*.py"))]


@pytest.mark.parametrize("path", files("layout") + [PACKAGE / "netlist.py"], ids=module_name)
def test_layout_and_netlist_import_no_topology(path):
    found = [(name, line) for name, line, _ in imports(path) if name.startswith("drylo.topologies")]
    assert not found, found


# A topology imports down, never up to the sizer, the checks or the command.
UPPER = ("drylo.cli", "drylo.optimize", "drylo.agreement", "drylo.crosscheck", "drylo.montecarlo", "drylo.topologies.")


# The registry, topologies/__init__.py, stands above the packages it names.
@pytest.mark.parametrize("path", [path for path in files("topologies") if path.parent.name != "topologies"],
                         ids=module_name)
def test_topology_imports_nothing_above_it(path):
    own = module_name(path).split(".")[:3]
    found = [(name, line) for name, line, _ in imports(path)
             if name.startswith(UPPER) and name.split(".")[:3] != own]
    assert not found, found


# pcells.py also runs as the script of `klayout -zz`, whose Python finds
# drylo only once the script has put the project on its path.
@pytest.mark.parametrize("path", [path for path in files("topologies", "layout") if path.name != "pcells.py"]
                         + [PACKAGE / "netlist.py"], ids=module_name)
def test_no_drylo_import_is_deferred(path):
    found = [(name, line) for name, line, deferred in imports(path) if deferred]
    assert not found, found


def test_scan_finds_a_deferred_import(tmp_path):
    path = tmp_path / "sample.py"
    path.write_text("import os\n\ndef f():\n    from drylo.topologies import tia_ota\n    return tia_ota\n")
    assert imports(path) == [("drylo.topologies.tia_ota", 4, True)]
