"""Imports of the package without circles"""

import ast
import importlib
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
PACKAGE = ROOT / "emrix"
CASES = Path(__file__).resolve().parent / "cases" / "imports"


def module_names(package):
    """Dotted name of every module below a package folder, the package's own __init__ as the package."""
    names = {}
    for path in sorted(package.rglob("*.py")):
        parts = path.relative_to(package.parent).with_suffix("").parts
        if parts[-1] == "__init__":
            parts = parts[:-1]
        names[".".join(parts)] = path
    return names


def import_statements(tree, deferred):
    """Import statements that run when the module is imported, and with deferred those inside functions too."""
    found, waiting = [], list(tree.body)
    while waiting:
        node = waiting.pop()
        if not deferred and isinstance(node, (ast.FunctionDef, ast.AsyncFunctionDef, ast.Lambda)):
            continue
        if isinstance(node, (ast.Import, ast.ImportFrom)):
            found.append(node)
        waiting.extend(ast.iter_child_nodes(node))
    return found


def imported(node, name, path, known):
    """Modules of the package that one import statement loads, its parent packages among them."""
    package = name if path.name == "__init__.py" else name.rpartition(".")[0]
    if isinstance(node, ast.Import):
        targets = [alias.name for alias in node.names]
    else:
        base = node.module or ""
        if node.level:
            parent = package.split(".")
            base = ".".join(parent[:len(parent) - node.level + 1] + ([base] if base else []))

        # a name after "from" may be a module of its own
        targets = [f"{base}.{alias.name}" if f"{base}.{alias.name}" in known else base for alias in node.names]
    loaded = set()
    for target in targets:
        parts = target.split(".")
        loaded.update(".".join(parts[:end]) for end in range(1, len(parts) + 1))
    return loaded & set(known)


def import_graph(package, deferred=False):
    """For each module, the modules of the package that importing it loads directly.

    With deferred, an import inside a function counts as well.
    """
    known = module_names(package)
    graph = {}
    for name, path in known.items():
        tree = ast.parse(path.read_text(), filename=str(path))
        graph[name] = set()
        for node in import_statements(tree, deferred):
            graph[name] |= imported(node, name, path, known)
        graph[name].discard(name)
    return graph


def circles(graph):
    """Each set of modules that reach one another through imports, as a sorted list."""
    found, order, low, stack, on_stack = [], {}, {}, [], set()

    # walk with Tarjan's strongly connected components, without recursion
    for root in sorted(graph):
        if root in order:
            continue
        work = [(root, iter(sorted(graph[root])))]
        order[root] = low[root] = len(order)
        stack.append(root)
        on_stack.add(root)
        while work:
            node, targets = work[-1]
            step = next(targets, None)
            if step is not None:
                if step not in order:
                    order[step] = low[step] = len(order)
                    stack.append(step)
                    on_stack.add(step)
                    work.append((step, iter(sorted(graph.get(step, ())))))
                elif step in on_stack:
                    low[node] = min(low[node], order[step])
                continue
            work.pop()
            if work:
                low[work[-1][0]] = min(low[work[-1][0]], low[node])
            if low[node] == order[node]:
                members = []
                while True:
                    member = stack.pop()
                    on_stack.discard(member)
                    members.append(member)
                    if member == node:
                        break
                if len(members) > 1:
                    found.append(sorted(members))
    return sorted(found)


def test_every_module_imports():
    # leave out the entry point, which runs the command line when imported
    names = sorted(name for name in module_names(PACKAGE) if name != "emrix.__main__")
    print(f"imports: {len(names)} modules of emrix, the entry point emrix.__main__ read but not run", flush=True)
    for name in names:
        importlib.import_module(name)


@pytest.mark.parametrize("deferred", [False, True], ids=["at_import", "with_deferred"])
def test_no_module_imports_itself_through_others(deferred):
    graph = import_graph(PACKAGE, deferred)
    edges = sum(len(targets) for targets in graph.values())
    where = "anywhere" if deferred else "at import time"
    print(f"imports: {len(graph)} modules, {edges} imports of the package {where}", flush=True)
    found = circles(graph)
    for members in found:
        print(f"  circle: {', '.join(members)}", flush=True)
    assert not found, f"modules that import one another: {found}"


def test_kit_error_needs_no_circle():
    from emrix import cdl, errors, kit
    print("imports: KitError is one class, seen from errors, kit and as the base of CdlError", flush=True)
    assert kit.KitError is errors.KitError and issubclass(cdl.CdlError, errors.KitError)
    assert "emrix.kit" not in import_graph(PACKAGE, deferred=True)["emrix.cdl"]


@pytest.mark.parametrize("case, deferred, expected", [
    ("direct", False, [["circle.first", "circle.second"]]),
    ("through_others", False, [["circle.first", "circle.second", "circle.third"]]),
    ("relative", False, [["circle", "circle.first"]]),
    ("in_function", False, []),
    ("in_function", True, [["circle.first", "circle.second"]]),
    ("clean", True, []),
], ids=["direct", "through_others", "relative", "in_function", "in_function_deferred", "clean"])
def test_planted_circles(case, deferred, expected):
    print(f"imports: the planted package {case} gives {expected or 'no circle'}"
          + (", deferred imports counted" if deferred else ""), flush=True)
    graph = import_graph(CASES / case / "circle", deferred)
    assert circles(graph) == expected


def test_unequal_circles_in_both_orders():
    print("circles: a circle of two and one of three, named alike whichever way the graph lists them", flush=True)
    forward = {"a": {"b"}, "b": {"a"}, "c": {"d"}, "d": {"e"}, "e": {"c"}, "f": {"a"}}
    backward = {name: forward[name] for name in reversed(list(forward))}
    assert circles(forward) == circles(backward) == [["a", "b"], ["c", "d", "e"]]
