"""A committed datasheet's figures held against runs of the same rows (issue 50; nazap.datasheet.against_runs): the
runs' figures at every corner they ran lie within the datasheet's min and max of that view, the figure at the typical
corner is its typ, each within the printed digits; a Monte Carlo run lies within min and max. Synthetic results from
the committed datasheets' own figures, moved one way at a time: no simulation (CI's own runs are held by
`nazap.short_form`, and by tests/unit/test_shared_case_datasheet_figures.py)."""
import pytest

from nazap import short_form
from nazap.blocks import load_block
from nazap.check import RowResult
from nazap.datasheet import against_runs, verify
from nazap.datasheet.figures import SPAN_COLUMNS
from nazap.spec import fmt
from tests.unit.test_datasheet import _with_cell

TYP = "tt_27C_nom"


def _sheet(block: str):
    spec = load_block(block)
    return spec, (verify.pdk.ROOT / "datasheets" / f"{block}.md").read_text()


def _cells(text: str, row: str) -> dict:
    return {r["row"]: r for r in verify.results_table(text)[1]}[row]


def _printed(text: str, row, view: str) -> tuple[float, float, float]:
    cells = _cells(text, row.id)
    return tuple(verify.parse_figure(cells[c], row.unit) for c in SPAN_COLUMNS[view])


def _corner_result(spec, row_id: str, text: str, view: str, **move) -> RowResult:
    """A corner row's result as the datasheet prints it (typ at the typical corner, min and max at two extreme
    corners), with any of 'min', 'typ', 'max' replaced by the value given."""
    row = spec.row(row_id)
    lo, typ, hi = _printed(text, row, view)
    vals = {"ss_m40C_low": lo, TYP: typ, "ff_125C_high": hi}
    names = {"min": "ss_m40C_low", "typ": TYP, "max": "ff_125C_high"}
    for side, v in move.items():
        vals[names[side]] = v
    return RowResult(row, values=vals)


@pytest.mark.parametrize("view", ["schematic", "extracted"])
def test_runs_that_are_the_datasheet_agree(view):
    spec, text = _sheet("esd_clamp_1v8")
    results = [_corner_result(spec, r, text, view) for r in ("leakage", "turn_on_time", "rc_constant", "tlp_voltage")]
    assert against_runs.disagreements(spec, view, results, text) == []


@pytest.mark.parametrize("view", ["schematic", "extracted"])
@pytest.mark.parametrize("side,factor,reason", [
    ("max", 1.001, "above the datasheet's max"),  # past the printed digits (5e-4)
    ("min", 0.999, "below the datasheet's min"),
    ("typ", 1.001, "the datasheet's typ is"),
    ("typ", 0.999, "the datasheet's typ is"),
    ("max", 2.0, "above the datasheet's max"),  # the leakage max halved in the datasheet (the case's first patch)
    ("typ", 0.5, "the datasheet's typ is"),  # the turn-on typ doubled (its second)
])
def test_a_run_past_the_datasheets_columns_is_named(view, side, factor, reason):
    spec, text = _sheet("esd_clamp_1v8")
    row = spec.row("leakage")
    lo, typ, hi = _printed(text, row, view)
    v = {"min": lo, "typ": typ, "max": hi}[side] * factor
    found = against_runs.disagreements(spec, view, [_corner_result(spec, "leakage", text, view, **{side: v})], text)
    corner = {"min": "ss_m40C_low", "typ": TYP, "max": "ff_125C_high"}[side]
    assert len(found) == 1 and found[0].startswith(f"row leakage ({view} view): ") and reason in found[0] \
        and corner in found[0] and fmt(v, "A") in found[0], found


@pytest.mark.parametrize("side,factor", [("max", 1.0004), ("min", 0.9996), ("typ", 1.0004), ("typ", 0.9996)])
def test_a_run_within_the_printed_digits_agrees(side, factor):
    spec, text = _sheet("esd_clamp_1v8")
    row = spec.row("turn_on_time")
    lo, typ, hi = _printed(text, row, "schematic")
    v = {"min": lo, "typ": typ, "max": hi}[side] * factor
    assert against_runs.disagreements(spec, "schematic", [_corner_result(spec, row.id, text, "schematic",
                                                                         **{side: v})], text) == []


def test_a_run_inside_min_and_max_but_not_the_typ_is_held_only_at_the_typical_corner():
    """A figure between min and max at an extreme corner agrees; the same figure at the typical corner does not."""
    spec, text = _sheet("esd_clamp_1v8")
    row = spec.row("turn_on_time")
    lo, typ, hi = _printed(text, row, "schematic")
    mid = (typ + hi) / 2
    rr = RowResult(row, values={"ss_m40C_low": lo, TYP: typ, "ff_125C_high": hi, "hh_27C_nom": mid})
    assert against_runs.disagreements(spec, "schematic", [rr], text) == []
    rr.values[TYP] = mid
    assert "the datasheet's typ is" in " ".join(against_runs.disagreements(spec, "schematic", [rr], text))


def test_the_views_are_not_swapped():
    """The extracted runs are held against the ext columns: the schematic's figures, given as extracted runs of
    esd_in_1v8's pad capacitance (an extraction that lost its capacitors), disagree, naming the typ."""
    spec, text = _sheet("esd_in_1v8")
    sch = _corner_result(spec, "pad_cap", text, "schematic")
    assert against_runs.disagreements(spec, "schematic", [sch], text) == []
    found = against_runs.disagreements(spec, "extracted", [sch], text)
    assert any("row pad_cap (extracted view)" in d and "the datasheet's typ is 1.493 pF" in d for d in found), found


def test_monte_carlo_runs_lie_within_min_and_max():
    spec, text = _sheet("esd_clamp_1v8")
    row = spec.row("leakage_mc")
    lo, _, hi = _printed(text, row, "schematic")
    runs = [lo, hi, (lo + hi) / 2]
    ok = RowResult(row, mc_values={TYP: runs[:1], "ff_125C_high": runs[1:]})
    assert against_runs.disagreements(spec, "schematic", [ok], text) == []
    past = RowResult(row, mc_values={TYP: runs[:1], "ff_125C_high": runs[1:] + [hi * 1.01]})
    found = against_runs.disagreements(spec, "schematic", [past], text)
    assert len(found) == 1 and "a Monte Carlo run measured" in found[0] and "ff_125C_high" in found[0], found
    # the mean of CI's shorter Monte Carlo is not the datasheet's typ: not compared
    shifted = RowResult(row, mc_values={TYP: [lo * 1.2], "ff_125C_high": runs[1:]})
    assert against_runs.disagreements(spec, "schematic", [shifted], text) == []


def test_a_missing_or_unreadable_figure_where_the_runs_measured_one_disagrees():
    spec, text = _sheet("esd_clamp_1v8")
    rr = _corner_result(spec, "leakage", text, "schematic")
    assert "prints no min or max" in " ".join(against_runs.disagreements(
        spec, "schematic", [rr], _with_cell(text, "leakage", "max", "—")))
    assert "prints no typ" in " ".join(against_runs.disagreements(
        spec, "schematic", [rr], _with_cell(text, "leakage", "typ", "—")))
    assert "'6x7.8 pA' unreadable" in " ".join(against_runs.disagreements(
        spec, "schematic", [rr], _with_cell(text, "leakage", "typ", "6x7.8 pA")))
    no_row = text.replace(next(ln for ln in text.splitlines() if ln.startswith("| leakage | ")) + "\n", "")
    assert "no readable line" in " ".join(against_runs.disagreements(spec, "schematic", [rr], no_row))


def test_runs_without_a_figure_and_shortened_benches_are_not_compared():
    spec, text = _sheet("esd_clamp_1v8")
    row = spec.row("leakage")
    failed = RowResult(row, values={TYP: float("nan")}, errors=[f"{TYP}: 'leak' is NaN"])
    assert against_runs.disagreements(spec, "schematic", [failed], text) == []
    far = _corner_result(spec, "leakage", text, "schematic", max=1e-3)
    assert against_runs.disagreements(spec, "schematic", [far], text, shortened=[row.bench]) == []
    assert against_runs.disagreements(spec, "schematic", [far], text, shortened=["another_bench"]) != []


def test_the_short_form_fails_naming_the_row_when_the_datasheet_disagrees(monkeypatch, capsys, tmp_path):
    """`nazap.short_form` holds each target's results against the datasheets (`--datasheets`, default the committed
    ones) and exits 1 naming the row; with the datasheet as it is, the same results pass."""
    spec, text = _sheet("esd_clamp_1v8")
    good = _corner_result(spec, "leakage", text, "schematic")
    bad = _corner_result(spec, "leakage", text, "schematic", max=good.values["ff_125C_high"] * 2)

    def fake(results):
        def characterize_many(queue, *a, **k):
            return [(queue[0], None, results)]
        return characterize_many

    monkeypatch.setattr(short_form, "groups", lambda block, view: [("extreme", None)])
    monkeypatch.setattr(short_form, "short_of_rule", lambda block, view: [])
    (tmp_path / "esd_clamp_1v8.md").write_text(text)
    for results, code in (([good], 0), ([bad], 1)):
        monkeypatch.setattr(short_form, "characterize_many", fake(results))
        assert short_form.main(["esd_clamp_1v8", "-q", "--datasheets", str(tmp_path)]) == code
        out = capsys.readouterr().out
        assert ("esd_clamp_1v8.md: row leakage (schematic view): CI measured" in out) == bool(code), out
    monkeypatch.setattr(short_form, "characterize_many", fake([good]))
    assert short_form.main(["esd_clamp_1v8", "-q", "--datasheets", str(tmp_path / "none")]) == 1
    assert "no datasheet to hold the runs against" in capsys.readouterr().out
