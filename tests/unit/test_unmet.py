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
    for e in entries:
        assert e.figure and e.target and e.measured and e.planned
    assert len(IDS) == len(entries), "ids must be unique"


def test_a_malformed_entry_is_refused(tmp_path):
    p = tmp_path / "u.yaml"
    p.write_text("- {id: a, figure: f, target: t, measured: m}\n")
    with pytest.raises(NazapError, match="missing or empty 'planned'"):
        load_unmet(p)
    p.write_text("- {id: a, figure: f, target: t, measured: m, planned: p, plannd: q}\n")
    with pytest.raises(NazapError, match="unknown key 'plannd'"):
        load_unmet(p)


def test_nazap_unmet_prints_every_entry_and_the_gate_refuses(capsys):
    assert main(["unmet"]) == 0
    out = capsys.readouterr().out
    assert all(i in out for i in IDS)
    assert main(["unmet", "--gate"]) == 1
    assert "release refused" in capsys.readouterr().err


SKIP_NAMES = {"skip", "skipif", "xfail", "importorskip"}


def unlisted_skips(source: str, name: str) -> list[str]:
    """Every skip/skipif/xfail/importorskip in a Python source (code only, not strings or comments),
    except inside conftest's unmet_skip; and every unmet_skip("id") whose id is not in the list."""
    tree = ast.parse(source)
    allowed = set()
    for node in ast.walk(tree):
        if isinstance(node, ast.FunctionDef) and node.name == "unmet_skip":
            allowed |= {id(n) for n in ast.walk(node)}
    out = []
    for node in ast.walk(tree):
        hit = (isinstance(node, ast.Attribute) and node.attr in SKIP_NAMES) or \
              (isinstance(node, ast.Name) and node.id in SKIP_NAMES) or \
              (isinstance(node, ast.alias) and node.name in SKIP_NAMES)
        if hit and id(node) not in allowed:
            out.append(f"{name}:{getattr(node, 'lineno', '?')}: {ast.unparse(node) if not isinstance(node, ast.alias) else node.name}")
        if isinstance(node, ast.Call) and getattr(node.func, "id", getattr(node.func, "attr", "")) == "unmet_skip":
            arg = node.args[0] if node.args else None
            if not (isinstance(arg, ast.Constant) and arg.value in IDS):
                out.append(f"{name}:{node.lineno}: unmet_skip names no entry of docs/unmet.yaml")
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
                    "from tests.conftest import unmet_skip\n@unmet_skip('no-such-entry')\ndef test_x():\n    pass\n"):
        assert unlisted_skips(planted, "planted.py"), planted
    assert not unlisted_skips("def test_x():\n    'skipif in a string'\n    assert 1  # xfail\n", "clean.py")
    listed = next(iter(IDS))
    assert not unlisted_skips(f"from tests.conftest import unmet_skip\n@unmet_skip('{listed}')\ndef test_x():\n"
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


ENTRY = "- {id: x, figure: f, target: t, measured: m, planned: p}\n"


def test_make_release_refuses_while_the_list_has_rows(tmp_path, capsys, monkeypatch):
    listed = tmp_path / "unmet.yaml"
    listed.write_text(ENTRY)
    monkeypatch.setenv("NAZAP_UNMET", str(listed))
    assert main(["release", "--no-tag"]) == 1
    cap = capsys.readouterr()
    assert "- x: f" in cap.out and "release refused" in cap.err
    env = dict(os.environ, MAKEFLAGS="", NAZAP_UNMET=str(listed))
    done = subprocess.run(["make", "-s", "-C", str(ROOT), "release"], capture_output=True, text=True, env=env,
                          timeout=300)
    assert done.returncode != 0  # GNU make reports 2 for the failed recipe (nazap's own exit is 1)
    assert "- x: f" in done.stdout and "release refused" in done.stderr


def test_release_proceeds_with_an_empty_list(tmp_path, capsys, monkeypatch):
    empty = tmp_path / "unmet.yaml"
    empty.write_text("[]\n")
    monkeypatch.setenv("NAZAP_UNMET", str(empty))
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
    monkeypatch.setenv("NAZAP_UNMET", str(listed))
    spec.write_text(tight.replace("    source: hand analysis (R·C)\n", "    source: hand analysis (R·C)\n    unmet: x\n"))
    assert main(["check", str(spec), "--corners", "typical", "-q"]) == 0
    assert "FAIL (listed unmet: x)" in capsys.readouterr().out
    spec.write_text(tight.replace("    source: hand analysis (R·C)\n", "    source: hand analysis (R·C)\n    unmet: y\n"))
    assert main(["check", str(spec), "--corners", "typical", "-q"]) == 2
