"""KLayout DRC: a report counts only when it is whole (issue 39: an empty or cut-short .lyrdb read as 0 errors).

The issue's case (../shared/cases/c-drc-report-garbled/: an empty report and one cut inside its first item), read
by the kit's KLayout DRC step in place of the report KLayout writes while KLayout exits 0, fails the sign-off naming
the report; so do a real report cut anywhere, one lacking a category the deck defines or its item list, one of
another cell, one whose item names an undefined category, and a real run that skipped the BEOL and OFFGRID
sections. The deck reader (`deck_categories`) is held against KLayout's own reports, and the count against a met1
stripe just under and just at its width and spacing rules (0.135 and 0.14 µm against 0.14 µm).
"""
from __future__ import annotations

import os
import re
import subprocess
from pathlib import Path
from types import SimpleNamespace

import pytest

import nazap.blocks
import nazap.klayout_drc as kd
import nazap.signoff as so
from nazap import pdk
from nazap.errors import NazapError
from nazap.klayout_drc import deck_categories, expected_categories, parse_lyrdb, run_klayout_drc
from nazap.run import Completed
from tests.conftest import CASES, needs_pdk, shared_case

needs_klayout = pytest.mark.needs("klayout", "PDK_ROOT")
TINY = CASES / "drc" / "tiny_met1.py"
TOP = "tiny"


def garbled_reports() -> list[Path]:
    """The issue's reports, read where they lie (every .lyrdb of the case folder)."""
    files = sorted(shared_case("c-drc-report-garbled").glob("*.lyrdb"))
    assert {f.name for f in files} >= {"empty.lyrdb", "truncated.lyrdb"}, files
    return files


def tiny_gds(folder: Path, width_um: float, space_um: float) -> Path:
    """folder/tiny.gds: two met1 stripes, the first width_um wide, space_um apart (tests/cases/drc/tiny_met1.py)."""
    folder.mkdir(parents=True, exist_ok=True)
    python = os.environ.get("PYTHON_EXE")
    if not python:
        pytest.fail("$PYTHON_EXE (a Python with the klayout module) is not set", pytrace=False)
    subprocess.run([python, str(TINY), str(folder / f"{TOP}.gds"), TOP, str(width_um), str(space_um)], check=True)
    return folder


def report_of(argv: list[str]) -> Path:
    """The report a KLayout DRC command line asks for (its -rd report=...)."""
    return Path(next(a[len("report="):] for a in argv if a.startswith("report=")))


def klayout_then(monkeypatch, replace):
    """KLayout's own run (it exits 0), after which replace(report) may overwrite the report it wrote."""
    real = kd.run

    def run(argv, cwd, log, timeout_s=600.0, **kw):
        done = real(argv, cwd, log, timeout_s, **kw)
        replace(report_of(argv))
        return done
    monkeypatch.setattr(kd, "run", run)


def fake_klayout(monkeypatch, content: bytes):
    """KLayout replaced by a run that exits 0 and leaves `content` as its report (nothing runs)."""
    def run(argv, cwd, log, timeout_s=600.0, **kw):
        report_of(argv).write_bytes(content)
        log.write_text("")
        return Completed(list(argv), 0, 0.0, log, False)
    monkeypatch.setattr(kd, "run", run)


@pytest.fixture(scope="module")
def deck() -> Path:
    return pdk.klayout_drc_deck()


@pytest.fixture(scope="module")
def real_report(tmp_path_factory) -> str:
    """KLayout's report of a met1 stripe 0.135 µm wide, its neighbour 0.14 µm away (one m1.1 error)."""
    folder = tiny_gds(tmp_path_factory.mktemp("kdrc"), 0.135, 0.14)
    assert run_klayout_drc(folder, TOP).rules == {"m1.1": 1}
    return (folder / f"{TOP}.lyrdb").read_text()


# --- the case ---------------------------------------------------------------------------------------


@needs_klayout
def test_case_reports_fail_the_step_naming_the_report(monkeypatch, tmp_path):
    for case in garbled_reports():
        fake_klayout(monkeypatch, case.read_bytes())
        with pytest.raises(NazapError, match=re.escape(str(tmp_path / f"{TOP}.lyrdb"))):
            run_klayout_drc(tmp_path, TOP)


@needs_klayout
def test_case_reports_in_place_of_a_real_run_fail(monkeypatch, tmp_path):
    """KLayout really runs (exit 0) on a clean layout; its report is then replaced by the case's."""
    folder = tiny_gds(tmp_path, 0.14, 0.14)
    assert run_klayout_drc(folder, TOP).count == 0  # the same run, its own report: whole and clean
    for case in garbled_reports():
        klayout_then(monkeypatch, lambda report, case=case: report.write_bytes(case.read_bytes()))
        with pytest.raises(NazapError, match="KLayout DRC report .*tiny.lyrdb is (empty|unreadable)"):
            run_klayout_drc(folder, TOP)


@needs_klayout
def test_case_reports_make_signoff_exit_2_naming_the_report(monkeypatch, tmp_path, capsys):
    """nazap.signoff's verdict, its KLayout DRC step reading each case report (Magic and LVS steps stubbed clean)."""
    lvs_dir = CASES / "lvs"
    design = lvs_dir / "match.spice"
    monkeypatch.setattr(nazap.blocks, "load_block", lambda name: SimpleNamespace(design=design, rows=[]))
    monkeypatch.setattr(so, "build_layout", lambda block, design: {})
    monkeypatch.setattr(so.pdk, "BUILD", tmp_path / "build")
    monkeypatch.setattr(so, "run_drc", lambda folder, top: so.parse_drc_log("nazap-drc 0\nnazap-bbox 0 0 10 10\n"))
    monkeypatch.setattr(so, "extract", lambda folder, top, pex: design)
    netgen_match = so.parse_lvs((lvs_dir / "netgen_match.out").read_text(), "esd_in_1v8")
    monkeypatch.setattr(so, "run_lvs", lambda *a, **k: netgen_match)
    monkeypatch.setattr(so, "drop_coupling_copies", lambda text, *a: (text, 0))
    monkeypatch.setattr(so, "run_klayout_lvs", lambda *a: None)
    folder = tmp_path / "build" / "layout" / "esd_in_1v8"
    folder.mkdir(parents=True)
    for case in garbled_reports():
        fake_klayout(monkeypatch, case.read_bytes())
        assert so.main(["esd_in_1v8"]) == 2, case
        err = capsys.readouterr().err
        assert f"KLayout DRC report {folder / 'esd_in_1v8.lyrdb'}" in err, err


# --- a real report, damaged ------------------------------------------------------------------------------------


@needs_klayout
def test_real_report_cut_anywhere_fails(real_report, deck):
    expected = expected_categories(deck)
    assert parse_lyrdb(real_report, "r", TOP, expected).count == 1
    end = real_report.rindex("</report-database>") + len("</report-database>")
    for cut in sorted({*range(0, end, max(1, end // 60)), end - 1, real_report.index("<item>") + 5}):
        with pytest.raises(NazapError, match="KLayout DRC report r is (empty|unreadable)"):
            parse_lyrdb(real_report[:cut], "r", TOP, expected)


@needs_klayout
def test_real_report_without_a_deck_category_fails(real_report, deck):
    expected = expected_categories(deck)
    for name in ("m2.1", "nwell.1", "li_OFFGRID"):  # one of each section: BEOL, FEOL, OFFGRID
        block = re.search(rf"\s*<category>\s*<name>{re.escape(name)}</name>.*?</category>", real_report, re.S)
        with pytest.raises(NazapError, match=rf"incomplete: 1 of the deck's {len(expected)} .*\({re.escape(name)}\)"):
            parse_lyrdb(real_report.replace(block.group(0), ""), "r", TOP, expected)


@needs_klayout
def test_real_report_otherwise_damaged_fails(real_report, deck):
    expected = expected_categories(deck)
    no_items = re.sub(r"<items>.*</items>", "", real_report, flags=re.S)
    with pytest.raises(NazapError, match="incomplete: no <items>"):
        parse_lyrdb(no_items, "r", TOP, expected)
    with pytest.raises(NazapError, match="of top cell tiny, not other"):
        parse_lyrdb(real_report, "r", "other", expected)
    with pytest.raises(NazapError, match="names category 'm9.9'"):
        parse_lyrdb(real_report.replace("<category>'m1.1'</category>", "<category>'m9.9'</category>"), "r", TOP,
                    expected)
    with pytest.raises(NazapError, match="no report database"):
        parse_lyrdb("<?xml version='1.0'?><lvs-database/>", "r", TOP, expected)


@needs_klayout
def test_run_that_skipped_sections_fails(monkeypatch, tmp_path):
    """A real KLayout run with the BEOL and OFFGRID switches dropped from its command line: it exits 0 and reports
    no error, but 153 of the deck's categories are not in its report."""
    real = kd.run

    def feol_only(argv, *a, **k):
        dropped = {i for i, x in enumerate(argv) if x in ("beol=1", "offgrid=1")}
        return real([x for i, x in enumerate(argv) if i not in dropped and i + 1 not in dropped], *a, **k)
    monkeypatch.setattr(kd, "run", feol_only)
    folder = tiny_gds(tmp_path, 0.14, 0.135)
    with pytest.raises(NazapError, match="incomplete: 153 of the deck's 236"):
        run_klayout_drc(folder, TOP)


# --- the count, just past and just inside the rules ---------------------------------------------------------------


@needs_klayout
@pytest.mark.parametrize("width_um, space_um, rules", [(0.14, 0.14, {}), (0.135, 0.14, {"m1.1": 1}),
                                                       (0.14, 0.135, {"m1.2": 1})])
def test_met1_just_past_each_rule_counts_one(tmp_path, width_um, space_um, rules):
    got = run_klayout_drc(tiny_gds(tmp_path, width_um, space_um), TOP)
    assert got.rules == rules and got.count == len(rules)


# --- the deck reader ------------------------------------------------------------------------------------------------


@needs_klayout
@pytest.mark.parametrize("switches", [kd.DECK_SWITCHES, {"feol": "1"}, {"offgrid": "true", "seal": "1"}])
def test_deck_reader_names_the_categories_klayout_reports(tmp_path, deck, switches):
    folder = tiny_gds(tmp_path, 0.14, 0.14)
    report = folder / "r.lyrdb"
    args = [a for k, v in switches.items() for a in ("-rd", f"{k}={v}")]
    subprocess.run(["klayout", "-b", "-rd", f"input={folder / 'tiny.gds'}", "-rd", f"top_cell={TOP}", "-rd",
                    f"report={report}", *args, "-r", str(deck)], check=True, capture_output=True)
    reported = set(re.findall(r"<name>([^<]*)</name>", report.read_text().split("<cells>")[0]))
    names, _ = deck_categories(deck.read_text(), switches)
    assert names == reported and names


@needs_pdk
def test_signoff_switches_must_turn_every_section_on(deck):
    assert len(expected_categories(deck)) == 236
    with pytest.raises(NazapError, match="leave FEOL off"):
        expected_categories(deck, {"feol": "yes", "beol": "1", "offgrid": "1"})


def test_deck_reader_refuses_what_it_cannot_read():
    ok = 'A = false\nif $sw == "1"\n  A = true\nend\nif A\nx.output("a.1", "d")\nelse\nx.output("b.1", "d")\nend\n'
    assert deck_categories(ok, {"sw": "1"}) == ({"a.1"}, {"A": True})
    assert deck_categories(ok, {})[0] == {"b.1"}
    with pytest.raises(NazapError, match="line 2: category c.1 lies under a condition"):
        deck_categories('if x.size > 2\n  y.output("c.1", "d")\nend\n', {})
    with pytest.raises(NazapError, match="opened at line 2 never ends"):
        deck_categories('A = true\nif A\n  y.output("c.1", "d")\n', {})
    with pytest.raises(NazapError, match="line 1: a category whose name is not written out"):
        deck_categories('y.output(rule, "d")\n', {})
    with pytest.raises(NazapError, match="end without a block"):
        deck_categories('end\n', {})
