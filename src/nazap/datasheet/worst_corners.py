"""Where each row of a datasheet is worst: the corner of its figure nearest each limit over the corners it was run at
(the lowest figure for a minimum, the highest for a maximum), and the corners where it fails or has no result, on each
view. The generator writes them as the datasheet's 'Worst corners' table; CI's short form reads them back and runs each
row there too (`nazap.short_form`), so a row that fails, or once met passes narrowly, at a corner outside CI's usual
set is held there.

Of several corners whose figures print alike (within the four digits the datasheet prints), the one first in
PREFERENCE is named: the typical corner, then the extreme set's, then the others in the 'all' set's order; the figure
CI measures there is the datasheet's as printed either way.
"""
from __future__ import annotations

from dataclasses import dataclass, field

from ..check import RowResult
from ..corners import CORNER_SETS
from ..spec import Spec, fmt
from .figures import SPAN_COLUMNS
from .table import close, parse_figure, table_under

SECTION = "## Worst corners"
COLUMNS = ["row", "view", "lowest at", "highest at", "fails at", "no result at"]
PREFERENCE = tuple(dict.fromkeys(c.name for c in CORNER_SETS["extreme"] + CORNER_SETS["all"]))
NOTE = ("Per row and view, the corner of the figure nearest each limit over the corners above (the lowest figure for "
        "a minimum, the highest for a maximum, over every run for a Monte Carlo row), and the corners where the row "
        "fails or has no result. Of corners whose figures print alike, the typical corner or an extreme one is named. "
        "CI's short form runs each row at these corners too (`src/nazap/short_form.py`).")


@dataclass
class WorstCorners:
    """One row on one view: (corner, figure in the row's unit) of the lowest and highest figure on its limit sides
    (None on a side without a limit), and the corners where it fails or has no result."""
    lowest: tuple[str, float] | None = None
    highest: tuple[str, float] | None = None
    fails: list[str] = field(default_factory=list)
    no_result: list[str] = field(default_factory=list)

    def corners(self) -> set[str]:
        """Every corner named: where CI must hold the row."""
        named = {side[0] for side in (self.lowest, self.highest) if side}
        return named | set(self.fails) | set(self.no_result)


def _extreme(figures: list[tuple[str, float]], highest: bool) -> tuple[str, float] | None:
    if not figures:
        return None
    value = (max if highest else min)(v for _, v in figures)
    alike = [(c, v) for c, v in figures if close(value, v)]
    rank = {c: k for k, c in enumerate(PREFERENCE)}
    corner = min(alike, key=lambda cv: rank.get(cv[0], len(rank)))[0]
    return corner, value


def worst_corners(rr: RowResult) -> WorstCorners:
    """Where the row's figures (corner or Monte Carlo runs) lie nearest each of its limits, and where it fails or has
    no result; a reported row names only the latter."""
    figures = rr.figures()
    row = rr.row
    return WorstCorners(
        lowest=_extreme(figures, False) if row.min is not None and not row.report_only else None,
        highest=_extreme(figures, True) if row.max is not None and not row.report_only else None,
        fails=rr.failing_corners(),
        no_result=rr.no_result_corners())


def _side_cell(side: tuple[str, float] | None, unit: str) -> str:
    return f"{side[0]}: {fmt(side[1], unit)}" if side else "—"


def table_lines(results_by_view: dict[str, list[RowResult]]) -> list[str]:
    """The 'Worst corners' table's lines (header included): a line per row with a bench and view, in the spec's
    order, schematic first."""
    lines = ["| " + " | ".join(COLUMNS) + " |", "|" + "---|" * len(COLUMNS)]
    for view, results in results_by_view.items():
        for rr in results:
            if rr.row.bench is None:
                continue
            w = worst_corners(rr)
            lines.append(f"| {rr.row.id} | {view} | {_side_cell(w.lowest, rr.row.unit)} | "
                         f"{_side_cell(w.highest, rr.row.unit)} | {', '.join(w.fails) or '—'} | "
                         f"{', '.join(w.no_result) or '—'} |")
    return lines


def _split_side(cell: str, unit: str) -> tuple[tuple[str, float] | None, bool]:
    if cell == "—":
        return None, True
    corner, sep, figure = cell.partition(": ")
    value = parse_figure(figure, unit) if sep else None
    return ((corner, value), True) if value is not None else (None, False)


def _corner_list(cell: str) -> list[str]:
    return [] if cell == "—" else [c.strip() for c in cell.split(",")]


def read_table(text: str) -> dict[tuple[str, str], dict[str, str]] | None:
    """{(row, view): cells} of the datasheet's 'Worst corners' table; None when it has no such section."""
    found = table_under(text, SECTION)
    if found is None:
        return None
    cols, rows = found
    if cols != COLUMNS:
        return {}
    return {(cells[0], cells[1]): dict(zip(COLUMNS, cells)) for cells in rows if len(cells) == len(COLUMNS)}


def recorded(spec: Spec, view: str, text: str) -> tuple[dict[str, WorstCorners], list[str]]:
    """The datasheet's worst corners of each row with a bench on the view ({row id: WorstCorners}), and a line per
    row it records none for or records unreadably (a missing section names every row)."""
    table = read_table(text)
    known = {c.name for c in CORNER_SETS["all"]}
    out, problems = {}, []
    if table is None:
        return {}, [f"no '{SECTION}' section: its rows' worst corners are not recorded (`make datasheets`)"]
    for row in spec.rows:
        if row.bench is None:
            continue
        cells = table.get((row.id, view))
        if cells is None:
            problems.append(f"row {row.id} ({view} view): no line in '{SECTION}'")
            continue
        lowest, ok_lo = _split_side(cells["lowest at"], row.unit)
        highest, ok_hi = _split_side(cells["highest at"], row.unit)
        w = WorstCorners(lowest, highest, _corner_list(cells["fails at"]), _corner_list(cells["no result at"]))
        unknown = sorted(w.corners() - known)
        if not (ok_lo and ok_hi) or unknown:
            problems.append(f"row {row.id} ({view} view): '{SECTION}' line unreadable: "
                            + " | ".join(cells[c] for c in COLUMNS[2:]))
            continue
        out[row.id] = w
    return out, problems


def problems(spec: Spec, text: str, by_id: dict[str, dict[str, str]], verdict_cols: dict[str, str]) -> list[str]:
    """What the 'Worst corners' table contradicts in the results table ({view: its verdict column} for each view the
    table has): a missing or unreadable line, a limit side named for a row without that limit (or not named for one
    with it and a figure), a figure that is not the row's printed min (lowest) or max (highest) on that view, or a
    failing corner beside a passing verdict."""
    out = []
    for view, verdict_col in verdict_cols.items():
        got, bad = recorded(spec, view, text)
        out += bad
        lo_col, _, hi_col = SPAN_COLUMNS[view]
        for row_id, w in got.items():
            row, cells = spec.row(row_id), by_id.get(row_id, {})
            where = f"row {row_id} ({view} view), '{SECTION}'"
            for name, side, col, limit in (("lowest", w.lowest, lo_col, row.min), ("highest", w.highest, hi_col,
                                                                                  row.max)):
                printed = parse_figure(cells.get(col, ""), row.unit)
                wanted = limit is not None and not row.report_only and printed is not None
                if side is None and wanted:
                    out.append(f"{where}: no {name} corner, though the row has a limit there and a {col} of "
                               f"{cells[col]}")
                elif side is not None and not wanted:
                    out.append(f"{where}: a {name} corner ({side[0]}) for a row without a limit there or a {col}")
                elif side is not None and not close(printed, side[1]):
                    out.append(f"{where}: {name} {fmt(side[1], row.unit)} at {side[0]}, the row's {col} is "
                               f"{cells[col]}")
            verdict = cells.get(verdict_col, "").strip("*")
            if w.fails and verdict in ("pass", "reported"):
                out.append(f"{where}: fails at {', '.join(w.fails)}, the verdict is {verdict}")
            if w.no_result and verdict in ("pass", "reported"):
                out.append(f"{where}: no result at {', '.join(w.no_result)}, the verdict is {verdict}")
            if verdict.startswith("FAIL") and not w.fails:
                out.append(f"{where}: the verdict is {verdict}, but no failing corner is named")
            if verdict == "NO RESULT" and not w.no_result:
                out.append(f"{where}: the verdict is NO RESULT, but no corner without a result is named")
    return out
