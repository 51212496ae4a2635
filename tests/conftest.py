# =============================================================================
# tests/conftest.py
# Shared fixtures and deck edits of the tests
# =============================================================================
import re
import shutil
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
if str(ROOT) not in sys.path:
    sys.path.insert(0, str(ROOT))

from lugsize import spec  # noqa: E402
from lugsize.kit import models  # noqa: E402
from lugsize.netlist import record, render  # noqa: E402

# the record the committed cells are rendered from, as the Makefile picks it
HAND_RECORD      = ROOT / "design" / "hand.toml"
COMMITTED_RECORD = ROOT / "design" / "winner.json" if (ROOT / "design" / "winner.json").is_file() else HAND_RECORD
FAULTS           = ROOT / "tests" / "faults"


@pytest.fixture(scope="session")
def hand_views(tmp_path_factory):
    """(cells folder, benches folder) rendered from the hand sizing's record."""
    folder = tmp_path_factory.mktemp("hand")
    render.write_all(HAND_RECORD, folder / "cells", folder / "benches")
    return folder / "cells", folder / "benches"


def patched_copy(tmp_path, name):
    """The record of a copy of design/ in tmp_path with one fault patch applied, as signoff applies it."""
    shutil.copytree(ROOT / "design", tmp_path / "design")
    patch = FAULTS / name
    head = "".join(patch.read_text().splitlines(keepends=True)[:10])
    assert "deliberate test bug" in head.lower()
    done = subprocess.run(["patch", "-p1", "--batch", "--forward", "-i", str(patch)], cwd=tmp_path,
                          capture_output=True, text=True)
    assert done.returncode == 0, done.stdout + done.stderr
    return record.load(tmp_path / "design" / COMMITTED_RECORD.name)


@pytest.fixture(scope="session")
def corner_includes(tmp_path_factory):
    """Model includes of every corner in a folder of the test session."""
    folder = tmp_path_factory.mktemp("models")
    return models.write_includes(spec.load().corners, folder)


# -----------------------------------------------------------------------------
# Deck edits shared by the resonator tests
# -----------------------------------------------------------------------------
def readings(pairs):
    """let and print lines of (name, vector) pairs."""
    return [line for name, vector in pairs for line in (f"let {name} = {vector}", f"print {name}")]


def after_op(text, lines):
    """Deck text with lines read at its op, which is its only analysis.

    reson_op runs its op alone since the start-up cases moved to
    reson_start. A deck with a transient after its op is refused: the
    copies read op figures only, and a transient would add its run time.
    """
    head, found, tail = text.partition("\nop\n")
    assert found, "the deck runs no op"
    assert not re.search(r"(?m)^tran ", tail), "the deck runs a transient after its op"
    return head + found + "\n".join(lines) + "\n" + tail
