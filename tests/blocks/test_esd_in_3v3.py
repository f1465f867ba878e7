"""esd_in_3v3: the pad-stress rows pass; each primary diode removed (netlist, and layout on its extracted view)
is caught; the layout signs off."""
import pytest

from faults import layout as F
from faults.netlist import remove
from nazap.blocks import load_block
from nazap.cli import main
from nazap.signoff import signoff
from tests.conftest import needs_magic, needs_ngspice, needs_pdk

pytestmark = [needs_ngspice, needs_pdk]
BLOCK = "esd_in_3v3"


def _row(out, row):
    return next(line for line in out.splitlines() if line.startswith(row + " "))


def _pad_rows(capsys, netlist=None):
    cmd = ["check", BLOCK, "--corners", "typical", "-q", "-j", "2", "--rows", "pad_pos,pad_neg"]
    code = main(cmd + (["--design", str(netlist)] if netlist else []))
    return code, capsys.readouterr().out


def test_pad_stress_passes(capsys):
    code, out = _pad_rows(capsys)
    assert code == 0, out


# the up diode removed: +1.33 A drives PAD into the down diode's breakdown (pad_pos); the down diode
# removed: −1.33 A drives PAD into the up diode's (pad_neg)
@pytest.mark.parametrize("diode,row", [("XDUP", "pad_pos"), ("XDDN", "pad_neg")])
def test_removed_protection_diode_fails_pad_stress(tmp_path, capsys, diode, row):
    faulty = remove(load_block(BLOCK).design, tmp_path / f"no_{diode}.spice", diode)
    code, out = _pad_rows(capsys, faulty)
    assert code == 1
    assert _row(out, row).endswith("FAIL"), out


@pytest.fixture(scope="module")
def clean():
    return signoff(BLOCK, load_block(BLOCK).design)


@needs_magic
def test_layout_signs_off_and_its_extraction_passes_pad_stress(clean, capsys):
    assert clean["drc"]["count"] == 0, clean["drc"]["rules"]
    assert clean["lvs"]["match"] and not clean["lvs"]["property_errors"], clean["lvs"]["summary"]
    assert clean["lvs"]["pins_match"]
    assert clean["klayout_drc"] is not None and clean["klayout_drc"]["count"] == 0, clean["klayout_drc"]
    assert clean["klayout_lvs"]["match"], clean["klayout_lvs"]["summary"]
    code, out = _pad_rows(capsys, clean["pex"])
    assert code == 0, out


@needs_magic
@pytest.mark.parametrize("which,row", [("dup", "pad_pos"), ("ddn", "pad_neg")])
def test_diode_erased_from_layout_fails_lvs_and_pad_stress(capsys, which, row):
    folder = F.remove_diode(BLOCK, which)
    rep = signoff(BLOCK, load_block(BLOCK).design, layout_dir=folder, build=False, klayout=False)
    assert not rep["lvs"]["match"] and rep["lvs"]["device_mismatch"], rep["lvs"]["summary"]
    code, out = _pad_rows(capsys, rep["pex"])
    assert code == 1 and _row(out, row).endswith("FAIL"), out
