import ast
import importlib
from pathlib import Path

import pytest

import kazan.benches

PACKAGE = "kazan.benches"
FOLDER = Path(kazan.benches.__file__).parent
MODULES = sorted(path.stem for path in FOLDER.glob("*.py") if path.stem != "__init__")


def imported(name):
    """Modules of the package that one module imports, at its top or inside a function."""
    tree = ast.parse((FOLDER / f"{name}.py").read_text())
    found = set()
    for node in ast.walk(tree):
        if isinstance(node, ast.Import):
            names = [alias.name for alias in node.names]
        elif isinstance(node, ast.ImportFrom) and node.level == 0 and node.module:
            names = [node.module] + [f"{node.module}.{alias.name}" for alias in node.names]
        else:
            continue
        for full in names:
            parts = full.split(".")
            if parts[:2] == PACKAGE.split(".") and len(parts) > 2 and parts[2] in MODULES:
                found.add(parts[2])
    return found - {name}


def circles(graph):
    """Each import circle as the list of modules along it, found by depth-first search."""
    found, state = [], {}

    def visit(node, path):
        state[node] = "open"
        for following in sorted(graph[node]):
            if state.get(following) == "open":
                found.append(path[path.index(following):] + [following])
            elif following not in state:
                visit(following, path + [following])
        state[node] = "done"

    for node in sorted(graph):
        if node not in state:
            visit(node, [node])
    return found


@pytest.mark.parametrize("name", MODULES)
def test_every_bench_module_imports(name):
    importlib.import_module(f"{PACKAGE}.{name}")


def test_bench_modules_import_each_other_in_no_circle():
    graph = {name: imported(name) for name in MODULES}
    assert circles(graph) == []


def test_a_circle_through_a_function_import_is_found():
    graph = {"vco": {"model"}, "model": {"vco", "loop"}, "loop": {"model"}, "preset": set()}
    assert circles(graph) == [["loop", "model", "loop"], ["model", "vco", "model"]]
