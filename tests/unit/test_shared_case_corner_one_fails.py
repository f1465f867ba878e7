"""Issue 42's case, run where it lies (../shared/cases/c-corner-one-fails/): `nazap check <spec>.yaml --corners
extreme` on real ngspice runs of an RC block whose resistor carries a planted temperature coefficient. Each spec
puts one of the five corners just past, or just inside, one side of a limit, or leaves one corner without a figure.

The exit code and the corners named are held against the case README's table. The figure each corner should give is
computed here from the case's netlist, τ(T) = R·(1 + tc1·(T − 27 °C))·C at the corner's temperature. Each measured
figure is held to it, and so is the verdict it implies, so that a table and a truth that disagree fail as well. A
spec the table does not list is held to the verdict of the planted truth alone."""
import json
import os
import re
import subprocess
import sys

import pytest

from nazap.blocks import load_block
from nazap.corners import corner_set
from nazap.pex_reduce import spice_number
from nazap.session import summary_path
from nazap.spec import row_corners
from tests.conftest import ROOT, SHARED_CASES, named_corners, needs_ngspice, needs_pdk, shared_case

CASE = "c-corner-one-fails"
CORNERS = "extreme"
TNOM_C = 27.0  # ngspice's nominal temperature, where tc1 is referred
FIGURE_TOLERANCE = 1e-3  # relative: the planted edges lie 0.25 % and 0.3 % from the truth
CORNER_NAME = re.compile(r"\b[a-z]{2}_m?\d+C_(?:low|nom|high)\b")

# the case's specs by name, read at collection (a missing case folder fails in the test, through shared_case)
SPEC_NAMES = sorted(p.stem for p in (SHARED_CASES / CASE).glob("*.yaml")) or ["(no spec)"]


def planted_tau_s(netlist) -> dict[str, float]:
    """τ in s at each corner of the set, from the netlist's R (with its tc1) and C: the planted truth."""
    text = netlist.read_text()
    r = re.search(r"^R\S*\s+\S+\s+\S+\s+(\S+)(?:.*\btc1\s*=\s*(\S+))?", text, re.MULTILINE | re.IGNORECASE)
    c = re.search(r"^C\S*\s+\S+\s+\S+\s+(\S+)", text, re.MULTILINE | re.IGNORECASE)
    assert r and c, f"{netlist}: no R or C line"
    r_ohm, tc1, c_F = spice_number(r.group(1)), float(r.group(2) or 0.0), spice_number(c.group(1))
    return {k.name: r_ohm * (1 + tc1 * (k.temp_C - TNOM_C)) * c_F for k in corner_set(CORNERS)}


def readme_table(folder) -> dict[str, dict]:
    """The README's expected answers by spec name: exit code, the corners named, and whether they are named for
    NO RESULT rather than FAIL."""
    out = {}
    for line in (folder / "README.md").read_text().splitlines():
        cells = [c.strip() for c in line.strip().strip("|").split("|")]
        if len(cells) >= 4 and (folder / f"{cells[0]}.yaml").is_file():
            out[cells[0]] = {"exit": int(cells[2]), "corners": CORNER_NAME.findall(cells[3]),
                             "no_result": "NO RESULT" in cells[3]}
    return out


def truth_verdict(spec) -> dict:
    """The answer the planted τ(T) implies when every corner prints its figure: the corners past the row's limits."""
    truth = planted_tau_s(spec.design)
    row, = spec.rows
    past = [c.name for c in row_corners(row, corner_set(CORNERS)) if not row.passes(truth[c.name])]
    return {"exit": int(bool(past)), "corners": past, "no_result": False}


def expected(folder, name: str) -> dict:
    """The README's line for a spec, or for a spec it does not list, what the planted truth implies."""
    return readme_table(folder).get(name) or truth_verdict(load_block(str(folder / f"{name}.yaml")))


def test_the_table_agrees_with_the_planted_truth():
    """Each README line whose corners all print a figure names as failing the corners whose planted τ lies past
    the row's limits."""
    folder = shared_case(CASE)
    table = readme_table(folder)
    assert table and set(table) <= set(SPEC_NAMES), (sorted(table), SPEC_NAMES)
    for name, want in table.items():
        if not want["no_result"]:
            assert truth_verdict(load_block(str(folder / f"{name}.yaml"))) == want, name


@needs_ngspice
@needs_pdk
@pytest.mark.parametrize("name", SPEC_NAMES)
def test_nazap_check_names_the_one_corner_past_its_limit_or_without_a_figure(tmp_path, name):
    folder = shared_case(CASE)
    spec_path = folder / f"{name}.yaml"
    assert spec_path.is_file(), f"{spec_path} is missing"
    want = expected(folder, name)
    env = dict(os.environ, PYTHONPATH=str(ROOT / "src"))
    done = subprocess.run([sys.executable, "-m", "nazap", "check", str(spec_path), "--corners", CORNERS, "-q"],
                          cwd=tmp_path, env=env, capture_output=True, text=True, stdin=subprocess.DEVNULL)
    said = f"exit {done.returncode}\n{done.stdout}\n{done.stderr[-2000:]}"
    assert done.returncode == want["exit"], said
    verdict = "NO RESULT" if want["no_result"] else ("FAIL" if want["exit"] else "PASS")
    row_line = next(ln for ln in done.stdout.splitlines() if ln.startswith("tau "))
    assert row_line.endswith(verdict), said
    assert named_corners(done.stdout, "no result at:") == (want["corners"] if want["no_result"] else []), said
    assert named_corners(done.stdout, "failing corners:") == ([] if want["no_result"] else want["corners"]), said
    # each corner's figure, from the run's summary, against the planted truth; a corner without one is named
    spec = load_block(str(spec_path))
    summary = json.loads(summary_path(spec.block, "schematic", CORNERS).read_text())
    values = summary["rows"]["tau"]["values"]
    silent = set(want["corners"]) if want["no_result"] else set()
    assert set(values) == {c.name for c in corner_set(CORNERS)} - silent, values
    truth = planted_tau_s(spec.design)
    for corner, tau_s in values.items():
        assert tau_s == pytest.approx(truth[corner], rel=FIGURE_TOLERANCE), (corner, tau_s, truth[corner])
