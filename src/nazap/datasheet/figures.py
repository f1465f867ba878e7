"""Hold a datasheet's printed figures to each other, as the generator (nazap.datasheet.render) derives them: every
figure cell reads as a figure in its row's unit; on each view min ≤ typ ≤ max; the margin is the distance of the
printed min or max to the nearest limit; Δ ext − sch is the difference render._worst_delta takes; the results
table's yield column is the Monte Carlo table's yield and bound, in its order; each Monte Carlo line's 95 % bound is
the Clopper–Pearson bound of its runs and yield, its mean and worst lie within the row's min and max (the row's max
is the largest worst of a row with a max alone, its min the smallest of a row with a min alone), its Cpk is the one
its mean and σ give; a Monte Carlo row's typ is its mean at the typical corner, and a limit row printed pass has
every run passing.

Every check allows for the four significant digits fmt prints (table.ROUNDING). No simulation: the figures are held
against the runs by nazap.datasheet.against_runs."""
from __future__ import annotations

import math
import re

from ..corners import TYPICAL
from ..spec import Row, Spec, fmt
from ..yield_ import CPK_SHOWN_MAX, clopper_pearson_lower
from .table import ROUNDING, monte_carlo_table, parse_figure, read_figure

# the columns of each view's (min, typ, max)
SPAN_COLUMNS = {"schematic": ("min", "typ", "max"), "extracted": ("ext min", "ext typ", "ext max")}
FIGURE_COLUMNS = ("min", "typ", "max", "margin", "ext min", "ext typ", "ext max", "Δ ext − sch")
_YIELD = re.compile(r"^(\d\.\d{3}) \((\d\.\d{3})\)$")


def _tol(*printed: float) -> float:
    """How far a value derived from printed figures may lie from the one derived from the measured figures."""
    return ROUNDING * sum(abs(p) for p in printed) * (1 + 1e-9) + 1e-300


def read_cells(row: Row, cells: dict[str, str], cols: list[str]) -> tuple[dict[str, float | None], list[str]]:
    """The row's readable figure cells that the table has ({column: value in the row's unit, None for '—' or
    'failed'}) and a problem for each cell that is neither a figure in the row's unit nor empty."""
    values, out = {}, []
    for col in FIGURE_COLUMNS:
        if col not in cols:
            continue
        cell = cells.get(col, "")
        value, readable = read_figure(cell, row.unit)
        if readable:  # an unreadable cell is left out of the checks below: it is refused once, here
            values[col] = value
        else:
            out.append(f"row {row.id}: cell '{col}' reads '{cell}', not a figure in {row.unit} (nor '—')")
    return values, out


def _span_problems(row: Row, v: dict[str, float | None], view: str) -> list[str]:
    lo_col, typ_col, hi_col = SPAN_COLUMNS[view]
    lo, typ, hi = (v.get(c) for c in (lo_col, typ_col, hi_col))
    out = []
    if lo is not None and hi is not None and lo > hi + _tol(lo, hi):
        out.append(f"row {row.id} ({view} view): min {fmt(lo, row.unit)} above max {fmt(hi, row.unit)}")
    for side, bound, bad in (("min", lo, typ is not None and lo is not None and typ < lo - _tol(typ, lo)),
                             ("max", hi, typ is not None and hi is not None and typ > hi + _tol(typ, hi))):
        if bad:
            out.append(f"row {row.id} ({view} view): typ {fmt(typ, row.unit)} lies "
                       f"{'below' if side == 'min' else 'above'} its own {side} {fmt(bound, row.unit)}")
    return out


def _margin(row: Row, lo: float | None, hi: float | None) -> tuple[float, float] | None:
    """(margin, tolerance) from printed min and max as RowResult.margin takes it; None when it has none."""
    cands = []
    if row.max is not None and hi is not None:
        cands.append((row.max - hi, _tol(hi)))
    if row.min is not None and lo is not None:
        cands.append((lo - row.min, _tol(lo)))
    if not cands:
        return None
    return min(c[0] for c in cands), max(c[1] for c in cands)


def _margin_problems(row: Row, v: dict[str, float | None]) -> list[str]:
    if "margin" not in v:
        return []
    # a row measured from the layout (no bench) prints its figure without a margin, as the generator does
    want = _margin(row, v.get("min"), v.get("max")) if row.bench is not None else None
    printed = v["margin"]
    if want is None:
        return [] if printed is None else [f"row {row.id}: margin {fmt(printed, row.unit)} printed, but the row has "
                                           f"no limit or no min and max to take it from"]
    if printed is None:
        return [f"row {row.id}: no margin printed; its min and max give {fmt(want[0], row.unit)}"]
    if abs(printed - want[0]) > want[1] + _tol(printed):
        return [f"row {row.id}: margin {fmt(printed, row.unit)}, but its min and max give "
                f"{fmt(want[0], row.unit)} against the limit {row.limit_text()}"]
    return []


def _delta_want(row: Row, s: list[float | None], e: list[float | None]) -> tuple[float, float, str] | None:
    """(Δ ext − sch as render._worst_delta takes it from the printed spans s and e, its tolerance, what it is the
    difference of); None when a figure it needs is not printed."""
    if row.min is not None and row.max is not None:
        ms, me = _margin(row, s[0], s[2]), _margin(row, e[0], e[2])
        return (me[0] - ms[0], me[1] + ms[1], "the two views' margins") if ms and me else None
    k = 2 if row.max is not None else 0 if row.min is not None else 1  # the side of the limit, or typ
    return (e[k] - s[k], _tol(e[k], s[k]), "its figures") if None not in (e[k], s[k]) else None


def _delta_problems(row: Row, v: dict[str, float | None]) -> list[str]:
    d = v.get("Δ ext − sch")
    if d is None:
        return []
    want = _delta_want(row, [v.get(c) for c in SPAN_COLUMNS["schematic"]],
                       [v.get(c) for c in SPAN_COLUMNS["extracted"]])
    if want is None:
        return [f"row {row.id}: Δ ext − sch {fmt(d, row.unit)} printed without the figures it is taken from"]
    diff, tol, of = want
    if abs(d - diff) > tol + _tol(d):
        return [f"row {row.id}: Δ ext − sch {fmt(d, row.unit)}, but {of} differ by {fmt(diff, row.unit)}"]
    return []


def row_problems(row: Row, cells: dict[str, str], cols: list[str]) -> list[str]:
    """Every figure cell of one results-table row read, and held to the others (spans, margin, Δ)."""
    v, out = read_cells(row, cells, cols)
    for view, (lo_col, typ_col, hi_col) in SPAN_COLUMNS.items():
        if lo_col in cols:
            out += _span_problems(row, v, view)
    out += _margin_problems(row, v)
    if "Δ ext − sch" in cols:
        out += _delta_problems(row, v)
    return out


def _yield_cells(row: Row, cell: str) -> tuple[list[tuple[str, str]] | None, list[str]]:
    if cell == "—":
        return ([] if row.montecarlo else None), []
    parts = [p.strip() for p in cell.split(";")]
    found = [_YIELD.match(p) for p in parts]
    if not row.montecarlo or not all(found):
        return None, [f"row {row.id}: cell 'MC yield (95 % lower)' reads '{cell}'"
                      + (", but the row has no Monte Carlo" if not row.montecarlo and all(found) else
                         ", not '<yield> (<bound>)' per Monte Carlo corner")]
    return [(m.group(1), m.group(2)) for m in found], []


def _mc_line_problems(row: Row, m: dict[str, str], span: tuple[float | None, float | None]
                      ) -> tuple[list[str], dict[str, float | None]]:
    """The problems of one Monte Carlo table line, and its mean, σ and worst as read (None where not readable)."""
    where = f"Monte Carlo table, row {row.id} at {m['corner']}"
    out = []
    figs = {col: read_figure(m[col], row.unit) for col in ("mean", "σ", "worst")}
    for col, (_, readable) in figs.items():
        if not readable:
            out.append(f"{where}: cell '{col}' reads '{m[col]}', not a figure in {row.unit}")
    figs = {col: value for col, (value, _) in figs.items()}
    try:
        n = int(m["runs"])
        y, lower = float(m["yield"]), float(m["95 % lower bound"])
    except ValueError:
        return out + [f"{where}: runs '{m['runs']}', yield '{m['yield']}', bound '{m['95 % lower bound']}' are not "
                      f"numbers"], figs
    want_runs = int(row.montecarlo.get("runs", 0) or 0)
    if want_runs and n != want_runs:
        out.append(f"{where}: {n} runs, the spec's Monte Carlo has {want_runs}")
    k = round(y * n)
    if n <= 0 or not 0 <= y <= 1 or abs(y * n - k) > 5e-4 * n + 1e-9:
        return out + [f"{where}: yield {m['yield']} is no count of passing runs out of {n}"], figs
    if abs(lower - clopper_pearson_lower(k, n)) > 5e-4 + 1e-9:
        out.append(f"{where}: 95 % lower bound {m['95 % lower bound']}, {k} of {n} passing runs give "
                   f"{clopper_pearson_lower(k, n):.3f}")
    if figs["σ"] is not None and figs["σ"] < 0:
        out.append(f"{where}: σ {m['σ']} below zero")
    lo, hi = span
    for col in ("mean", "worst"):
        f = figs[col]
        if f is None:
            continue
        if (lo is not None and f < lo - _tol(f, lo)) or (hi is not None and f > hi + _tol(f, hi)):
            out.append(f"{where}: {col} {m[col]} lies outside the row's min and max")
    out += _cpk_problems(row, m["Cpk"], figs["mean"], figs["σ"], where)
    return out, figs


def _cpk_problems(row: Row, cell: str, mean: float | None, sigma: float | None, where: str) -> list[str]:
    if cell == "—":
        return []
    if cell == f"> {CPK_SHOWN_MAX:.0f}":
        shown = None
    else:
        try:
            shown = float(cell)
        except ValueError:
            return [f"{where}: Cpk '{cell}' is not a number"]
    if mean is None or sigma is None or (row.min is None and row.max is None):
        return [f"{where}: Cpk {cell} printed without a mean, σ and limit to take it from"]
    # Cpk over the printed mean and σ each within its rounding: the range of values the measured ones can give
    vals = []
    for mu in (mean * (1 - ROUNDING), mean * (1 + ROUNDING), mean):
        for sd in (sigma * (1 - ROUNDING), sigma * (1 + ROUNDING)):
            caps = []
            for lim, sign in ((row.max, 1), (row.min, -1)):
                if lim is not None:
                    caps.append(sign * (lim - mu) / (3 * sd) if sd > 0 else math.copysign(math.inf, sign * (lim - mu)))
            vals.append(min(caps))
    lo, hi = min(vals), max(vals)
    if shown is None:
        return [] if hi > CPK_SHOWN_MAX else [f"{where}: Cpk '> 100', its mean and σ give {hi:.2f}"]
    return [] if lo - 0.005 - 1e-9 <= shown <= hi + 0.005 + 1e-9 else [
        f"{where}: Cpk {cell}, its mean and σ give {lo:.2f} to {hi:.2f}"]


def monte_carlo_problems(spec: Spec, text: str, by_id: dict[str, dict[str, str]]) -> list[str]:
    """The Monte Carlo table held to the spec and to the results table (the schematic view's columns): one line per
    Monte Carlo corner of each Monte Carlo row that printed a yield, in that order, with that yield and bound."""
    table = monte_carlo_table(text)
    out = []
    lines: dict[str, list[dict[str, str]]] = {}
    for m in table or []:
        if "_bad" in m:
            out.append(f"Monte Carlo table: line '{m['_bad']}'")
            continue
        row = next((r for r in spec.rows if r.id == m["row"]), None)
        if row is None or not row.montecarlo:
            out.append(f"Monte Carlo table: '{m['row']}' is not a Monte Carlo row of the spec")
            continue
        lines.setdefault(row.id, []).append(m)
    for row in spec.rows:
        cells = by_id.get(row.id)
        if cells is None or "_bad" in cells or "MC yield (95 % lower)" not in cells:
            continue
        printed, bad = _yield_cells(row, cells["MC yield (95 % lower)"])
        out += bad
        if printed is None:
            continue
        mine = lines.get(row.id, [])
        if printed != [(m["yield"], m["95 % lower bound"]) for m in mine]:
            out.append(f"row {row.id}: yields {cells['MC yield (95 % lower)']}, the Monte Carlo table gives "
                       + ("; ".join(f"{m['yield']} ({m['95 % lower bound']})" for m in mine) or "none"))
        lo, typ, hi = (parse_figure(cells.get(c, ""), row.unit) for c in SPAN_COLUMNS["schematic"])
        read = []
        for m in mine:
            problems, figs = _mc_line_problems(row, m, (lo, hi))
            out += problems
            read.append((m, figs))
        worst = [figs["worst"] for _, figs in read if figs["worst"] is not None]
        # a row with one limit: its printed max (min) is the worst run of every corner
        side = ("max" if row.max is not None and row.min is None else
                "min" if row.min is not None and row.max is None else None)
        if worst and side is not None:
            edge, runs = (hi, max(worst)) if side == "max" else (lo, min(worst))
            if edge is not None and abs(edge - runs) > _tol(edge, runs):
                out.append(f"row {row.id}: {side} {cells[side]}, but the worst Monte Carlo run is "
                           f"{fmt(runs, row.unit)}")
        at_typ = next(((m["mean"], figs["mean"]) for m, figs in read if m["corner"] == TYPICAL.name), None)
        if at_typ and at_typ[1] is not None and (typ is None or abs(typ - at_typ[1]) > _tol(typ, at_typ[1])):
            out.append(f"row {row.id}: typ {cells.get('typ')}, the Monte Carlo mean at {TYPICAL.name} is "
                       f"{at_typ[0]}")
        verdict = cells.get("result", "").strip("*")
        if verdict == "pass" and not row.report_only and any(y != "1.000" for y, _ in printed):
            out.append(f"row {row.id}: pass with a yield below 1 ({cells['MC yield (95 % lower)']}): a failing run "
                       f"fails the row")
    return out
