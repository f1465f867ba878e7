"""Extracted devices take the schematic's names (fingers as <name>_F<k>), and a bench finds a
schematic device's instances on either view."""
from pathlib import Path

import pytest

from nazap.bench import finger_lookup
from nazap.errors import NazapError
from nazap.signoff import name_like_schematic, port_order_fault, subckt_ports

CASES = Path(__file__).parent.parent / "cases" / "netlists"
EXTRACTED = CASES / "fingered_extracted.spice"
SCHEMATIC = CASES / "fingered_schematic.spice"


def _named(tmp_path):
    sch = SCHEMATIC.read_text()
    out = tmp_path / "named.spice"
    out.write_text(name_like_schematic(EXTRACTED.read_text(), sch))
    return out


def test_fingers_named_after_the_schematic_device(tmp_path):
    text = _named(tmp_path).read_text()
    heads = [ln.split()[0] for ln in text.splitlines() if ln.startswith("X")]
    assert sorted(heads) == ["XDUP_F0", "XDUP_F1", "XDUP_F2", "XRS"]
    # the ports stay in the layout's order (the extracted view connects as the layout does): LVS names the difference
    assert ".subckt prot PAD VDD CORE" in text
    assert port_order_fault(subckt_ports(text, "prot"), subckt_ports(SCHEMATIC.read_text(), "prot")) == \
        "port order differs: layout (PAD VDD CORE), schematic (PAD CORE VDD)"


def test_lookup_finds_fingers_on_the_extracted_view_and_the_device_on_the_schematic(tmp_path):
    assert finger_lookup(_named(tmp_path), "prot")("XDUP") == ["xdup_f0", "xdup_f1", "xdup_f2"]
    assert finger_lookup(SCHEMATIC, "prot")("xdup") == ["xdup"]
    assert finger_lookup(_named(tmp_path), "prot")("xrs") == ["xrs"]


def test_lookup_of_a_missing_device_is_an_error():
    with pytest.raises(NazapError, match="no device xddn"):
        finger_lookup(SCHEMATIC, "prot")("XDDN")


CLAMP_SCH = CASES / "clamp_schematic.spice"
CLAMP_EXT = CASES / "clamp_extracted.spice"


def test_every_finger_is_named_in_either_orientation(tmp_path):
    """Defect 8 of issue 12: fingers drawn with source and drain swapped kept Magic's X<n> names, so a
    bench probing the clamp FET on the extracted view saw half of it (100 of 200 fingers)."""
    sch = CLAMP_SCH.read_text()
    out = tmp_path / "clamp.spice"
    out.write_text(name_like_schematic(CLAMP_EXT.read_text(), sch))
    heads = sorted(ln.split()[0] for ln in out.read_text().splitlines() if ln.startswith("X"))
    assert heads == ["XMclamp_F0", "XMclamp_F1", "XMclamp_F2", "XMclamp_F3",
                     "XN3_F0", "XN3_F1", "XN3_F2", "XN3_F3", "XRdet"]
    assert finger_lookup(out, "clampcase")("XMclamp") == [f"xmclamp_f{k}" for k in range(4)]
    assert ".subckt clampcase VSS VDD" in out.read_text()  # the layout's order, kept


def test_diodes_keep_their_polarity():
    """A diode with anode and cathode swapped is another device, not a finger (the up- and down-diodes
    of the input protection share their nets)."""
    sch = ".subckt p PAD VDD\nXDUP PAD VDD sky130_fd_pr__diode_pd2nw_05v5 area=8 perim=18\n.ends\n"
    ext = ".subckt p PAD VDD\nX0 VDD PAD sky130_fd_pr__diode_pd2nw_05v5 area=8 perim=18\n.ends\n"
    assert name_like_schematic(ext, sch).splitlines()[1].startswith("X0 ")
