"""esd_in_1v8 layout: clean sign-off; a protection diode removed from the layout is caught by LVS
(device count) and, on the faulted layout's extracted netlist, by the pad-stress row."""
import pytest

from faults import layout as F
from nazap.blocks import load_block
from nazap.cli import main
from nazap.signoff import signoff
from tests.conftest import needs_magic, needs_ngspice, needs_pdk

pytestmark = [needs_magic, needs_ngspice, needs_pdk]
BLOCK = "esd_in_1v8"


@pytest.fixture(scope="module")
def design():
    return load_block(BLOCK).design


@pytest.fixture(scope="module")
def clean(design):
    return signoff(BLOCK, design)


def _pad_rows(capsys, netlist):
    code = main(["check", BLOCK, "--corners", "typical", "-q", "--design", str(netlist), "--rows", "pad_pos"])
    out = capsys.readouterr().out
    return code, next(line for line in out.splitlines() if line.startswith("pad_pos "))


def test_unfaulted_layout_signs_off(clean):
    assert clean["drc"]["count"] == 0, clean["drc"]["rules"]
    assert clean["lvs"]["match"] and not clean["lvs"]["property_errors"], clean["lvs"]["summary"]
    assert clean["lvs"]["pins_match"]
    if clean["klayout_drc"] is not None:
        assert clean["klayout_drc"]["count"] == 0, clean["klayout_drc"]["rules"]


def test_extracted_layout_passes_pad_stress(clean, capsys):
    code, row = _pad_rows(capsys, clean["pex"])
    assert code == 0 and row.endswith("PASS"), row


def test_removed_up_diode_fails_lvs_and_pad_stress(design, capsys):
    folder = F.remove_diode(BLOCK, "dup")
    rep = signoff(BLOCK, design, layout_dir=folder, build=False, klayout=False)
    assert not rep["lvs"]["match"] and rep["lvs"]["device_mismatch"], rep["lvs"]["summary"]
    code, row = _pad_rows(capsys, rep["pex"])
    assert code == 1 and row.endswith("FAIL"), row
