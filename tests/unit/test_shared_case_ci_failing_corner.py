"""Issue 51's case (../shared/cases/c-ci-failing-corner/expected.tsv): rows the committed all-corner datasheets show
failing at a corner CI's short form did not run for them, each with the verdict CI must print. CI's short form now
runs each row where its datasheet records it worst, failing or without result (nazap.short_form.ci_corners, from the
datasheet's 'Worst corners' table), and each row measuring the same figure of the same bench there too: each case
row is held at its corners, and the short form of its block and view (in `make test` from check-short's run cache)
prints the case's verdict on the row's line, naming the failing corners."""
import csv
import re

import pytest

from nazap import short_form
from nazap.corners import CORNER_SETS
from tests.conftest import SHARED_CASES, named_corners, needs_ngspice, needs_pdk, shared_case

CASE = "c-ci-failing-corner"
KNOWN = {c.name for c in CORNER_SETS["all"]}


def _case_rows() -> list[dict]:
    path = SHARED_CASES / CASE / "expected.tsv"
    if not path.is_file():
        return [{"block": "(no case)", "view": "", "row": "", "corner": "", "ci_must_print": ""}]
    with open(path, newline="") as fh:
        return list(csv.DictReader((ln for ln in fh if not ln.startswith("#")), delimiter="\t"))


def _corners(text: str) -> list[str]:
    """Every corner name the case's free-text corner column names ('ss_125C_high and hh_125C_high (also ...)')."""
    return [c for c in re.findall(r"[a-z]{2}_m?\d+C_(?:low|nom|high)", text) if c in KNOWN]


ROWS = _case_rows()


@pytest.mark.parametrize("case", ROWS, ids=[f"{r['block']}:{r['view']}:{r['row']}" for r in ROWS])
def test_each_case_row_is_held_where_it_fails(case):
    shared_case(CASE)
    corners = _corners(case["corner"])
    assert corners, case
    held = {**short_form.held(case["block"], case["view"]),
            **short_form.held(case["block"], case["view"], montecarlo=True)}
    assert set(corners) <= held[case["row"]], (case["row"], sorted(held[case["row"]]))
    assert short_form.short_of_rule(case["block"], case["view"]) == []


def _row_line(out: str, block: str, view: str, row: str) -> tuple[str, str]:
    """The row's line in the short form's report of the block and view, and the failing corners printed under it."""
    for part in out.split("short form: ")[1:]:
        if not part.startswith(f"{block}, {view} view"):
            continue
        lines = part.splitlines()
        for k, ln in enumerate(lines):
            if ln.split(" ", 1)[0] == row:
                below = []
                for nxt in lines[k + 1:]:
                    if not nxt.startswith("    "):
                        break
                    below.append(nxt)
                return ln, "\n".join(below)
    raise AssertionError(f"no line for {row} in the short form of {block} ({view} view)")


@needs_ngspice
@needs_pdk
@pytest.mark.parametrize("case", ROWS, ids=[f"{r['block']}:{r['view']}:{r['row']}" for r in ROWS])
def test_ci_prints_the_case_verdict(case, capsys):
    shared_case(CASE)
    target = case["block"] + ("" if case["view"] == "schematic" else f":{case['view']}")
    code = short_form.main([target, "--mc-runs", "20", "-q"])
    out = capsys.readouterr().out
    line, below = _row_line(out, case["block"], case["view"], case["row"])
    assert line.rstrip().endswith(case["ci_must_print"]), line
    failing = named_corners(below, "failing corners:")
    assert set(_corners(case["corner"])) & set(failing), (below, case["corner"])
    assert code == 0, out  # the row is listed unmet: CI prints the miss and names the entry, and passes
