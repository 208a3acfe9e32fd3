"""The package's import graph: stage modules call down only.

Every module of ucpad is parsed with ast, imports inside functions included, and each
import is resolved to the module of the package it loads. A stage module may be imported
only by the command line and the writers that run or read several stages, never by a
module below it or by another stage, and the graph has no cycle.
"""

from __future__ import annotations

import ast
from pathlib import Path

import pytest

PACKAGE = Path(__file__).resolve().parents[1] / "ucpad"

# stage modules, each with the stage it belongs to (a package's face is its stage's)
STAGES = {
    "ucpad.extract": "extract",
    "ucpad.extract.stage": "extract",
    "ucpad.reduce": "reduce",
    "ucpad.verify.stage": "verify",
    "ucpad.assemble": "assemble",
}

# above the stages: the command line and the writers that run or read several stages
TOP = {"ucpad.__main__", "ucpad.cli", "ucpad.reports", "ucpad.assembly_case",
       "ucpad.extract.__main__", "ucpad.verify.study"}


def module_names(package: Path = PACKAGE) -> dict[str, Path]:
    out = {}
    for path in sorted(package.rglob("*.py")):
        parts = list(path.relative_to(package.parent).with_suffix("").parts)
        if parts[-1] == "__init__":
            parts.pop()
        out[".".join(parts)] = path
    return out


def imports(name: str, path: Path, known: set[str]) -> set[str]:
    """Modules of the package that ``name`` imports, anywhere in its text."""
    package = name if path.name == "__init__.py" else name.rpartition(".")[0]
    out = set()
    for node in ast.walk(ast.parse(path.read_text(), str(path))):
        if isinstance(node, ast.Import):
            targets = [alias.name for alias in node.names]
        elif isinstance(node, ast.ImportFrom):
            base = node.module or ""
            if node.level:
                anchor = package.split(".")[:len(package.split(".")) - node.level + 1]
                base = ".".join(anchor + ([base] if base else []))
            targets = [f"{base}.{alias.name}" if f"{base}.{alias.name}" in known else base
                       for alias in node.names]
        else:
            continue
        for target in targets:
            while target and target not in known:
                target = target.rpartition(".")[0]
            if target and target != name:
                out.add(target)
    return out


def import_graph(package: Path = PACKAGE) -> dict[str, set[str]]:
    names = module_names(package)
    return {name: imports(name, path, set(names)) for name, path in names.items()}


def cycles(graph: dict[str, set[str]]) -> list[list[str]]:
    """One closed path through each strongly connected group of two or more modules."""
    index, low, stack, on_stack, out = {}, {}, [], set(), []

    def visit(v):
        index[v] = low[v] = len(index)
        stack.append(v)
        on_stack.add(v)
        for w in sorted(graph[v]):
            if w not in index:
                visit(w)
                low[v] = min(low[v], low[w])
            elif w in on_stack:
                low[v] = min(low[v], index[w])
        if low[v] == index[v]:
            group = []
            while True:
                w = stack.pop()
                on_stack.discard(w)
                group.append(w)
                if w == v:
                    break
            if len(group) > 1:
                out.append(closed_path(graph, set(group)))

    for v in sorted(graph):
        if v not in index:
            visit(v)
    return out


def closed_path(graph: dict[str, set[str]], group: set[str]) -> list[str]:
    start = min(group)
    path, seen = [start], {start}
    while True:
        step = sorted(w for w in graph[path[-1]] if w in group)
        back = [w for w in step if w in seen]
        if back:
            return path[path.index(back[0]):] + [back[0]]
        path.append(step[0])
        seen.add(step[0])


@pytest.fixture(scope="module")
def graph():
    return import_graph()


def test_layer_lists_name_modules_of_the_package(graph):
    assert set(STAGES) <= set(graph) and TOP <= set(graph)


def test_no_module_below_the_stages_imports_a_stage(graph):
    wrong = sorted(f"{name} imports {target}" for name, targets in graph.items()
                   if name not in STAGES and name not in TOP
                   for target in targets if target in STAGES)
    assert wrong == []


def test_no_stage_imports_another_stage(graph):
    wrong = sorted(f"{name} imports {target}" for name, targets in graph.items()
                   if name in STAGES for target in targets
                   if target in STAGES and STAGES[target] != STAGES[name])
    assert wrong == []


def test_import_graph_has_no_cycle(graph):
    assert [" -> ".join(c) for c in cycles(graph)] == []


# the checks themselves, on a package written by the test

def write_package(root: Path, files: dict[str, str]) -> Path:
    for name, text in files.items():
        path = root / "ucpad" / name
        path.parent.mkdir(parents=True, exist_ok=True)
        path.write_text(text)
    return root / "ucpad"


def test_imports_are_resolved_relative_absolute_and_inside_functions(tmp_path):
    package = write_package(tmp_path, {
        "__init__.py": "",
        "a.py": "from . import b\nfrom .verify import stage\n",
        "b.py": "def f():\n    from .verify.stage import run\n    import ucpad.c as c\n",
        "c.py": "from .verify import gate, stage as s\n",
        "verify/__init__.py": "",
        "verify/stage.py": "from ..b import f\nfrom . import gate\n",
        "verify/gate.py": "from .. import c\n",
    })
    graph = import_graph(package)
    assert graph["ucpad.a"] == {"ucpad.b", "ucpad.verify.stage"}
    assert graph["ucpad.b"] == {"ucpad.verify.stage", "ucpad.c"}
    assert graph["ucpad.c"] == {"ucpad.verify.gate", "ucpad.verify.stage"}
    assert graph["ucpad.verify.stage"] == {"ucpad.b", "ucpad.verify.gate"}
    assert graph["ucpad.verify.gate"] == {"ucpad.c"}
    (loop,) = cycles(graph)
    assert loop[0] == loop[-1] and len(loop) > 2
    assert all(after in graph[before] for before, after in zip(loop, loop[1:]))


def test_graph_without_a_loop_has_no_cycle():
    assert cycles({"a": {"b", "c"}, "b": {"c"}, "c": set()}) == []
    assert cycles({"a": {"b"}, "b": {"a"}}) == [["a", "b", "a"]]
