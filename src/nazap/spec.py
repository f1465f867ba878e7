"""Specification tables: one YAML file per block under specs/, loaded and validated.

Each row names a parameter, its unit, min/typ/max limits, the brief's figure
printed beside it, where the limit comes from, the bench and the measure that
produce it, and the corners (or Monte Carlo) it holds over. A revised limit
carries exactly one revision (old, new, the hand analysis); a second is refused.
"""
from __future__ import annotations

import re
from dataclasses import dataclass, field
from pathlib import Path
from typing import Any

import numpy as np
import yaml

from .corners import Corner, corner_set
from .errors import NazapError

KINDS = ("characterized", "compared")  # a block held against its limits, or a model compared only
TOP_KEYS = {"block", "subckt", "pins", "design", "vdd_nominal_V", "description", "benches", "rows", "references",
            "kind", "runner"}
BENCH_KEYS = {"template", "depends_on", "params", "waveforms", "timeout_s", "post", "mc_chunk"}
ROW_KEYS = {"id", "parameter", "bench", "measure", "unit", "min", "typ", "max", "brief", "source", "corners",
            "montecarlo", "report_only", "revision", "note", "unmet", "unmet_view", "strict"}
MC_KEYS = {"runs", "seed", "corners"}
REVISION_KEYS = {"old", "new", "analysis"}
MC_RUNS_MAX = 1000  # runs per Monte Carlo chunk; bench.chunk_seed spaces the seeds of chunks by more than this

# figures of the layout, measured by the sign-off (nazap.signoff), not by a bench: a row without a bench names one
LAYOUT_MEASURES = {"area_um2": "µm²"}
UNITS = {"V", "A", "s", "F", "Ω", "Hz", "LSB", "m²", "µm²", "1", "%", "V/V", "count", "bit", "dB", "°", "W"}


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
    unmet: str | None = None  # id of the docs/unmet.yaml entry this row is known to miss
    strict: bool = False  # the limits exclude their value: the brief's "below 1 µA" fails at 1 µA exactly
    unmet_view: str | None = None  # the one view the unmet entry covers (None: both views)

    def listed_unmet(self, view: str) -> str | None:
        """The unmet entry that spares this row's failure on `view` (None: the failure counts)."""
        return self.unmet if self.unmet and self.unmet_view in (None, view) else None

    def passes(self, value: float) -> bool:
        """True when value lies within the limits: [min, max], or (min, max) for a strict row (NaN fails)."""
        return bool(within(value, self.min, self.max, self.strict))

    def limit_text(self) -> str:
        if self.report_only:
            return "reported"
        parts = []
        if self.min is not None:
            parts.append(f"{'>' if self.strict else '≥'} {fmt(self.min, self.unit)}")
        if self.max is not None:
            parts.append(f"{'<' if self.strict else '≤'} {fmt(self.max, self.unit)}")
        return " and ".join(parts)


def within(values, lo: float | None, hi: float | None, strict: bool = False):
    """True where values (a number or an array, in the limits' unit) lie within the limits: lo <= v <= hi, or
    lo < v < hi when strict; NaN is never within. A None limit is no limit."""
    v = np.asarray(values, dtype=float)
    ok = np.isfinite(v)
    if lo is not None:
        ok &= (v > lo) if strict else (v >= lo)
    if hi is not None:
        ok &= (v < hi) if strict else (v <= hi)
    return ok


@dataclass
class Bench:
    name: str
    template: Path
    depends_on: tuple[str, ...] = ("section", "temp", "supply")
    params: dict[str, Any] = field(default_factory=dict)
    waveforms: list[str] = field(default_factory=list)
    timeout_s: float = 120.0
    post: str | None = None  # name of a function in nazap.post computing figures from the raw file
    mc_chunk: int = 0  # Monte Carlo runs per ngspice process (0: a row's runs at a corner in one process)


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
    kind: str = "characterized"
    runner: str | None = None  # "module:function" that runs a compared-only model (kind: compared)

    def row(self, row_id: str) -> Row:
        for r in self.rows:
            if r.id == row_id:
                return r
        raise NazapError(f"{self.path}: no row '{row_id}'")


def row_corners(row: Row, chosen: tuple[Corner, ...], montecarlo: bool = False) -> list[Corner]:
    """Corners a row is measured at: its own set intersected with the chosen set (order kept)."""
    names = {c.name for c in chosen}
    if montecarlo:
        own: list[Corner] = []
        for s in row.montecarlo.get("corners", ["typical"]):
            own.extend(corner_set(s))
    else:
        own = list(corner_set(row.corners))
    return [c for c in own if c.name in names]


_PREFIXES = [(1e-18, "a"), (1e-15, "f"), (1e-12, "p"), (1e-9, "n"), (1e-6, "µ"), (1e-3, "m"), (1.0, ""), (1e3, "k"), (1e6, "M"), (1e9, "G")]


def fmt(value: float | None, unit: str) -> str:
    """Format a value with an SI prefix and its unit (e.g. 1.2e-8, 's' -> '12 ns')."""
    if value is None:
        return "—"
    if value != value:
        return "failed"
    if unit in ("1", "LSB", "%", "count", "V/V", "µm²", "m²", "bit", "dB", "°"):
        text = f"{value:,.0f}" if 1e4 <= abs(value) < 1e9 else f"{value:.4g}"  # 15,781 µm², not 1.578e+04
        return f"{text} {'' if unit == '1' else unit}".strip()
    a = abs(value)
    scale, prefix = 1.0, ""
    if a > 0:
        for s, p in _PREFIXES:
            if a >= s * 0.9995:
                scale, prefix = s, p
    return f"{value / scale:.4g} {prefix}{unit}"


class _Map(dict):
    """A YAML mapping that remembers the line (1-based) of each key."""
    lines: dict

    def line(self, key=None) -> str:
        n = self.lines.get(key, self.lines.get(None)) if hasattr(self, "lines") else None
        return f" (line {n})" if n else ""


class _StrictLoader(yaml.SafeLoader):
    """SafeLoader that refuses a key given twice in one mapping and records every key's line."""


def _construct_mapping(loader: _StrictLoader, node, deep=False):
    loader.flatten_mapping(node)
    out = _Map()
    out.lines = {None: node.start_mark.line + 1}
    for key_node, value_node in node.value:
        key = loader.construct_object(key_node, deep=True)
        line = key_node.start_mark.line + 1
        if key in out:
            raise NazapError(f"{loader.nazap_path}: line {line}: key '{key}' given twice "
                             f"(first on line {out.lines[key]})")
        out[key] = loader.construct_object(value_node, deep=True)
        out.lines[key] = line
    return out


_StrictLoader.add_constructor(yaml.resolver.BaseResolver.DEFAULT_MAPPING_TAG, _construct_mapping)
# YAML 1.2 floats: PyYAML (YAML 1.1) reads an unquoted 1e-6 or 157.6e3 as a string; a quoted "1e-6" stays one
_StrictLoader.yaml_implicit_resolvers = {k: list(v) for k, v in yaml.SafeLoader.yaml_implicit_resolvers.items()}
_StrictLoader.add_implicit_resolver(
    "tag:yaml.org,2002:float",
    re.compile(r"^[-+]?(?:[0-9][0-9_]*(?:\.[0-9_]*)?|\.[0-9_]+)[eE][-+]?[0-9]+$"),
    list("-+0123456789."))


def read_yaml(path: Path):
    """Parse a YAML file strictly: a malformed file or a duplicate key is a NazapError naming file and line."""
    text = path.read_text()
    loader = _StrictLoader(text)
    loader.nazap_path = str(path)
    try:
        return loader.get_single_data()
    except yaml.YAMLError as e:
        mark = getattr(e, "problem_mark", None)
        line = f" line {mark.line + 1}" if mark else ""
        raise NazapError(f"{path}:{line} malformed YAML: {getattr(e, 'problem', e)}") from None
    finally:
        loader.dispose()


def _at(d, key=None) -> str:
    return d.line(key) if isinstance(d, _Map) else ""


def _keys(d: dict, allowed: set, where: str) -> None:
    """Refuse a key outside the allowed set (a misspelt limit would otherwise be ignored)."""
    for k in d:
        if k not in allowed:
            raise NazapError(f"{where}{_at(d, k)}: unknown key '{k}' (allowed: {', '.join(sorted(allowed))})")


def _need(d: dict, key: str, where: str):
    if key not in d:
        raise NazapError(f"{where}{_at(d)}: missing key '{key}'")
    return d[key]


def _number(v: Any, where: str) -> float | None:
    """A limit or figure given as a YAML number (a quoted string or a boolean is refused)."""
    if v is None:
        return None
    if isinstance(v, bool) or not isinstance(v, (int, float)):
        raise NazapError(f"{where}: '{v}' is not a number (write it unquoted, e.g. 1.0e-6)")
    return float(v)


def _corners(name: Any, where: str) -> str:
    try:
        corner_set(str(name))
    except NazapError as e:
        raise NazapError(f"{where}: {e}") from None
    return str(name)


def load_spec(path: Path | str, root: Path | None = None) -> Spec:
    """Load and validate a block's specification table."""
    path = Path(path)
    root = root or path.resolve().parent.parent
    if not path.is_file():
        raise NazapError(f"spec table not found: {path}")
    data = read_yaml(path)
    if not isinstance(data, dict):
        raise NazapError(f"{path}: a spec table is a mapping with keys block, benches, rows")
    where = str(path)
    _keys(data, TOP_KEYS, where)
    kind = str(data.get("kind", "characterized"))
    if kind not in KINDS:
        raise NazapError(f"{where}{_at(data, 'kind')}: kind: unknown '{kind}' (one of {', '.join(KINDS)})")
    runner = data.get("runner")
    if kind == "compared" and not runner:
        raise NazapError(f"{where}: a compared-only model (kind: compared) names its 'runner' (module:function)")
    benches = {}
    for name, b in (_need(data, "benches", where) or {}).items():
        bw = f"{where}: benches.{name}"
        if not isinstance(b, dict):
            raise NazapError(f"{bw}{_at(data['benches'], name)}: a bench is a mapping")
        _keys(b, BENCH_KEYS, bw)
        tmpl = root / _need(b, "template", bw)
        if not tmpl.is_file():
            raise NazapError(f"{bw}.template{_at(b, 'template')}: file not found: {tmpl}")
        dep = tuple(b.get("depends_on", ("section", "temp", "supply")))
        for d in dep:
            if d not in ("section", "temp", "supply"):
                raise NazapError(f"{bw}.depends_on{_at(b, 'depends_on')}: unknown '{d}' (section, temp, supply)")
        post = b.get("post")
        if post is not None:
            from .post import POST
            if post not in POST:
                raise NazapError(f"{bw}.post{_at(b, 'post')}: unknown post-processing '{post}' (have: {', '.join(POST)})")
        timeout = _number(b.get("timeout_s", 120), f"{bw}.timeout_s{_at(b, 'timeout_s')}")
        chunk = b.get("mc_chunk", 0)
        if not isinstance(chunk, int) or isinstance(chunk, bool) or chunk < 0:
            raise NazapError(f"{bw}.mc_chunk{_at(b, 'mc_chunk')}: a whole number of runs (0: no split), not {chunk!r}")
        benches[name] = Bench(name, tmpl, dep, dict(b.get("params", {})), list(b.get("waveforms", [])),
                              timeout, post, chunk)
    rows: list[Row] = []
    seen = set()
    for i, r in enumerate(_need(data, "rows", where) or []):
        rw = f"{where}: rows[{i}]" + (f" ({r.get('id')})" if isinstance(r, dict) and r.get("id") else "")
        if not isinstance(r, dict):
            raise NazapError(f"{rw}: a row is a mapping")
        _keys(r, ROW_KEYS, rw)
        rid = _need(r, "id", rw)
        if rid in seen:
            raise NazapError(f"{rw}{_at(r, 'id')}: duplicate row id '{rid}'")
        seen.add(rid)
        unit = r.get("unit")
        if not unit:
            raise NazapError(f"{rw}{_at(r)}: limit has no unit (key 'unit')")
        if unit not in UNITS:
            raise NazapError(f"{rw}.unit{_at(r, 'unit')}: unknown unit '{unit}' (one of {', '.join(sorted(UNITS))})")
        report_only = bool(r.get("report_only", False))
        unmet_view = r.get("unmet_view")
        if unmet_view is not None and (unmet_view not in ("schematic", "extracted") or r.get("unmet") is None):
            raise NazapError(f"{rw}.unmet_view{_at(r, 'unmet_view')}: schematic or extracted, beside an 'unmet' "
                             f"entry (not {unmet_view!r})")
        strict = r.get("strict", False)
        if not isinstance(strict, bool):
            raise NazapError(f"{rw}.strict{_at(r, 'strict')}: true or false, not {strict!r}")
        lo, typ, hi = (_number(r.get(k), f"{rw}.{k}{_at(r, k)}") for k in ("min", "typ", "max"))
        if not report_only and lo is None and hi is None:
            raise NazapError(f"{rw}{_at(r)}: no limit (give min and/or max, or report_only: true)")
        if lo is not None and hi is not None and lo > hi:
            raise NazapError(f"{rw}.min{_at(r, 'min')}: min ({lo:g}) is above max ({hi:g})")
        bench = r.get("bench")
        if bench is not None and bench not in benches:
            raise NazapError(f"{rw}.bench{_at(r, 'bench')}: unknown bench '{bench}' (have: {', '.join(benches)})")
        corners = _corners(r.get("corners", "all"), f"{rw}.corners{_at(r, 'corners')}")
        rev = r.get("revision")
        revision = None
        if rev is not None:
            if isinstance(rev, list):
                if len(rev) > 1:
                    raise NazapError(f"{rw}.revision{_at(r, 'revision')}: a limit may be revised once; "
                                     f"this row has {len(rev)} revisions")
                rev = rev[0]
            rvw = f"{rw}.revision{_at(r, 'revision')}"
            if not isinstance(rev, dict):
                raise NazapError(f"{rvw}: a revision is a mapping {{old, new, analysis}}")
            _keys(rev, REVISION_KEYS, rvw)
            revision = Revision(_number(_need(rev, "old", rvw), f"{rvw}.old"),
                                _number(_need(rev, "new", rvw), f"{rvw}.new"),
                                str(_need(rev, "analysis", rvw)))
            if not (root / revision.analysis.split("#")[0]).is_file():
                raise NazapError(f"{rvw}.analysis: hand analysis not found: {revision.analysis}")
            if revision.new not in (lo, hi):
                raise NazapError(f"{rvw}.new ({revision.new}) is not the row's limit")
        mc = r.get("montecarlo")
        if mc is not None:
            mw = f"{rw}.montecarlo{_at(r, 'montecarlo')}"
            if not isinstance(mc, dict):
                raise NazapError(f"{mw}: montecarlo is a mapping {{runs, seed, corners}}")
            _keys(mc, MC_KEYS, mw)
            runs = mc.get("runs", 40)
            if isinstance(runs, bool) or not isinstance(runs, int) or not 1 <= runs <= MC_RUNS_MAX:
                raise NazapError(f"{mw}.runs: {runs!r} is not a whole number of runs from 1 to {MC_RUNS_MAX}")
            seed = mc.get("seed", 1)
            if isinstance(seed, bool) or not isinstance(seed, int):
                raise NazapError(f"{mw}.seed: {seed!r} is not a whole number")
            for c in mc.get("corners", ["typical"]):
                _corners(c, f"{mw}.corners")
            mc = dict(mc)
        rows.append(Row(id=rid, parameter=_need(r, "parameter", rw), unit=unit, bench=bench,
                        measure=r.get("measure"), source=str(_need(r, "source", rw)),
                        brief=str(r.get("brief", "—")), min=lo, typ=typ, max=hi, corners=corners,
                        montecarlo=mc, report_only=report_only, revision=revision, note=str(r.get("note", "")),
                        unmet=str(r["unmet"]) if r.get("unmet") is not None else None, strict=strict,
                        unmet_view=unmet_view))
        if bench is not None and not r.get("measure"):
            raise NazapError(f"{rw}{_at(r)}: a row with a bench needs 'measure'")
        if bench is None and r.get("measure") is not None and r["measure"] not in LAYOUT_MEASURES:
            raise NazapError(f"{rw}.measure{_at(r, 'measure')}: a row without a bench measures a layout figure "
                             f"({', '.join(LAYOUT_MEASURES)}), not '{r['measure']}'")
        if bench is None and r.get("measure") is None and not report_only:
            raise NazapError(f"{rw}{_at(r)}: a limit needs a bench or a layout measure ({', '.join(LAYOUT_MEASURES)})")
    design = root / _need(data, "design", where)
    if not design.is_file():
        raise NazapError(f"{where}{_at(data, 'design')}: design: file not found: {design}")
    return Spec(block=_need(data, "block", where), path=path, subckt=data.get("subckt", data["block"]),
                pins=list(_need(data, "pins", where)), design=design,
                vdd_nominal_V=float(data.get("vdd_nominal_V", 1.8)), description=str(data.get("description", "")),
                benches=benches, rows=rows, references=list(data.get("references", [])),
                kind=kind, runner=str(runner) if runner else None)
