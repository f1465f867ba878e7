"""The one list of unmet figures (docs/unmet.yaml): parseable, printed, gating the release; nothing
else is skipped, xfailed or left out of a check without naming one of its entries."""
import ast
import os
import subprocess
from pathlib import Path

import pytest

from nazap.blocks import load_block
from nazap.cli import main
from nazap.errors import NazapError
from nazap.unmet import load_unmet
from tests.conftest import ROOT

IDS = {e.id for e in load_unmet()}


def test_list_parses_with_every_field_and_unique_ids():
    entries = load_unmet()
    assert entries, "the list is empty: remove this assertion in the commit that meets the last figure"
    assert len(IDS) == len(entries), "ids must be unique"


def test_a_malformed_entry_is_refused(tmp_path):
    p = tmp_path / "u.yaml"
    p.write_text("- {id: a, figure: f, target: t, measured: m, analysis: none yet, attempts: []}\n")
    with pytest.raises(NazapError, match="missing or empty 'planned'"):
        load_unmet(p)
    p.write_text("- {id: a, figure: f, target: t, measured: m, planned: p}\n")
    with pytest.raises(NazapError, match="missing or empty 'analysis'"):
        load_unmet(p)
    p.write_text("- {id: a, figure: f, target: t, measured: m, planned: p, analysis: none yet, attempts: [],"
                 " plannd: q}\n")
    with pytest.raises(NazapError, match="unknown key 'plannd'"):
        load_unmet(p)


def test_nazap_unmet_prints_every_entry(capsys):
    assert main(["unmet"]) == 0
    out = capsys.readouterr().out
    assert all(i in out for i in IDS)


SKIP_NAMES = {"skip", "skipif", "xfail", "importorskip", "slow"}
HELPERS = ("unmet_skip", "unmet_slow")  # conftest's listed ways to skip or to leave a test out of CI


def unlisted_skips(source: str, name: str) -> list[str]:
    """Every skip/skipif/xfail/importorskip in a Python source (code only, not strings or comments),
    except inside conftest's unmet_skip; and every unmet_skip("id") whose id is not in the list."""
    tree = ast.parse(source)
    allowed = set()
    for node in ast.walk(tree):
        if isinstance(node, ast.FunctionDef) and node.name in HELPERS:
            allowed |= {id(n) for n in ast.walk(node)}
    out = []
    for node in ast.walk(tree):
        hit = (isinstance(node, ast.Attribute) and node.attr in SKIP_NAMES) or \
              (isinstance(node, ast.Name) and node.id in SKIP_NAMES) or \
              (isinstance(node, ast.alias) and node.name in SKIP_NAMES)
        if hit and id(node) not in allowed:
            out.append(f"{name}:{getattr(node, 'lineno', '?')}: {ast.unparse(node) if not isinstance(node, ast.alias) else node.name}")
        if isinstance(node, ast.Call) and getattr(node.func, "id", getattr(node.func, "attr", "")) in HELPERS:
            arg = node.args[0] if node.args else None
            if not (isinstance(arg, ast.Constant) and arg.value in IDS):
                out.append(f"{name}:{node.lineno}: {ast.unparse(node.func)} names no entry of docs/unmet.yaml")
    return out


def test_no_unlisted_skip_or_xfail():
    """A skip, skipif or xfail may appear only as conftest.unmet_skip("<id>") with an id of the list."""
    offenders = []
    for f in sorted((ROOT / "tests").rglob("*.py")):
        offenders += unlisted_skips(f.read_text(), str(f.relative_to(ROOT)))
    assert not offenders, "unlisted skips:\n" + "\n".join(offenders)


def test_the_skip_scanner_sees_a_planted_skip():
    for planted in ("import pytest\n\n@pytest.mark.skipif(True, reason='slow')\ndef test_x():\n    pass\n",
                    "import pytest\npytestmark = pytest.mark.xfail\n",
                    "import pytest\ndef test_x():\n    pytest.skip('later')\n",
                    "from pytest import skip\n",
                    "from tests.conftest import unmet_skip\n@unmet_skip('no-such-entry')\ndef test_x():\n    pass\n",
                    "import pytest\n@pytest.mark.slow\ndef test_x():\n    pass\n",
                    "from tests.conftest import unmet_slow\n@unmet_slow('no-such-entry')\ndef test_x():\n    pass\n"):
        assert unlisted_skips(planted, "planted.py"), planted
    assert not unlisted_skips("def test_x():\n    'skipif in a string'\n    assert 1  # xfail\n", "clean.py")
    listed = next(iter(IDS))
    assert not unlisted_skips(f"from tests.conftest import unmet_skip\n@unmet_skip('{listed}')\ndef test_x():\n"
                              "    pass\n", "ok.py")
    assert not unlisted_skips(f"from tests.conftest import unmet_slow\n@unmet_slow('{listed}')\ndef test_x():\n"
                              "    pass\n", "ok.py")


def test_spec_rows_left_out_name_an_entry():
    """A spec row with `unmet:` (a row left out of the check) names an entry of the list."""
    for p in sorted((ROOT / "specs").glob("*.yaml")):
        spec = load_block(p.stem)
        for r in spec.rows:
            if r.unmet is not None:
                assert r.unmet in IDS, f"{p}: row {r.id} names unmet entry '{r.unmet}', not in docs/unmet.yaml"


def test_a_missing_tool_fails_the_test_with_a_clear_message(pytester):
    pytester.makeconftest((ROOT / "tests" / "conftest.py").read_text())
    pytester.makepyfile(test_x="import pytest\n\n@pytest.mark.needs('no-such-tool-xyz')\ndef test_x():\n    pass\n")
    res = pytester.runpytest_subprocess("-p", "no:cacheprovider")
    res.assert_outcomes(errors=1)  # a failure in set-up: never "skipped"
    assert "no-such-tool-xyz (not on PATH)" in res.stdout.str()


ENTRY = "- {id: x, figure: f, target: t, measured: m, planned: p, analysis: none yet, attempts: []}\n"
ATTEMPT = "{tried: a wider clamp, figure: 1.2 uA}"
REACHED = ("- {id: x, figure: f, target: t, measured: 1.1 uA at ff, planned: p,\n"
           "   analysis: docs/esd_clamp_1v8_hand_analysis.md §5, attempts: [%s]}\n")


def _use_list(monkeypatch, path):
    import nazap.unmet
    monkeypatch.setattr(nazap.unmet, "unmet_path", lambda: path)


def test_no_environment_variable_bypasses_the_list(tmp_path, monkeypatch):
    """The gate reads docs/unmet.yaml: the NAZAP_UNMET override that once let a run name another file is gone."""
    empty = tmp_path / "unmet.yaml"
    empty.write_text("[]\n")
    monkeypatch.setenv("NAZAP_UNMET", str(empty))
    from nazap.unmet import unmet_path
    assert unmet_path() == ROOT / "docs" / "unmet.yaml"
    assert not any("NAZAP_UNMET" in f.read_text() for f in (ROOT / "src").rglob("*.py"))


def test_one_entry_without_analysis_or_attempts_refuses_the_release(tmp_path, capsys, monkeypatch):
    listed = tmp_path / "unmet.yaml"
    listed.write_text(ENTRY)
    _use_list(monkeypatch, listed)
    assert main(["release", "--no-tag"]) == 1
    cap = capsys.readouterr()
    assert "- x: f" in cap.out and "release refused" in cap.err
    assert main(["unmet", "--gate"]) == 1


@pytest.mark.parametrize("n_attempts,allowed", [(2, False), (3, True)])
def test_an_entry_needs_an_analysis_and_three_attempts_to_be_out_of_reach(tmp_path, capsys, monkeypatch,
                                                                          n_attempts, allowed):
    """Two recorded attempts (one short of the three) refuse; three with an analysis let the release through,
    printing the entry with its best figure."""
    listed = tmp_path / "unmet.yaml"
    listed.write_text(REACHED % ", ".join([ATTEMPT] * n_attempts))
    _use_list(monkeypatch, listed)
    assert main(["release", "--no-tag"]) == (0 if allowed else 1)
    cap = capsys.readouterr()
    if allowed:
        assert "x: best figure 1.1 uA at ff" in cap.out
        notes = Path(cap.out.split("wrote ", 1)[1].split()[0])
        assert "1.1 uA at ff" in notes.read_text()
    else:
        assert "release refused" in cap.err and "x" in cap.err


def test_an_analysis_must_name_an_existing_section(tmp_path):
    listed = tmp_path / "unmet.yaml"
    listed.write_text((REACHED % ATTEMPT).replace("§5", "§99"))
    with pytest.raises(NazapError, match="no such heading"):
        load_unmet(listed)
    listed.write_text((REACHED % ATTEMPT).replace("docs/esd_clamp_1v8_hand_analysis.md", "docs/nothing.md"))
    with pytest.raises(NazapError, match="not a file"):
        load_unmet(listed)
    listed.write_text((REACHED % "{tried: only this}"))
    with pytest.raises(NazapError, match="attempts"):
        load_unmet(listed)


def test_make_release_on_the_tree_refuses_while_an_entry_blocks():
    """`make release` on the project's own list: refused exactly when an entry lacks its analysis or attempts."""
    from nazap.unmet import blocking
    blocked = blocking(load_unmet())
    done = subprocess.run(["make", "-s", "-C", str(ROOT), "release-gate"], capture_output=True, text=True,
                          env=dict(os.environ, MAKEFLAGS=""), timeout=300)
    assert (done.returncode != 0) == bool(blocked), done.stderr
    for e in blocked:
        assert e.id in done.stderr


def test_release_proceeds_with_an_empty_list(tmp_path, capsys, monkeypatch):
    empty = tmp_path / "unmet.yaml"
    empty.write_text("[]\n")
    _use_list(monkeypatch, empty)
    assert main(["release", "--no-tag"]) == 0
    notes = Path(capsys.readouterr().out.split("wrote ", 1)[1].split()[0])
    assert "| esd_clamp_1v8 |" in notes.read_text()


def test_a_listed_row_reports_fail_but_only_a_listed_one_spares_the_exit_code(tmp_path, capsys, monkeypatch):
    """A failing row leaves the check's exit code alone only when it names an entry of the list."""
    import shutil
    from tests.conftest import CASES
    for f in (CASES / "rc_lowpass").iterdir():
        shutil.copy(f, tmp_path / f.name)
    spec = tmp_path / "rc_lowpass.yaml"
    tight = spec.read_text().replace("    max: 1.01e-6\n", "    max: 0.995e-6\n")
    spec.write_text(tight)
    assert main(["check", str(spec), "--corners", "typical", "-q"]) == 1
    listed = tmp_path / "unmet.yaml"
    listed.write_text(ENTRY)
    _use_list(monkeypatch, listed)
    spec.write_text(tight.replace("    source: hand analysis (R·C)\n", "    source: hand analysis (R·C)\n    unmet: x\n"))
    assert main(["check", str(spec), "--corners", "typical", "-q"]) == 0
    assert "FAIL (listed unmet: x)" in capsys.readouterr().out
    spec.write_text(tight.replace("    source: hand analysis (R·C)\n", "    source: hand analysis (R·C)\n    unmet: y\n"))
    assert main(["check", str(spec), "--corners", "typical", "-q"]) == 2
