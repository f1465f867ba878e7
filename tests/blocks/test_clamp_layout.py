"""esd_clamp_1v8 layout: clean sign-off, and each planted layout fault caught by the named check."""
from pathlib import Path

import pytest

from faults import layout as F
from nazap.blocks import load_block
from nazap.klayout_lvs import cdl_for_klayout, parse_lvsdb, run_klayout_lvs
from nazap.layout.series_r import budget, solve_side
from nazap.signoff import parse_lvs, signoff
from tests.conftest import needs_magic, needs_pdk

BLOCK = "esd_clamp_1v8"
AREA_MAX_UM2 = 9_480  # issue 14 §3: the kit's own 1.8 V clamp, 47.9 × 198 µm
# hand analysis §13: series resistance from each pin to the fingers (1.33 A split over the fingers);
# the source side costs the full I·R in clamped voltage, the drain side ≈ 0.18 V/Ω
R_VSS_MAX_OHM = 0.150
R_VDD_MAX_OHM = 0.200


@pytest.fixture(scope="module")
def design():
    return load_block(BLOCK).design


def _check(folder, design):
    return signoff(BLOCK, design, layout_dir=folder, build=False, klayout=False)


@pytest.fixture(scope="module")
def clean(design):
    return signoff(BLOCK, design)


@needs_magic
@needs_pdk
def test_unfaulted_layout_signs_off(clean):
    rep = clean
    assert rep["drc"]["count"] == 0, rep["drc"]["rules"]
    assert rep["lvs"]["match"] and not rep["lvs"]["property_errors"], rep["lvs"]["summary"]
    assert rep["lvs"]["pins_match"]
    if rep["klayout_drc"] is not None:
        assert rep["klayout_drc"]["count"] == 0, rep["klayout_drc"]["rules"]
    assert rep["klayout_lvs"]["match"], rep["klayout_lvs"]["summary"]
    assert 2_000 < rep["area_um2"] <= AREA_MAX_UM2


@needs_magic
@needs_pdk
def test_series_resistance_within_budget(clean):
    folder = Path(clean["layout"]["folder"])
    sides = budget(folder / f"{BLOCK}.pex.spice", folder / "extfiles" / f"{BLOCK}.res.ext",
                   clean["layout"]["fet_cells_um"])
    assert sides["VSS"].fingers == sides["VDD"].fingers == 200
    assert sides["VSS"].r_eff_ohm <= R_VSS_MAX_OHM
    assert sides["VDD"].r_eff_ohm <= R_VDD_MAX_OHM


def test_series_resistance_solver_by_hand():
    """Two fingers behind a shared 0.1 Ω strap, 0.2 Ω and 0.4 Ω each: R_eff = 0.1 + (0.2 + 0.4)/4 = 0.25 Ω."""
    rs = [("VSS", "VSS.n1", 0.1), ("VSS.n1", "VSS.t0", 0.2), ("VSS.n1", "VSS.t1", 0.4)]
    side = solve_side("VSS", rs, ["VSS.t0", "VSS.t1"], {}, [], 1.33)
    assert side.r_eff_ohm == pytest.approx(0.25, rel=1e-9)
    assert sum(side.classes.values()) == pytest.approx(0.25, rel=1e-9)


@needs_magic
@needs_pdk
@pytest.mark.parametrize("cell,key", [("xmclamp", "w"), ("xrdet", "l")])
def test_mis_sized_device_is_an_lvs_property_error(design, cell, key):
    rep = _check(F.mis_size(BLOCK, cell, key, 0.9), design)
    assert not rep["lvs"]["match"] and rep["lvs"]["property_errors"]
    assert rep["drc"]["count"] == 0  # the layout itself is legal


@needs_magic
@needs_pdk
def test_gate_shorted_to_vss_fails_lvs(design):
    rep = _check(F.short_gate_vss(BLOCK), design)
    assert not rep["lvs"]["match"] and rep["lvs"]["net_mismatch"]


@needs_magic
@needs_pdk
def test_cut_vdd_strap_fails_lvs(design):
    rep = _check(F.open_vdd(BLOCK), design)
    assert not rep["lvs"]["match"]


@needs_magic
@needs_pdk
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


@needs_magic
@needs_pdk
@pytest.mark.parametrize("fault", ["short_gate_vss", "mis_size_xmclamp"])
def test_klayout_lvs_catches_layout_faults(design, fault):
    folder = F.short_gate_vss(BLOCK) if fault == "short_gate_vss" else F.mis_size(BLOCK, "xmclamp", "w", 0.9)
    assert not run_klayout_lvs(folder, BLOCK, design).match


def test_klayout_schematic_is_written_as_si_elements():
    net = (".subckt b A K VSS\n"
           "XM1 A G VSS VSS sky130_fd_pr__nfet_01v8 w=2000 l=0.18 nf=200 ad=290\n"
           "XR1 A K VSS sky130_fd_pr__res_xhigh_po_0p35 l=50\n"
           "XC1 K VSS sky130_fd_pr__cap_mim_m3_1 w=30 l=30\n"
           "XD1 VSS A sky130_fd_pr__diode_pw2nd_05v5_nvt area=400 perim=1040\n"
           "XD2 A K sky130_fd_pr__diode_pd2nw_05v5_lvt area=16 perim=46.4\n.ends b\n")
    lines = cdl_for_klayout(net).splitlines()
    assert lines[1] == "MM1 A G VSS VSS sky130_fd_pr__nfet_01v8 L=0.18u W=2000u"
    assert lines[2] == "RR1 A K VSS sky130_fd_pr__res_xhigh_po_0p35 L=50u W=0.35u"
    assert lines[3] == "CC1 K VSS sky130_fd_pr__model__cap_mim A=900p P=120u"
    assert lines[4] == "DD1 A VSS sky130_fd_pr__diode_pw2nd_05v5_nvt A=400p P=1040u"  # diffusion first
    assert lines[5] == "DD2 A K sky130_fd_pr__diode_pd2nw_05v5_lvt A=16p P=46.4u"


def test_klayout_lvsdb_parser_reads_failures():
    good = "J(\n)\nZ(\n X(top TOP 1\n  Z(\n   N(1 2 1)\n   D(3 4 1)\n  )\n )\n)\n"
    assert parse_lvsdb(good, "top").match
    bad = "J(\n)\nZ(\n X(top TOP 0\n  L(\n   M(E B('Net a is not matching'))\n  )\n  Z(\n" \
          "   N(1 () 0)\n   D(() 4 0)\n  )\n )\n)\n"
    r = parse_lvsdb(bad, "top")
    assert not r.match and r.nets_unmatched == 1 and r.devices_unmatched == 1
    assert "not matching" in r.summary
