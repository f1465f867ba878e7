"""Hold measured figures against the spec table: per row, per corner, with Monte Carlo yield."""
from __future__ import annotations

import math
from dataclasses import dataclass, field

import numpy as np

from .bench import canonical_corner
from .corners import Corner, corner_set
from .runner import Job, RunSet
from .spec import Row, Spec, fmt
from .yield_ import YieldStats, cpk_text, yield_stats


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


@dataclass
class RowResult:
    row: Row
    values: dict[str, float] = field(default_factory=dict)  # corner name -> value
    failures: list[str] = field(default_factory=list)  # corner names failing
    errors: list[str] = field(default_factory=list)
    mc: dict[str, YieldStats] = field(default_factory=dict)
    mc_values: dict[str, list[float]] = field(default_factory=dict)

    @property
    def passed(self) -> bool:
        if self.row.report_only:
            return True
        return not self.failures and not self.errors and bool(self.values or self.mc)

    def span(self) -> tuple[float, float, float]:
        v = [x for x in self.values.values()]
        if not v:
            return (math.nan, math.nan, math.nan)
        typ = self.values.get("tt_27C_nom", v[0])
        arr = np.array(v)
        return (float(np.nanmin(arr)) if np.isfinite(arr).any() else math.nan, typ,
                float(np.nanmax(arr)) if np.isfinite(arr).any() else math.nan)

    def margin(self) -> float:
        """Smallest distance to a limit over corners (in the row's unit); negative when failing."""
        lo, _, hi = self.span()
        m = []
        if self.row.max is not None and hi == hi:
            m.append(self.row.max - hi)
        if self.row.min is not None and lo == lo:
            m.append(lo - self.row.min)
        return min(m) if m else math.nan


def evaluate(spec: Spec, runs: RunSet, chosen: tuple[Corner, ...]) -> list[RowResult]:
    """Evaluate every row with a bench against the results in runs."""
    out = []
    for row in spec.rows:
        rr = RowResult(row)
        if row.bench is None:
            out.append(rr)
            continue
        bench = spec.benches[row.bench]
        if row.montecarlo:
            for c in row_corners(row, chosen, montecarlo=True):
                cc = canonical_corner(bench, c)
                res = next((r for r in runs.results.values() if r.job.bench == row.bench and
                            r.job.corner == cc and r.job.mc_runs), None)
                if res is None or not res.ok:
                    rr.errors.append(f"{c.name}: " + (res.error.splitlines()[0] if res else "not run"))
                    if res is None:
                        continue
                vals = res.mc.get(row.measure, [])
                rr.mc_values[c.name] = vals
                st = yield_stats(vals, row.min, row.max)
                rr.mc[c.name] = st
                if not row.report_only and (st.passed < st.n or st.n == 0):
                    rr.failures.append(f"{c.name} (MC {st.passed}/{st.n} pass)")
        else:
            for c in row_corners(row, chosen):
                res = runs.get(Job(row.bench, canonical_corner(bench, c)))
                if res is None:
                    rr.errors.append(f"{c.name}: not run")
                    continue
                if not res.ok:
                    # a run that failed (non-convergence, crash, timeout) has no figure, even when it
                    # printed one before it stopped: an aborted transient measures a truncated waveform
                    rr.errors.append(f"{c.name}: {res.error.splitlines()[0] if res.error else 'failed'}")
                    continue
                v = res.scalars.get(row.measure, math.nan)
                rr.values[c.name] = v
                if not row.report_only and not row.passes(v):
                    rr.failures.append(c.name)
        out.append(rr)
    return out


def report(spec: Spec, results: list[RowResult], view: str) -> str:
    """A plain-text table of every row: limit, brief's figure, min/typ/max, yield, pass/fail."""
    lines = [f"{spec.block} ({view} view)",
             f"{'row':<22} {'limit':<24} {'brief':<22} {'min':>11} {'typ':>11} {'max':>11}  result"]
    for rr in results:
        r = rr.row
        lo, typ, hi = rr.span()
        if rr.mc:
            c, st = max(rr.mc.items(), key=lambda kv: kv[1].worst if kv[1].worst == kv[1].worst else -1)
            lo, typ, hi = min(s.worst for s in rr.mc.values()), st.mean, max(s.worst for s in rr.mc.values())
        verdict = "report" if r.report_only else ("PASS" if rr.passed else "FAIL")
        if r.bench is None:
            verdict = "no bench"
        cells = [fmt(x, r.unit) if r.bench is not None else "—" for x in (lo, typ, hi)]
        lines.append(f"{r.id:<22} {r.limit_text():<24} {r.brief[:22]:<22} {cells[0]:>11} "
                     f"{cells[1]:>11} {cells[2]:>11}  {verdict}")
        for c, st in rr.mc.items():
            lines.append(f"    MC {c}: n={st.n} yield={st.yield_:.3f} (95% lower {st.lower95:.3f}) "
                         f"mean={fmt(st.mean, r.unit)} σ={fmt(st.sigma, r.unit)} worst={fmt(st.worst, r.unit)} "
                         f"Cpk={cpk_text(st.cpk)}")
        if rr.failures:
            lines.append("    failing corners: " + ", ".join(
                f"{c}={fmt(rr.values[c], r.unit)}" if c in rr.values else c for c in rr.failures))
        for e in rr.errors:
            lines.append("    error: " + e)
    n_fail = sum(1 for rr in results if not rr.passed and rr.row.bench is not None)
    lines.append(f"{spec.block}: {n_fail} failing row(s) of {len(results)}")
    return "\n".join(lines)
