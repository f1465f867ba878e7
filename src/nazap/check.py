"""Hold measured figures against the spec table: per row, per corner, with Monte Carlo yield."""
from __future__ import annotations

import math
from dataclasses import dataclass, field

import numpy as np

from .bench import canonical_corner
from .corners import CORNER_SETS, TYPICAL, Corner
from .runner import Job, RunSet
from .spec import Row, Spec, fmt, row_corners  # noqa: F401  (row_corners: kept importable from here)
from .yield_ import YieldStats, cpk_text, yield_stats


@dataclass
class RowResult:
    row: Row
    values: dict[str, float] = field(default_factory=dict)  # corner name -> value
    failures: list[str] = field(default_factory=list)  # corner names failing
    errors: list[str] = field(default_factory=list)
    mc: dict[str, YieldStats] = field(default_factory=dict)
    mc_values: dict[str, list[float]] = field(default_factory=dict)
    complete: bool = False  # run at every corner the row holds over (not a subset, as the short form's)

    @property
    def no_result(self) -> bool:
        """A run errored, was not run, or gave no finite figure at some corner: not a measured miss."""
        return bool(self.errors)

    @property
    def passed(self) -> bool:
        """A limit row: measured, no corner failing and no run in error. A reported row (no limit): no run in
        error and no figure missing, so a reported figure that could not be measured still fails the check."""
        if self.row.bench is None:  # a layout figure (held by the sign-off) or a row not yet built (unmet list)
            return True
        if self.row.report_only:
            return not self.errors
        return not self.failures and not self.errors and bool(self.values or self.mc)

    def failing_corners(self) -> list[str]:
        """The names of the corners where the row fails, once each (a Monte Carlo failure reads
        '<corner> (MC passed/runs pass)')."""
        return list(dict.fromkeys(f.split(" ", 1)[0] for f in self.failures))

    def no_result_corners(self) -> list[str]:
        """The names of the corners where the row has no result, once each, in the order of its errors."""
        return list(dict.fromkeys(e.split(":", 1)[0] for e in self.errors))

    def figures(self) -> list[tuple[str, float]]:
        """(corner, figure in the row's unit) of every finite figure: one per corner, or every Monte Carlo run."""
        if self.mc_values:
            return [(c, v) for c, vs in self.mc_values.items() for v in vs if v is not None and math.isfinite(v)]
        return [(c, v) for c, v in self.values.items() if v is not None and math.isfinite(v)]

    def span(self) -> tuple[float, float, float]:
        """(min, typ, max) in the row's unit. Corner rows: over the corners, typ at the typical corner.
        Monte Carlo rows: over every run of every corner the row holds over, typ the mean of the runs
        at the typical corner (NaN when the typical corner was not run)."""
        if self.mc_values:
            every = np.array([x for vs in self.mc_values.values() for x in vs if x is not None], dtype=float)
            every = every[np.isfinite(every)]
            at_typ = np.array([x for x in self.mc_values.get(TYPICAL.name, []) if x is not None], dtype=float)
            at_typ = at_typ[np.isfinite(at_typ)]
            typ = float(at_typ.mean()) if at_typ.size else math.nan
            if not every.size:
                return (math.nan, typ, math.nan)
            return (float(every.min()), typ, float(every.max()))
        v = [x for x in self.values.values()]
        if not v:
            return (math.nan, math.nan, math.nan)
        typ = self.values.get(TYPICAL.name, v[0])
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


def mc_chunks(runs: RunSet, bench: str, corner: Corner) -> list:
    """The Monte Carlo chunks of one bench at one corner (one seed: the first found), in run order."""
    found = [r for r in runs.results.values() if r.job.bench == bench and r.job.corner == corner and r.job.mc_runs]
    if not found:
        return []
    seed = found[0].job.mc_seed
    return sorted((r for r in found if r.job.mc_seed == seed), key=lambda r: r.job.mc_first)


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
                chunks = mc_chunks(runs, row.bench, cc)
                bad = next((r for r in chunks if not r.ok), None)
                if not chunks or bad:
                    rr.errors.append(f"{c.name}: " + (bad.error.splitlines()[0] if bad else "not run"))
                    if not chunks:
                        continue
                vals = [v for r in chunks for v in r.mc.get(row.measure, [])]
                rr.mc_values[c.name] = vals
                n_nan = sum(1 for v in vals if v != v)
                if n_nan:
                    rr.errors.append(f"{c.name}: {n_nan} of {len(vals)} Monte Carlo runs gave no figure (NaN)")
                st = yield_stats(vals, row.min, row.max, row.strict)
                rr.mc[c.name] = st
                asked = sum(r.job.mc_runs for r in chunks)
                if st.n < asked:  # a chunk that lost runs (crash, a clobbered log) is no yield figure
                    rr.errors.append(f"{c.name}: Monte Carlo returned {st.n} of {asked} runs")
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
                if row.measure not in res.scalars:
                    # the bench ran but printed no such figure: a misnamed measure or a measurement that
                    # found nothing to measure; never a pass, a reported row included
                    rr.errors.append(f"{c.name}: the run printed no figure '{row.measure}'")
                    continue
                v = res.scalars[row.measure]
                rr.values[c.name] = v
                if v != v:
                    rr.errors.append(f"{c.name}: '{row.measure}' is NaN (the measurement failed)")
                elif not row.report_only and not row.passes(v):
                    rr.failures.append(c.name)
        own = row_corners(row, CORNER_SETS["all"], montecarlo=bool(row.montecarlo))
        rr.complete = {c.name for c in own} <= {c.name for c in chosen}
        out.append(rr)
    return out


def excused(rr: RowResult, view: str) -> bool:
    """A failing row that the unmet list excuses on this view: a measured miss (figures past the limit) of a row
    naming an entry that covers the view. A row with no result (a run error, no figure) is never excused."""
    return bool(rr.row.listed_unmet(view)) and not rr.no_result and bool(rr.failures)


def listed_but_passing(results: list[RowResult], view: str) -> list[RowResult]:
    """Rows that name an unmet entry yet pass at every corner they hold over: their entries can go."""
    return [rr for rr in results if rr.row.listed_unmet(view) and rr.row.bench is not None and rr.passed
            and rr.complete]


def check_exit(spec: Spec, results: list[RowResult], view: str = "schematic") -> int:
    """Exit code of `nazap check` on a view: 1 when a row fails or has no result, unless the failure is a
    measured miss of a row naming (with `unmet:`) an entry of docs/unmet.yaml that covers this view
    (`unmet_view`, default both); a row naming an entry that is not there is bad input (NazapError)."""
    from .errors import NazapError
    from .unmet import load_unmet
    named = {rr.row.unmet for rr in results if rr.row.unmet}
    if named:
        ids = {e.id for e in load_unmet()}
        unknown = sorted(named - ids)
        if unknown:
            raise NazapError(f"{spec.path}: unmet: {', '.join(unknown)} not in docs/unmet.yaml")
    return 0 if all(rr.passed or excused(rr, view) for rr in results) else 1


def report(spec: Spec, results: list[RowResult], view: str,
           not_held: dict[str, tuple[tuple[str, ...], str]] | None = None) -> str:
    """A plain-text table of every row: limit, brief's figure, min/typ/max, yield, pass/fail. `not_held`: {row id:
    (corners, unmet entry)} where a short form leaves out corners at which the row is known worst, failing or without
    result: its line names them instead of a bare PASS."""
    lines = [f"{spec.block} ({view} view)",
             f"{'row':<22} {'limit':<24} {'brief':<22} {'min':>11} {'typ':>11} {'max':>11}  result"]
    for rr in results:
        r = rr.row
        lo, typ, hi = rr.span()
        verdict = ("report" if r.report_only else "PASS") if rr.passed else ("NO RESULT" if rr.no_result
                                                                              else "FAIL")
        if excused(rr, view):
            verdict += f" (listed unmet: {r.unmet})"
        elif rr.passed and rr in listed_but_passing(results, view):
            verdict += f" (listed unmet: {r.unmet}, now met: remove the entry)"
        if r.bench is None:
            verdict = "no bench"
        elif r.id in (not_held or {}):
            corners, entry = not_held[r.id]
            where = f"not held at {','.join(corners)} (listed unmet: {entry})"
            verdict = where if verdict == "PASS" else f"{verdict}; {where}"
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
        if rr.errors:
            lines.append("    no result at: " + ", ".join(sorted(rr.no_result_corners())))
        for e in rr.errors:
            lines.append("    error: " + e)
    n_fail = sum(1 for rr in results if not rr.passed and rr.row.bench is not None and not excused(rr, view))
    n_listed = sum(1 for rr in results if not rr.passed and rr.row.bench is not None and excused(rr, view))
    n_none = sum(1 for rr in results if rr.no_result and rr.row.bench is not None)
    met = listed_but_passing(results, view)
    lines.append(f"{spec.block}: {n_fail} failing row(s) of {len(results)}"
                 + (f" ({n_none} with no result)" if n_none else "")
                 + (f"; {n_listed} more failing on the unmet list (docs/unmet.yaml)" if n_listed else ""))
    if met:
        lines.append(f"{spec.block}: now met at every corner, so their unmet entries can go: "
                     + ", ".join(f"{rr.row.id} ({rr.row.unmet})" for rr in met))
    return "\n".join(lines)
