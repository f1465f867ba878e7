"""Every reported row of every characterized block is held by an independent check (issue 52: the ADC blocks had
none, so a comparator offset reported at half its value passed CI): tests/independent/test_<block>.py and
test_<block>_*.py together name, in their COVERED tables, a test for each row of the block's spec that has a bench,
and each named test exists. A compared-only model (the stacked SCR, kind `compared`) is no pass mark and has none."""
import importlib

import pytest

from nazap.blocks import load_block
from tests.conftest import ROOT
from tests.independent.harness import block_checks

# the characterized blocks (a compared-only model is no pass mark)
SPECS = sorted(p.stem for p in (ROOT / "specs").glob("*.yaml") if load_block(p.stem).kind == "characterized")


@pytest.mark.parametrize("block", SPECS)
def test_every_row_with_a_bench_has_an_independent_check(block):
    spec = load_block(block)
    rows = {r.id for r in spec.rows if r.bench is not None}
    covered = block_checks(block)
    assert rows, f"{block}: no row with a bench"
    assert not rows - set(covered), f"{block}: rows no independent check holds: {sorted(rows - set(covered))}"
    assert not set(covered) - rows, f"{block}: checks of rows the spec does not have: {sorted(set(covered) - rows)}"
    for row, nodes in covered.items():
        assert nodes, f"{block} {row}: no test named"
        for node in nodes:
            path, _, name = node.partition("::")
            module = importlib.import_module(path.removesuffix(".py").replace("/", "."))
            assert callable(getattr(module, name, None)), f"{block} {row}: {node} does not exist"


def test_a_row_left_out_of_coverage_fails(monkeypatch):
    """The check bites: a block whose independent files name one row fewer fails it."""
    import tests.independent.test_esd_in_3v3 as module
    row = next(iter(module.COVERED))
    monkeypatch.setattr(module, "COVERED", {k: v for k, v in module.COVERED.items() if k != row})
    with pytest.raises(AssertionError, match=row):
        test_every_row_with_a_bench_has_an_independent_check("esd_in_3v3")
