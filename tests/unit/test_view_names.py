"""Extracted devices take the schematic's names (fingers as <name>_F<k>), and a bench finds a
schematic device's instances on either view."""
from pathlib import Path

import pytest

from nazap.bench import finger_lookup
from nazap.errors import NazapError
from nazap.signoff import name_like_schematic, ports_like_schematic

CASES = Path(__file__).parent.parent / "cases" / "netlists"
EXTRACTED = CASES / "fingered_extracted.spice"
SCHEMATIC = CASES / "fingered_schematic.spice"


def _named(tmp_path):
    sch = SCHEMATIC.read_text()
    out = tmp_path / "named.spice"
    out.write_text(ports_like_schematic(name_like_schematic(EXTRACTED.read_text(), sch), sch))
    return out


def test_fingers_named_after_the_schematic_device(tmp_path):
    text = _named(tmp_path).read_text()
    heads = [ln.split()[0] for ln in text.splitlines() if ln.startswith("X")]
    assert sorted(heads) == ["XDUP_F0", "XDUP_F1", "XDUP_F2", "XRS"]
    assert ".subckt prot PAD CORE VDD" in text


def test_lookup_finds_fingers_on_the_extracted_view_and_the_device_on_the_schematic(tmp_path):
    assert finger_lookup(_named(tmp_path), "prot")("XDUP") == ["xdup_f0", "xdup_f1", "xdup_f2"]
    assert finger_lookup(SCHEMATIC, "prot")("xdup") == ["xdup"]
    assert finger_lookup(_named(tmp_path), "prot")("xrs") == ["xrs"]


def test_lookup_of_a_missing_device_is_an_error():
    with pytest.raises(NazapError, match="no device xddn"):
        finger_lookup(SCHEMATIC, "prot")("XDDN")
