# =============================================================================
# tests/benches/test_bias.py
# Bias cell's hand model against its operating point
# =============================================================================
"""The reference MR1 of the bias cell, read at reson_op's operating point,
against the record's hand model at every corner; the start-up branch that
reson_op prints at tt against its devices; and the output branches against
the record's reference times their width ratio."""

import tomllib
from concurrent.futures import ThreadPoolExecutor

import pytest

from lugsize import spec
from lugsize.benches import bench, probe
from lugsize.netlist import record
from conftest import COMMITTED_RECORD, ROOT, after_op, readings

# -----------------------------------------------------------------------------
# Constants
# -----------------------------------------------------------------------------
RECORD     = record.load(COMMITTED_RECORD)
BENCHES  = ROOT / "benches"
CELLS    = [ROOT / "cells" / f"{name}.spice" for name in ("ota1", "ota2", "bias", "resonator")]
ROWS     = {row["name"]: row for row in tomllib.loads((ROOT / "signoff" / "resonator.toml").read_text())["spec"]}
CORNERS  = spec.load().corner_names
JOBS     = 2           # CI's cores
DEVICES  = {"mr1": "pfet", "ms1": "nfet", "ms2": "nfet", "mo1": "pfet", "mo2": "pfet"}


# -----------------------------------------------------------------------------
# Decks
# -----------------------------------------------------------------------------
def vector(device, parameter):
    return f"@m.xdut.xbias.x{device}.msky130_fd_pr__{DEVICES[device]}_01v8_lvt[{parameter}]"


@pytest.fixture(scope="module")
def operating_point(tmp_path_factory, corner_includes):
    """{corner: figures} of reson_op's op with the bias devices read."""
    folder = tmp_path_factory.mktemp("bias")
    models_folder = corner_includes["tt"].parent
    lines = readings([*((f"id_{device}", f"abs({vector(device, 'id')})") for device in DEVICES),
                      ("gm_mr1", vector("mr1", "gm"))])
    decks = {corner: after_op(bench.compose(BENCHES / "reson_op.sp", CELLS, corner, models_folder,
                                            probes=probe.written), lines)
             for corner in CORNERS}

    def one(key):
        return key, bench.figures(bench.run_deck(decks[key], folder / key))
    with ThreadPoolExecutor(max_workers=JOBS) as pool:
        return dict(pool.map(one, decks))


# -----------------------------------------------------------------------------
# Reference against the hand model
# -----------------------------------------------------------------------------
@pytest.mark.parametrize("corner", CORNERS)
def test_reference_current_against_hand_model(operating_point, corner):
    predicted = RECORD["bias"]["predicted"][corner]["reference_a"]
    assert 1e-6 * operating_point[corner]["reference_ua"] == pytest.approx(predicted, rel=0.05)


@pytest.mark.parametrize("corner", CORNERS)
def test_reference_gm_against_hand_model(operating_point, corner):
    predicted = RECORD["bias"]["predicted"][corner]["gm_s"]
    assert operating_point[corner]["gm_mr1"] == pytest.approx(predicted, rel=0.05)


# -----------------------------------------------------------------------------
# Start-up branch and outputs at tt
# -----------------------------------------------------------------------------
def test_startup_branch_under_limit(operating_point):
    """MS3's current returns through MS2, so MS2 gives the second reading."""
    found = operating_point["tt"]
    branch = found["startup_branch_pct"]
    assert branch < ROWS["bias_start_branch"]["max"]
    assert branch == pytest.approx(100 * (found["id_ms2"] + found["id_ms1"]) / found["id_mr1"], rel=0.02)


@pytest.mark.parametrize("output, device", [("output1", "mo1"), ("output2", "mo2")])
def test_output_current_against_width_ratio(operating_point, output, device):
    bias = RECORD["bias"]
    ratio = bias[output]["w"] * bias[output]["m"] / (bias["reference"]["w"] * bias["reference"]["m"])
    assert operating_point["tt"][f"id_{device}"] == pytest.approx(bias["reference_a"] * ratio, rel=0.03)
