import pytest

from nazap.errors import NazapError
from nazap.spec import fmt, load_spec


def test_base_case_loads(write_spec, spec_text):
    spec = load_spec(write_spec(spec_text))
    row = spec.row("tau")
    assert row.unit == "s" and row.max == 1e-6
    assert row.passes(0.9e-6) and not row.passes(1.1e-6) and not row.passes(float("nan"))


def test_malformed_yaml_names_file_and_line(write_spec):
    p = write_spec("block: x\nrows: [\n  - id: a\n")
    with pytest.raises(NazapError, match=r"case.yaml: line \d+ malformed YAML"):
        load_spec(p)


def test_limit_without_unit(write_spec, spec_text):
    with pytest.raises(NazapError, match=r"rows\[0\] \(tau\) \(line \d+\): limit has no unit"):
        load_spec(write_spec(spec_text.replace("    unit: s\n", "")))


def test_unknown_bench(write_spec, spec_text):
    with pytest.raises(NazapError, match="unknown bench 'nope'"):
        load_spec(write_spec(spec_text.replace("bench: rc_step", "bench: nope")))


def test_unknown_corner_in_row(write_spec, spec_text):
    with pytest.raises(NazapError, match="unknown corner"):
        load_spec(write_spec(spec_text.replace("source: test", "source: test\n    corners: zz_1C_nom")))


def test_missing_key(write_spec, spec_text):
    with pytest.raises(NazapError, match="missing key 'parameter'"):
        load_spec(write_spec(spec_text.replace("    parameter: time constant\n", "")))


def test_one_revision_accepted_second_refused(write_spec, spec_text, tmp_path):
    (tmp_path / "docs").mkdir()
    (tmp_path / "docs" / "ha.md").write_text("# hand analysis\n")
    one = spec_text.replace("source: test", "source: test\n    revision: {old: 2.0e-6, new: 1.0e-6, analysis: docs/ha.md}")
    spec = load_spec(write_spec(one), root=tmp_path)
    assert spec.row("tau").revision.old == 2e-6
    two = spec_text.replace("source: test", "source: test\n    revision:\n"
                            "      - {old: 2.0e-6, new: 1.5e-6, analysis: docs/ha.md}\n"
                            "      - {old: 1.5e-6, new: 1.0e-6, analysis: docs/ha.md}")
    with pytest.raises(NazapError, match="revised once; this row has 2 revisions"):
        load_spec(write_spec(two), root=tmp_path)


def test_revision_needs_its_hand_analysis(write_spec, spec_text, tmp_path):
    one = spec_text.replace("source: test", "source: test\n    revision: {old: 2.0e-6, new: 1.0e-6, analysis: docs/none.md}")
    with pytest.raises(NazapError, match="hand analysis not found"):
        load_spec(write_spec(one), root=tmp_path)


def test_fmt_units():
    assert fmt(1.2e-8, "s") == "12 ns"
    assert fmt(3.3, "V") == "3.3 V"
    assert fmt(float("nan"), "V") == "failed"
    assert fmt(4.75e-17, "A") == "47.5 aA"
