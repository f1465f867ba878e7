"""esd_clamp_1v8 layout: clean sign-off, and each planted layout fault caught by the named check.

Every layout fault test holds both sides on measured results: the unedited copy (faults.layout.unedited: a fresh
build, the Magic edit step with no operation, sign-off with build=False and no KLayout, the path every faulted
copy takes) signs off clean, and the faulted copy fails the fault's own check with the others as the unedited
copy has them. Each copy is built and signed off once per module."""
import re
from pathlib import Path

import pytest

from faults import layout as F
from nazap.klayout_lvs import cdl_for_klayout, parse_lvsdb, run_klayout_lvs
from nazap.layout.build import netlist_devices
from nazap.layout.series_r import budget, solve_side
from nazap.signoff import parse_lvs, signoff
from tests.layoutcheck import (GRID_UM, INSIDE, MET1_SPACE_UM, PAST, SIZE_TOLERANCE, assert_clean_copy,
                               assert_drc_rule_only, assert_net_count_moved, assert_property_error, layout_fixtures,
                               netgen_tolerance, size_factor)
from tests.conftest import needs_magic, needs_pdk

BLOCK = "esd_clamp_1v8"
AREA_MAX_UM2 = 9_480  # issue 14 §3: the kit's own 1.8 V clamp, 47.9 × 198 µm
# hand analysis §13: series resistance from each pin to the fingers (1.33 A split over the fingers);
# the source side costs the full I·R in clamped voltage, the drain side ≈ 0.18 V/Ω
R_VSS_MAX_OHM = 0.150
R_VDD_MAX_OHM = 0.200
# the mis-sized primitives (cell, parameter) and the side each is drawn just inside the netgen setup's tolerance on
# (size_factor(side, INSIDE)); each is also drawn just past it on either side (size_factor(±1, PAST))
SIZED = {("xmclamp", "w"): -1, ("xrdet", "l"): +1}


def _mis_sized(cell: str, key: str, factor: float):
    return lambda: F.mis_size(BLOCK, cell, key, factor)


COPIES = {
    "unedited": lambda: F.unedited(BLOCK),
    **{f"past_{cell}_{key}_{side:+d}": _mis_sized(cell, key, size_factor(side, PAST))
       for cell, key in SIZED for side in (+1, -1)},
    **{f"inside_{cell}_{key}": _mis_sized(cell, key, size_factor(side, INSIDE))
       for (cell, key), side in SIZED.items()},
    "short_gate_vss": lambda: F.short_gate_vss(BLOCK),
    "open_vdd": lambda: F.open_vdd(BLOCK),
    "spacing_cut": lambda: F.spacing_cut(BLOCK, MET1_SPACE_UM - GRID_UM),  # one grid step under the rule
    "spacing_at_rule": lambda: F.spacing_cut(BLOCK, MET1_SPACE_UM),
}
design, copies, unedited = layout_fixtures(BLOCK, COPIES)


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
def test_unedited_copy_signs_off_clean(unedited):
    assert_clean_copy(unedited)


@needs_pdk
def test_the_size_tolerance_is_the_pdk_netgen_setups(design):
    devices = {name.lower(): dev for name, dev in netlist_devices(design).items()}
    for cell, key in SIZED:
        assert netgen_tolerance(devices[cell]["model"])[key] == SIZE_TOLERANCE, devices[cell]["model"]


@needs_magic
@needs_pdk
@pytest.mark.parametrize("side", [+1, -1])
@pytest.mark.parametrize("cell,key", sorted(SIZED))
def test_device_drawn_just_past_the_tolerance_is_an_lvs_property_error(unedited, copies, cell, key, side):
    assert_property_error(copies(f"past_{cell}_{key}_{side:+d}"), assert_clean_copy(unedited), cell[1:], key,
                          size_factor(side, PAST))


@needs_magic
@needs_pdk
@pytest.mark.parametrize("cell,key", sorted(SIZED))
def test_device_drawn_just_inside_the_tolerance_passes_netgen(copies, cell, key):
    """The other side of the edge: netgen matches (KLayout, which compares sizes exactly, is held to fail such a
    size in tests/blocks/test_lvs_gate_edges.py)."""
    assert_clean_copy(copies(f"inside_{cell}_{key}"))


@needs_magic
@needs_pdk
def test_gate_shorted_to_vss_fails_lvs(unedited, copies):
    assert_net_count_moved(copies("short_gate_vss"), assert_clean_copy(unedited), -1)  # the gate merged into VSS


@needs_magic
@needs_pdk
def test_cut_vdd_strap_fails_lvs(unedited, copies):
    assert_net_count_moved(copies("open_vdd"), assert_clean_copy(unedited), +1)  # VDD cut in two


@needs_magic
@needs_pdk
def test_spacing_just_under_the_rule_fails_drc_naming_the_rule(unedited, copies):
    assert_clean_copy(unedited)
    assert_drc_rule_only(copies("spacing_cut"), "met1.2", MET1_SPACE_UM)
    assert_clean_copy(copies("spacing_at_rule"))  # the same shape at the rule's distance is legal


def test_lvs_parser_reads_failures():
    bad = "Number of devices: 12 **Mismatch**   |Number of devices: 9 **Mismatch**\nNetlists do not match.\n" \
          "Final result: Netlists do not match.\n"
    r = parse_lvs(bad)
    assert not r.match and r.device_mismatch
    good = "Cell pin lists are equivalent.\nFinal result: Circuits match uniquely.\n"
    assert parse_lvs(good).match
    prop = good + "Property errors were found.\n"
    assert not parse_lvs(prop).match and parse_lvs(prop).property_errors


@pytest.fixture(scope="module")
def klayout_unedited(design, unedited):
    return run_klayout_lvs(unedited[0], BLOCK, design)


@needs_magic
@needs_pdk
@pytest.mark.parametrize("fault", ["short_gate_vss", "past_xmclamp_w_-1"])
def test_klayout_lvs_catches_layout_faults(design, copies, klayout_unedited, fault):
    ref = klayout_unedited  # the unedited copy: KLayout LVS matches, nothing unmatched
    assert ref.match, ref.summary
    assert ref.nets_unmatched == ref.devices_unmatched == ref.pins_unmatched == ref.property_errors == 0
    r = run_klayout_lvs(copies(fault)[0], BLOCK, design)
    assert not r.match
    if fault == "short_gate_vss":
        assert r.nets_unmatched > 0 and r.property_errors == 0, r.summary
    else:  # every device and pin paired, one device's W just out of tolerance: layout = factor × reference
        # (KLayout then leaves the nets on that device's terminals unpaired as well: not asserted)
        assert r.property_errors == 1 and r.devices_unmatched == r.pins_unmatched == 0, r.summary
        m = re.search(r"MCLAMP: parameters differ: W ([0-9.]+) \(layout\) vs ([0-9.]+) \(reference\)", r.summary)
        assert m and float(m.group(1)) / float(m.group(2)) == pytest.approx(size_factor(-1, PAST), rel=5e-4), \
            r.summary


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
