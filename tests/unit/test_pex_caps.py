"""Magic extresist's second copy of the coupling capacitance is removed, and only where it is one.

The case's Magic files are hand-written test inputs in Magic's .ext and .res.ext formats, kept with a .txt
suffix so that no one takes them for extraction output."""
from pathlib import Path

import pytest

from nazap.pex_caps import drop_coupling_copies, spice_value

CASE = Path(__file__).resolve().parents[1] / "cases" / "pex_caps"


def _caps(text: str) -> dict[tuple[str, str], float]:
    out = {}
    for line in text.splitlines():
        t = line.split()
        if t and t[0].startswith("C"):
            out[(t[1], t[2])] = spice_value(t[3])
    return out


def test_duplicate_coupling_removed_and_reported():
    text, report = drop_coupling_copies((CASE / "two_nets.pex.spice").read_text(),
                                        CASE / "two_nets.res.ext.txt", CASE / "two_nets.ext.txt")
    caps = _caps(text)
    assert ("A.n0", "VSS") not in caps                      # the distributed copy is gone
    assert caps[("A", "VSS")] == pytest.approx(0.30e-12)    # 0.35 pF lumped minus A's own 50 fF copy
    assert caps[("A", "B")] == pytest.approx(0.2e-12)       # the coupling itself stays
    assert report["removed_F"]["A"] == pytest.approx(0.2e-12)
    total_A = sum(v for (a, b), v in caps.items() if "A" in (a.split(".")[0], b.split(".")[0]))
    assert total_A == pytest.approx(0.5e-12)                # 300 fF to substrate + 200 fF coupling


def test_net_whose_rnodes_are_not_its_coupling_is_left_alone():
    text, report = drop_coupling_copies((CASE / "two_nets.pex.spice").read_text(),
                                        CASE / "two_nets.res.ext.txt", CASE / "two_nets.ext.txt")
    caps = _caps(text)
    # B's rnodes sum to 120 fF against a coupling of 200 fF: not a copy, kept and reported
    assert caps[("B.n0", "VSS")] == pytest.approx(0.12e-12)
    assert "B" in report["left_unchanged"]
    assert "B" not in report["removed_F"]
