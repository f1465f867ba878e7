"""Where a row is worst (issue 51; nazap.datasheet.worst_corners): the corner of the figure nearest each of its
limits, the corners where it fails or has no result, written as the datasheet's 'Worst corners' table and read back
by CI's short form. Synthetic rows and results: no simulation."""
import math

import pytest

from nazap.check import RowResult
from nazap.datasheet import worst_corners as wc
from nazap.spec import Row

TYP = "tt_27C_nom"


def _row(**kw) -> Row:
    base = dict(id="r", parameter="p", unit="V", bench="b", measure="m", source="s", brief="—")
    return Row(**{**base, **kw})


VALUES = {TYP: 4.19, "ss_m40C_low": 3.99, "ff_125C_high": 4.21, "fs_125C_nom": 4.552, "ll_27C_nom": 4.0}


def test_a_maximum_is_worst_at_its_highest_figure_a_minimum_at_its_lowest():
    hi = wc.worst_corners(RowResult(_row(max=6.6), values=dict(VALUES)))
    assert hi.highest == ("fs_125C_nom", 4.552) and hi.lowest is None
    lo = wc.worst_corners(RowResult(_row(min=1.0), values=dict(VALUES)))
    assert lo.lowest == ("ss_m40C_low", 3.99) and lo.highest is None
    both = wc.worst_corners(RowResult(_row(min=1.0, max=6.6), values=dict(VALUES)))
    assert (both.lowest[0], both.highest[0]) == ("ss_m40C_low", "fs_125C_nom")
    assert wc.worst_corners(RowResult(_row(report_only=True), values=dict(VALUES))).corners() == set()


def test_of_figures_printed_alike_the_typical_or_an_extreme_corner_is_named():
    """0 V droop everywhere: the typical corner; 4.5520 against 4.5521 (alike in four digits): the extreme set's
    corner before one outside it; 4.552 against 4.56 (not alike): the true extreme."""
    flat = {c: 0.0 for c in ("ss_125C_high", TYP, "ff_125C_high")}
    assert wc.worst_corners(RowResult(_row(max=0.02), values=flat)).highest == (TYP, 0.0)
    alike = {"hh_125C_high": 4.5521, "ff_125C_high": 4.5520, TYP: 4.0}
    assert wc.worst_corners(RowResult(_row(max=6.6), values=alike)).highest[0] == "ff_125C_high"
    apart = {"hh_125C_high": 4.56, "ff_125C_high": 4.552, TYP: 4.0}
    assert wc.worst_corners(RowResult(_row(max=6.6), values=apart)).highest == ("hh_125C_high", 4.56)


def test_failing_and_no_result_corners_are_named_and_a_monte_carlo_row_by_its_worst_run():
    rr = RowResult(_row(max=4.5), values={**VALUES, "sf_m40C_high": math.nan}, failures=["fs_125C_nom"],
                   errors=["sf_m40C_high: 'm' is NaN (the measurement failed)", "sf_m40C_low: not run"])
    w = wc.worst_corners(rr)
    assert w.fails == ["fs_125C_nom"] and w.no_result == ["sf_m40C_high", "sf_m40C_low"]
    assert w.corners() == {"fs_125C_nom", "sf_m40C_high", "sf_m40C_low"}
    mc = RowResult(_row(max=0.5, montecarlo={"runs": 40}), mc_values={TYP: [0.3, 0.44], "ff_125C_high": [0.2, 0.549]},
                   failures=["ff_125C_high (MC 39/40 pass)"])
    w = wc.worst_corners(mc)
    assert w.highest == ("ff_125C_high", 0.549) and w.fails == ["ff_125C_high"]


def _text(lines: list[str]) -> str:
    return f"# x\n\n{wc.SECTION}\n\n{wc.NOTE}\n\n" + "\n".join(lines) + "\n\n## Plots\n"


class _Spec:
    def __init__(self, rows):
        self.rows = rows

    def row(self, row_id):
        return next(r for r in self.rows if r.id == row_id)


def test_the_table_reads_back_as_written():
    rows = [_row(id="vclamp", max=4.5), _row(id="trig", min=0.1, max=6.0, unit="A"), _row(id="rep", report_only=True)]
    results = {"schematic": [RowResult(rows[0], values=dict(VALUES), failures=["fs_125C_nom"]),
                             RowResult(rows[1], values={TYP: 2.5, "ss_m40C_low": 3.7, "fs_125C_nom": 1.9}),
                             RowResult(rows[2], values=dict(VALUES))],
               "extracted": [RowResult(rows[0], values={TYP: 4.0}, errors=["sf_m40C_low: not run"]),
                             RowResult(rows[1], values={TYP: 2.5}), RowResult(rows[2], values={TYP: 1.0})]}
    text = _text(wc.table_lines(results))
    assert "| vclamp | schematic | — | fs_125C_nom: 4.552 V | fs_125C_nom | — |" in text
    spec = _Spec(rows)
    for view, rrs in results.items():
        got, bad = wc.recorded(spec, view, text)
        assert bad == []
        for rr in rrs:
            want = wc.worst_corners(rr)
            assert got[rr.row.id].corners() == want.corners()
            for a, b in ((got[rr.row.id].lowest, want.lowest), (got[rr.row.id].highest, want.highest)):
                assert (a is None) == (b is None) and (a is None or (a[0] == b[0] and math.isclose(a[1], b[1],
                                                                                                  rel_tol=5e-4)))


@pytest.mark.parametrize("change,reason", [
    (lambda t: t.replace(wc.SECTION, "## Other corners"), "no '## Worst corners' section"),
    (lambda t: t.replace("| vclamp | schematic |", "| vclampx | schematic |"), "row vclamp (schematic view): no line"),
    (lambda t: t.replace("fs_125C_nom: 4.552 V", "fs_125C_nom: 4.552 A"), "unreadable"),
    (lambda t: t.replace("| fs_125C_nom | — |", "| nokit_27C_nom | — |"), "unreadable"),
])
def test_an_unrecorded_or_unreadable_row_is_named(change, reason):
    rows = [_row(id="vclamp", max=4.5)]
    text = _text(wc.table_lines({"schematic": [RowResult(rows[0], values=dict(VALUES), failures=["fs_125C_nom"])]}))
    assert wc.recorded(_Spec(rows), "schematic", text)[1] == []
    got, bad = wc.recorded(_Spec(rows), "schematic", change(text))
    assert "vclamp" not in got and len(bad) == 1 and reason in bad[0], bad
