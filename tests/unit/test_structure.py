"""Structure items of issue 12: no import circle between runner and check; the spec says what kind
of block it is, so a compared-only model needs no change to the command line."""
import ast

from nazap.blocks import load_block
from nazap.cli import main
from tests.conftest import ROOT

SRC = ROOT / "src" / "nazap"


def _imports(module: str) -> set[str]:
    tree = ast.parse((SRC / f"{module}.py").read_text())
    out = set()
    for n in ast.walk(tree):
        if isinstance(n, ast.ImportFrom):
            out |= {n.module or ""} | {f"{n.module}.{a.name}" if n.module else a.name for a in n.names}
        elif isinstance(n, ast.Import):
            out |= {a.name for a in n.names}
    return out


def test_runner_does_not_import_check():
    assert not any(i == "check" or i.startswith("check.") or i.endswith(".check") for i in _imports("runner"))
    assert "spec.row_corners" in _imports("runner")


def test_cli_names_no_block():
    text = (SRC / "cli.py").read_text()
    for spec in (ROOT / "specs").glob("*.yaml"):
        assert spec.stem not in text, f"cli.py special-cases {spec.stem}"


def fake_model(quiet=False):
    return 7 if quiet else 8  # an exit code the CLI passes on: proof that the spec's runner ran


def test_a_new_compared_only_model_runs_through_its_spec(tmp_path):
    (tmp_path / "m.spice").write_text(".subckt m A B\nR1 A B 1\n.ends\n")
    (tmp_path / "b.spice.j2").write_text("* unused\n")
    (tmp_path / "m.yaml").write_text(
        "block: m\nkind: compared\nrunner: tests.unit.test_structure:fake_model\npins: [A, B]\ndesign: m.spice\n"
        "benches: {b: {template: b.spice.j2}}\nrows:\n"
        "  - {id: r, parameter: p, bench: b, measure: x, unit: V, report_only: true, source: compared only}\n")
    assert main(["run", str(tmp_path / "m.yaml"), "-q"]) == 7


def test_scr_stack_is_a_compared_model():
    spec = load_block("scr_stack")
    assert spec.kind == "compared" and spec.runner == "nazap.scr:run_scr_stack"
    assert all(load_block(b).kind == "characterized" for b in ("esd_clamp_1v8", "esd_in_1v8", "flash_adc3"))
