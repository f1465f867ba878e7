"""Run bench decks in parallel (one ngspice per core), with a cache, kept logs and progress.

A failed run (ngspice error, non-convergence, crash, timeout) is reported with
its deck path and log tail and marks only its own figures as failed.
"""
from __future__ import annotations

import fcntl
import hashlib
import json
import os
import re
import sys
import threading
import time
from contextlib import contextmanager
from concurrent.futures import ThreadPoolExecutor, as_completed
from dataclasses import dataclass, field
from pathlib import Path

from . import ngspice, pdk
from .bench import Deck, canonical_corner, render
from .corners import Corner
from .progress import Progress
from .spec import Spec, row_corners


@dataclass(frozen=True)
class Job:
    bench: str
    corner: Corner
    mc_runs: int = 0
    mc_seed: int = 1

    @property
    def label(self) -> str:
        mc = f"_mc{self.mc_runs}s{self.mc_seed}" if self.mc_runs else ""
        return f"{self.bench}/{self.corner.name}{mc}"


@dataclass
class JobResult:
    job: Job
    ok: bool
    scalars: dict[str, float]
    mc: dict[str, list[float]]
    deck: Path
    elapsed_s: float
    cached: bool
    error: str = ""
    raw: Path | None = None


@dataclass
class RunSet:
    spec: Spec
    view: str
    results: dict[str, JobResult] = field(default_factory=dict)

    def get(self, job: Job) -> JobResult | None:
        return self.results.get(job.label)


# bump when the reading of results changes (parsers, post-processing): cached figures are re-made
RESULTS_FORMAT = "nazap-results-4"


def _key(deck: Deck) -> str:
    h = hashlib.sha256((RESULTS_FORMAT + deck.text).encode())
    # every file the deck includes (the DUT, neighbours such as the rail clamp or the ADC, models)
    included = re.findall(r"^\s*\.(?:include|inc|lib)\s+(\S+)", deck.text, re.IGNORECASE | re.MULTILINE)
    for f in sorted(set(included) | {deck.context["dut"], deck.context["model_lib"]}):
        p = Path(f)
        if p.is_file():
            h.update(p.read_bytes())
    return h.hexdigest()


def run_dir(spec: Spec, view: str, job: Job, tag: str = "") -> Path:
    return pdk.BUILD / "runs" / (spec.block + tag) / view / job.label


def _read_result(path: Path) -> dict | None:
    """The saved result of a run, or None when it is missing, unreadable or truncated (a cache miss)."""
    try:
        saved = json.loads(path.read_text())
    except (OSError, ValueError):
        return None
    if not isinstance(saved, dict) or not {"key", "ok", "scalars", "mc", "elapsed_s"} <= saved.keys():
        return None
    return saved


def write_atomic(path: Path, text: str) -> None:
    """Write a file so that a reader sees the old or the new content, never a partial one."""
    tmp = path.with_name(f".{path.name}.{os.getpid()}.{threading.get_ident()}.tmp")
    tmp.write_text(text)
    os.replace(tmp, path)


@contextmanager
def _folder_lock(folder: Path):
    """Hold an exclusive lock on a run folder: two nazap processes (or threads) never render, run or
    read the same deck at once; the second waits and then finds the first one's result."""
    with open(folder / ".lock", "a") as fh:
        fcntl.flock(fh, fcntl.LOCK_EX)
        try:
            yield
        finally:
            fcntl.flock(fh, fcntl.LOCK_UN)


def run_one(spec: Spec, view: str, job: Job, use_cache: bool = True, tag: str = "", dut: Path | None = None,
            overrides: dict | None = None) -> JobResult:
    """Render and run one job; results come from the cache when deck and models are unchanged."""
    bench = spec.benches[job.bench]
    deck = render(spec, bench, job.corner, view, job.mc_runs, job.mc_seed, overrides=overrides, dut=dut)
    folder = run_dir(spec, view, job, tag)
    folder.mkdir(parents=True, exist_ok=True)
    with _folder_lock(folder):
        return _run_locked(bench, deck, folder, job, use_cache)


def _run_locked(bench, deck: Deck, folder: Path, job: Job, use_cache: bool) -> JobResult:
    deck_path = folder / "deck.spice"
    key = _key(deck)
    result_path = folder / "result.json"
    if use_cache:
        saved = _read_result(result_path)
        if saved and saved.get("key") == key and saved.get("ok"):
            return JobResult(job, True, saved["scalars"], saved["mc"], deck_path, saved["elapsed_s"], True,
                             raw=folder / "out.raw")
    write_atomic(deck_path, deck.text)
    (folder / "out.raw").unlink(missing_ok=True)
    done = ngspice.run_deck(deck_path, timeout_s=bench.timeout_s)
    log = done.log.read_text(errors="replace")
    scalars, mc = ngspice.parse_results(log)
    error = ""
    if bench.post and done.returncode == 0 and (folder / "out.raw").is_file():
        from .post import POST
        try:
            scalars.update(POST[bench.post](ngspice.read_raw(folder / "out.raw"), deck.context))
        except Exception as e:  # a broken raw file or analysis: this run fails, the others stand
            error = f"post-processing {bench.post} failed: {type(e).__name__}: {e}"
    if done.timed_out:
        error = f"timeout after {bench.timeout_s} s"
    elif error:  # the post-processing failure stands
        pass
    elif done.returncode != 0:
        error = f"ngspice exit code {done.returncode}"
    elif not scalars and not mc:
        error = "no NAZAP figures in the log"
    failed_meas = [k for k, v in scalars.items() if v != v]
    if failed_meas and not error:
        error = f"measure failed: {', '.join(failed_meas)}"
    for marker in ("doAnalyses: TRAN:  Timestep too small", "simulation(s) aborted", "Transient solution failed"):
        if marker in log and not error:
            error = f"non-convergence ({marker.strip()})"
    if error:
        error += f"\n  deck: {deck_path}\n  log tail:\n    " + done.tail(12).replace("\n", "\n    ")
    ok = not error
    write_atomic(result_path, json.dumps({"key": key, "ok": ok, "scalars": scalars, "mc": mc,
                                          "elapsed_s": done.elapsed_s, "error": error}, indent=1))
    return JobResult(job, ok, scalars, mc, deck_path, done.elapsed_s, False, error,
                     raw=folder / "out.raw" if (folder / "out.raw").is_file() else None)


def default_jobs() -> int:
    return max(1, os.cpu_count() or 1)


def run_jobs(spec: Spec, view: str, jobs: list[Job], n_jobs: int | None = None, use_cache: bool = True,
             quiet: bool = False, tag: str = "", dut: Path | None = None,
             overrides: dict | None = None) -> RunSet:
    """Run all jobs over n_jobs worker processes; return every result, failed ones included."""
    unique = list({j.label: j for j in jobs}.values())
    out = RunSet(spec, view)
    n_jobs = n_jobs or default_jobs()
    progress = Progress(len(unique), f"{spec.block} {view}", enabled=not quiet)
    with ThreadPoolExecutor(max_workers=n_jobs) as pool:
        futures = {pool.submit(run_one, spec, view, j, use_cache, tag, dut, overrides): j for j in unique}
        for fut in as_completed(futures):
            job = futures[fut]
            try:
                res = fut.result()
            except Exception as e:  # a rendering or OS error: keep the others
                res = JobResult(job, False, {}, {}, Path("-"), 0.0, False, f"{type(e).__name__}: {e}")
            out.results[job.label] = res
            state = "cached" if res.cached else ("ok" if res.ok else "FAILED")
            progress.done(f"{job.label}: {state} ({res.elapsed_s:.2f} s)", res.error if not res.ok else "")
    progress.close()
    return out


def plan(spec: Spec, corners: tuple[Corner, ...], mc_runs: int | None = None, mc_seed: int | None = None,
         rows: list[str] | None = None) -> list[Job]:
    """The jobs needed to measure every row (or the named rows) of a spec over the given corners."""
    jobs: list[Job] = []
    for row in spec.rows:
        if row.bench is None or (rows and row.id not in rows):
            continue
        bench = spec.benches[row.bench]
        if row.montecarlo:
            runs = mc_runs or int(row.montecarlo.get("runs", 40))
            seed = mc_seed if mc_seed is not None else int(row.montecarlo.get("seed", 1))
            for c in row_corners(row, corners, montecarlo=True):
                jobs.append(Job(row.bench, canonical_corner(bench, c), runs, seed))
        else:
            for c in row_corners(row, corners):
                jobs.append(Job(row.bench, canonical_corner(bench, c)))
    return jobs
