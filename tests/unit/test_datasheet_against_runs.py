"""A committed datasheet's figures held against runs of the same rows (issue 50; nazap.datasheet.against_runs): the
runs' figures at every corner they ran lie within the datasheet's min and max of that view, the figure at the typical
corner is its typ, each within the printed digits; a Monte Carlo run lies within min and max. Synthetic results from
the committed datasheets' own figures, moved one way at a time: no simulation (CI's own runs are held by
`nazap.short_form`, and by tests/unit/test_shared_case_datasheet_figures.py)."""
import pytest

from nazap import short_form
from nazap.blocks import load_block
from nazap.check import RowResult
from nazap.datasheet import against_runs, verify, worst_corners
from nazap.datasheet.figures import SPAN_COLUMNS
from nazap.spec import fmt
from tests.unit.test_datasheet import _with_cell

TYP = "tt_27C_nom"


def _sheet(block: str, worst: bool = False):
    """The block's spec and its committed datasheet's text; without its 'Worst corners' table unless `worst` (the
    synthetic runs here put a row's min and max at two extreme corners, wherever the table records them)."""
    spec = load_block(block)
    text = (verify.pdk.ROOT / "datasheets" / f"{block}.md").read_text()
    return spec, text if worst else _without_worst_corners(text)


def _without_worst_corners(text: str) -> str:
    lines = text.splitlines()
    if worst_corners.SECTION not in lines:
        return text
    k = lines.index(worst_corners.SECTION)
    end = next((j for j in range(k + 1, len(lines)) if lines[j].startswith("## ")), len(lines))
    return "\n".join(lines[:k] + lines[end:]) + "\n"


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

    monkeypatch.setattr(short_form, "groups", lambda block, view, sheets=None: [("extreme", None)])
    monkeypatch.setattr(short_form, "short_of_rule", lambda block, view, sheets=None: [])
    (tmp_path / "esd_clamp_1v8.md").write_text(text)
    for results, code in (([good], 0), ([bad], 1)):
        monkeypatch.setattr(short_form, "characterize_many", fake(results))
        assert short_form.main(["esd_clamp_1v8", "-q", "--datasheets", str(tmp_path)]) == code
        out = capsys.readouterr().out
        assert ("esd_clamp_1v8.md: row leakage (schematic view): CI measured" in out) == bool(code), out
    monkeypatch.setattr(short_form, "characterize_many", fake([good]))
    assert short_form.main(["esd_clamp_1v8", "-q", "--datasheets", str(tmp_path / "none")]) == 1
    assert "no datasheet to hold the runs against" in capsys.readouterr().out


# ---- the 'Worst corners' table held against the runs at the corners it names (issue 51) ----

def _recorded(block: str, view: str, row_id: str):
    spec, text = _sheet(block, worst=True)
    got, bad = worst_corners.recorded(spec, view, text)
    assert bad == [], bad
    return spec, text, got[row_id]


def _at(spec, row_id: str, values: dict) -> RowResult:
    """A corner row's result with these figures, failing where its limit says."""
    row = spec.row(row_id)
    return RowResult(row, values=values, failures=[c for c, v in values.items() if not row.passes(v)])


@pytest.mark.parametrize("factor,agrees", [(1.0, True), (1.0004, True), (0.999, False), (0.5, False)])
def test_the_recorded_worst_figure_is_the_runs_figure_there(factor, agrees):
    """esd_clamp_3v3's extracted clamped voltage, recorded highest at its corner: CI's figure there within the printed
    digits agrees; lower by 1 part in 10³ (still inside min and max), or halved, is named with the corner."""
    spec, text, w = _recorded("esd_clamp_3v3", "extracted", "clamped_voltage")
    corner, highest = w.highest
    _, typ, _ = _printed(text, spec.row("clamped_voltage"), "extracted")
    rr = _at(spec, "clamped_voltage", {TYP: typ, corner: highest * factor})
    found = against_runs.disagreements(spec, "extracted", [rr], text)
    assert (found == []) == agrees, found
    if not agrees:
        assert any(f"records its highest figure {fmt(highest, 'V')} at {corner}" in d for d in found), found


def test_a_corner_recorded_failing_that_passes_in_the_runs_is_named():
    """esd_clamp_3v3's extracted clamped_voltage_target is recorded failing (> 4.5 V) at a corner: CI's figure
    there passing is named (a datasheet the design has left behind), failing agrees."""
    spec, text, w = _recorded("esd_clamp_3v3", "extracted", "clamped_voltage_target")
    assert w.fails, w
    corner = w.fails[0]
    _, typ, _ = _printed(text, spec.row("clamped_voltage_target"), "extracted")
    recorded_there = w.highest[1] if w.highest[0] == corner else 4.52
    assert against_runs.disagreements(spec, "extracted", [_at(spec, "clamped_voltage_target",
                                                              {TYP: typ, corner: recorded_there})], text) == []
    found = against_runs.disagreements(spec, "extracted", [_at(spec, "clamped_voltage_target",
                                                               {TYP: typ, corner: 4.45})], text)
    assert any(f"records it failing at {corner}" in d for d in found), found


def test_a_corner_recorded_without_result_that_gives_one_is_named():
    """A corner the table records without a result (a stalled run) that now gives a figure: named."""
    spec, text = _sheet("esd_clamp_3v3", worst=True)
    got, _ = worst_corners.recorded(spec, "extracted", text)
    row_id, w = next((r, w) for r, w in got.items() if w.no_result and not spec.row(r).montecarlo)
    lo, typ, hi = _printed(text, spec.row(row_id), "extracted")
    rr = _at(spec, row_id, {TYP: typ, w.no_result[0]: typ})
    found = against_runs.disagreements(spec, "extracted", [rr], text)
    assert any(f"records no result at {w.no_result[0]}" in d for d in found), found


def test_a_monte_carlo_corner_recorded_failing_needs_a_failing_run():
    """flash_adc3's inl_mc is recorded failing at a corner: CI's runs there (the spec's count) with none failing are
    named; with the failing one, they agree."""
    spec, text, w = _recorded("flash_adc3", "schematic", "inl_mc")
    assert w.fails, w
    corner = w.fails[0]
    row = spec.row("inl_mc")
    lo, typ, hi = _printed(text, row, "schematic")
    passing = [typ] * 39 + [row.max * 0.9]
    rr = RowResult(row, mc_values={corner: passing})
    found = against_runs.disagreements(spec, "schematic", [rr], text)
    assert any(f"records a failing Monte Carlo run at {corner}" in d for d in found), found
    failing = RowResult(row, mc_values={corner: [typ] * 39 + [hi]}, failures=[f"{corner} (MC 39/40 pass)"])
    assert against_runs.disagreements(spec, "schematic", [failing], text) == []
