"""`make bench`: how close the kit runs to bare ngspice, and how it scales. Writes docs/benchmarks.md.

Measured (seconds, wall clock): (1) the same decks bare with the PDK's .lib line, bare with the
kit's one-section library, and through the kit; (2) a corner set at 1, 2, 4 … nproc jobs;
(3) Monte Carlo cost per sample, one process per chunk against one process per sample;
(4) a no-change re-run and a re-run after a limit change (cache); (5) growth with the work;
(6) per bench of the laid-out blocks, schematic against extracted CPU time and the figure deltas against the
unaccelerated extracted run (nazap.benchmark_views); (7) `make test` on a fresh clone pinned to two cores.
(9) nazap and CACE side by side on the clamp's leakage and TLP benches (nazap.benchmark_cace); (10) the whole
`make all` workload from one run queue: wall time, parallel efficiency, no-change re-run; (11) the dask executor
against the local runner (nazap.benchmark_all).
Set NAZAP_BENCH_SKIP_CI=1 to leave (7) out (it takes about as long as CI); NAZAP_BENCH_REUSE=1 takes
(6)-(11) from their last saved measurement under build/bench/ where there is one.
"""
from __future__ import annotations

import datetime
import json
import math
import os
import re
import shutil
import subprocess
import time
from pathlib import Path

from . import pdk
from .blocks import load_block
from .corners import TYPICAL, corner_set
from .ngspice import SPICEINIT
from .run import run
from .runner import Job, plan, run_jobs, run_one
from .session import characterize

BENCH = pdk.BUILD / "bench"
CI_CORES = "0,1"  # the cores `make test` is pinned to (taskset)
CI_JOBS = 2
CI_TARGET_MIN = 20  # `make test` on CI_CORES: the target and the hard budget (minutes)
CI_BUDGET_MIN = 30
MC_CHUNK = 60  # Monte Carlo samples in one ngspice (section 3)
MC_SINGLE = 10  # samples run one ngspice each


def n_cpus(cores: str) -> int:
    """Number of CPUs in a taskset list ('0,1', '0-3,6')."""
    n = 0
    for part in cores.split(","):
        lo, _, hi = part.partition("-")
        n += int(hi) - int(lo) + 1 if hi else 1
    return n


def ci_lines(ci: dict | None, n_cores: int | None) -> list[str]:
    """Section 7 of docs/benchmarks.md: the pinned `make test` measurement. n_cores: the machine's, for a
    measurement saved without its own count."""
    cores, jobs = (ci or {}).get("cores", CI_CORES), (ci or {}).get("jobs", CI_JOBS)
    out = [f"## 7. `make test` on {n_cpus(cores)} cores (fresh clone, `taskset -c {cores}`, JOBS={jobs})", ""]
    if not ci:
        return out + ["- not measured in this run (NAZAP_BENCH_SKIP_CI set)"]
    return out + [f"- {ci['date']}: wall {ci['wall_s'] / 60:.1f} min, CPU {ci['cpu_s'] / 60:.1f} min (all its "
                  f"processes), exit code {ci['returncode']}; machine load (1 min) at the end "
                  f"{ci['load_avg_1min_at_end']:.1f} on {ci.get('machine_cores', n_cores)} cores, shared with other work"]


def ci_target(ci: dict | None) -> list[str]:
    """The Targets line of section 7, from its measurement (none when it was not measured)."""
    if not ci:
        return []
    m = ci["wall_s"] / 60
    return [f"- `make test` ≤ {CI_TARGET_MIN} min on {n_cpus(ci.get('cores', CI_CORES))} cores (hard budget "
            f"{CI_BUDGET_MIN}): {m:.1f} min — "
            f"{'met' if m <= CI_TARGET_MIN else ('within the hard budget' if m <= CI_BUDGET_MIN else 'not met')}"]


def ci_two_cores() -> dict:
    """`make test` (the CI command, .ci/run) on a fresh clone of HEAD pinned to two cores with JOBS=2:
    wall seconds, CPU seconds of all its processes, exit code. The clone lives under build/bench/ci/ with
    ../shared beside it, as CI has it; its venv is built first and not timed."""
    base = BENCH / "ci"
    shutil.rmtree(base, ignore_errors=True)
    base.mkdir(parents=True)
    clone = base / "nazap"
    subprocess.run(["git", "clone", "-q", str(pdk.ROOT), str(clone)], check=True)
    shared = pdk.ROOT.parent / "shared"
    if shared.is_dir():
        (base / "shared").symlink_to(shared)
    env = {**os.environ, "JOBS": str(CI_JOBS), "PDK_ROOT": os.environ.get("PDK_ROOT", "/opt/pdk")}
    env.pop("NAZAP_BUILD", None)
    pin = ["taskset", "-c", CI_CORES] if shutil.which("taskset") else []
    subprocess.run(pin + ["make", "venv"], cwd=clone, env=env, check=True, stdout=subprocess.DEVNULL)
    t0 = time.perf_counter()
    before = os.times()
    with open(base / "make_test.log", "w") as log:
        rc = subprocess.run(pin + ["make", "test", f"JOBS={CI_JOBS}"], cwd=clone, env=env, stdout=log,
                            stderr=subprocess.STDOUT, stdin=subprocess.DEVNULL).returncode
    after = os.times()
    out = {"wall_s": time.perf_counter() - t0, "returncode": rc, "cores": CI_CORES, "jobs": CI_JOBS,
           "machine_cores": os.cpu_count(),
           "cpu_s": (after.children_user - before.children_user) + (after.children_system - before.children_system),
           "load_avg_1min_at_end": os.getloadavg()[0], "date": str(datetime.datetime.now())[:16]}
    (base / "result.json").write_text(json.dumps(out, indent=1))
    return out


def _time(fn) -> float:
    t0 = time.perf_counter()
    fn()
    return time.perf_counter() - t0


def _bare(deck_text: str, name: str) -> float:
    """Run a deck with bare ngspice (its own folder and .spiceinit); seconds."""
    d = BENCH / name
    shutil.rmtree(d, ignore_errors=True)
    d.mkdir(parents=True)
    (d / ".spiceinit").write_text(SPICEINIT)
    (d / "deck.spice").write_text(deck_text)
    return run(["ngspice", "-b", "deck.spice"], d, d / "log", 600).elapsed_s


def overhead(spec) -> list[tuple[str, float, float, float]]:
    """Per bench: (name, bare with PDK .lib, bare with one-section lib, through the kit) in seconds."""
    rows = []
    for bench in ("clamp_turn_on", "clamp_tlp", "clamp_leakage"):
        job = Job(bench, TYPICAL)
        r = run_one(spec, "schematic", job, use_cache=False, tag="@bench")
        text = r.deck.read_text()
        one = _bare(text, f"{bench}_onesection")
        lib = pdk.combined_lib()
        full = re.sub(r"^\.include \S+sky130_tt\.lib\.spice$", f".lib {lib} tt", text, flags=re.M)
        t_full = _bare(full, f"{bench}_pdklib")
        t_kit = _time(lambda: run_one(spec, "schematic", job, use_cache=False, tag="@bench"))
        rows.append((bench, t_full, one, t_kit))
    return rows


def scaling(spec) -> list[tuple[int, float, int]]:
    """The TLP bench over all process/temperature corners at 1, 2, 4 … nproc jobs: (jobs, s, runs)."""
    jobs = list({j.label: j for j in plan(spec, corner_set("all"), rows=["clamped_voltage"])}.values())
    n = len(os.sched_getaffinity(0))
    counts = sorted({1, 2, 4, n} | ({8} if n >= 8 else set()))
    out = []
    for k in [c for c in counts if c <= n]:
        t = _time(lambda: run_jobs(spec, "schematic", jobs, n_jobs=k, use_cache=False, quiet=True, tag=f"@scale{k}"))
        out.append((k, t, len(jobs)))
    return out


def montecarlo(spec, samples: int = MC_CHUNK, singles: int = MC_SINGLE) -> tuple[float, float]:
    """Seconds per sample: one ngspice per chunk (mc_source loop) and one ngspice per sample."""
    chunk = _time(lambda: run_one(spec, "schematic", Job("clamp_leakage", TYPICAL, samples, 1), False, "@mc"))
    single = _time(lambda: run_jobs(spec, "schematic",
                                    [Job("clamp_leakage", TYPICAL, 1, s) for s in range(1, singles + 1)],
                                    n_jobs=1, use_cache=False, quiet=True, tag="@mc1"))
    return chunk / samples, single / singles


def cache(spec) -> tuple[float, float]:
    """A no-change re-run of the short form, and one after a limit change (no re-simulation)."""
    characterize(spec, "extreme", quiet=True)
    t_same = _time(lambda: characterize(spec, "extreme", quiet=True))
    spec.row("leakage").max = 0.9e-6  # a limit change touches no deck
    t_limit = _time(lambda: characterize(spec, "extreme", quiet=True))
    spec.row("leakage").max = 1.0e-6
    return t_same, t_limit


def growth(spec) -> list[tuple[str, int, float]]:
    """Time of a characterization against its number of runs, three sizes (no cache)."""
    out = []
    for name, corners, mc in (("typical", "typical", 5), ("extreme", "extreme", 20), ("all", "all", 40)):
        jobs = plan(spec, corner_set(corners), mc_runs=mc)
        t = _time(lambda: run_jobs(spec, "schematic", jobs, use_cache=False, quiet=True, tag=f"@grow{name}"))
        out.append((name, len({j.label for j in jobs}), t))
    return out


def main() -> int:
    spec = load_block("esd_clamp_1v8")
    BENCH.mkdir(parents=True, exist_ok=True)
    ov = overhead(spec)
    sc = scaling(spec)
    mc_chunk, mc_single = montecarlo(spec)
    same, limit = cache(spec)
    gr = growth(spec)
    from .benchmark_views import (compare_views, load_saved, per_corner, markdown as views_md,
                                  targets as views_targets)
    # NAZAP_BENCH_REUSE=1: take sections 6-8 from the last saved runs (build/bench/views, build/bench/ci)
    reuse = bool(os.environ.get("NAZAP_BENCH_REUSE"))
    vw = load_saved() if reuse else compare_views(jobs=int(os.environ.get("JOBS", "3")))
    ci_saved = BENCH / "ci" / "result.json"
    if reuse and ci_saved.is_file():
        ci = json.loads(ci_saved.read_text())
    else:
        ci = None if os.environ.get("NAZAP_BENCH_SKIP_CI") else ci_two_cores()
    n = len(os.sched_getaffinity(0))
    t1 = sc[0][1]
    lines = [f"# Benchmarks ({datetime.date.today()}, {n} cores, `make bench`)", "",
             "## 1. Overhead per run (esd_clamp_1v8, typical corner)", "",
             "| bench | bare, PDK .lib (s) | bare, one-section lib (s) | through nazap (s) | (c)/(b) | (b)/(a) |",
             "|---|---|---|---|---|---|"]
    for b, a, o, k in ov:
        lines.append(f"| {b} | {a:.2f} | {o:.2f} | {k:.2f} | {k / o:.2f} | {o / a:.2f} |")
    lines += ["", "## 2. Scaling (clamp_tlp over every process and temperature corner)", "",
              "| jobs | time (s) | runs/s | parallel efficiency |", "|---|---|---|---|"]
    for k, t, runs in sc:
        lines.append(f"| {k} | {t:.1f} | {runs / t:.2f} | {t1 / (k * t):.2f} |")
    lines += ["", "## 3. Monte Carlo (clamp leakage)", "",
              f"- one ngspice per chunk of {MC_CHUNK} (`setseed` + `mc_source`): {mc_chunk * 1e3:.0f} ms per sample",
              f"- one ngspice per sample: {mc_single * 1e3:.0f} ms per sample", "",
              "## 4. Cache (short form of esd_clamp_1v8)", "",
              f"- re-run, nothing changed: {same:.2f} s", f"- re-run after a limit change: {limit:.2f} s", "",
              "## 5. Growth", "", "| size | runs | time (s) | s per run |", "|---|---|---|---|"]
    for name, runs, t in gr:
        lines.append(f"| {name} | {runs} | {t:.1f} | {t / runs:.2f} |")
    lines += [""] + views_md(vw, "extreme")
    lines += [""] + ci_lines(ci, n)
    lines += [""] + per_corner(vw, "adc_code_test_protected",
                               ("code_errors", "missing_codes", "inl_max_LSB", "dnl_max_LSB"))
    worst = max(k / o for _, _, o, k in ov)
    eff = t1 / (sc[-1][0] * sc[-1][1])
    lines += ["", "## Targets", "",
              f"- overhead (c)/(b) ≤ 1.10: worst {worst:.2f} — {'met' if worst <= 1.10 else 'not met'}",
              f"- parallel efficiency ≥ 0.85 at {sc[-1][0]} jobs: {eff:.2f} — {'met' if eff >= 0.85 else 'not met'}"
              f" (granularity bound for {sc[-1][2]} runs of similar length on {sc[-1][0]} workers: "
              f"{sc[-1][2] / (math.ceil(sc[-1][2] / sc[-1][0]) * sc[-1][0]):.2f}; other load on the machine lowers it further)",
              f"- Monte Carlo ≤ 0.1 s per sample: {mc_chunk:.3f} s — {'met' if mc_chunk <= 0.1 else 'not met'}",
              f"- no-change re-run ≤ 5 s: {same:.2f} s — {'met' if same <= 5 else 'not met'}"]
    from . import benchmark_all, benchmark_cace
    # sections 9-11: measured now, or (NAZAP_BENCH_REUSE=1) taken from their last saved measurement
    jobs = int(os.environ.get("JOBS", n))
    cace = benchmark_all.load("cace") if reuse else None
    cace = cace or benchmark_cace.compare(jobs)
    workload = (benchmark_all.load("workload") if reuse else None) or benchmark_all.measure_workload(jobs)
    dask = (benchmark_all.load("dask") if reuse else None) or benchmark_all.dask_vs_local()
    lines += [""] + benchmark_cace.markdown(cace) + [""] + benchmark_all.markdown(workload, dask)
    lines += views_targets(vw) + ci_target(ci) + benchmark_all.targets(workload)
    text = "\n".join(lines) + "\n"
    (pdk.ROOT / "docs" / "benchmarks.md").write_text(text)
    print(text)
    return 0


if __name__ == "__main__":
    raise SystemExit(main())
