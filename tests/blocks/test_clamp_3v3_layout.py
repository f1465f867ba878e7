"""esd_clamp_3v3 layout: clean sign-off (both opinions), series resistance, and each planted layout fault
caught by the named check (a mis-sized device, a net shorted, a net opened, a spacing cut)."""
from pathlib import Path

import pytest

from faults import layout as F
from nazap.blocks import load_block
from nazap.layout.series_r import budget
from nazap.signoff import layout_row_failures, signoff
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


@pytest.fixture(scope="module")
def design():
    return load_block(BLOCK).design


@pytest.fixture(scope="module")
def clean(design):
    return signoff(BLOCK, design)


def _check(folder, design):
    return signoff(BLOCK, design, layout_dir=folder, build=False, klayout=False)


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


def test_mis_sized_clamp_is_an_lvs_property_error(design):
    rep = _check(F.mis_size(BLOCK, "xmclamp", "w", 0.9), design)
    assert not rep["lvs"]["match"] and rep["lvs"]["property_errors"]
    assert rep["drc"]["count"] == 0  # the layout itself is legal


def test_gate_shorted_to_vss_fails_lvs(design):
    rep = _check(F.short_gate_vss(BLOCK), design)
    assert not rep["lvs"]["match"] and rep["lvs"]["net_mismatch"]


def test_cut_vdd_strap_fails_lvs(design):
    rep = _check(F.open_vdd(BLOCK), design)
    assert not rep["lvs"]["match"]


def test_spacing_cut_fails_drc_naming_the_rule(design):
    rep = _check(F.spacing_cut(BLOCK), design)
    assert rep["drc"]["count"] > 0
    assert any("met1.2" in rule for rule in rep["drc"]["rules"])
