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
