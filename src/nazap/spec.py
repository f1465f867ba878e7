"""Specification tables: one YAML file per block under specs/, loaded and validated.

Each row names a parameter, its unit, min/typ/max limits, the brief's figure
printed beside it, where the limit comes from, the bench and the measure that
produce it, and the corners (or Monte Carlo) it holds over. A revised limit
carries exactly one revision (old, new, the hand analysis); a second is refused.
"""
from __future__ import annotations

from dataclasses import dataclass, field
from pathlib import Path
from typing import Any

import yaml

from .corners import corner_set
from .errors import NazapError

UNITS = {"V", "A", "s", "F", "Ω", "Hz", "LSB", "m²", "µm²", "1", "%", "V/V", "count"}


@dataclass
class Revision:
    old: float
    new: float
    analysis: str


@dataclass
class Row:
    id: str
    parameter: str
    unit: str
    bench: str | None
    measure: str | None
    source: str
    brief: str
    min: float | None = None
    typ: float | None = None
    max: float | None = None
    corners: str = "all"
    montecarlo: dict | None = None
    report_only: bool = False
    revision: Revision | None = None
    note: str = ""

    def passes(self, value: float) -> bool:
        """True when value lies within [min, max] (NaN fails)."""
        if value != value:  # NaN: the measurement failed
            return False
        if self.min is not None and value < self.min:
            return False
        if self.max is not None and value > self.max:
            return False
        return True

    def limit_text(self) -> str:
        if self.report_only:
            return "reported"
        parts = []
        if self.min is not None:
            parts.append(f"≥ {fmt(self.min, self.unit)}")
        if self.max is not None:
            parts.append(f"≤ {fmt(self.max, self.unit)}")
        return " and ".join(parts)


@dataclass
class Bench:
    name: str
    template: Path
    depends_on: tuple[str, ...] = ("section", "temp", "supply")
    params: dict[str, Any] = field(default_factory=dict)
    waveforms: list[str] = field(default_factory=list)
    timeout_s: float = 120.0
    post: str | None = None  # name of a function in nazap.post computing figures from the raw file


@dataclass
class Spec:
    block: str
    path: Path
    subckt: str
    pins: list[str]
    design: Path
    vdd_nominal_V: float
    description: str
    benches: dict[str, Bench]
    rows: list[Row]
    references: list[dict] = field(default_factory=list)
    extra: dict[str, Any] = field(default_factory=dict)

    def row(self, row_id: str) -> Row:
        for r in self.rows:
            if r.id == row_id:
                return r
        raise NazapError(f"{self.path}: no row '{row_id}'")


_PREFIXES = [(1e-18, "a"), (1e-15, "f"), (1e-12, "p"), (1e-9, "n"), (1e-6, "µ"), (1e-3, "m"), (1.0, ""), (1e3, "k"), (1e6, "M"), (1e9, "G")]


def fmt(value: float | None, unit: str) -> str:
    """Format a value with an SI prefix and its unit (e.g. 1.2e-8, 's' -> '12 ns')."""
    if value is None:
        return "—"
    if value != value:
        return "failed"
    if unit in ("1", "LSB", "%", "count", "V/V", "µm²", "m²"):
        return f"{value:.4g} {'' if unit == '1' else unit}".strip()
    a = abs(value)
    scale, prefix = 1.0, ""
    if a > 0:
        for s, p in _PREFIXES:
            if a >= s * 0.9995:
                scale, prefix = s, p
    return f"{value / scale:.4g} {prefix}{unit}"


def _need(d: dict, key: str, where: str):
    if key not in d:
        raise NazapError(f"{where}: missing key '{key}'")
    return d[key]


def _number(v: Any, where: str) -> float | None:
    if v is None:
        return None
    try:
        return float(v)
    except (TypeError, ValueError):
        raise NazapError(f"{where}: '{v}' is not a number") from None


def load_spec(path: Path | str, root: Path | None = None) -> Spec:
    """Load and validate a block's specification table."""
    path = Path(path)
    root = root or path.resolve().parent.parent
    if not path.is_file():
        raise NazapError(f"spec table not found: {path}")
    try:
        data = yaml.safe_load(path.read_text())
    except yaml.YAMLError as e:
        mark = getattr(e, "problem_mark", None)
        line = f" line {mark.line + 1}" if mark else ""
        raise NazapError(f"{path}:{line} malformed YAML: {getattr(e, 'problem', e)}") from None
    if not isinstance(data, dict):
        raise NazapError(f"{path}: a spec table is a mapping with keys block, benches, rows")
    where = str(path)
    benches = {}
    for name, b in (_need(data, "benches", where) or {}).items():
        bw = f"{where}: benches.{name}"
        tmpl = root / _need(b, "template", bw)
        if not tmpl.is_file():
            raise NazapError(f"{bw}.template: file not found: {tmpl}")
        dep = tuple(b.get("depends_on", ("section", "temp", "supply")))
        for d in dep:
            if d not in ("section", "temp", "supply"):
                raise NazapError(f"{bw}.depends_on: unknown '{d}' (section, temp, supply)")
        post = b.get("post")
        if post is not None:
            from .post import POST
            if post not in POST:
                raise NazapError(f"{bw}.post: unknown post-processing '{post}' (have: {', '.join(POST)})")
        benches[name] = Bench(name, tmpl, dep, dict(b.get("params", {})), list(b.get("waveforms", [])),
                              float(b.get("timeout_s", 120)), post)
    rows: list[Row] = []
    seen = set()
    for i, r in enumerate(_need(data, "rows", where) or []):
        rw = f"{where}: rows[{i}]" + (f" ({r.get('id')})" if isinstance(r, dict) and r.get("id") else "")
        if not isinstance(r, dict):
            raise NazapError(f"{rw}: a row is a mapping")
        rid = _need(r, "id", rw)
        if rid in seen:
            raise NazapError(f"{rw}: duplicate row id '{rid}'")
        seen.add(rid)
        unit = r.get("unit")
        if not unit:
            raise NazapError(f"{rw}: limit has no unit (key 'unit')")
        if unit not in UNITS:
            raise NazapError(f"{rw}.unit: unknown unit '{unit}' (one of {', '.join(sorted(UNITS))})")
        report_only = bool(r.get("report_only", False))
        lo, typ, hi = (_number(r.get(k), f"{rw}.{k}") for k in ("min", "typ", "max"))
        if not report_only and lo is None and hi is None:
            raise NazapError(f"{rw}: no limit (give min and/or max, or report_only: true)")
        bench = r.get("bench")
        if bench is not None and bench not in benches:
            raise NazapError(f"{rw}.bench: unknown bench '{bench}' (have: {', '.join(benches)})")
        corners = str(r.get("corners", "all"))
        corner_set(corners)  # validates names
        rev = r.get("revision")
        revision = None
        if rev is not None:
            if isinstance(rev, list):
                if len(rev) > 1:
                    raise NazapError(f"{rw}.revision: a limit may be revised once; this row has {len(rev)} revisions")
                rev = rev[0]
            revision = Revision(_number(_need(rev, "old", f"{rw}.revision"), f"{rw}.revision.old"),
                                _number(_need(rev, "new", f"{rw}.revision"), f"{rw}.revision.new"),
                                str(_need(rev, "analysis", f"{rw}.revision")))
            if not (root / revision.analysis.split("#")[0]).is_file():
                raise NazapError(f"{rw}.revision.analysis: hand analysis not found: {revision.analysis}")
            if revision.new not in (lo, hi):
                raise NazapError(f"{rw}.revision.new ({revision.new}) is not the row's limit")
        mc = r.get("montecarlo")
        if mc is not None:
            runs = int(mc.get("runs", 40))
            if not 1 <= runs <= 1000:
                raise NazapError(f"{rw}.montecarlo.runs: {runs} out of range")
            for c in mc.get("corners", ["typical"]):
                corner_set(c)
        rows.append(Row(id=rid, parameter=_need(r, "parameter", rw), unit=unit, bench=bench,
                        measure=r.get("measure"), source=str(_need(r, "source", rw)),
                        brief=str(r.get("brief", "—")), min=lo, typ=typ, max=hi, corners=corners,
                        montecarlo=mc, report_only=report_only, revision=revision, note=str(r.get("note", ""))))
        if bench is not None and not r.get("measure"):
            raise NazapError(f"{rw}: a row with a bench needs 'measure'")
    design = root / _need(data, "design", where)
    if not design.is_file():
        raise NazapError(f"{where}: design: file not found: {design}")
    return Spec(block=_need(data, "block", where), path=path, subckt=data.get("subckt", data["block"]),
                pins=list(_need(data, "pins", where)), design=design,
                vdd_nominal_V=float(data.get("vdd_nominal_V", 1.8)), description=str(data.get("description", "")),
                benches=benches, rows=rows, references=list(data.get("references", [])),
                extra={k: v for k, v in data.items() if k not in
                       {"block", "subckt", "pins", "design", "vdd_nominal_V", "description", "benches", "rows",
                        "references"}})
