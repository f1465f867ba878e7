"""The independent checks bite: each kind of fault the issue names, planted in a kit figure, a bench copy or a
datasheet column, fails the check that passes on the real one (a sign flip, a figure ×2, min and max swapped; the
swapped edge is planted in tests/independent/test_esd_clamp_1v8.py's turn-on check)."""
import pytest

from nazap.datasheet.render import write_datasheet
from nazap.spec import load_spec
from tests.conftest import ROOT, needs_ngspice, needs_pdk
from tests.faultcheck import measure
from tests.independent.harness import agree, run_deck, span_consistent
from tests.unit.test_datasheet import _results_table, _si_value

pytestmark = [needs_ngspice, needs_pdk]
CORNER = "ff_125C_high"  # the leakage-worst corner: nA of leakage, far from the DC solver's floor


@pytest.fixture(scope="module")
def leakage():
    kit = measure("esd_clamp_1v8", ["leakage"], CORNER)["leakage"].values[CORNER]
    ind = run_deck("clamp_1v8_leakage_op.spice", "esd_clamp_1v8", CORNER).figures["i_leak_A"]
    return ind, kit


def test_the_real_figure_agrees(leakage):
    ind, kit = leakage
    assert agree(ind, kit, rel=0.05)


@pytest.mark.parametrize("fault", ["sign flip", "x2", "x0.5"])
def test_a_planted_figure_fault_fails(leakage, fault):
    ind, kit = leakage
    planted = {"sign flip": -kit, "x2": 2 * kit, "x0.5": 0.5 * kit}[fault]
    assert not agree(ind, planted, rel=0.05)


LEAK_CASE = """block: leak_case
subckt: esd_clamp_1v8
pins: [VDD, VSS]
design: design/esd_clamp_1v8/esd_clamp_1v8.spice
vdd_nominal_V: 1.8
benches:
  clamp_leakage:
    template: benches/clamp_leakage.spice.j2
    params: {nodeset_off: true}
rows:
  - {id: leakage, parameter: leakage at VDD, bench: clamp_leakage, measure: i_leak_A, unit: A, max: 1.0e-6,
     strict: true, source: brief}
"""


def test_a_datasheet_column_is_its_corners_extremes_and_a_swap_fails(tmp_path):
    """The datasheet's min/typ/max of a row, parsed from the Markdown, are the per-corner figures' extremes and
    the typical corner's (to the four digits printed); the same column with min and max swapped, or typ taken
    from another corner, fails."""
    path = tmp_path / "leak_case.yaml"
    path.write_text(LEAK_CASE)
    spec = load_spec(path, root=ROOT)
    md = write_datasheet(spec, corners="extreme", quiet=True, out_dir=tmp_path)
    cells = _results_table(md.read_text())["leakage"]
    span = tuple(_si_value(cells[c], "A") for c in ("min", "typ", "max"))
    from nazap.session import characterize
    _, results = characterize(spec, "extreme", quiet=True)
    per_corner = results[0].values
    assert len(per_corner) == 5 and len(set(per_corner.values())) > 1
    assert span_consistent(per_corner, span, rel=1e-3)
    lo, typ, hi = span
    assert not span_consistent(per_corner, (hi, typ, lo), rel=1e-3)
    other = next(v for c, v in per_corner.items() if c != "tt_27C_nom" and abs(v - typ) > 1e-3 * abs(typ))
    assert not span_consistent(per_corner, (lo, other, hi), rel=1e-3)
