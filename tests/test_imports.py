"""Imports inside linret."""
import ast
from pathlib import Path

import linret

PACKAGE = Path(linret.__file__).parent


def module_name(path):
    parts = list(path.relative_to(PACKAGE.parent).with_suffix("").parts)
    return ".".join(parts[:-1] if parts[-1] == "__init__" else parts)


def imports_of(path, modules):
    """The linret modules that one file imports, at any depth of its code."""
    name = module_name(path)
    package = name if path.name == "__init__.py" else name.rpartition(".")[0]
    found = set()
    for node in ast.walk(ast.parse(path.read_text())):
        if isinstance(node, ast.ImportFrom):
            if node.level:
                base = package.split(".")[:len(package.split(".")) - node.level + 1]
                target = ".".join(base + ([node.module] if node.module else []))
            else:
                target = node.module or ""
            for alias in node.names:
                sub = f"{target}.{alias.name}"
                found |= {sub if sub in modules else target} & modules
        elif isinstance(node, ast.Import):
            found |= {a.name for a in node.names} & modules
    return found - {name}


def cycles(graph):
    """Every module that lies on an import cycle, found by depth-first search."""
    on_cycle, state = set(), {}

    def visit(node, stack):
        state[node] = "open"
        stack.append(node)
        for nxt in sorted(graph.get(node, ())):
            if state.get(nxt) == "open":
                on_cycle.update(stack[stack.index(nxt):])
            elif nxt not in state:
                visit(nxt, stack)
        stack.pop()
        state[node] = "done"

    for node in sorted(graph):
        if node not in state:
            visit(node, [])
    return on_cycle


def import_graph():
    files = sorted(PACKAGE.rglob("*.py"))
    modules = {module_name(p) for p in files}
    return {module_name(p): imports_of(p, modules) for p in files}


def test_cycle_finder_sees_a_planted_circle():
    assert cycles({"a": {"b"}, "b": {"c"}, "c": {"a"}, "d": {"a"}}) == {"a", "b", "c"}
    assert cycles({"a": {"b"}, "b": set()}) == set()


def test_the_graph_holds_the_writers_imports():
    graph = import_graph()
    print(f"{len(graph)} modules read")
    assert "linret.geometry" in graph["linret.gds"]
    assert "linret.gds" in graph["linret.cell"]


def test_no_linret_module_imports_itself_through_others():
    assert cycles(import_graph()) == set()


def upward(graph, lower, upper):
    """The modules under `upper` that a module under `lower` imports, as (importer, imported) pairs."""
    return {(m, n) for m in graph if m.startswith(lower) for n in graph[m] if n.startswith(upper)}


def test_post_scripts_import_no_study_and_the_ngspice_helpers_neither():
    graph = import_graph()
    print(f"{sum(m.startswith('linret.post.') for m in graph)} post modules read")
    assert any(m.startswith("linret.post.") for m in graph)
    assert upward(graph, "linret.post", "linret.study") == set()
    assert upward(graph, "linret.ngspice", "linret.study") == set()
    assert upward(graph, "linret.ngspice", "linret.post") == set()


def test_the_direction_check_sees_a_planted_study_import():
    graph = {"linret.post.pattern": {"linret.study.column_study", "linret.ngspice"}, "linret.study.sizing": {"linret.post.write"}}
    assert upward(graph, "linret.post", "linret.study") == {("linret.post.pattern", "linret.study.column_study")}
