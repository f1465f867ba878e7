"""Hold a committed datasheet against its spec as it stands: a datasheet older than its spec, netlist or benches
fails, and so does one whose rows, limits or verdicts are not what `nazap datasheet <block> --corners all` writes.

Checked without simulation (in seconds, by `make test`):
- the header names the block's spec and the committed corner set (all 63 corners);
- the sources' hash it records equals the hash of the files as they stand (`nazap.datasheet.provenance`);
- the results table has every row of the spec, in its order, no other, with the spec's parameter, limit (strict
  rows printed `<`/`>`), brief's figure and source;
- a laid-out block has its extracted columns;
- each verdict is one the check can give for that row and view (pass, FAIL, FAIL naming the row's own unmet
  entry, NO RESULT; `reported` for a row without a limit), and agrees with the figures printed beside it: a pass
  with a printed min or max past a limit, or a FAIL with every figure inside the limits by more than the table's
  rounding, is refused; a schematic FAIL is listed under "Failing rows";
- every figure it prints reads as a figure in its row's unit (an unreadable cell is refused, naming the row and the
  column) and agrees with the others as the generator derives them: min ≤ typ ≤ max on each view, the margin, the
  Δ ext − sch, the yield column and the Monte Carlo table (`nazap.datasheet.figures`);
- the 'Worst corners' table has a line per row with a bench and view, naming corners of the 'all' set: its lowest
  and highest figures are the row's printed min and max on its limit sides, and its failing and no-result corners
  agree with the verdict (`nazap.datasheet.worst_corners`).

The figures themselves are held against runs by `nazap.datasheet.against_runs`: CI's short form compares every
figure it measures with the committed datasheet (`nazap.short_form`).

`python -m nazap.datasheet.verify [BLOCK ...]` prints each problem and exits 1 when there is one (0 when none).
"""
from __future__ import annotations

import sys

from .. import pdk
from ..corners import CORNER_SETS
from ..spec import Row, Spec
from .figures import monte_carlo_problems, row_problems
from .provenance import fingerprint, recorded_fingerprint, rel_path
from .table import ROUNDING, parse_figure, results_table  # noqa: F401 -- read back here, and by the tests
from .worst_corners import problems as worst_corner_problems

COMMITTED = "all"  # the corner set of the committed datasheets under datasheets/
EXTRACTED_NOTE = ("Columns *sch* are the schematic view, *ext* the view extracted from layout (R and C), both over "
                  "the corners named above. *Δ ext − sch* is the extracted minus the schematic value nearest the "
                  "limit (the change in margin for two-sided rows, the typical value for reported rows).")
# the column holding (min, max, verdict) of each view
VIEW_COLUMNS = {"schematic": ("min", "max", "result"), "extracted": ("ext min", "ext max", "ext result")}


def laid_out(block: str) -> bool:
    """True when the block has a layout generator (its datasheet then has extracted columns and a sign-off)."""
    return (pdk.ROOT / "src" / "nazap" / "layout" / "cells" / f"{block}.py").is_file()


def _allowed_verdicts(row: Row, view: str) -> set[str]:
    if row.report_only:  # a reported layout figure (the area) is 'reported'; a row without a bench is not measured
        return {"reported", "not measured: no bench"} if row.bench is None else {"reported", "NO RESULT"}
    if row.bench is None and not row.measure:  # a row not built yet (it names its unmet entry)
        return {"not measured: no bench"}
    allowed = {"pass", "NO RESULT", "FAIL"} if row.bench is not None else {"pass", "FAIL"}
    listed = row.listed_unmet(view) if row.bench is not None else row.unmet
    if listed:
        allowed = (allowed - {"FAIL"}) | {f"FAIL (unmet: {listed})"}
    return allowed


def _slack(limit: float) -> float:
    """How far a printed figure may lie from the measured one, at a limit's size (in the row's unit)."""
    return ROUNDING * abs(limit) + 1e-300


def _past(value: float, row: Row) -> bool:
    """The printed value lies past a limit by more than the rounding of the table (so the figure does too)."""
    return ((row.max is not None and value > row.max + _slack(row.max))
            or (row.min is not None and value < row.min - _slack(row.min)))


def _inside(value: float, row: Row) -> bool:
    """The printed value lies inside every limit by more than the rounding of the table (so the figure does too)."""
    return ((row.max is None or value < row.max - _slack(row.max))
            and (row.min is None or value > row.min + _slack(row.min)))


def _verdict_problems(row: Row, cells: dict[str, str], view: str, failing_listed: set[str]) -> list[str]:
    lo_col, hi_col, verdict_col = VIEW_COLUMNS[view]
    verdict = cells.get(verdict_col, "").strip("*")
    where = f"row {row.id} ({view} view)"
    allowed = _allowed_verdicts(row, view)
    if verdict not in allowed:
        return [f"{where}: verdict '{verdict}', the check gives one of: {', '.join(sorted(allowed))}"]
    if row.report_only or verdict in ("NO RESULT", "not measured: no bench"):
        return []
    figures = [parse_figure(cells.get(c, ""), row.unit) for c in (lo_col, hi_col)]
    if None in figures:
        return [f"{where}: verdict {verdict} without its figures (min '{cells.get(lo_col)}', "
                f"max '{cells.get(hi_col)}')"]
    out = []
    if verdict == "pass" and any(_past(v, row) for v in figures):
        out.append(f"{where}: pass, but its figures {cells[lo_col]} … {cells[hi_col]} lie past the limit "
                   f"{row.limit_text()}")
    if verdict.startswith("FAIL") and all(_inside(v, row) for v in figures):
        out.append(f"{where}: {verdict}, but its figures {cells[lo_col]} … {cells[hi_col]} lie inside the limit "
                   f"{row.limit_text()}")
    if view == "schematic" and verdict.startswith("FAIL") and row.bench is not None and row.id not in failing_listed:
        out.append(f"{where}: FAIL but not listed under 'Failing rows'")
    return out


def _failing_listed(text: str) -> set[str]:
    lines = text.splitlines()
    if "### Failing rows" not in lines:
        return set()
    out = set()
    for ln in lines[lines.index("### Failing rows") + 1:]:
        if ln.startswith("#"):
            break
        if ln.startswith("- "):
            out.add(ln[2:].split(":", 1)[0])
    return out


def _header_problems(spec: Spec, text: str) -> list[str]:
    out = []
    rel = rel_path(spec.path)
    if spec.kind == "compared":
        generated = f"*Generated by `nazap run {spec.block}`"
    else:
        generated = f"*Generated by `nazap datasheet {spec.block}` from `{rel}`; do not edit by hand.*"
        n = len(CORNER_SETS[COMMITTED])
        corners = f"Corners: {COMMITTED} ({n} corners)"
        if not any(ln.startswith(corners + ";") for ln in text.splitlines()[:8]):
            out.append(f"header: not '{corners}' (a committed datasheet covers every corner)")
    if generated not in text:
        out.append(f"header: no '{generated}'")
    recorded, now = recorded_fingerprint(text), fingerprint(spec)
    if recorded is None:
        out.append("records no sha256 of its sources (made before the spec, netlist and benches were hashed)")
    elif recorded != now:
        out.append(f"made from other sources: sha256 {recorded} recorded, {now} now (the spec, the netlist or a "
                   f"bench changed since: `make datasheets`)")
    return out


def _esc(s: str) -> str:
    return s.replace("|", "\\|")


def _compared_problems(spec: Spec, text: str) -> list[str]:
    """A compared-only block's sheet: every row of its spec in the comparison table, by parameter."""
    lines = set(text.splitlines())
    return [f"row {r.id}: '{r.parameter}' not in the comparison table" for r in spec.rows
            if not any(ln.startswith(f"| {_esc(r.parameter)} |") for ln in lines)]


def problems(spec: Spec, text: str) -> list[str]:
    """Everything in a committed datasheet's text that the spec as it stands and the check contradict
    (empty when none)."""
    out = _header_problems(spec, text)
    if spec.kind == "compared":
        return out + _compared_problems(spec, text)
    cols, rows = results_table(text)
    if not cols:
        return out + ["no 'Specification and results' table"]
    if laid_out(spec.block) and "ext result" not in cols:
        out.append("no extracted columns (the block is laid out: both views belong in its datasheet)")
    if "ext result" in cols and EXTRACTED_NOTE not in text.splitlines():
        out.append("the extracted columns' note is not the generator's (both views over the corners named above)")
    ids = [r.get("row") for r in rows]
    want = [r.id for r in spec.rows]
    missing = [i for i in want if i not in ids]
    extra = [i for i in ids if i not in want]
    if missing:
        out.append(f"rows of the spec missing: {', '.join(missing)}")
    if extra:
        out.append(f"rows not in the spec: {', '.join(str(i) for i in extra)}")
    if not missing and not extra and ids != want:
        out.append("rows not in the spec's order")
    by_id = {r.get("row"): r for r in rows}
    failing = _failing_listed(text)
    for row in spec.rows:
        cells = by_id.get(row.id)
        if cells is None:
            continue
        if "_bad" in cells:
            out.append(f"row {row.id}: {len(cells['_bad'].split(' | '))} cells, the header has {len(cols)}")
            continue
        for col, want_text in (("parameter", _esc(row.parameter)), ("limit", row.limit_text()),
                               ("brief's figure", row.brief), ("source", row.source)):
            if cells.get(col) != want_text:
                out.append(f"row {row.id}: {col} '{cells.get(col)}', the spec says '{want_text}'")
        for view in VIEW_COLUMNS:
            if VIEW_COLUMNS[view][2] in cols:
                out += _verdict_problems(row, cells, view, failing)
        out += row_problems(row, cells, cols)
    verdict_cols = {view: verdict_col for view, (_, _, verdict_col) in VIEW_COLUMNS.items() if verdict_col in cols}
    return out + monte_carlo_problems(spec, text, by_id) + worst_corner_problems(spec, text, by_id, verdict_cols)


def check_committed(blocks: list[str] | None = None) -> dict[str, list[str]]:
    """Problems of each committed datasheet (datasheets/<block>.md) against specs/<block>.yaml; a block with a
    spec and no datasheet has that as its problem."""
    from ..blocks import load_block
    names = blocks or sorted(p.stem for p in (pdk.ROOT / "specs").glob("*.yaml"))
    out = {}
    for b in names:
        spec = load_block(b)
        md = pdk.ROOT / "datasheets" / f"{spec.block}.md"
        out[b] = problems(spec, md.read_text()) if md.is_file() else [f"no {rel_path(md)}"]
    return out


def main(argv: list[str] | None = None) -> int:
    argv = sys.argv[1:] if argv is None else argv
    found = check_committed(argv or None)
    n = 0
    for block, probs in found.items():
        for p in probs:
            print(f"datasheets/{block}.md: {p}")
        n += len(probs)
        if not probs:
            print(f"datasheets/{block}.md: as its spec and the check give it")
    if n:
        print(f"{n} problem(s): regenerate with `make datasheets` (all corners, both views)")
    return 1 if n else 0


if __name__ == "__main__":
    sys.exit(main())
