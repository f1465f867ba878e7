"""Read a datasheet's tables back: the results table (row -> cells) and the Monte Carlo table, and each figure cell
as the number nazap.spec.fmt printed (in the row's unit)."""
from __future__ import annotations

# fmt writes four significant digits: a printed figure lies within 5e-4 (relative) of the measured one
ROUNDING = 5e-4
_SI = {"a": 1e-18, "f": 1e-15, "p": 1e-12, "n": 1e-9, "µ": 1e-6, "m": 1e-3, "": 1.0, "k": 1e3, "M": 1e6,
       "G": 1e9}
EMPTY = ("—", "failed")  # what fmt and the generator print where there is no figure
MC_COLUMNS = ["row", "corner", "runs", "yield", "95 % lower bound", "mean", "σ", "worst", "Cpk"]


def parse_figure(cell: str, unit: str) -> float | None:
    """A figure as nazap.spec.fmt prints it ('292 nA', '-325.4 pA', '15,781 µm²', '0.9996 V/V') in the row's
    unit; None for an empty cell ('—', 'failed') or text that is not such a figure."""
    text = cell.strip().replace(",", "")
    if text in ("",) + EMPTY:
        return None
    number, _, rest = text.partition(" ")
    try:
        value = float(number)
    except ValueError:
        return None
    if value != value or value in (float("inf"), float("-inf")):
        return None
    if unit == "1":
        return value if rest == "" else None
    if not rest.endswith(unit):
        return None
    prefix = rest[: len(rest) - len(unit)]
    return value * _SI[prefix] if prefix in _SI else None


def read_figure(cell: str, unit: str) -> tuple[float | None, bool]:
    """(the figure in the row's unit or None, whether the cell is readable: a figure in that unit or empty)."""
    value = parse_figure(cell, unit)
    return value, value is not None or cell in EMPTY


def close(printed: float, value: float) -> bool:
    """True when a printed figure is `value` as four significant digits print it (in the row's unit)."""
    return abs(printed - value) <= ROUNDING * max(abs(printed), abs(value)) * (1 + 1e-9) + 1e-300


def _table(lines: list[str], start: int) -> tuple[list[str], list[list[str]]]:
    cols = [c.strip() for c in lines[start].strip().strip("|").split(" | ")]
    rows = []
    for ln in lines[start + 2:]:
        if not ln.startswith("|"):
            break
        rows.append([c.strip() for c in ln.strip()[1:-1].split(" | ")])
    return cols, rows


def table_under(text: str, heading: str) -> tuple[list[str], list[list[str]]] | None:
    """The first table after the line `heading` (its column headers and the cells of each line, in order); None when
    the text has no such heading, ([], []) when no table follows it before the next heading."""
    lines = text.splitlines()
    if heading not in lines:
        return None
    for k in range(lines.index(heading) + 1, len(lines)):
        if lines[k].startswith("|"):
            return _table(lines, k)
        if lines[k].startswith("#"):
            break
    return [], []


def results_table(text: str) -> tuple[list[str], list[dict[str, str]]]:
    """The 'Specification and results' table: its column headers and its rows (column -> cell), in order."""
    lines = text.splitlines()
    try:
        start = next(k for k, ln in enumerate(lines) if ln.startswith("| row | parameter |"))
    except StopIteration:
        return [], []
    cols, rows = _table(lines, start)
    return cols, [dict(zip(cols, cells)) if len(cells) == len(cols) else {"row": cells[0], "_bad": " | ".join(cells)}
                  for cells in rows]


def monte_carlo_table(text: str) -> list[dict[str, str]] | None:
    """The rows (column -> cell) of the 'Monte Carlo' section's table, in order; None when the datasheet has no such
    section. A line whose cells are not the table's columns maps 'row' to its first cell and '_bad' to the line."""
    lines = text.splitlines()
    if "## Monte Carlo" not in lines:
        return None
    start = lines.index("## Monte Carlo") + 1
    if start >= len(lines) or not lines[start].startswith("| row | corner |"):
        return [{"row": "", "_bad": "no table under '## Monte Carlo'"}]
    cols, rows = _table(lines, start)
    if cols != MC_COLUMNS:
        return [{"row": "", "_bad": f"columns {cols}, the generator writes {MC_COLUMNS}"}]
    return [dict(zip(cols, cells)) if len(cells) == len(cols) else {"row": cells[0], "_bad": " | ".join(cells)}
            for cells in rows]
