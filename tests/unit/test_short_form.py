"""The CI short form runs every row: costly rows at their argued corners, all others at `extreme`."""
import pytest

from nazap import short_form
from nazap.blocks import load_block
from nazap.unmet import load_unmet


@pytest.mark.parametrize("block,view", [("esd_in_1v8", "extracted"), ("esd_clamp_1v8", "extracted"),
                                        ("esd_in_1v8", "schematic"), ("flash_adc3", "schematic"),
                                        ("esd_clamp_3v3", "schematic"), ("esd_clamp_3v3", "extracted"),
                                        ("esd_in_3v3", "schematic"), ("esd_in_3v3", "extracted")])
def test_every_row_runs_exactly_once(block, view):
    deferred = short_form.DEFERRED.get((block, view), {})
    ids = [r.id for r in load_block(block).rows if r.bench is not None and r.id not in deferred]
    got = []
    for corners, rows in short_form.groups(block, view):
        got += ids if rows is None else rows
        assert corners
    assert sorted(got) == sorted(ids)


def test_unknown_costly_row_is_an_error(monkeypatch):
    monkeypatch.setitem(short_form.COSTLY, ("esd_in_1v8", "extracted"), {"no_such_row": "tt_27C_nom"})
    with pytest.raises(SystemExit):
        short_form.groups("esd_in_1v8", "extracted")


def test_deferred_rows_name_an_unmet_entry():
    """a row left out of a view's CI short form names the docs/unmet.yaml entry that records it"""
    ids = {e.id for e in load_unmet()}
    for (block, view), rows in short_form.DEFERRED.items():
        known = {r.id for r in load_block(block).rows}
        for row, unmet_id in rows.items():
            assert row in known, (block, row)
            assert unmet_id in ids, (block, view, row, unmet_id)


def _ci_targets() -> list[tuple[str, str]]:
    """The (block, view) pairs CI's check-short runs, read from the Makefile."""
    import re
    from tests.conftest import ROOT
    text = (ROOT / "Makefile").read_text()
    blocks = re.search(r"^BLOCKS\s*:=\s*(.*)$", text, re.M).group(1).split()
    laid = re.search(r"^LAYOUT_BLOCKS\s*:=\s*(.*)$", text, re.M).group(1).split()
    return [(b, "schematic") for b in blocks] + [(b, "extracted") for b in laid]


def _unlisted(block: str, view: str) -> list[tuple[str, str]]:
    listed = {**short_form.DEFERRED.get((block, view), {}), **short_form.MC_DEFERRED.get((block, view), {})}
    return [(row, c) for row, c in short_form.left_out(block, view) if row not in listed]


def test_every_monte_carlo_corner_ci_leaves_out_names_an_unmet_entry():
    """CI runs each Monte Carlo row at every corner it holds over, or the omission is on the unmet list."""
    ids = {e.id for e in load_unmet()}
    for block, view in _ci_targets():
        assert not _unlisted(block, view), (block, view, _unlisted(block, view))
    for rows in short_form.MC_DEFERRED.values():
        assert set(rows.values()) <= ids


def test_a_monte_carlo_corner_dropped_from_ci_is_seen(monkeypatch):
    """leakage_mc_global's 125 °C corner left out of esd_clamp_1v8's short form, unlisted: the check sees it."""
    assert ("leakage_mc_global", "tt_125C_high") not in short_form.left_out("esd_clamp_1v8", "schematic")
    costly = dict(short_form.COSTLY[("esd_clamp_1v8", "schematic")])
    costly.pop("leakage_mc_global")
    monkeypatch.setitem(short_form.COSTLY, ("esd_clamp_1v8", "schematic"), costly)
    assert ("leakage_mc_global", "tt_125C_high") in _unlisted("esd_clamp_1v8", "schematic")
