"""Defect 5 of issue 12: mistakes in a spec YAML are refused (exit 2) naming file, line and key."""
import pytest

from nazap.cli import main
from nazap.errors import NazapError
from nazap.spec import load_spec

REV = "    revision: {old: 2.0e-6, new: 1.0e-6, analysis: docs/ha.md}\n"


def _refused(write_spec, text, *needles, root=None):
    p = write_spec(text)
    with pytest.raises(NazapError) as e:
        load_spec(p, root=root)
    msg = str(e.value)
    assert "case.yaml" in msg and "line " in msg, msg
    for n in needles:
        assert n in msg, msg
    return msg


def test_duplicate_limit_key(write_spec, spec_text):
    msg = _refused(write_spec, spec_text.replace("    max: 1.0e-6\n", "    max: 1.0e-6\n    max: 2.0e-6\n"),
                   "'max' given twice")
    assert "line 14" in msg and "first on line 13" in msg


def test_duplicate_revision_defeats_nothing(write_spec, spec_text, tmp_path):
    (tmp_path / "docs").mkdir()
    (tmp_path / "docs" / "ha.md").write_text("# hand analysis\n")
    text = spec_text.replace("    source: test\n", "    source: test\n" + REV +
                             "    revision: {old: 1.5e-6, new: 1.0e-6, analysis: docs/ha.md}\n")
    _refused(write_spec, text, "'revision' given twice", root=tmp_path)


def test_misspelt_key(write_spec, spec_text):
    _refused(write_spec, spec_text.replace("    max: 1.0e-6\n", "    maxx: 1.0e-6\n"), "unknown key 'maxx'",
             "rows[0] (tau)")


def test_min_above_max(write_spec, spec_text):
    _refused(write_spec, spec_text.replace("    max: 1.0e-6\n", "    max: 1.0e-6\n    min: 2.0e-6\n"),
             "min (2e-06) is above max (1e-06)")


def test_limit_given_as_a_string(write_spec, spec_text):
    _refused(write_spec, spec_text.replace("    max: 1.0e-6\n", '    max: "1.0e-6"\n'), ".max", "not a number")


def test_unquoted_exponent_without_dot_or_sign_is_a_number(write_spec, spec_text):
    spec = load_spec(write_spec(spec_text.replace("    max: 1.0e-6\n", "    max: 1e-6\n    min: 5e-7\n")))
    assert spec.row("tau").max == 1e-6 and spec.row("tau").min == 5e-7


def test_unknown_corner_names_file_and_key(write_spec, spec_text):
    _refused(write_spec, spec_text.replace("source: test", "source: test\n    corners: zz_1C_nom"),
             "rows[0] (tau).corners", "unknown corner 'zz_1C_nom'")


def test_cli_exit_2_for_a_bad_spec(tmp_path, capsys):
    from tests.conftest import CASES
    import shutil
    for f in (CASES / "rc_lowpass").iterdir():
        shutil.copy(f, tmp_path / f.name)
    p = tmp_path / "rc_lowpass.yaml"
    p.write_text(p.read_text().replace("    max: 1.01e-6\n", "    maxx: 1.01e-6\n"))
    assert main(["check", str(p), "--corners", "typical"]) == 2
    assert "unknown key 'maxx'" in capsys.readouterr().err


@pytest.mark.parametrize("opt,value,name", [("--mc-runs", "0", "--mc-runs"), ("--mc-runs", "-3", "--mc-runs"),
                                            ("--jobs", "0", "--jobs"), ("-j", "-1", "--jobs"),
                                            ("--mc-runs", "100000", "--mc-runs")])
def test_bad_option_values_are_bad_input(opt, value, name, capsys):
    """the error names the option given (by its long name, `-j` as `--jobs`) and the refused value"""
    from tests.conftest import CASES
    assert main(["check", str(CASES / "rc_lowpass" / "rc_lowpass.yaml"), opt, value]) == 2
    err = capsys.readouterr().err
    assert f"{name}: {value} is out of range" in err, err
    other = {"--mc-runs": "--jobs", "--jobs": "--mc-runs"}[name]
    assert other not in err, err


def test_unknown_corner_option_names_the_option(capsys):
    from tests.conftest import CASES
    assert main(["check", str(CASES / "rc_lowpass" / "rc_lowpass.yaml"), "--corners", "tt_99C_nom"]) == 2
    err = capsys.readouterr().err
    assert "--corners" in err and "unknown corner 'tt_99C_nom'" in err
