"""The CI short form runs every row: costly rows at their argued corners, all others at `extreme`."""
import pytest

from nazap import short_form
from nazap.blocks import load_block


@pytest.mark.parametrize("block,view", [("esd_in_1v8", "extracted"), ("esd_clamp_1v8", "extracted"),
                                        ("esd_in_1v8", "schematic"), ("flash_adc3", "schematic")])
def test_every_row_runs_exactly_once(block, view):
    ids = [r.id for r in load_block(block).rows if r.bench is not None]
    got = []
    for corners, rows in short_form.groups(block, view):
        got += ids if rows is None else rows
        assert corners
    assert sorted(got) == sorted(ids)


def test_unknown_costly_row_is_an_error(monkeypatch):
    monkeypatch.setitem(short_form.COSTLY, ("esd_in_1v8", "extracted"), {"no_such_row": "tt_27C_nom"})
    with pytest.raises(SystemExit):
        short_form.groups("esd_in_1v8", "extracted")
