"""esd_clamp_1v8 layout: clean sign-off, and each planted layout fault caught by the named check."""
import pytest

from faults import layout as F
from nazap.blocks import load_block
from nazap.signoff import parse_lvs, signoff
from tests.conftest import needs_magic, needs_pdk

pytestmark = [needs_magic, needs_pdk]
BLOCK = "esd_clamp_1v8"


@pytest.fixture(scope="module")
def design():
    return load_block(BLOCK).design


def _check(folder, design):
    return signoff(BLOCK, design, layout_dir=folder, build=False, klayout=False)


def test_unfaulted_layout_signs_off(design):
    rep = signoff(BLOCK, design)
    assert rep["drc"]["count"] == 0, rep["drc"]["rules"]
    assert rep["lvs"]["match"] and not rep["lvs"]["property_errors"], rep["lvs"]["summary"]
    assert rep["lvs"]["pins_match"]
    if rep["klayout_drc"] is not None:
        assert rep["klayout_drc"]["count"] == 0, rep["klayout_drc"]["rules"]
    assert 5_000 < rep["area_um2"] < 50_000


@pytest.mark.parametrize("cell,key", [("xmclamp", "w"), ("xrdet", "l")])
def test_mis_sized_device_is_an_lvs_property_error(design, cell, key):
    rep = _check(F.mis_size(BLOCK, cell, key, 0.9), design)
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


def test_lvs_parser_reads_failures():
    bad = "Number of devices: 12 **Mismatch**   |Number of devices: 9 **Mismatch**\nNetlists do not match.\n" \
          "Final result: Netlists do not match.\n"
    r = parse_lvs(bad)
    assert not r.match and r.device_mismatch
    good = "Cell pin lists are equivalent.\nFinal result: Circuits match uniquely.\n"
    assert parse_lvs(good).match
    prop = good + "Property errors were found.\n"
    assert not parse_lvs(prop).match and parse_lvs(prop).property_errors
