import ast
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
PACKAGE = ROOT / "rowsa"

# run by the klayout binary, whose Python has klayout.db; the project's .venv does not
OUTSIDE = {"rowsa.fill_klayout"}


def module_name(path):
    parts = path.relative_to(ROOT).with_suffix("").parts
    return ".".join(parts[:-1] if parts[-1] == "__init__" else parts)


MODULES = {module_name(path): path for path in sorted(PACKAGE.rglob("*.py"))}


def imported(name, path):
    """Modules of the package that a module imports anywhere in its text, at module level or inside a function."""
    package = name if path.name == "__init__.py" else name.rpartition(".")[0]
    found = set()
    for node in ast.walk(ast.parse(path.read_text())):
        if isinstance(node, ast.Import):
            targets = [alias.name for alias in node.names]
        elif isinstance(node, ast.ImportFrom):
            if node.level:
                base = package.split(".")[:len(package.split(".")) - node.level + 1]
                source = ".".join(base + ([node.module] if node.module else []))
            else:
                source = node.module
            # "from . import settle" names a module, "from .fit import UT" a name in one
            targets = [f"{source}.{alias.name}" if f"{source}.{alias.name}" in MODULES else source
                       for alias in node.names]
        else:
            continue
        found |= {target for target in targets if target in MODULES and target != name}
    return found


def graph():
    return {name: imported(name, path) for name, path in MODULES.items()}


def cycle(edges):
    """One import cycle as a list of modules, or None."""
    state = {}

    def visit(name, trail):
        state[name] = "open"
        for target in sorted(edges[name]):
            if state.get(target) == "open":
                return trail[trail.index(target):] + [target]
            if target not in state:
                found = visit(target, trail + [target])
                if found:
                    return found
        state[name] = "done"
        return None

    for name in sorted(edges):
        if name not in state:
            found = visit(name, [name])
            if found:
                return found
    return None


def test_graph_reads_the_imports():
    edges = graph()
    assert "rowsa.ladder" in edges["rowsa.benches"]
    assert {"rowsa.design", "rowsa.fit", "rowsa.grid", "rowsa.render", "rowsa.spice"} <= edges["rowsa.ladder"]
    assert "rowsa.settle" in edges["rowsa.benches"]


def test_cycle_finder_on_a_known_cycle():
    assert cycle({"a": {"b"}, "b": {"c"}, "c": {"a"}}) == ["a", "b", "c", "a"]
    assert cycle({"a": {"b"}, "b": set(), "c": {"a", "b"}}) is None


def test_no_import_cycle():
    # lazy imports inside functions count, because they close the circle all the same
    assert cycle(graph()) is None


def test_ladder_and_benches_one_way_only():
    edges = graph()
    assert "rowsa.benches" not in edges["rowsa.ladder"]


@pytest.mark.parametrize("name", sorted(set(MODULES) - OUTSIDE))
def test_module_imports_alone(name):
    script = ("import sys\n"
              f"import {name}\n"
              "print(' '.join(sorted(module for module in sys.modules if module.startswith('rowsa'))))\n")
    done = subprocess.run([sys.executable, "-c", script], cwd=ROOT, capture_output=True, text=True,
                          env={"PYTHONPATH": str(ROOT), "PATH": "/usr/bin:/bin"})
    assert done.returncode == 0, done.stderr
    loaded = set(done.stdout.split())
    assert name in loaded
    if name == "rowsa.ladder":
        assert "rowsa.benches" not in loaded
