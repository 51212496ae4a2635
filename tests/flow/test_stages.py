# =============================================================================
# tests/flow/test_stages.py
# Package imports follow the stage order
# =============================================================================
"""Every module of lugsize/ imports only from its own stage and the stages
before it, and no modules import each other, directly or round a ring. The
kit takes its corners from its callers, so it imports nothing else of the
project and names no file of signoff/ or design/. The imports are read from
the source with ast, inside functions too, and a relative import is read as
the absolute one it stands for."""

import ast
import shutil

import pytest

from conftest import ROOT

# -----------------------------------------------------------------------------
# Constants
# -----------------------------------------------------------------------------
PACKAGE   = "lugsize"
# base holds the modules of lugsize/ itself: paths.py and spec.py
STAGES    = ("base", "kit", "netlist", "benches", "sizing", "layout", "checks", "loop", "handover")
LATER     = "imports a later stage"
KIT       = "kit imports the project"
KIT_FILE  = "kit names a project file"
PROJECT   = ("signoff", "design")


class StageError(Exception):
    """The package can't be read."""


# -----------------------------------------------------------------------------
# Reading
# -----------------------------------------------------------------------------
def modules(root):
    """{dotted name: (path, stage)} of every module of the package under root."""
    found = {}
    for path in sorted((root / PACKAGE).rglob("*.py")):
        inside = path.relative_to(root / PACKAGE).parts
        if len(inside) > 1 and inside[0] not in STAGES[1:]:
            raise StageError(f"{path}: {inside[0]} is no stage of {', '.join(STAGES[1:])}")
        parts = list(path.relative_to(root).with_suffix("").parts)
        if parts[-1] == "__init__":
            parts.pop()
        found[".".join(parts)] = (path, inside[0] if len(inside) > 1 else "base")
    if not found:
        raise StageError(f"{root / PACKAGE}: no modules")
    return found


def _tree(path):
    try:
        return ast.parse(path.read_text(), str(path))
    except (SyntaxError, UnicodeDecodeError) as error:
        raise StageError(f"{path}: can't read it: {error}") from None


def imports(name, path, known):
    """Project modules that one module imports."""
    package = name.split(".") if path.name == "__init__.py" else name.split(".")[:-1]
    found = set()
    for node in ast.walk(_tree(path)):
        if isinstance(node, ast.Import):
            found |= {alias.name for alias in node.names}
        elif isinstance(node, ast.ImportFrom):
            if node.level:
                if node.level > len(package):
                    raise StageError(f"{path}: a relative import above the package")
                base = package[:len(package) - node.level + 1]
                module = ".".join(base + ([node.module] if node.module else []))
            else:
                module = node.module
            for alias in node.names:
                whole = f"{module}.{alias.name}"
                found.add(whole if whole in known else module)
    return sorted(target for target in found if target == PACKAGE or target.startswith(PACKAGE + "."))


def graph(root):
    """{module: [project modules it imports]} of the package under root."""
    known = modules(root)
    found = {name: imports(name, path, known) for name, (path, _) in known.items()}
    for name, targets in found.items():
        unknown = [target for target in targets if target not in known]
        if unknown:
            raise StageError(f"{name} imports {', '.join(unknown)}, which the package does not hold")
    return found


# -----------------------------------------------------------------------------
# Rules
# -----------------------------------------------------------------------------
def project_files(path):
    """String constants of a source that name the project's signoff/ or design/."""
    return sorted({node.value.split("/")[0] for node in ast.walk(_tree(path))
                   if isinstance(node, ast.Constant) and isinstance(node.value, str)
                   and node.value.split("/")[0] in PROJECT})


def faults(root):
    """(rule, module, target) of every import against the stage order."""
    known = modules(root)
    found = []
    for name, targets in graph(root).items():
        own = known[name][1]
        for target in targets:
            if STAGES.index(known[target][1]) > STAGES.index(own):
                found.append((LATER, name, target))
            elif own == "kit" and known[target][1] != "kit":
                found.append((KIT, name, target))
    for name, (path, own) in known.items():
        if own == "kit":
            found += [(KIT_FILE, name, folder) for folder in project_files(path)]
    return sorted(found)


def rings(root):
    """Groups of modules that import each other, directly or round a ring (Tarjan)."""
    edges = graph(root)
    index, low, stack, held, found = {}, {}, [], set(), []

    def visit(name):
        index[name] = low[name] = len(index)
        stack.append(name)
        held.add(name)
        for target in edges[name]:
            if target not in index:
                visit(target)
                low[name] = min(low[name], low[target])
            elif target in held:
                low[name] = min(low[name], index[target])
        if low[name] == index[name]:
            group = []
            while True:
                member = stack.pop()
                held.discard(member)
                group.append(member)
                if member == name:
                    break
            if len(group) > 1 or name in edges[name]:
                found.append(tuple(sorted(group)))

    for name in edges:
        if name not in index:
            visit(name)
    return sorted(found)


# -----------------------------------------------------------------------------
# The package
# -----------------------------------------------------------------------------
def test_every_module_read():
    found = modules(ROOT)
    assert len(found) > 20 and {own for _, own in found.values()} >= set(STAGES) - {"loop"}


def test_no_modules_import_each_other():
    assert rings(ROOT) == []


def test_stage_order_holds():
    assert faults(ROOT) == []


# -----------------------------------------------------------------------------
# Planted faults in a copy
# -----------------------------------------------------------------------------
@pytest.fixture
def copy(tmp_path):
    shutil.copytree(ROOT / PACKAGE, tmp_path / PACKAGE, ignore=shutil.ignore_patterns("__pycache__"))
    return tmp_path


def plant(root, module, line):
    path = root / PACKAGE / module
    path.write_text(path.read_text() + line + "\n")


def test_later_stage_import_fails(copy):
    plant(copy, "benches/cmloop.py", "from lugsize.sizing import corners")
    assert faults(copy) == [(LATER, "lugsize.benches.cmloop", "lugsize.sizing.corners")]


def test_earlier_stage_import_passes(copy):
    plant(copy, "sizing/corners.py", "from lugsize.benches import cmloop")
    assert faults(copy) == []


def test_relative_later_stage_import_fails(copy):
    plant(copy, "benches/cmloop.py", "    from ..sizing import corners")
    assert faults(copy) == [(LATER, "lugsize.benches.cmloop", "lugsize.sizing.corners")]


def test_kit_importing_the_base_fails(copy):
    plant(copy, "kit/drawing.py", "from lugsize.paths import ROOT")
    assert faults(copy) == [(KIT, "lugsize.kit.drawing", "lugsize.paths")]


def test_kit_naming_design_fails(copy):
    plant(copy, "kit/devices.py", 'SETTINGS = "design/settings.toml"')
    assert faults(copy) == [(KIT_FILE, "lugsize.kit.devices", "design")]


def test_two_modules_importing_each_other_fail(copy):
    plant(copy, "kit/drawing.py", "from lugsize.kit import devices")
    assert rings(copy) == [("lugsize.kit.devices", "lugsize.kit.drawing")]


def test_ring_of_three_fails(copy):
    plant(copy, "benches/bench.py", "from lugsize.benches import sim")
    assert any({"lugsize.benches.bench", "lugsize.benches.sim"} <= set(group) for group in rings(copy))


def test_garbled_module_fails(copy):
    plant(copy, "checks/verify.py", "from lugsize.kit import (models")
    with pytest.raises(StageError, match="verify.py: can't read it"):
        faults(copy)


def test_unknown_module_fails(copy):
    plant(copy, "checks/verify.py", "from lugsize.spare import limits")
    with pytest.raises(StageError, match="lugsize.spare, which"):
        rings(copy)


def test_folder_of_no_stage_fails(copy):
    (copy / PACKAGE / "extras").mkdir()
    (copy / PACKAGE / "extras" / "tool.py").write_text("")
    with pytest.raises(StageError, match="extras is no stage"):
        modules(copy)


def test_missing_package_fails(tmp_path):
    with pytest.raises(StageError, match="no modules"):
        modules(tmp_path)
