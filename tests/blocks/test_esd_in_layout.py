"""esd_in_1v8 layout: clean sign-off; a protection diode removed from the layout is caught by LVS
(device count) and, on the faulted layout's extracted netlist, by the pad-stress row.

The fault test holds both sides on measured results: the unedited copy (faults.layout.unedited: a fresh build,
the Magic edit step with no operation, sign-off with build=False and no KLayout, the path the faulted copy takes)
signs off clean and its extracted netlist passes pad_pos at the typical corner with a finite figure; the faulted
copy fails LVS on the device count alone and its extracted netlist gives a finite pad_pos past the limit there."""
import math

import pytest

from faults import layout as F
from nazap.corners import TYPICAL
from nazap.signoff import signoff, signoff_failures
from tests.layoutcheck import assert_clean_copy, layout_fixtures
from tests.conftest import needs_magic, needs_ngspice, needs_pdk
from tests.faultcheck import assert_caught, assert_passes, measure

pytestmark = [needs_magic, needs_ngspice, needs_pdk]
BLOCK = "esd_in_1v8"
ROW = "pad_pos"  # +1.33 A into PAD: the highest V(PAD)
CORNERS = "typical"
CORNER = TYPICAL.name
COPIES = {
    "unedited": lambda: F.unedited(BLOCK),
    "remove_dup": lambda: F.remove_diode(BLOCK, "dup"),
}
design, copies, unedited = layout_fixtures(BLOCK, COPIES)


@pytest.fixture(scope="module")
def clean(design):
    return signoff(BLOCK, design)


def _pad(report):
    """pad_pos at the typical corner on a sign-off's extracted netlist (the extracted view's options)."""
    return measure(BLOCK, [ROW], CORNERS, design=report["pex"], view="extracted")


@pytest.fixture(scope="module")
def unedited_pad(unedited):
    return _pad(unedited[1])


def test_unfaulted_layout_signs_off(clean):
    assert clean["drc"]["count"] == 0, clean["drc"]["rules"]
    assert clean["lvs"]["match"] and not clean["lvs"]["property_errors"], clean["lvs"]["summary"]
    assert clean["lvs"]["pins_match"]
    if clean["klayout_drc"] is not None:
        assert clean["klayout_drc"]["count"] == 0, clean["klayout_drc"]["rules"]


def test_extracted_layout_passes_pad_stress(clean):
    results = _pad(clean)
    assert_passes(results, [ROW])
    assert math.isfinite(results[ROW].values[CORNER])


def test_unedited_copy_signs_off_clean_and_passes_pad_stress(unedited, unedited_pad):
    assert_clean_copy(unedited)
    assert_passes(unedited_pad, [ROW])
    assert math.isfinite(unedited_pad[ROW].values[CORNER])


def test_removed_up_diode_fails_lvs_and_pad_stress(unedited, unedited_pad, copies):
    # the unedited copy: clean sign-off, pad_pos measured within its limit at the corner
    ref = assert_clean_copy(unedited)
    assert_passes(unedited_pad, [ROW])
    clean_v = unedited_pad[ROW].values[CORNER]
    assert math.isfinite(clean_v)
    # the faulted copy: netgen LVS fails on the device count alone, one pd2nw diode (the up diode) fewer
    folder, rep = copies("remove_dup")
    lvs = rep["lvs"]
    assert rep["drc"]["count"] == 0, rep["drc"]["rules"]
    assert not lvs["match"] and lvs["device_mismatch"], lvs["summary"]
    assert not (lvs["net_mismatch"] or lvs["property_errors"]), lvs["summary"]
    top = F.netgen_top(folder)  # (netgen's pin table no longer pairs the pins as a result: not asserted)
    layout, schematic = top["devices"]
    assert schematic == ref["devices"][1] and top["nets"] == ref["nets"]
    diode = "sky130_fd_pr__diode_pd2nw_05v5_lvt"
    assert layout == {**schematic, diode: schematic[diode] - 1}, top["devices"]
    # and on its extracted netlist, the same row at the same corner: a finite V(PAD) past the limit
    faulty_v = assert_caught(_pad(rep), ROW, CORNER)
    assert faulty_v > clean_v, (faulty_v, clean_v)
