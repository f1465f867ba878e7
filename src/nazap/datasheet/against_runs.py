"""Hold a committed datasheet's figures against runs of the same rows on the same view: CI's short form measures
every row at the typical corner and two or more extreme corners, so the all-corner figures the datasheet prints must
contain what it measures (a comparison that costs no simulation).

For each row with a bench that ran in the spec's own form (a bench CI runs shortened measures something else, and is
left out), on the view the runs are of:
- a corner row: every figure the runs give lies within the datasheet's min and max for that view, and the figure at
  the typical corner is the datasheet's typ, each within the four significant digits the datasheet prints;
- a Monte Carlo row: every run lies within the datasheet's min and max (the runs' seeds do not depend on their count:
  CI's runs are the first of the datasheet's).
A datasheet that prints no min, max or typ (or an unreadable one) where the runs give a figure disagrees as well.
A row whose runs gave no figure is not compared: the check already fails it.

The datasheet's 'Worst corners' table is held the same way, at each corner it names that the runs reached: for a
corner row the figure it records as the lowest or highest is the runs' figure there, a corner it records failing
fails in the runs and one it records without a result gives none; for a Monte Carlo row, one of the runs at a corner
it records failing fails (CI runs the spec's count there). So CI, which runs each row at those corners
(`nazap.short_form`), measures the row's worst figure as the datasheet prints it, or says where it no longer does."""
from __future__ import annotations

import math
from collections.abc import Iterable
from pathlib import Path

from ..check import RowResult
from ..corners import TYPICAL
from ..spec import Spec, fmt
from .figures import SPAN_COLUMNS
from .table import close, read_figure, results_table
from .worst_corners import WorstCorners, recorded

_SIDES = ("min", "typ", "max")


def _printed(cells: dict[str, str], view: str, unit: str) -> tuple[dict[str, float | None], list[str]]:
    out, bad = {}, []
    for side, col in zip(_SIDES, SPAN_COLUMNS[view]):
        out[side], readable = read_figure(cells.get(col, ""), unit)
        if not readable:
            bad.append(f"{col} '{cells.get(col, '')}' unreadable")
    return out, bad


def _row_disagreements(rr: RowResult, cells: dict[str, str], view: str) -> list[str]:
    row = rr.row
    where = f"row {row.id} ({view} view)"
    figures = rr.figures()
    what = "a Monte Carlo run" if rr.mc_values else "CI"
    if not figures:
        return []
    p, bad = _printed(cells, view, row.unit)
    if bad:
        return [f"{where}: the datasheet's {', '.join(bad)}, where the runs measured it"]
    lo_col, typ_col, hi_col = SPAN_COLUMNS[view]
    out = []
    if p["min"] is None or p["max"] is None:
        return [f"{where}: the datasheet prints no min or max ('{cells.get(lo_col)}', '{cells.get(hi_col)}'), "
                f"where the runs measured {fmt(figures[0][1], row.unit)} at {figures[0][0]}"]
    low = min(figures, key=lambda cv: cv[1])
    high = max(figures, key=lambda cv: cv[1])
    if low[1] < p["min"] and not close(p["min"], low[1]):
        out.append(f"{where}: {what} measured {fmt(low[1], row.unit)} at {low[0]}, below the datasheet's min "
                   f"{cells[lo_col]}")
    if high[1] > p["max"] and not close(p["max"], high[1]):
        out.append(f"{where}: {what} measured {fmt(high[1], row.unit)} at {high[0]}, above the datasheet's max "
                   f"{cells[hi_col]}")
    typ = rr.values.get(TYPICAL.name) if not rr.mc_values else None
    if typ is not None and math.isfinite(typ):
        if p["typ"] is None:
            out.append(f"{where}: the datasheet prints no typ ('{cells.get(typ_col)}'); CI measured "
                       f"{fmt(typ, row.unit)} at {TYPICAL.name}")
        elif not close(p["typ"], typ):
            out.append(f"{where}: CI measured {fmt(typ, row.unit)} at {TYPICAL.name}, the datasheet's typ is "
                       f"{cells[typ_col]}")
    return out


def _worst_disagreements(rr: RowResult, w: WorstCorners, view: str) -> list[str]:
    row = rr.row
    where = f"row {row.id} ({view} view)"
    if rr.mc_values:  # CI's runs at a recorded failing corner are the datasheet's (the spec's count): one fails
        passing = [c for c in w.fails if rr.mc_values.get(c) and c not in rr.failing_corners()]
        return [f"{where}: the datasheet records a failing Monte Carlo run at {c}; CI's {len(rr.mc_values[c])} "
                f"runs there all pass" for c in passing]
    out = []
    for name, side in (("lowest", w.lowest), ("highest", w.highest)):
        if side is None or side[0] not in rr.values:
            continue
        corner, printed = side
        ran = rr.values[corner]
        if ran is not None and math.isfinite(ran) and not close(printed, ran):
            out.append(f"{where}: the datasheet records its {name} figure {fmt(printed, row.unit)} at {corner}; "
                       f"CI measured {fmt(ran, row.unit)} there")
    for corner in w.fails:
        if corner in rr.values and corner not in rr.failing_corners() and math.isfinite(rr.values[corner]):
            out.append(f"{where}: the datasheet records it failing at {corner}; CI measured "
                       f"{fmt(rr.values[corner], row.unit)} there, within {row.limit_text()}")
    for corner in w.no_result:
        v = rr.values.get(corner)
        if v is not None and math.isfinite(v):
            out.append(f"{where}: the datasheet records no result at {corner}; CI measured {fmt(v, row.unit)} there")
    return out


def disagreements(spec: Spec, view: str, results: Iterable[RowResult], text: str,
                  shortened: Iterable[str] = ()) -> list[str]:
    """Each figure of `results` (one view of the block, runs at any corners) that the datasheet's text does not
    contain, as a line naming the row, the view, the corner and both figures; `shortened`: the benches these runs
    used in a shorter form than the spec's (their rows are not compared). Empty when all agree."""
    cols, rows = results_table(text)
    if not cols:
        return ["no 'Specification and results' table to hold the runs against"]
    if SPAN_COLUMNS[view][0] not in cols:
        return [f"no {view} columns to hold the runs against"]
    by_id = {r.get("row"): r for r in rows}
    skip = set(shortened)
    worst, _ = recorded(spec, view, text)  # a row it records none for: the short form refuses to run (short_of_rule)
    out = []
    for rr in results:
        row = rr.row
        if row.bench is None or row.bench in skip:
            continue
        cells = by_id.get(row.id)
        if cells is None or "_bad" in cells:
            out.append(f"row {row.id} ({view} view): no readable line in the datasheet to hold the runs against")
            continue
        out += _row_disagreements(rr, cells, view)
        if row.id in worst:
            out += _worst_disagreements(rr, worst[row.id], view)
    return out


def committed_disagreements(spec: Spec, view: str, results: Iterable[RowResult], folder: Path,
                            shortened: Iterable[str] = ()) -> list[str]:
    """`disagreements` against the datasheet `folder`/<block>.md, each line prefixed with its path; a block without
    one disagrees once."""
    md = Path(folder) / f"{spec.block}.md"
    if not md.is_file():
        return [f"{md}: no datasheet to hold the runs against"]
    return [f"{md.name}: {d}" for d in disagreements(spec, view, results, md.read_text(), shortened)]
