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
