# =============================================================================
# tests/flow/test_rebuilt.py
# Make rewrites no committed file
# =============================================================================
"""make renders every generated file into build/rebuilt, and signoff's
[[rebuilt]] entries compare each with its committed copy.
The Makefile is read through make -n, which runs nothing."""

import glob
import shlex
import subprocess
import tomllib

import pytest

from lugsize.netlist import record
from lugsize.sizing import handsize
from conftest import ROOT

CONFIG    = ROOT / "signoff" / "resonator.toml"
# generated files that are committed, each compared by a [[rebuilt]] entry
GENERATED = ("design/hand.toml", "cells/*.spice", "benches/*.sp")
# the modules that write them, and the option that names where
WRITERS   = {"lugsize.sizing.handsize": ("--out",), "lugsize.netlist": ("--cells", "--benches")}


def commands(*arguments):
    """Argument lists of the python modules that make would run."""
    done = subprocess.run(["make", "-n", *arguments], cwd=ROOT, capture_output=True, text=True, check=True)
    found = []
    for line in done.stdout.splitlines():
        words = shlex.split(line) if " -m lugsize." in line else []
        if words:
            found.append(words[words.index("-m") + 1:])
    return found


def rebuilt():
    return {entry["committed"]: entry["built"] for entry in tomllib.loads(CONFIG.read_text())["rebuilt"]}


# -----------------------------------------------------------------------------
# Makefile
# -----------------------------------------------------------------------------
def test_make_all_writes_the_generated_files_into_build_only():
    ran = {words[0]: words[1:] for words in commands("all") if words[0] in WRITERS}
    assert sorted(ran) == sorted(WRITERS)
    for module, options in WRITERS.items():
        for option in options:
            assert option in ran[module], (module, option)
            assert ran[module][ran[module].index(option) + 1].startswith("build/rebuilt/"), (module, option)


@pytest.mark.parametrize("target, module, option, path", [
    ("hand HAND_OUT=design/hand.toml", "lugsize.sizing.handsize", "--out", "design/hand.toml"),
    ("cells", "lugsize.netlist", None, None),
])
def test_explicit_targets_still_rewrite_the_committed_files(target, module, option, path):
    words = next(words for words in commands(*target.split()) if words[0] == module)
    if option is None:
        # netlist writes cells/ and benches/ by default
        assert not any(word.startswith("--cells") or word.startswith("--benches") for word in words)
    else:
        assert words[words.index(option) + 1] == path


# -----------------------------------------------------------------------------
# Sign-off entries
# -----------------------------------------------------------------------------
def test_every_generated_file_has_a_rebuilt_entry():
    entries = rebuilt()
    for pattern in GENERATED:
        assert pattern in entries, pattern
        assert entries[pattern] == f"build/rebuilt/{pattern}"
        assert glob.glob(str(ROOT / pattern)), pattern


def test_hand_record_header_names_the_committed_file():
    header = record.dumps({}, handsize.HEADER)
    assert "\n# design/hand.toml\n" in header
    assert (ROOT / "design" / "hand.toml").read_text().startswith(header)
