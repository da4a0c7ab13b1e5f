"""No circle of imports among the modules of the umkeep package.

Every `import` and `from ... import` is counted, at the top of a file or inside a function, so an
import that is put off until a call still counts. An import names the module that it loads, and
the packages above it whose __init__ it runs on the way, less the importer's own packages, which
Python has run already. `from P import name` counts P.name where that is a module, and P itself
where it is a name that P's __init__ defines."""

import ast
import shutil
from pathlib import Path

import pytest

PACKAGE = Path(__file__).parent.parent / "umkeep"
CASES = Path(__file__).parent / "cases" / "imports"


class UnreadableModule(Exception):
    """A module file that cannot be read or parsed, named by its path."""


def modules(folder):
    """Module name -> source path for every .py file of the package in `folder`."""
    found = {}
    for path in sorted(Path(folder).rglob("*.py")):
        parts = list(path.relative_to(folder.parent).with_suffix("").parts)
        if parts[-1] == "__init__":
            parts.pop()
        found[".".join(parts)] = path
    return found


def imported(node, name, is_package):
    """Module names that one import statement in module `name` names outright."""
    if isinstance(node, ast.Import):
        return [alias.name for alias in node.names]
    if node.level:
        package = name if is_package else name.rpartition(".")[0]
        parts = package.split(".")
        if node.level - 1 >= len(parts):
            raise UnreadableModule(f"{name}: line {node.lineno}: relative import beyond the top of the package")
        base = ".".join(parts[:len(parts) - (node.level - 1)])
        source = f"{base}.{node.module}" if node.module else base
    else:
        source = node.module
    return [source] + [f"{source}.{alias.name}" for alias in node.names if alias.name != "*"]


def graph(folder):
    """Module name -> the set of the package's modules that it imports."""
    folder = Path(folder)
    known = modules(folder)
    edges = {}
    for name, path in known.items():
        try:
            tree = ast.parse(path.read_text(), str(path))
        except (SyntaxError, ValueError, UnicodeDecodeError) as error:
            raise UnreadableModule(f"{path}: cannot parse: {error}") from None
        is_package = path.name == "__init__.py"
        own = {".".join(name.split(".")[:end]) for end in range(1, name.count(".") + 2)}
        targets = set()
        for node in ast.walk(tree):
            if not isinstance(node, (ast.Import, ast.ImportFrom)):
                continue
            named = imported(node, name, is_package)
            if isinstance(node, ast.ImportFrom):
                source, members = named[0], named[1:]
                found = [member for member in members if member in known]
                # a name that is no module is taken from the package or module it is imported from
                if len(found) < len(members) or not members:
                    found.append(source)
            else:
                found = named
            for target in found:
                parts = target.split(".")
                for end in range(1, len(parts) + 1):
                    step = ".".join(parts[:end])
                    # the packages on the way are loaded too, but the importer's own already are
                    if step in known and (step == target or step not in own):
                        targets.add(step)
        targets.discard(name)
        edges[name] = targets
    return edges


def cycles(edges):
    """One circle of imports for each group of modules that import each other, shortest first found."""
    index, low, stack, on_stack, groups = {}, {}, [], set(), []

    def connect(node):
        index[node] = low[node] = len(index)
        stack.append(node)
        on_stack.add(node)
        for other in sorted(edges.get(node, ())):
            if other not in index:
                connect(other)
                low[node] = min(low[node], low[other])
            elif other in on_stack:
                low[node] = min(low[node], index[other])
        if low[node] == index[node]:
            group = set()
            while True:
                other = stack.pop()
                on_stack.discard(other)
                group.add(other)
                if other == node:
                    break
            if len(group) > 1:
                groups.append(group)

    for node in sorted(edges):
        if node not in index:
            connect(node)

    found = []
    for group in sorted(groups, key=min):
        start = min(group)
        paths = {start: [start]}
        queue = [start]
        circle = None
        while queue and circle is None:
            node = queue.pop(0)
            for other in sorted(edges[node] & group):
                if other == start:
                    circle = paths[node] + [start]
                    break
                if other not in paths:
                    paths[other] = paths[node] + [other]
                    queue.append(other)
        found.append(" -> ".join(circle))
    return found


# the package

def test_umkeep_has_no_import_circle():
    found = cycles(graph(PACKAGE))
    assert not found, f"import circles: {'; '.join(found)}"


def test_the_walk_sees_the_package_imports():
    edges = graph(PACKAGE)
    assert "umkeep.check" in edges["umkeep.cli"]
    assert "umkeep.prs" in edges["umkeep.check"]
    assert "umkeep.switch" in edges["umkeep.prs"] and "umkeep.switch" in edges["umkeep.check"]
    assert "umkeep.check" not in edges["umkeep.prs"]


def test_the_switch_level_sits_below_the_reader_and_the_check():
    assert graph(PACKAGE)["umkeep.switch"] == set()


# made-up packages

def test_two_modules_in_a_circle_are_named():
    assert cycles(graph(CASES / "pair")) == ["pair.checker -> pair.reader -> pair.checker"]


def test_three_modules_in_a_circle_are_named():
    assert cycles(graph(CASES / "triangle")) == ["triangle.first -> triangle.second -> triangle.third -> triangle.first"]


def test_a_clean_package_passes():
    edges = graph(CASES / "clean")
    assert edges == {
        "clean": {"clean.base"},
        "clean.base": set(),
        "clean.middle": {"clean", "clean.base"},
        "clean.sub": set(),
        "clean.sub.leaf": {"clean.base", "clean.middle"},
        "clean.top": {"clean.middle", "clean.sub", "clean.sub.leaf"},
    }
    assert cycles(edges) == []


def test_a_package_init_that_a_module_imports_back_is_a_circle(tmp_path):
    package = tmp_path / "clean"
    shutil.copytree(CASES / "clean", package)
    (package / "__init__.py").write_text("from clean.base import BOTTOM\nfrom clean import top\n")
    assert cycles(graph(package)) == ["clean -> clean.top -> clean.middle -> clean"]


def test_a_garbled_module_fails(tmp_path):
    package = tmp_path / "clean"
    shutil.copytree(CASES / "clean", package)
    (package / "garbled.py").write_text("from clean import base\n\ndef broken(:\n    return base\n")
    with pytest.raises(UnreadableModule, match=r"garbled\.py: cannot parse"):
        graph(package)


def test_a_relative_import_above_the_package_fails(tmp_path):
    package = tmp_path / "clean"
    shutil.copytree(CASES / "clean", package)
    (package / "over.py").write_text("from .. import elsewhere\n")
    with pytest.raises(UnreadableModule, match=r"clean\.over: line 1: relative import beyond the top"):
        graph(package)
