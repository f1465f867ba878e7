"""esd_in_3v3: the pad-stress rows pass; each primary diode removed (netlist, and layout on its extracted view)
is caught; the layout signs off.

The fault tests are two-sided (tests/faultcheck.py): the unfaulted netlist (or the unedited layout copy, through
the faulted copy's path) runs the same rows at the same corner with the same options and passes each with finite
figures; the faulted one gives a finite figure past the row's limit at the typical corner, with no run error (a
netlist whose diode names a missing model, which once printed `failed ... FAIL`, is no catch)."""
import pytest

from faults import layout as F
from faults.netlist import remove
from nazap.blocks import load_block
from nazap.signoff import signoff, signoff_failures
from tests.conftest import needs_magic, needs_ngspice, needs_pdk
from tests.faultcheck import assert_caught, assert_passes, measure

pytestmark = [needs_ngspice, needs_pdk]
BLOCK = "esd_in_3v3"
ROWS = ["pad_pos", "pad_neg"]
CORNERS = "typical"
CORNER = "tt_27C_nom"
# the removed diode -> the row it fails, and the other row (its polarity has its own diode: still passes)
REMOVED = [("XDUP", "pad_pos", "pad_neg"), ("XDDN", "pad_neg", "pad_pos")]


def _pad_rows(design=None, view="schematic"):
    return measure(BLOCK, ROWS, CORNERS, design=design, view=view, jobs=2)


def test_pad_stress_passes():
    assert_passes(_pad_rows(), ROWS)


# the up diode removed: +1.33 A drives PAD into the down diode's breakdown (pad_pos 12.7 V against 4.67 V clean,
# limit 7 V); the down diode removed: -1.33 A drives PAD into the up diode's (pad_neg -14.0 V against -1.15 V,
# limit -7 V)
@pytest.mark.parametrize("diode,row,other", REMOVED)
def test_removed_protection_diode_fails_pad_stress(tmp_path, diode, row, other):
    faulted = remove(load_block(BLOCK).design, tmp_path / f"no_{diode}.spice", diode)
    clean, faulty = _pad_rows(), _pad_rows(faulted)
    assert_passes(clean, ROWS)
    v = assert_caught(faulty, row, CORNER)
    assert abs(v) > 10.0, v  # in the other diode's breakdown (≈ 11-12 V), not a small miss
    assert_passes(faulty, [other])


@pytest.fixture(scope="module")
def clean():
    return signoff(BLOCK, load_block(BLOCK).design)


@pytest.fixture(scope="module")
def unedited():
    """The unedited layout copy (faults.layout.unedited), signed off as the faulted copies are (build=False,
    no KLayout): the clean side of the layout fault tests."""
    return signoff(BLOCK, load_block(BLOCK).design, layout_dir=F.unedited(BLOCK), build=False, klayout=False)


@needs_magic
def test_layout_signs_off_and_its_extraction_passes_pad_stress(clean):
    assert clean["drc"]["count"] == 0, clean["drc"]["rules"]
    assert clean["lvs"]["match"] and not clean["lvs"]["property_errors"], clean["lvs"]["summary"]
    assert clean["lvs"]["pins_match"]
    assert clean["klayout_drc"] is not None and clean["klayout_drc"]["count"] == 0, clean["klayout_drc"]
    assert clean["klayout_lvs"]["match"], clean["klayout_lvs"]["summary"]
    assert_passes(_pad_rows(clean["pex"], view="extracted"), ROWS)


@needs_magic
@pytest.mark.parametrize("which,row,other", [("dup", "pad_pos", "pad_neg"), ("ddn", "pad_neg", "pad_pos")])
def test_diode_erased_from_layout_fails_lvs_and_pad_stress(unedited, which, row, other):
    # the unedited copy through the same path: clean sign-off, both pad rows pass on its extracted netlist
    assert signoff_failures(unedited) == [], signoff_failures(unedited)
    ref = _pad_rows(unedited["pex"], view="extracted")
    assert_passes(ref, ROWS)
    # the faulted copy: LVS fails on the device count; on its extracted netlist the same rows at the same
    # corner, a finite V(PAD) past the limit
    rep = signoff(BLOCK, load_block(BLOCK).design, layout_dir=F.remove_diode(BLOCK, which), build=False,
                  klayout=False)
    assert not rep["lvs"]["match"] and rep["lvs"]["device_mismatch"], rep["lvs"]["summary"]
    faulty = _pad_rows(rep["pex"], view="extracted")
    v = assert_caught(faulty, row, CORNER)
    assert abs(v) > 10.0, v
    assert_passes(faulty, [other])
