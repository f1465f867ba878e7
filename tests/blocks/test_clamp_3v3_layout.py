"""esd_clamp_3v3 layout: clean sign-off (both opinions), series resistance, and each planted layout fault
caught by the named check (a mis-sized device, a net shorted, a net opened, a spacing cut).

Every layout fault test holds both sides on measured results: the unedited copy (faults.layout.unedited: a fresh
build, the Magic edit step with no operation, sign-off with build=False and no KLayout, the path every faulted
copy takes) signs off clean, and the faulted copy fails the fault's own check with the others as the unedited
copy has them. Each copy is built and signed off once per module."""
from pathlib import Path

import pytest

from faults import layout as F
from nazap.blocks import load_block
from nazap.layout.series_r import budget
from nazap.signoff import layout_row_failures, signoff
from tests.layoutcheck import (GRID_UM, MET1_SPACE_UM, PAST, assert_clean_copy, assert_drc_rule_only,
                               assert_net_count_moved, assert_property_error, layout_fixtures, size_factor)
from tests.conftest import needs_magic, needs_pdk

pytestmark = [needs_magic, needs_pdk]
BLOCK = "esd_clamp_3v3"
# the spec's area row holds the target, the kit's hvclamp's 15,000 µm² (the sign-off's layout-row gate);
# the layout is 5 % over it (docs/unmet.yaml esd-clamp-3v3-area, best figure 15,781 µm²): until it is met the test
# also holds that best figure, so the layout cannot grow unnoticed
AREA_BEST_UM2 = 15_781
# hand analysis §12: series resistance from each pin to the 200 fingers at 1.33 A (source side costs the full I·R)
R_VSS_MAX_OHM = 0.120
R_VDD_MAX_OHM = 0.140
MIS_SIZE = size_factor(-1, PAST)  # the clamp's width × the schematic's, just past netgen's 1 % (narrower: the 28 µm
# finger drawn 1.2 % wider breaks the latch-up rule LU.2, N-diff within 15 µm of a P-tap, besides LVS)
COPIES = {
    "unedited": lambda: F.unedited(BLOCK),
    "mis_size_xmclamp_w": lambda: F.mis_size(BLOCK, "xmclamp", "w", MIS_SIZE),
    "short_gate_vss": lambda: F.short_gate_vss(BLOCK),
    "open_vdd": lambda: F.open_vdd(BLOCK),
    "spacing_cut": lambda: F.spacing_cut(BLOCK, MET1_SPACE_UM - GRID_UM),  # one grid step under the rule
}
design, copies, unedited = layout_fixtures(BLOCK, COPIES)


@pytest.fixture(scope="module")
def clean(design):
    return signoff(BLOCK, design)


def test_unfaulted_layout_signs_off(clean):
    rep = clean
    assert rep["drc"]["count"] == 0, rep["drc"]["rules"]
    assert rep["lvs"]["match"] and not rep["lvs"]["property_errors"], rep["lvs"]["summary"]
    assert rep["lvs"]["pins_match"]
    assert rep["klayout_drc"] is not None and rep["klayout_drc"]["count"] == 0, rep["klayout_drc"]
    assert rep["klayout_lvs"]["match"], rep["klayout_lvs"]["summary"]
    spec = load_block(BLOCK)
    failures, listed = layout_row_failures(spec, rep)
    assert not failures, failures
    if listed:  # over the row's limit: allowed only while the unmet entry lists it, and no larger than its best
        assert spec.row("area").unmet == "esd-clamp-3v3-area" and rep["area_um2"] <= AREA_BEST_UM2 + 1, listed
    assert 5_000 < rep["area_um2"]


def test_series_resistance_within_budget(clean):
    folder = Path(clean["layout"]["folder"])
    sides = budget(folder / f"{BLOCK}.pex.spice", folder / "extfiles" / f"{BLOCK}.res.ext",
                   clean["layout"]["fet_cells_um"], w_um=28.0, vdd_net="VDD3", model="nfet_g5v0d10v5")
    assert sides["VSS"].fingers == sides["VDD3"].fingers == 200
    assert sides["VSS"].r_eff_ohm <= R_VSS_MAX_OHM
    assert sides["VDD3"].r_eff_ohm <= R_VDD_MAX_OHM


def test_unedited_copy_signs_off_clean(unedited):
    assert_clean_copy(unedited)


def test_mis_sized_clamp_is_an_lvs_property_error(unedited, copies):
    assert_property_error(copies("mis_size_xmclamp_w"), assert_clean_copy(unedited), "mclamp", "w", MIS_SIZE)


def test_gate_shorted_to_vss_fails_lvs(unedited, copies):
    assert_net_count_moved(copies("short_gate_vss"), assert_clean_copy(unedited), -1)  # the gate merged into VSS


def test_cut_vdd_strap_fails_lvs(unedited, copies):
    assert_net_count_moved(copies("open_vdd"), assert_clean_copy(unedited), +1)  # VDD3 cut in two


def test_spacing_cut_fails_drc_naming_the_rule(unedited, copies):
    assert_clean_copy(unedited)
    assert_drc_rule_only(copies("spacing_cut"), "met1.2", MET1_SPACE_UM)
