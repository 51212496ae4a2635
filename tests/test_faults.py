# =============================================================================
# tests/test_faults.py
# Fault patches apply to the current record and do what they say
# =============================================================================
import pytest

from lugsize import handsize, record
from conftest import COMMITTED_RECORD, FAULTS, ROOT, patched_copy


def capacitance(entry):
    return handsize.mim_capacitance(entry["w"], entry["l"], entry["m"])


def test_half_miller_capacitor_halves_cc_of_ota1_only(tmp_path):
    clean = record.load(COMMITTED_RECORD)
    faulty = patched_copy(tmp_path, "half_miller_capacitor.patch")
    ratio = capacitance(faulty["ota1"]["miller_capacitor"]) / capacitance(clean["ota1"]["miller_capacitor"])
    assert ratio == pytest.approx(0.5, abs=0.005)
    assert faulty["ota2"] == clean["ota2"]


@pytest.mark.parametrize("patch, device", [("half_stage1_load.patch", "load"), ("half_bias_diode.patch", "bias_diode")])
def test_half_multiplier_patches_change_one_device_of_ota1(tmp_path, patch, device):
    clean = record.load(COMMITTED_RECORD)
    faulty = patched_copy(tmp_path, patch)
    assert faulty["ota1"][device]["m"] * 2 == clean["ota1"][device]["m"]
    faulty["ota1"][device]["m"] = clean["ota1"][device]["m"]
    assert faulty == clean


def test_every_fault_patch_is_listed_in_signoff():
    text = (ROOT / "signoff" / "resonator.toml").read_text()
    for patch in FAULTS.glob("*.patch"):
        assert f'patch = "tests/faults/{patch.name}"' in text, patch.name
