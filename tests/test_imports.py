# ============================================================================
# test_imports.py
# Import layers of the package
# ============================================================================

import ast
from pathlib import Path

import pytest

PACKAGE = Path(__file__).resolve().parents[1] / "grats"

# the circuit descriptions sit below sizing and the benches
LOW = ("grats.circuits",)
HIGH = ("grats.size", "grats.driver_benches", "grats.benches")
WATCHED = ("grats.size", "grats.circuits", "grats.build", "grats.driver_benches", "grats.benches")


def module_name(path):
    parts = list(path.relative_to(PACKAGE.parent).with_suffix("").parts)
    if parts[-1] == "__init__":
        parts.pop()
    return ".".join(parts)


def imported(path):
    """Every grats module that a file imports, at its top or inside a function."""
    tree = ast.parse(path.read_text())
    names = set()
    for node in ast.walk(tree):
        if isinstance(node, ast.Import):
            names.update(alias.name for alias in node.names)
        elif isinstance(node, ast.ImportFrom) and node.module:
            names.add(node.module)
            names.update(f"{node.module}.{alias.name}" for alias in node.names)
    return {name for name in names if name.startswith("grats")}


def group(name, groups=WATCHED):
    return next((one for one in groups if name == one or name.startswith(one + ".")), None)


def graph(files, groups=WATCHED):
    """Edges between groups of modules, from a mapping of module name to imported names."""
    edges = {one: set() for one in groups}
    for module, names in files.items():
        source = group(module, groups)
        if source is None:
            continue
        for name in names:
            target = group(name, groups)
            if target is not None and target != source:
                edges[source].add(target)
    return edges


def cycle(edges):
    """One cycle of the graph as a list of nodes, or None."""
    state = {}

    def visit(node, path):
        state[node] = "open"
        for target in sorted(edges.get(node, ())):
            if state.get(target) == "open":
                return path[path.index(target):] + [target]
            if target not in state:
                found = visit(target, path + [target])
                if found:
                    return found
        state[node] = "done"
        return None

    for node in sorted(edges):
        if node not in state:
            found = visit(node, [node])
            if found:
                return found
    return None


def package_files():
    return {module_name(path): imported(path) for path in PACKAGE.rglob("*.py")}


def test_no_import_circle():
    assert cycle(graph(package_files())) is None


def test_circuits_import_neither_sizing_nor_benches():
    edges = graph(package_files())
    for low in LOW:
        assert not edges[low] & set(HIGH), f"{low} imports {sorted(edges[low] & set(HIGH))}"


@pytest.mark.parametrize("files", [
    {"grats.size": {"grats.circuits.driver"}, "grats.circuits.driver": {"grats.size.equations"}},
    {"grats.circuits.driver": {"grats.size.equations"}, "grats.size": {"grats.circuits.driver"}},
])
def test_circle_found_in_either_order(files):
    found = cycle(graph(files))
    assert found is not None and found[0] == found[-1]


def test_chain_without_circle():
    files = {"grats.benches": {"grats.driver_benches"}, "grats.driver_benches": {"grats.circuits.driver"},
             "grats.size": {"grats.build"}, "grats.build": {"grats.circuits"}}
    assert cycle(graph(files)) is None


def test_garbled_module_fails(tmp_path):
    path = tmp_path / "bad.py"
    path.write_text("from grats import (\n")
    with pytest.raises(SyntaxError):
        imported(path)
