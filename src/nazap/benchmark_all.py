"""`make bench`, sections 10 and 11: the whole `make all` workload from one run queue, and the dask executor
against the local runner.

Section 10 runs what `make characterize` runs (every block over all corners with the spec's Monte Carlo, the
laid-out blocks on both views), uncached, from one queue, and reports its wall time, its runs, the sum of
the runs' wall times and the parallel efficiency (that sum over wall time × workers: the share of the
workers' time spent simulating), then a no-change re-run: its wall time, its runs and how many of them were
simulated rather than taken from the cache (none, when the cache holds).
Section 11 runs one block's all-corner characterization through a two-worker dask LocalCluster (loopback)
and through the local runner with two workers, uncached: wall times and whether every figure agrees.
Both save their measurements under build/bench/ (reused by NAZAP_BENCH_REUSE=1).
"""
from __future__ import annotations

import json
import os
import time

from . import executor, pdk
from .blocks import load_block
from .bench import dut_netlist
from .errors import NazapError
from .session import Target, characterize_many

BASE = pdk.BUILD / "bench"
BLOCKS = ("esd_clamp_1v8", "esd_in_1v8", "flash_adc3", "slope_adc")
# issue 13's targets for the whole workload
WALL_TARGET_MIN, WALL_TARGET_CORES, EFFICIENCY_TARGET, RERUN_TARGET_S = 10, 8, 0.85, 10


def workload_targets(blocks=BLOCKS) -> list[Target]:
    """Every block over all corners on the schematic, and on the extracted view where sign-off made one."""
    out = []
    for b in blocks:
        spec = load_block(b)
        out.append(Target(spec, "schematic", "all"))
        try:
            dut_netlist(spec, "extracted")
            out.append(Target(spec, "extracted", "all"))
        except NazapError:
            pass
    return out


def measure_workload(jobs: int, blocks=BLOCKS) -> dict:
    """Wall time (s), runs, summed run time (s) and parallel efficiency of the whole workload, uncached, then
    a no-change re-run: its wall time (s), its runs and how many of them were simulated (not cached)."""
    targets = workload_targets(blocks)
    t0 = time.perf_counter()
    done = characterize_many(targets, n_jobs=jobs, use_cache=False, quiet=False)
    wall = time.perf_counter() - t0
    runs = [r for _, rs, _ in done for r in rs.results.values()]
    busy = sum(r.elapsed_s for r in runs)
    failed = sum(1 for _, _, results in done for rr in results if not rr.passed and rr.row.bench)
    t1 = time.perf_counter()
    again = characterize_many(targets, n_jobs=jobs, use_cache=True, quiet=True)
    rerun = time.perf_counter() - t1
    rerun_runs = [r for _, rs, _ in again for r in rs.results.values()]
    out = {"jobs": jobs, "wall_s": wall, "runs": len(runs), "busy_s": busy, "efficiency": busy / (wall * jobs),
           "rerun_s": rerun, "rerun_runs": len(rerun_runs), "rerun_simulated": sum(not r.cached for r in rerun_runs),
           "failing_rows": failed, "longest_run_s": max(r.elapsed_s for r in runs),
           "targets": [f"{t.spec.block}:{t.view}" for t in targets], "date": time.strftime("%Y-%m-%d %H:%M")}
    BASE.mkdir(parents=True, exist_ok=True)
    (BASE / "workload.json").write_text(json.dumps(out, indent=1))
    return out


def dask_vs_local(block: str = "esd_clamp_1v8", workers: int = 2) -> dict:
    """One block's all-corner schematic characterization through the local runner and through a dask
    LocalCluster, both with `workers` workers, uncached: wall times (s) and the largest figure difference."""
    from distributed import LocalCluster
    spec = load_block(block)
    t0 = time.perf_counter()
    [(_, local_runs, _)] = characterize_many([Target(spec, "schematic", "all")], n_jobs=workers,
                                             use_cache=False, quiet=True)
    t_local = time.perf_counter() - t0
    with LocalCluster(n_workers=workers, threads_per_worker=1, processes=True, host="127.0.0.1",
                      dashboard_address=None, silence_logs=50) as cluster:
        executor.configure("dask", cluster.scheduler_address)
        try:
            t0 = time.perf_counter()
            [(_, dask_runs, _)] = characterize_many([Target(spec, "schematic", "all")], use_cache=False, quiet=True)
            t_dask = time.perf_counter() - t0
        finally:
            executor.configure(None, None)
    worst = 0.0
    for label, r in local_runs.results.items():
        other = dask_runs.results.get(label)
        for k, v in r.scalars.items():
            w = other.scalars.get(k) if other else None
            if w is None or (v != w and abs(v - w) > 1e-12 * max(abs(v), abs(w))):
                worst = max(worst, abs(v - w) / max(abs(v), 1e-30) if w is not None else float("inf"))
        for k, vs in r.mc.items():
            if other is None or other.mc.get(k) != vs:
                worst = float("inf")
    out = {"block": block, "workers": workers, "runs": len(local_runs.results), "local_s": t_local,
           "dask_s": t_dask, "worst_relative_difference": worst, "date": time.strftime("%Y-%m-%d %H:%M")}
    BASE.mkdir(parents=True, exist_ok=True)
    (BASE / "dask.json").write_text(json.dumps(out, indent=1))
    return out


def markdown(workload: dict | None, dask: dict | None) -> list[str]:
    """Sections 10 and 11 of docs/benchmarks.md."""
    lines = ["## 10. The whole `make all` workload from one run queue (uncached, then cached)", ""]
    if workload:
        w = workload
        lines += [f"- {w['date']}: {', '.join(w['targets'])} over all corners with the specs' Monte Carlo: "
                  f"{w['runs']} runs on {w['jobs']} workers in {w['wall_s'] / 60:.1f} min wall; the runs' own wall "
                  f"times add up to {w['busy_s'] / 60:.1f} min, so the parallel efficiency is {w['efficiency']:.2f} "
                  f"(longest run {w['longest_run_s']:.0f} s); failing rows: {w['failing_rows']}",
                  f"- no-change re-run of the same workload: {w['rerun_s']:.1f} s" + rerun_runs_text(w)]
    else:
        lines.append("- not measured in this run")
    lines += ["", "## 11. dask.distributed executor against the local runner", ""]
    if dask:
        d = dask
        same = "every figure identical" if d["worst_relative_difference"] == 0 else \
            f"largest relative difference {d['worst_relative_difference']:.2g}"
        lines.append(f"- {d['date']}: {d['block']}, schematic, all corners ({d['runs']} runs), uncached, "
                     f"{d['workers']} workers each: local runner {d['local_s']:.1f} s, dask LocalCluster "
                     f"(loopback) {d['dask_s']:.1f} s; {same}")
    else:
        lines.append("- not measured in this run")
    return lines


def rerun_runs_text(w: dict) -> str:
    """' (N runs, K simulated, the rest from the cache)' from the re-run's own count ('' for a measurement saved
    without it)."""
    if "rerun_runs" not in w:
        return ""
    sim = w["rerun_simulated"]
    return (f" ({w['rerun_runs']} runs, " + ("none simulated: every one from the cache)" if sim == 0 else
            f"{sim} simulated, the rest from the cache)"))


def targets(workload: dict | None) -> list[str]:
    """The issue-13 targets measured on the whole workload."""
    if not workload:
        return []
    w = workload
    met_wall = w["wall_s"] <= WALL_TARGET_MIN * 60 and w["jobs"] <= WALL_TARGET_CORES
    return [f"- `make all` workload ≤ {WALL_TARGET_MIN} min on {WALL_TARGET_CORES} cores: {w['wall_s'] / 60:.1f} min "
            f"on {w['jobs']} workers — {'met' if met_wall else 'not met'}",
            f"- parallel efficiency ≥ {EFFICIENCY_TARGET} on the whole workload: {w['efficiency']:.2f} — "
            f"{'met' if w['efficiency'] >= EFFICIENCY_TARGET else 'not met'}",
            f"- no-change re-run of `make all`'s workload ≤ {RERUN_TARGET_S} s: {w['rerun_s']:.1f} s — "
            f"{'met' if w['rerun_s'] <= RERUN_TARGET_S else 'not met'}"]


def load(name: str) -> dict | None:
    p = BASE / f"{name}.json"
    return json.loads(p.read_text()) if p.is_file() else None


_TARGET_PREFIXES = ("- `make all` workload", f"- parallel efficiency ≥ {EFFICIENCY_TARGET} on the whole",
                    "- no-change re-run of `make all`")


def update_doc() -> str:
    """Put sections 9-11 and their target lines into docs/benchmarks.md from the saved measurements
    (build/bench/{cace,workload,dask}.json), keeping sections 1-8 as they were last measured."""
    from .benchmark_cace import markdown as cace_md
    doc = pdk.ROOT / "docs" / "benchmarks.md"
    head, _, tail = doc.read_text().partition("\n## Targets")
    head = head.split("\n## 9. ")[0].rstrip("\n")
    tail_lines = [ln for ln in tail.splitlines()[1:] if ln.strip() and not ln.startswith(_TARGET_PREFIXES)]
    cace, workload, dask = load("cace"), load("workload"), load("dask")
    new = [head, ""] + (cace_md(cace) if cace else ["## 9. nazap and CACE side by side", "", "- not measured"])
    new += [""] + markdown(workload, dask) + ["", "## Targets", ""] + tail_lines + targets(workload)
    doc.write_text("\n".join(new) + "\n")
    return doc.read_text()


def main() -> int:
    """`python -m nazap.benchmark_all workload|dask|doc`: measure and save one section, or write sections
    9-11 of docs/benchmarks.md from the saved measurements."""
    import sys
    what = sys.argv[1] if len(sys.argv) > 1 else "workload"
    if what == "doc":
        print(update_doc())
        return 0
    jobs = int(os.environ.get("JOBS", len(os.sched_getaffinity(0))))
    out = measure_workload(jobs) if what == "workload" else dask_vs_local()
    print(json.dumps(out, indent=1))
    return 0


if __name__ == "__main__":
    raise SystemExit(main())
