"""The CI short form runs every row on every view: costly rows at their argued corners, all others at `extreme`,
each at the typical corner and two extreme corners of its own set at least (the rule, issue 38)."""
import pytest

from nazap import short_form
from nazap.blocks import load_block
from nazap.corners import corner_set
from nazap.unmet import load_unmet


@pytest.mark.parametrize("block,view", [("esd_in_1v8", "extracted"), ("esd_clamp_1v8", "extracted"),
                                        ("esd_in_1v8", "schematic"), ("flash_adc3", "schematic"),
                                        ("esd_clamp_3v3", "schematic"), ("esd_clamp_3v3", "extracted"),
                                        ("esd_in_3v3", "schematic"), ("esd_in_3v3", "extracted"),
                                        ("pipeline_adc", "schematic")])
def test_every_row_runs_exactly_once(block, view):
    ids = [r.id for r in load_block(block).rows if r.bench is not None]
    got = []
    groups = short_form.groups(block, view)
    for corners, rows in groups:
        got += ids if rows is None else rows
        assert corner_set(corners), corners  # a known set or list of known corner names (else NazapError)
    assert len({c for c, _ in groups}) == len(groups), groups  # one invocation per corner set
    assert sorted(got) == sorted(ids)


# The groups written out by hand from short_form's COSTLY/BASE and the specs' rows (issue 33 §4, issue 38): the
# corners of each invocation and the rows it runs, as literals.
HAND = {
    ("esd_clamp_1v8", "extracted"): {
        "extreme": {"rc_constant", "timer_rc_constant", "turn_on_time", "turn_on_peak", "hold_voltage", "hold_gate",
                    "clamped_voltage", "tlp_voltage", "overshoot_3v0_current", "overshoot_3v0_droop",
                    "overshoot_3v0_release", "overshoot_3v6_current", "overshoot_3v6_droop", "overshoot_3v6_release",
                    "power_up_10us", "power_up_1ms", "leakage", "leakage_mc"},
        "tt_27C_nom,ss_m40C_low,ff_125C_high": {"power_up_fire_ramp", "power_up_fire_current", "overshoot_trigger_V",
                                                "overshoot_trigger_edge"},
        "tt_27C_nom,ss_125C_high,ff_125C_high": {"power_up_release", "power_up_release_ramp", "glitch_fire_current",
                                                 "glitch_release", "glitch_release_worst_V", "powered_hbm_current",
                                                 "powered_hbm_release", "powered_hbm_peak", "powered_pulse_current",
                                                 "powered_pulse_release"},
        "fs_125C_high": {"release_mc"},
        "tt_125C_high": {"release_mc_global"},
        "tt_27C_nom,tt_125C_high": {"leakage_mc_global"},
    },
    ("pipeline_adc", "schematic"): {
        "extreme": {"opamp_dc_gain", "opamp_ugf", "opamp_pm", "settling"},
        "tt_27C_nom,ss_m40C_low,ff_125C_high": {"enob_stage", "dnl_stage", "inl_stage", "missing_codes_stage",
                                                "gain_error_stage", "dac_step_error_stage", "residue_offset_stage",
                                                "enob_chain", "code_errors_chain", "power"},
        "typical": {"margin_mc", "comparator_offset_mc", "opamp_offset_mc"},
        "ss_m40C_low,ff_125C_high": {"r_src_max_protected", "fin_max_protected", "enob_protected_rsrc",
                                     "enob_loss_1k_protected", "enob_loss_3k_protected"},
    },
    ("slope_adc", "schematic"): {"extreme": None},  # nothing costly: one invocation, the whole spec
}
# rows of those specs that no group runs: measured without a bench (area, by the sign-off)
HAND_NOT_RUN = {
    ("esd_clamp_1v8", "extracted"): {"area"},
    ("pipeline_adc", "schematic"): set(),
    ("slope_adc", "schematic"): set(),
}


def _blank_record(tmp_path):
    """A copy of the committed datasheets whose 'Worst corners' tables name no corner: the short form then runs each
    row at its BASE or COSTLY corners alone (with those of the rows measuring its figure)."""
    import re
    import shutil
    from nazap import pdk
    folder = tmp_path / "blank"
    shutil.copytree(pdk.ROOT / "datasheets", folder)
    for md in folder.glob("*.md"):
        md.write_text(re.sub(r"^\| (\w+) \| (schematic|extracted) \| .*$", r"| \1 | \2 | — | — | — | — |",
                             md.read_text(), flags=re.M))
    return folder


@pytest.mark.parametrize("block,view", list(HAND))
def test_groups_as_written_by_hand(block, view, tmp_path):
    """With a datasheet recording no worst corner, the groups are COSTLY's and BASE's as written by hand."""
    groups = short_form.groups(block, view, _blank_record(tmp_path))
    assert {c: (None if rows is None else set(rows)) for c, rows in groups} == HAND[(block, view)]
    assert len(groups) == len(HAND[(block, view)])
    runs = [r for _, rows in groups if rows is not None for r in rows]
    assert len(runs) == len(set(runs)), "a row in two groups"
    every = {r.id for r in load_block(block).rows}
    ran = every if any(rows is None for _, rows in groups) else set(runs)
    assert every - ran == HAND_NOT_RUN[(block, view)]


def test_unknown_costly_row_is_an_error(monkeypatch):
    monkeypatch.setitem(short_form.COSTLY, ("esd_in_1v8", "extracted"), {"no_such_row": "tt_27C_nom"})
    with pytest.raises(SystemExit):
        short_form.groups("esd_in_1v8", "extracted")


def _ci_targets() -> list[tuple[str, str]]:
    """The (block, view) pairs CI's check-short runs, read from the Makefile."""
    import re
    from tests.conftest import ROOT
    text = (ROOT / "Makefile").read_text()
    blocks = re.search(r"^BLOCKS\s*:=\s*(.*)$", text, re.M).group(1).split()
    laid = re.search(r"^LAYOUT_BLOCKS\s*:=\s*(.*)$", text, re.M).group(1).split()
    return [(b, "schematic") for b in blocks] + [(b, "extracted") for b in laid]


def test_ci_runs_every_block_on_every_view_it_has():
    """check-short's targets (the Makefile's BLOCKS and LAYOUT_BLOCKS) are every characterized block on its
    schematic and every block with a layout generator on its extracted view too: no view leaves CI unseen."""
    from tests.conftest import ROOT
    blocks = [p.stem for p in sorted((ROOT / "specs").glob("*.yaml")) if load_block(p.stem).kind == "characterized"]
    laid = [b for b in blocks if (ROOT / "src" / "nazap" / "layout" / "cells" / f"{b}.py").is_file()]
    assert len(laid) >= 4, laid
    targets = set(_ci_targets())
    assert {(b, "schematic") for b in blocks} <= targets, sorted({(b, "schematic") for b in blocks} - targets)
    assert {(b, "extracted") for b in laid} <= targets, sorted({(b, "extracted") for b in laid} - targets)


def _unlisted(block: str, view: str, sheets=None) -> list[tuple[str, str]]:
    listed = short_form.MC_DEFERRED.get((block, view), {})
    return [(row, c) for row, c in short_form.left_out(block, view, sheets) if row not in listed]


def test_every_monte_carlo_corner_ci_leaves_out_names_an_unmet_entry():
    """CI runs each Monte Carlo row at every corner it holds over, or the omission is on the unmet list."""
    ids = {e.id for e in load_unmet()}
    for block, view in _ci_targets():
        assert not _unlisted(block, view), (block, view, _unlisted(block, view))
    for rows in short_form.MC_DEFERRED.values():
        assert set(rows.values()) <= ids


@pytest.fixture(scope="module")
def blank(tmp_path_factory):
    """The committed datasheets with no worst corner recorded: the rule's checks below see COSTLY's corners alone
    (the recorded corners, added on top, are held by the tests further down)."""
    return _blank_record(tmp_path_factory.mktemp("sheets"))


def test_a_monte_carlo_corner_dropped_from_ci_is_seen(monkeypatch, blank):
    """leakage_mc_global's 125 °C corner left out of esd_clamp_1v8's short form, unlisted: the check sees it."""
    assert ("leakage_mc_global", "tt_125C_high") not in short_form.left_out("esd_clamp_1v8", "schematic")
    costly = dict(short_form.COSTLY[("esd_clamp_1v8", "schematic")])
    costly.pop("leakage_mc_global")
    monkeypatch.setitem(short_form.COSTLY, ("esd_clamp_1v8", "schematic"), costly)
    assert ("leakage_mc_global", "tt_125C_high") in _unlisted("esd_clamp_1v8", "schematic", blank)


# ---- the rule (issue 38): each row at the typical corner (when its own set has it) and two extreme corners ----

def test_every_ci_target_holds_the_rule():
    """Every (block, view) CI's check-short runs holds each row at the typical corner and two extreme corners of
    its own set at least, each Monte Carlo row at one of its corners at least."""
    for block, view in _ci_targets():
        assert short_form.short_of_rule(block, view) == [], (block, view)


def _hold(monkeypatch, block, view, row, corners, sheets=None):
    costly = dict(short_form.COSTLY.get((block, view), {}))
    costly[row] = corners
    monkeypatch.setitem(short_form.COSTLY, (block, view), costly)
    return [line for line in short_form.short_of_rule(block, view, sheets) if f": {row} held at" in line
            or f"row {row} held at" in line]


# esd_clamp_1v8 `leakage` (own set: extreme, typical among them): just inside and just past the rule on each term
@pytest.mark.parametrize("corners,short", [
    ("tt_27C_nom,ss_m40C_low,ff_125C_high", False),   # typical and two extremes: inside
    ("tt_27C_nom,ff_125C_high", True),                # one extreme short
    ("ss_m40C_low,ff_125C_high,hh_27C_nom", True),    # no typical, three extremes
    ("tt_27C_nom", True),                             # typical alone
    ("ff_125C_high", True),                           # an argued worst corner alone
])
def test_a_row_held_short_of_the_rule_is_named(monkeypatch, corners, short, blank):
    lines = _hold(monkeypatch, "esd_clamp_1v8", "schematic", "leakage", corners, blank)
    assert bool(lines) == short, lines
    if short:
        assert "esd_clamp_1v8, schematic view: leakage held at" in lines[0]
        assert "the typical corner and 2 extreme corner(s)" in lines[0]


# flash_adc3 `r_src_max` (own set: source_sweep, three corners, no typical): two of them needed, typical not asked
@pytest.mark.parametrize("corners,short", [
    ("ff_125C_low,ff_125C_high", False),
    ("ss_m40C_low,ff_125C_high", False),
    ("ff_125C_high", True),
    ("tt_27C_nom,ff_125C_high", True),  # typical is not of its own set: the row runs at ff/125 °C/1.98 V alone
])
def test_a_row_without_typical_needs_two_of_its_own_corners(monkeypatch, corners, short, blank):
    lines = _hold(monkeypatch, "flash_adc3", "schematic", "r_src_max", corners, blank)
    assert bool(lines) == short, lines


def test_a_row_whose_own_set_is_one_corner_is_held_there():
    """slope_adc's protected sweep rows hold at ff/125 °C/1.98 V alone (their own set): held there, not short."""
    got = short_form.held("slope_adc", "schematic")
    assert got["r_src_max_protected"] == {"ff_125C_high"}
    assert not [line for line in short_form.short_of_rule("slope_adc", "schematic") if "r_src_max_protected" in line]


def test_a_monte_carlo_row_held_nowhere_is_named(monkeypatch, blank):
    """release_mc put at a corner outside its Monte Carlo corners: CI would run it nowhere; the rule names it."""
    lines = _hold(monkeypatch, "esd_clamp_1v8", "extracted", "release_mc", "tt_27C_nom", blank)
    assert lines and "Monte Carlo row release_mc held at no corner" in lines[0]


def test_a_short_form_short_of_the_rule_fails_before_any_simulation(monkeypatch, capsys):
    """`python -m nazap.short_form` (make check-short) exits 1 naming the row, and runs nothing."""
    _hold(monkeypatch, "esd_clamp_1v8", "schematic", "leakage", "tt_27C_nom,ff_125C_high")

    def no_run(*a, **k):
        raise AssertionError("simulated although the corners fall short")
    monkeypatch.setattr(short_form, "characterize_many", no_run)
    assert short_form.main(["esd_clamp_1v8", "-q"]) == 1
    err = capsys.readouterr().err
    assert "corners short of the rule" in err and "leakage held at ff_125C_high,tt_27C_nom" in err


def test_shared_case_rows_short_of_the_rule_are_held():
    """../shared/cases/c-short-form-corners: every (block, view, row) the case found held short (or not at all)
    is now held at the rule's corners, and is a row of the block that runs on that view."""
    import csv
    from tests.conftest import shared_case
    path = shared_case("c-short-form-corners") / "rows_short_of_the_rule.tsv"
    with open(path, newline="") as fh:
        rows = list(csv.DictReader(fh, delimiter="\t"))
    assert len(rows) > 40, path  # the case as filed: 47 short and 19 not held
    targets = set(_ci_targets())
    seen: dict[tuple[str, str], tuple[dict, list[str]]] = {}
    for r in rows:
        key = (r["block"], r["view"])
        assert key in targets, r
        if key not in seen:
            seen[key] = ({**short_form.held(*key), **short_form.held(*key, montecarlo=True)},
                         short_form.short_of_rule(*key))
        held, short = seen[key]
        assert held.get(r["row"]), r
        assert not [line for line in short if f" {r['row']} held at" in line], (r, short)
        assert set(held[r["row"]]) - set(r["corners_held_in_make_test"].split(",")), r  # more than the case saw


def test_a_costly_bench_runs_its_short_form_under_its_own_tag():
    """pipeline_adc's protected rows run pipe_protected's CI form (SHORT_BENCH: fewer copies, the same corners) in
    their own run folders; every other row of the block runs the spec's bench in the shared ones."""
    ts = short_form.targets(["pipeline_adc"])
    cut = [t for t in ts if t.bench_params]
    assert len(cut) == 1
    (t,) = cut
    assert t.tag == short_form.SHORT_TAG and t.corners == "ss_m40C_low,ff_125C_high"
    assert set(t.rows) == set(HAND[("pipeline_adc", "schematic")]["ss_m40C_low,ff_125C_high"])
    cases = t.bench_params["pipe_protected"]["cases"]
    full = load_block("pipeline_adc").benches["pipe_protected"].params["cases"]
    assert 0 < len(cases) < len(full) and all(c in full for c in cases)  # a subset of the spec's copies
    assert {c["r_ohm"] for c in cases if c["esd"]} >= {1000, 3000}  # the loss rows' copies
    assert all(not x.bench_params and x.tag == "" for x in ts if x is not t)


def test_a_short_bench_naming_no_parameter_of_the_bench_is_an_error(monkeypatch):
    monkeypatch.setitem(short_form.SHORT_BENCH, ("pipeline_adc", "schematic"), {"pipe_protected": {"no_such": 1}})
    with pytest.raises(SystemExit, match="update SHORT_BENCH"):
        short_form.targets(["pipeline_adc"])


@pytest.mark.parametrize("key", list(short_form.SHORT_BENCH))
def test_every_short_bench_is_a_part_of_the_spec_bench(key):
    """A bench's CI form keeps the spec's other parameters and takes a part of each list it shortens (copies,
    segments with their conversion counts: the kept ones as the spec has them), never new points."""
    spec = load_block(key[0])
    for bench, params in short_form.SHORT_BENCH[key].items():
        full = spec.benches[bench].params
        for name, value in params.items():
            assert isinstance(value, list) and isinstance(full[name], list), (bench, name)
            assert 0 < len(value) < len(full[name]), (bench, name)
            if name in ("n_samples", "r_list_ohm"):  # segments: a leading part, in order
                assert value == full[name][:len(value)], (bench, name)
            else:
                assert all(v in full[name] for v in value), (bench, name)


# ---- where the committed datasheet records a row worst, failing or without result (issue 51) ----

def _sheets_with(tmp_path, block: str, change) -> "Path":
    """A copy of the committed datasheets with `change` applied to the block's text."""
    import shutil
    from nazap import pdk
    folder = tmp_path / "datasheets"
    shutil.copytree(pdk.ROOT / "datasheets", folder)
    md = folder / f"{block}.md"
    new = change(md.read_text())
    assert new != md.read_text()
    md.write_text(new)
    return folder


def test_every_recorded_corner_is_held_or_named_not_held():
    """Each row of each CI target is held at every corner its committed datasheet records as worst, failing or
    without result on that view, or NOT_HELD names the corner with an entry of docs/unmet.yaml."""
    ids = {e.id for e in load_unmet()}
    for block, view in _ci_targets():
        worst, bad = short_form.recorded(block, view)
        assert bad == [], bad
        got = {**short_form.held(block, view), **short_form.held(block, view, montecarlo=True)}
        skipped = short_form.not_held(block, view)
        for row, w in worst.items():
            corners, entry = skipped.get(row, ((), ""))
            assert w.corners() - set(corners) <= got[row], (block, view, row)
            assert not corners or entry in ids, (block, view, row, entry)


def test_a_recorded_corner_left_out_is_named_before_any_simulation(monkeypatch, capsys):
    """pipeline_adc's settling is recorded failing at hh_125C_high: a short form that drops the corner is refused,
    naming the row and the corner, and runs nothing."""
    assert "hh_125C_high" in short_form.held("pipeline_adc", "schematic")["settling"]
    whole = short_form.ci_corners

    def without(block, view, sheets=None):
        out = whole(block, view, sheets)
        out["settling"] = [c for c in out["settling"] if c != "hh_125C_high"]
        return out
    monkeypatch.setattr(short_form, "ci_corners", without)
    lines = [ln for ln in short_form.short_of_rule("pipeline_adc", "schematic") if " settling held at" in ln]
    assert len(lines) == 1 and "not at hh_125C_high" in lines[0], lines

    def no_run(*a, **k):
        raise AssertionError("simulated although a recorded corner is left out")
    monkeypatch.setattr(short_form, "characterize_many", no_run)
    assert short_form.main(["pipeline_adc", "-q"]) == 1
    assert "settling held at" in capsys.readouterr().err


def test_a_corner_a_datasheet_records_is_added(tmp_path):
    """Another input: a datasheet recording pipeline_adc's settling highest at sf_m40C_nom (a corner no list names)
    puts settling there, and only settling and the rows measuring its figure."""
    def move(text):
        lines = text.splitlines()
        k = next(i for i, ln in enumerate(lines) if ln.startswith("| settling | schematic |"))
        cells = lines[k].split(" | ")
        cells[3] = "sf_m40C_nom: " + cells[3].split(": ", 1)[1]
        lines[k] = " | ".join(cells)
        return "\n".join(lines) + "\n"
    folder = _sheets_with(tmp_path, "pipeline_adc", move)
    before = short_form.ci_corners("pipeline_adc", "schematic")
    after = short_form.ci_corners("pipeline_adc", "schematic", folder)
    assert "sf_m40C_nom" in after["settling"] and "sf_m40C_nom" not in before["settling"]
    assert {r for r in after if after[r] != before[r]} == {"settling"}
    assert short_form.short_of_rule("pipeline_adc", "schematic", folder) == []


def test_a_row_measuring_the_same_figure_is_held_where_the_other_is(tmp_path):
    """clamped_voltage_target is the same run as clamped_voltage (clamp_tlp's v_clamp_V): with its own worst corner
    recorded at the typical corner and no failing corner, it still runs at fs/125 °C, where clamped_voltage is
    argued (COSTLY) and recorded worst."""
    def move(text):
        line = next(ln for ln in text.splitlines() if ln.startswith("| clamped_voltage_target | extracted |"))
        return text.replace(line, "| clamped_voltage_target | extracted | — | tt_27C_nom: 4.19 V | — | — |")
    folder = _sheets_with(tmp_path, "esd_clamp_3v3", move)
    got = short_form.ci_corners("esd_clamp_3v3", "extracted", folder)
    assert "fs_125C_nom" in got["clamped_voltage_target"]
    assert set(got["clamped_voltage_target"]) == set(got["clamped_voltage"])


def test_a_datasheet_without_the_record_is_refused(tmp_path, monkeypatch):
    """A datasheet from before the 'Worst corners' table (or without a row's line): the short form of the block
    refuses to run, naming it."""
    from nazap.datasheet.worst_corners import SECTION
    folder = _sheets_with(tmp_path, "slope_adc", lambda t: t.replace(SECTION, "## Corners"))
    lines = short_form.short_of_rule("slope_adc", "schematic", folder)
    assert lines and "no '## Worst corners' section" in lines[0], lines
    folder2 = _sheets_with(tmp_path / "b", "slope_adc",
                           lambda t: "\n".join(ln for ln in t.splitlines() if not ln.startswith("| dnl | schematic |")))
    lines = short_form.short_of_rule("slope_adc", "schematic", folder2)
    assert any("row dnl (schematic view): no line" in ln for ln in lines), lines


def test_not_held_corners_are_named_in_the_report_and_kept_honest(monkeypatch):
    """A NOT_HELD corner is left out of the row's corners and named on its CI line instead of PASS; one the
    datasheet no longer records, or an entry not on the unmet list, is refused."""
    from nazap.check import RowResult, report
    spec = load_block("pipeline_adc")
    row = spec.row("settling")
    monkeypatch.setitem(short_form.NOT_HELD, ("pipeline_adc", "schematic"),
                        {"settling": (("hh_125C_high",), "pipeline-adc-settling-hot")})
    assert "hh_125C_high" not in short_form.held("pipeline_adc", "schematic")["settling"]
    assert short_form.short_of_rule("pipeline_adc", "schematic") == []
    text = report(spec, [RowResult(row, values={"tt_27C_nom": 1e-3})], "schematic",
                  short_form.not_held("pipeline_adc", "schematic"))
    line = next(ln for ln in text.splitlines() if ln.startswith("settling "))
    assert line.endswith("not held at hh_125C_high (listed unmet: pipeline-adc-settling-hot)"), line
    monkeypatch.setitem(short_form.NOT_HELD, ("pipeline_adc", "schematic"),
                        {"settling": (("tt_125C_low",), "no-such-entry")})
    lines = short_form.short_of_rule("pipeline_adc", "schematic")
    assert any("NOT_HELD names tt_125C_low" in ln for ln in lines), lines
    assert any("no-such-entry is not in docs/unmet.yaml" in ln for ln in lines), lines


def test_a_monte_carlo_row_runs_the_specs_count_where_the_datasheet_records_a_failing_run():
    """flash_adc3's inl_mc fails in the 36th of its 40 runs at ff/125 °C/1.98 V: CI runs it there with the spec's
    count (a target of its own, full_monte_carlo), not with the short Monte Carlo's 20, which all pass."""
    worst, _ = short_form.recorded("flash_adc3", "schematic")
    assert worst["inl_mc"].fails == ["ff_125C_high"]
    full = [t for t in short_form.targets(["flash_adc3"]) if t.full_monte_carlo]
    assert [(t.corners, t.rows) for t in full] == [("ff_125C_high", ("inl_mc",))]
    short = [t for t in short_form.targets(["flash_adc3"]) if not t.full_monte_carlo and t.rows
             and "inl_mc" in t.rows]
    assert short and all("ff_125C_high" not in t.corners for t in short)


def test_a_long_corner_list_has_a_summary_file_name_a_file_system_takes(tmp_path):
    """The short form's rows held at twenty recorded corners: their summary's file name stays within 255 bytes,
    one per list."""
    from nazap.corners import corner_set
    from nazap.session import summary_path
    names = [c.name for c in corner_set("all")]
    long_a, long_b = ",".join(names[:21]), ",".join(names[1:22])
    a, b = summary_path("esd_clamp_1v8", "schematic", long_a), summary_path("esd_clamp_1v8", "schematic", long_b)
    assert len(a.name.encode()) < 255 and a != b and a.name.startswith("schematic_21corners_")
    assert summary_path("x", "schematic", "extreme").name == "schematic_extreme.json"
