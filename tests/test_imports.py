"""Import layout tests"""

import ast
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent


def module_name(path):
    parts = list(path.relative_to(ROOT).with_suffix("").parts)
    if parts[-1] == "__init__":
        parts.pop()
    return ".".join(parts)


def modules(package):
    return {module_name(path): path for path in sorted((ROOT / package).rglob("*.py"))}


def imported(path, known):
    """Every module that the file imports, at its top or inside a function, as the names in known.

    `from a import b` imports a, and also a.b when that is a module of its own. Importing a.b also
    runs the package a.
    """
    found = set()
    for node in ast.walk(ast.parse(path.read_text(), filename=str(path))):
        if isinstance(node, ast.Import):
            names = [alias.name for alias in node.names]
        elif isinstance(node, ast.ImportFrom) and node.level == 0 and node.module:
            names = [node.module] + [f"{node.module}.{alias.name}" for alias in node.names]
        else:
            continue
        for name in names:
            parts = name.split(".")
            found |= {".".join(parts[:count]) for count in range(1, len(parts) + 1)}
    return found & set(known)


def cycle(graph):
    """One import cycle of graph as a list of modules, or None."""
    state, trail = {}, []

    def visit(module):
        state[module] = "open"
        trail.append(module)
        for target in sorted(graph[module]):
            if state.get(target) == "open":
                return trail[trail.index(target):] + [target]
            if target not in state:
                found = visit(target)
                if found:
                    return found
        state[module] = "done"
        trail.pop()
        return None

    for module in sorted(graph):
        if module not in state:
            found = visit(module)
            if found:
                return found
    return None


def test_model_imports_nothing_from_the_benches():
    print("reading every import of model/")
    bench = modules("bench")
    offenders = {name: sorted(imported(path, bench)) for name, path in modules("model").items()}
    offenders = {name: targets for name, targets in offenders.items() if targets}
    assert offenders == {}


def test_benches_have_no_import_cycle():
    print("reading every import of bench/ and looking for a cycle")
    bench = modules("bench")
    graph = {name: imported(path, bench) - {name} for name, path in bench.items()}

    # A module imports its own package, so each package runs first
    for name in graph:
        parent = name.rpartition(".")[0]
        if parent in graph:
            graph[name].add(parent)
    assert cycle(graph) is None


def test_cycle_finder_sees_a_cycle():
    print("a three-module cycle and a chain")
    assert cycle({"a": {"b"}, "b": {"c"}, "c": {"a"}}) == ["a", "b", "c", "a"]
    assert cycle({"a": {"b"}, "b": {"c"}, "c": set()}) is None
