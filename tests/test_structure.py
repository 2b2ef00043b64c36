import ast
from pathlib import Path

import pytest

PACKAGE = Path(__file__).resolve().parent.parent / "gonsa"
LONGEST = 500

# modules that the tables, the measurements and the sizing run on, and the packages above them
LOW = ("gonsa.ngspice", "gonsa.rawfile", "gonsa.unit")
HIGH = ("gonsa.tables", "gonsa.passives", "gonsa.pelgrom", "gonsa.csa", "gonsa.layout")


def module_name(path):
    parts = path.relative_to(PACKAGE.parent).with_suffix("").parts
    return ".".join(parts[:-1] if parts[-1] == "__init__" else parts)


def modules():
    return {module_name(path): path for path in sorted(PACKAGE.rglob("*.py"))}


def imported(path, known):
    """Every gonsa module that a file imports, at its top or inside a function."""
    found = set()
    for node in ast.walk(ast.parse(path.read_text())):
        if isinstance(node, ast.Import):
            names = [alias.name for alias in node.names]
        elif isinstance(node, ast.ImportFrom) and node.module and node.level == 0:
            names = [f"{node.module}.{alias.name}" for alias in node.names] + [node.module]
        else:
            continue
        for name in names:
            if name in known and name != "gonsa":
                found.add(name)
    return found


def graph():
    known = modules()
    return {name: imported(path, known) - {name} for name, path in known.items()}


def circles(edges):
    """Each set of modules that import one another round a circle, by Tarjan's strongly connected components."""
    index, low, stack, on_stack, found = {}, {}, [], set(), []

    def visit(node):
        index[node] = low[node] = len(index)
        stack.append(node)
        on_stack.add(node)
        for target in sorted(edges.get(node, ())):
            if target not in index:
                visit(target)
                low[node] = min(low[node], low[target])
            elif target in on_stack:
                low[node] = min(low[node], index[target])
        if low[node] == index[node]:
            component = set()
            while True:
                member = stack.pop()
                on_stack.discard(member)
                component.add(member)
                if member == node:
                    break
            if len(component) > 1:
                found.append(sorted(component))

    for node in sorted(edges):
        if node not in index:
            visit(node)
    return sorted(found)


def imports_from(edges, module, packages):
    """The modules in any of the packages that a module imports."""
    return sorted(name for name in edges.get(module, ())
                  if any(name == package or name.startswith(package + ".") for package in packages))


def test_no_module_imports_another_that_imports_it_back():
    assert circles(graph()) == []


def test_every_module_is_short():
    long = {name: len(path.read_text().splitlines()) for name, path in modules().items()}
    assert {name: count for name, count in long.items() if count > LONGEST} == {}


@pytest.mark.parametrize("module", LOW)
def test_a_low_module_imports_no_higher_one(module):
    assert imports_from(graph(), module, HIGH) == []


def test_an_import_of_a_higher_module_is_found():
    edges = {"gonsa.ngspice": {"gonsa.tables.grid", "gonsa.tablesets", "gonsa.kit"}, "gonsa.rawfile": {"gonsa.csa"}}
    assert imports_from(edges, "gonsa.ngspice", HIGH) == ["gonsa.tables.grid"]
    assert imports_from(edges, "gonsa.rawfile", HIGH) == ["gonsa.csa"]


@pytest.mark.parametrize("edges", [
    {"a": {"b"}, "b": {"a"}},
    {"b": {"a"}, "a": {"b"}},
])
def test_a_direct_circle_is_found_in_either_order(edges):
    assert circles(edges) == [["a", "b"]]


def test_a_circle_through_a_third_module_is_found():
    assert circles({"a": {"b"}, "b": {"c"}, "c": {"a"}, "d": {"a"}}) == [["a", "b", "c"]]


def test_a_chain_is_no_circle():
    assert circles({"a": {"b"}, "b": {"c"}, "c": set()}) == []


def test_an_import_inside_a_function_counts(tmp_path):
    source = tmp_path / "late.py"
    source.write_text("def run():\n    from gonsa.csa import search\n    return search\n")
    assert imported(source, {"gonsa.csa", "gonsa.csa.search"}) == {"gonsa.csa", "gonsa.csa.search"}


def test_the_package_is_read():
    found = graph()
    assert "gonsa.csa.search" in found["gonsa.csa.report"]
    assert "gonsa.tables.lookup" in found["gonsa.csa.devices"]
