"""Every committed datasheet is what `nazap datasheet <block> --corners all` writes from the spec as it stands (issue
37): every row of the spec with its current limit, its sources' hash, and verdicts that agree with the figures beside
them. No simulation: the committed text is held against the tree. Each kind of staleness is planted in a copy of a
committed datasheet's text and must be refused."""
import re
import shutil

import pytest

from nazap.blocks import load_block
from nazap.datasheet import provenance, verify
from nazap.spec import fmt
from tests.unit.test_datasheet import _with_cell


def test_every_committed_datasheet_is_its_spec_and_the_check():
    found = verify.check_committed()
    assert set(found) >= {"esd_clamp_1v8", "esd_in_1v8", "esd_clamp_3v3", "esd_in_3v3", "flash_adc3", "slope_adc",
                          "pipeline_adc", "scr_stack"}
    bad = {b: p for b, p in found.items() if p}
    assert not bad, "committed datasheets that are not their spec as it stands (`make datasheets`):\n" + "\n".join(
        f"  {b}: {x}" for b, ps in bad.items() for x in ps)


def _committed(block: str):
    spec = load_block(block)
    return spec, (verify.pdk.ROOT / "datasheets" / f"{block}.md").read_text()


def _row_line(text: str, row_id: str) -> str:
    return next(ln for ln in text.splitlines() if ln.startswith(f"| {row_id} | "))


def _strict_row(spec):
    return next(r for r in spec.rows if r.strict and r.max is not None and r.bench is not None
                and not r.montecarlo)


def test_the_clean_text_has_no_problem():
    """The mutations below start from a datasheet the check accepts (so each refusal is the mutation's)."""
    spec, text = _committed("esd_clamp_1v8")
    assert verify.problems(spec, text) == []


# each planted staleness and the reason the check must give for it (not merely some refusal)
MUTATIONS = {
    "row_dropped": "rows of the spec missing: powered_hbm_peak", "row_added": "rows not in the spec: leakage_old",
    "rows_swapped": "rows not in the spec's order", "strict_printed_le": "limit '≤ 1 µA', the spec says '< 1 µA'",
    "limit_eased": "row clamped_voltage: limit", "parameter_old": "row leakage: parameter",
    "pass_past_limit": "pass, but its figures", "fail_inside_limit": "lie inside the limit",
    "fail_not_listed": "not listed under 'Failing rows'", "other_unmet": "verdict 'FAIL (unmet: some-other-entry)'",
    "reported_limit_row": "verdict 'reported'", "old_sources": "made from other sources",
    "no_sources": "records no sha256", "fewer_corners": "header: not 'Corners: all",
    "no_extracted_columns": "no extracted columns", "extracted_note_edited": "extracted columns' note",
}


@pytest.mark.parametrize("mutation", sorted(MUTATIONS))
def test_a_stale_or_inconsistent_datasheet_is_refused(mutation):
    spec, text = _committed("esd_clamp_1v8")
    ids = [r.id for r in spec.rows]
    strict = _strict_row(spec)
    if mutation == "row_dropped":
        bad = text.replace(_row_line(text, "powered_hbm_peak") + "\n", "")
    elif mutation == "row_added":
        line = _row_line(text, "leakage")
        bad = text.replace(line, line + "\n" + line.replace("| leakage |", "| leakage_old |", 1))
    elif mutation == "rows_swapped":
        a, b = _row_line(text, ids[0]), _row_line(text, ids[1])
        bad = text.replace(a, "\0").replace(b, a).replace("\0", b)
    elif mutation == "strict_printed_le":
        bad = _with_cell(text, strict.id, "limit", strict.limit_text().replace("<", "≤"))
    elif mutation == "limit_eased":
        bad = _with_cell(text, "clamped_voltage", "limit", f"≤ {fmt(spec.row('clamped_voltage').max * 1.1, 'V')}")
    elif mutation == "parameter_old":
        bad = _with_cell(text, "leakage", "parameter", "leakage at VDD")
    elif mutation == "pass_past_limit":  # a figure past its limit beside a pass
        r = spec.row("clamped_voltage")
        bad = _with_cell(text, r.id, "max", fmt(r.max * 1.01, r.unit))
    elif mutation == "fail_inside_limit":  # the listed failing row shown failing with every figure inside
        r = spec.row("powered_hbm_peak")
        bad = _with_cell(_with_cell(text, r.id, "max", fmt(r.max * 0.9, r.unit)), r.id, "min", fmt(r.max * 0.8, r.unit))
    elif mutation == "fail_not_listed":  # a row turned to FAIL without its line under 'Failing rows'
        r = spec.row("clamped_voltage")
        bad = _with_cell(_with_cell(text, r.id, "max", fmt(r.max * 1.01, r.unit)), r.id, "result", "**FAIL**")
    elif mutation == "other_unmet":
        r = spec.row("powered_hbm_peak")
        bad = _with_cell(text, r.id, "result", "**FAIL (unmet: some-other-entry)**")
    elif mutation == "reported_limit_row":  # a row that holds a limit shown as merely reported
        bad = _with_cell(text, "powered_hbm_peak", "result", "**reported**")
    elif mutation == "old_sources":
        old = provenance.recorded_fingerprint(text)
        bad = text.replace(old, ("0" if old[0] != "0" else "1") + old[1:])
    elif mutation == "no_sources":
        bad = "\n".join(ln for ln in text.splitlines() if "sha256 of them" not in ln)
    elif mutation == "fewer_corners":
        bad = re.sub(r"Corners: all \(\d+ corners\)", "Corners: extreme (5 corners)", text)
    elif mutation == "no_extracted_columns":
        cols, _ = verify.results_table(text)
        keep = [k for k, c in enumerate(cols) if not c.startswith("ext") and not c.startswith("Δ")]
        lines = text.splitlines()
        start = next(k for k, ln in enumerate(lines) if ln.startswith("| row | parameter |"))
        end = next(k for k in range(start, len(lines)) if not lines[k].startswith("|"))
        for k in range(start, end):  # the results table alone, its cells split as the generator joins them
            cells = lines[k].strip()[1:-1].split(" | " if k != start + 1 else "|")
            lines[k] = "| " + " | ".join(cells[j].strip() for j in keep) + " |"
        bad = "\n".join(lines)
    elif mutation == "extracted_note_edited":
        bad = text.replace(verify.EXTRACTED_NOTE, verify.EXTRACTED_NOTE.replace(
            "both over the corners named above", "at the short-form corners for *ext*"))
    assert bad != text, mutation
    found = verify.problems(spec, bad)
    assert any(MUTATIONS[mutation] in p for p in found), (mutation, found)


def _with_mc_cell(text: str, row: str, corner: str, col: str, cell: str) -> str:
    """The datasheet with one cell of one line of the Monte Carlo table replaced."""
    from nazap.datasheet.table import MC_COLUMNS
    line = next(ln for ln in text.splitlines() if ln.startswith(f"| {row} | {corner} | "))
    cells = [c.strip() for c in line.strip()[1:-1].split(" | ")]
    cells[MC_COLUMNS.index(col)] = cell
    return text.replace(line, "| " + " | ".join(cells) + " |")


# each figure printed against the others as the generator derives them (issue 50), in a copy of the committed
# esd_clamp_1v8 datasheet; none of these changes moves a verdict or a limit.
# one cell changed: (row, column, the cell's new text), and the reason the check must give
CELL_MUTATIONS = {
    "typ_above_max": (("turn_on_time", "typ", "8.286 ns"),
                      "row turn_on_time (schematic view): typ 8.286 ns lies above its own max 6.399 ns"),
    "ext_typ_below_min": (("turn_on_time", "ext typ", "1.5 ns"),
                          "row turn_on_time (extracted view): typ 1.5 ns lies below its own min"),
    "margin_halved": (("leakage", "margin", "354 nA"),
                      "row leakage: margin 354 nA, but its min and max give 708 nA"),
    "margin_one_digit": (("leakage", "margin", "709 nA"),
                         "row leakage: margin 709 nA, but its min and max give 708 nA"),
    "margin_on_reported_row": (("tlp_voltage", "margin", "1 V"),
                               "row tlp_voltage: margin 1 V printed, but the row has no limit"),
    "delta_doubled": (("leakage", "Δ ext − sch", "22.36 nA"),
                      "row leakage: Δ ext − sch 22.36 nA, but its figures differ by 11.2 nA"),
    "delta_two_sided": (("rc_constant", "Δ ext − sch", "-90.26 ns"),
                        "row rc_constant: Δ ext − sch -90.26 ns, but the two views' margins differ by -45.2 ns"),
    "delta_reported_sign": (("tlp_voltage", "Δ ext − sch", "-209.2 mV"),
                            "row tlp_voltage: Δ ext − sch -209.2 mV, but its figures differ by 209 mV"),
    "typ_garbled": (("leakage", "typ", "6x7.8 pA"),
                    "row leakage: cell 'typ' reads '6x7.8 pA', not a figure in A"),
    "margin_garbled": (("leakage", "margin", "7x8 nA"),
                       "row leakage: cell 'margin' reads '7x8 nA'"),
    "reported_max_garbled": (("tlp_voltage", "max", "banana"),
                             "row tlp_voltage: cell 'max' reads 'banana'"),
    "ext_typ_wrong_unit": (("leakage", "ext typ", "668.3 pV"),
                           "row leakage: cell 'ext typ' reads '668.3 pV', not a figure in A"),
    "delta_garbled": (("leakage", "Δ ext − sch", "11.18 nA?"),
                      "row leakage: cell 'Δ ext − sch' reads '11.18 nA?'"),
    "yield_garbled": (("leakage_mc", "MC yield (95 % lower)", "1.000 (0.912); banana"),
                      "row leakage_mc: cell 'MC yield (95 % lower)' reads '1.000 (0.912); banana'"),
    "yield_on_corner_row": (("leakage", "MC yield (95 % lower)", "1.000 (0.912)"),
                            "but the row has no Monte Carlo"),
    "margin_dropped": (("leakage", "margin", "—"),
                       "row leakage: no margin printed"),
    "yield_not_the_table": (("leakage_mc", "MC yield (95 % lower)", "1.000 (0.912); 0.975 (0.868)"),
                            "row leakage_mc: yields 1.000 (0.912); 0.975 (0.868), the Monte Carlo table gives"),
}
# one cell of the Monte Carlo table changed: (row, corner, column, the cell's new text), and the reason
MC_CELL_MUTATIONS = {
    "mc_fewer_runs": (("leakage_mc", "tt_27C_nom", "runs", "20"),
                      "leakage_mc at tt_27C_nom: 20 runs, the spec's Monte Carlo has 40"),
    "mc_worst_halved": (("leakage_mc", "ff_125C_high", "worst", "147.6 nA"),
                        "row leakage_mc: max 295.2 nA, but the worst Monte Carlo run is 147.6 nA"),
    "mc_worst_past_max": (("release_mc", "fs_125C_high", "worst", "414.4 nA"),
                          "Monte Carlo table, row release_mc at fs_125C_high: worst 414.4 nA lies outside"),
    "mc_mean_not_typ": (("leakage_mc", "tt_27C_nom", "mean", "333.4 pA"),
                        "row leakage_mc: typ 666.8 pA, the Monte Carlo mean at tt_27C_nom is 333.4 pA"),
    "mc_cpk_halved": (("release_mc", "fs_125C_high", "Cpk", "42.85"),
                      "release_mc at fs_125C_high: Cpk 42.85, its mean and σ give"),
    "mc_cpk_shown_over_100": (("release_mc_global", "tt_125C_high", "Cpk", "> 100"),
                              "release_mc_global at tt_125C_high: Cpk '> 100', its mean and σ give 27.0"),
    "mc_sigma_garbled": (("leakage_mc", "tt_27C_nom", "σ", "3.675 pA pA"),
                         "leakage_mc at tt_27C_nom: cell 'σ' reads '3.675 pA pA'"),
}
# several cells changed together (a figure and the ones derived from it): the change, and the reason
FIGURE_MUTATIONS = {
    "min_above_max": (lambda t: _with_cell(_with_cell(t, "tlp_voltage", "min", "2.564 V"), "tlp_voltage", "max",
                                           "2.043 V"), "row tlp_voltage (schematic view): min 2.564 V above max"),
    "pass_with_a_failing_run": (lambda t: _with_mc_cell(_with_mc_cell(_with_cell(
        t, "leakage_mc", "MC yield (95 % lower)", "1.000 (0.912); 0.975 (0.868)"), "leakage_mc", "ff_125C_high",
        "yield", "0.975"), "leakage_mc", "ff_125C_high", "95 % lower bound", "0.868"),
        "row leakage_mc: pass with a yield below 1"),
    "mc_bound_wrong": (lambda t: _with_mc_cell(_with_cell(t, "leakage_mc", "MC yield (95 % lower)",
                                                          "1.000 (0.950); 1.000 (0.912)"),
                                               "leakage_mc", "tt_27C_nom", "95 % lower bound", "0.950"),
                       "leakage_mc at tt_27C_nom: 95 % lower bound 0.950, 40 of 40 passing runs give 0.912"),
    "mc_yield_no_count": (lambda t: _with_mc_cell(_with_cell(t, "leakage_mc", "MC yield (95 % lower)",
                                                             "0.990 (0.912); 1.000 (0.912)"),
                                                  "leakage_mc", "tt_27C_nom", "yield", "0.990"),
                          "leakage_mc at tt_27C_nom: yield 0.990 is no count of passing runs out of 40"),
    "mc_line_of_a_corner_row": (lambda t: t.replace(
        next(ln for ln in t.splitlines() if ln.startswith("| leakage_mc | tt_27C_nom |")),
        next(ln for ln in t.splitlines() if ln.startswith("| leakage_mc | tt_27C_nom |")) + "\n"
        + "| leakage | tt_27C_nom | 40 | 1.000 | 0.912 | 666.8 pA | 3.675 pA | 674.2 pA | > 100 |"),
        "Monte Carlo table: 'leakage' is not a Monte Carlo row of the spec"),
    # the 'Worst corners' table (issue 51): each line agrees with the results table beside it
    "worst_figure_halved": (lambda t: t.replace("| leakage | schematic | — | ff_125C_high: 292 nA | — | — |",
                                                "| leakage | schematic | — | ff_125C_high: 146 nA | — | — |"),
                            "row leakage (schematic view), '## Worst corners': highest 146 nA at ff_125C_high, the "
                            "row's max is 292 nA"),
    "worst_side_swapped": (lambda t: t.replace("| leakage | schematic | — | ff_125C_high: 292 nA | — | — |",
                                               "| leakage | schematic | ff_125C_high: 292 nA | — | — | — |"),
                           "no highest corner, though the row has a limit there"),
    "worst_fails_beside_pass": (lambda t: t.replace("| leakage | schematic | — | ff_125C_high: 292 nA | — | — |",
                                                    "| leakage | schematic | — | ff_125C_high: 292 nA | ff_125C_high "
                                                    "| — |"),
                                "row leakage (schematic view), '## Worst corners': fails at ff_125C_high, the "
                                "verdict is pass"),
    "worst_fail_unnamed": (lambda t: t.replace(
        next(ln for ln in t.splitlines() if ln.startswith("| powered_hbm_peak | schematic |")),
        "| powered_hbm_peak | schematic | — | ll_m40C_high: 3.798 V | — | — |"),
        "row powered_hbm_peak (schematic view), '## Worst corners': the verdict is FAIL (unmet: "),
    "worst_line_dropped": (lambda t: t.replace("| hold_gate | schematic | tt_27C_nom: 1 V/V | — | — | — |\n", ""),
                           "row hold_gate (schematic view): no line in '## Worst corners'"),
    "worst_unknown_corner": (lambda t: t.replace("| hold_gate | schematic | tt_27C_nom: 1 V/V | — | — | — |",
                                                 "| hold_gate | schematic | nokit_27C_nom: 1 V/V | — | — | — |"),
                             "row hold_gate (schematic view): '## Worst corners' line unreadable"),
}


@pytest.mark.parametrize("mutation", sorted(CELL_MUTATIONS) + sorted(MC_CELL_MUTATIONS) + sorted(FIGURE_MUTATIONS))
def test_a_figure_that_disagrees_with_the_others_is_refused(mutation):
    """Each figure of a committed datasheet is read and held to the others (nazap.datasheet.figures): a changed or
    unreadable figure is refused, naming the row and the cell (issue 50)."""
    spec, text = _committed("esd_clamp_1v8")
    if mutation in CELL_MUTATIONS:
        (row, col, cell), reason = CELL_MUTATIONS[mutation]
        bad = _with_cell(text, row, col, cell)
    elif mutation in MC_CELL_MUTATIONS:
        (row, corner, col, cell), reason = MC_CELL_MUTATIONS[mutation]
        bad = _with_mc_cell(text, row, corner, col, cell)
    else:
        change, reason = FIGURE_MUTATIONS[mutation]
        bad = change(text)
    assert bad != text, mutation
    found = verify.problems(spec, bad)
    assert any(reason in p for p in found), (mutation, found)


@pytest.mark.parametrize("row,col,within,past", [
    ("leakage", "margin", "708.2 nA", "708.7 nA"),  # max 292 nA: its rounding and the margin's, 0.5 nA in all
    ("leakage", "Δ ext − sch", "11.2 nA", "11.6 nA"),  # 303.2 − 292 nA, each printed to four digits
    ("turn_on_time", "typ", "6.402 ns", "6.41 ns"),  # against max 6.399 ns
])
def test_the_figures_are_held_to_the_printed_digits(row, col, within, past):
    """A figure within the four printed digits of the one its neighbours give passes; one just past, not."""
    spec, text = _committed("esd_clamp_1v8")
    assert verify.problems(spec, _with_cell(text, row, col, within)) == []
    assert any(f"row {row}" in p for p in verify.problems(spec, _with_cell(text, row, col, past)))


def test_a_changed_spec_netlist_or_bench_makes_the_datasheet_stale(tmp_path):
    """The sources' hash moves with the bytes of the spec (a note, a limit), the netlist and a bench template:
    a copy of the block (spec given by path, so its paths resolve in the copy's folder) edited one file at a time."""
    root = verify.pdk.ROOT
    spec = load_block("esd_clamp_1v8")
    rels = [provenance.rel_path(f) for f in provenance.source_files(spec)]
    assert {"specs/esd_clamp_1v8.yaml", "design/esd_clamp_1v8/esd_clamp_1v8.spice", "benches/clamp_leakage.spice.j2",
            "benches/_header.spice.j2"} <= set(rels)
    shutil.copytree(root / "benches", tmp_path / "benches")
    shutil.copytree(root / "design", tmp_path / "design")
    shutil.copy(root / "specs" / "esd_clamp_1v8.yaml", tmp_path / "esd_clamp_1v8.yaml")
    copy = lambda: load_block(str(tmp_path / "esd_clamp_1v8.yaml"))  # noqa: E731
    before = provenance.fingerprint(copy())
    assert provenance.fingerprint(copy()) == before  # the same bytes, the same hash
    for rel in ("esd_clamp_1v8.yaml", "design/esd_clamp_1v8/esd_clamp_1v8.spice", "benches/clamp_leakage.spice.j2",
                "benches/_header.spice.j2"):
        f = tmp_path / rel
        original = f.read_text()
        f.write_text(original + ("\n# one more note\n" if rel.endswith(".yaml") else "\n* one more line\n"))
        assert provenance.fingerprint(copy()) != before, rel
        f.write_text(original)
    assert provenance.fingerprint(copy()) == before


@pytest.mark.parametrize("block,neighbours", [
    ("esd_in_1v8", {"design/flash_adc3/flash_adc3.spice", "design/esd_clamp_1v8/esd_clamp_1v8.spice"}),
    ("esd_in_3v3", {"design/esd_clamp_3v3/esd_clamp_3v3.spice", "design/esd_in_3v3/input_stage_3v3.spice"}),
    ("pipeline_adc", {"design/esd_in_1v8/esd_in_1v8.spice", "src/nazap/post.py", "src/nazap/pipeline.py"}),
])
def test_sources_include_the_neighbours_and_post_processing_the_benches_use(block, neighbours):
    """A neighbour's netlist named in a template (`{{ design_dir }}/flash_adc3/...`), through a bench parameter or
    the template's default for it (`rail_clamp`, default esd_clamp_1v8) or through `neighbour_netlist(...)`, and the
    post-processing of a bench that has one, are sources of the datasheet; a block whose own bench lacks them is not
    stale when they change."""
    rels = {provenance.rel_path(f) for f in provenance.source_files(load_block(block))}
    assert neighbours <= rels, neighbours - rels
    clamp = {provenance.rel_path(f) for f in provenance.source_files(load_block("esd_clamp_3v3"))}
    assert not any(r.startswith("design/esd_in") or r.startswith("src/") for r in clamp), clamp


def test_figures_read_back_as_fmt_writes_them():
    for value, unit in ((2.92e-7, "A"), (-3.254e-10, "A"), (15781.0, "µm²"), (0.9996, "V/V"), (7.449, "bit"),
                        (2.22e-16, "V"), (1.33, "1"), (4.838e3, "µm²")):
        assert verify.parse_figure(fmt(value, unit), unit) == pytest.approx(value, rel=5e-4)
    assert verify.parse_figure("—", "V") is None and verify.parse_figure("failed", "V") is None
    assert verify.parse_figure("3 V", "A") is None
