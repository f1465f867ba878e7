"""KLayout LVS's schematic: a serpentine resistor gets the length KLayout's deck measures (one width per bend more
than Magic's count, which the design netlists carry)."""
from nazap.klayout_lvs import cdl_for_klayout, serpentine_bends

NETLIST = """.subckt t VDD VSS
XRdet VDD ndet VSS sky130_fd_pr__res_xhigh_po_0p35 l=43
XRtim VDD ntim VSS sky130_fd_pr__res_xhigh_po_0p35 l=872.93
.ends t
"""
PRIMS = """nazap_xrdet sky130_fd_pr__res_xhigh_po_0p35 l 43.0 guard 1
nazap_xrtim sky130_fd_pr__res_xhigh_po_0p35 l 39.5 nx 22 snake 1 guard 1
nazap_xcdet sky130_fd_pr__cap_mim_m3_1 w 30.0 l 30.0
"""


def test_serpentine_bends_from_the_primitive_list(tmp_path):
    (tmp_path / "prims.txt").write_text(PRIMS)
    assert serpentine_bends(tmp_path / "prims.txt") == {"XRTIM": 21}
    assert serpentine_bends(tmp_path / "missing.txt") == {}


def test_serpentine_length_as_klayout_measures_it(tmp_path):
    (tmp_path / "prims.txt").write_text(PRIMS)
    lines = cdl_for_klayout(NETLIST, serpentine_bends(tmp_path / "prims.txt")).splitlines()
    # measured: Magic extracts the 22-stripe serpentine as 872.93 um, KLayout as 880.28 um (21 bends x 0.35 um)
    assert "RRtim VDD ntim VSS sky130_fd_pr__res_xhigh_po_0p35 L=880.28u W=0.35u" in lines
    assert "RRdet VDD ndet VSS sky130_fd_pr__res_xhigh_po_0p35 L=43u W=0.35u" in lines
    # without the primitive list the length stays the schematic's
    assert "L=872.93u" in cdl_for_klayout(NETLIST)
