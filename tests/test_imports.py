# ==============================================================================
# tests/test_imports.py
# The package's import graph holds no cycle
# ==============================================================================
from __future__ import annotations

import ast
from pathlib import Path

import pytest

from conftest import ROOT

PACKAGE = ROOT / "aubra"


def module_name(path: Path) -> str:
    parts = list(path.relative_to(ROOT).with_suffix("").parts)
    return ".".join(parts[:-1] if parts[-1] == "__init__" else parts)


def modules(root: Path = PACKAGE) -> dict[str, Path]:
    return {module_name(path): path for path in sorted(root.rglob("*.py"))}


def imports(name: str, path: Path, known: set[str]) -> set[str]:
    """The package's own modules that one module imports, at any depth in its code."""
    package = name if path.name == "__init__.py" else name.rpartition(".")[0]
    found = set()
    for node in ast.walk(ast.parse(path.read_text(), str(path))):
        if isinstance(node, ast.Import):
            found |= {alias.name for alias in node.names if alias.name in known}
        elif isinstance(node, ast.ImportFrom):
            base = package
            for _ in range(node.level - 1):
                base = base.rpartition(".")[0]
            target = ".".join(p for p in (base if node.level else "", node.module or "") if p)
            for alias in node.names:
                if f"{target}.{alias.name}" in known:
                    found.add(f"{target}.{alias.name}")
                elif target in known:
                    found.add(target)
    return found - {name}


def cycle(graph: dict[str, set[str]]) -> list[str]:
    """One cycle of graph as a list of modules, first repeated last, or []."""
    state: dict[str, int] = {}
    trail: list[str] = []

    def visit(name: str) -> list[str]:
        state[name] = 1
        trail.append(name)
        for after in sorted(graph.get(name, ())):
            if state.get(after) == 1:
                return trail[trail.index(after):] + [after]
            if after not in state:
                found = visit(after)
                if found:
                    return found
        state[name] = 2
        trail.pop()
        return []

    for name in sorted(graph):
        if name not in state:
            found = visit(name)
            if found:
                return found
    return []


def test_the_package_imports_without_a_cycle():
    known = modules()
    graph = {name: imports(name, path, set(known)) for name, path in known.items()}
    assert cycle(graph) == []


def test_the_benches_import_no_block_and_no_sizing():
    known = modules()
    for name, path in known.items():
        if name.startswith("aubra.bench"):
            below = imports(name, path, set(known))
            assert not [m for m in below if m.startswith(("aubra.blocks", "aubra.sizing"))], name


@pytest.mark.parametrize("graph, found", [
    ({"a": {"b"}, "b": {"c"}, "c": set()},         []),
    ({"a": {"b"}, "b": {"c"}, "c": {"a"}},         ["a", "b", "c", "a"]),
    ({"a": {"b"}, "b": {"b2"}, "b2": {"b"}},       ["b", "b2", "b"]),
])
def test_finds_a_cycle_only_where_there_is_one(graph, found):
    assert cycle(graph) == found


def test_reads_relative_and_absolute_imports(tmp_path):
    (tmp_path / "aubra" / "bench").mkdir(parents=True)
    (tmp_path / "aubra" / "__init__.py").write_text("")
    (tmp_path / "aubra" / "netlist.py").write_text("")
    (tmp_path / "aubra" / "bench" / "__init__.py").write_text("from ..netlist import render\n")
    (tmp_path / "aubra" / "bench" / "sp.py").write_text(
        "from . import BenchError\ndef f():\n    import aubra.netlist\n")
    known = {"aubra", "aubra.netlist", "aubra.bench", "aubra.bench.sp"}
    assert imports("aubra.bench", tmp_path / "aubra" / "bench" / "__init__.py",
                   known) == {"aubra.netlist"}
    assert imports("aubra.bench.sp", tmp_path / "aubra" / "bench" / "sp.py",
                   known) == {"aubra.bench", "aubra.netlist"}
