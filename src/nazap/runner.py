"""Run bench decks in parallel (one ngspice per core), with a cache, kept logs and progress.

A failed run (ngspice error, non-convergence, crash, timeout) is reported with
its deck path and log tail and marks only its own figures as failed.
"""
from __future__ import annotations

import fcntl
import functools
import hashlib
import json
import os
import re
import sys
import threading
import time
from contextlib import contextmanager
from dataclasses import dataclass, field
from pathlib import Path

from . import ngspice, pdk
from .bench import Deck, canonical_corner, render
from .corners import Corner
from .executor import make_executor
from .progress import Progress
from .spec import Spec, row_corners


@dataclass(frozen=True)
class Job:
    bench: str
    corner: Corner
    mc_runs: int = 0
    mc_seed: int = 1
    mc_first: int = 0  # index of this chunk's first run among the row's runs at the corner

    @property
    def label(self) -> str:
        mc = f"_mc{self.mc_runs}s{self.mc_seed}" if self.mc_runs else ""
        return f"{self.bench}/{self.corner.name}{mc}" + (f"o{self.mc_first}" if self.mc_first else "")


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


def portable(text: str) -> str:
    """Text with the build folder's and the project's paths written as `<build>` and `<root>`: what a deck simulates
    does not depend on where the project lies (a copy of it finds the checkout's runs; the files a deck includes are
    hashed by their text, hash_included)."""
    return text.replace(str(pdk.BUILD), "<build>").replace(str(pdk.ROOT), "<root>")


_INCLUDE = re.compile(r"^\s*\.(?:include|inc|lib)\s+(\S+)", re.IGNORECASE | re.MULTILINE)


def hash_included(h, text: str, also: tuple[str, ...] = ()) -> None:
    """Add to the hash `h` every file `text` includes (.include, .lib) and the files `also` names, each by its text
    with paths made portable, and in turn the files those include where they lie in the project or its build folder
    (the corner libraries' model files; the PDK's own files are taken as they stand on this machine)."""
    _hash_included(h, text, also, set(), top=True)


def _hash_included(h, text: str, also: tuple[str, ...], seen: set[str], top: bool) -> None:
    ours = (str(pdk.BUILD), str(pdk.ROOT))
    for name in sorted(set(n.strip("'\"") for n in _INCLUDE.findall(text)) | set(also), key=portable):
        path = Path(name)
        if name in seen or not path.is_file() or not (top or name.startswith(ours)):
            continue
        seen.add(name)
        body = path.read_text(errors="replace")
        h.update(portable(f"{name}\n{body}").encode())
        if name.startswith(ours):
            _hash_included(h, body, (), seen, top=False)


def _key(deck: Deck) -> str:
    """What a run simulates, as a hash: the deck's text and every file it includes (hash_included), wherever the
    project lies."""
    h = hashlib.sha256((RESULTS_FORMAT + portable(deck.text)).encode())
    hash_included(h, deck.text, (deck.context["dut"], deck.context["model_lib"]))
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
    deck = render(spec, bench, job.corner, view, job.mc_runs, job.mc_seed, overrides=overrides, dut=dut,
                  mc_first=job.mc_first)
    folder = run_dir(spec, view, job, tag)
    folder.mkdir(parents=True, exist_ok=True)
    with _folder_lock(folder):
        return _run_locked(bench, deck, folder, job, use_cache)


def _post_version(bench) -> str:
    """Identity of a bench's post-processing (a hash of the modules it runs), '' without one: a change
    re-measures the kept waveforms, it does not re-simulate."""
    return _post_modules_hash() if bench.post else ""


# the post-processing: post.py and the modules its functions call
POST_MODULES = tuple(Path(__file__).parent / f for f in ("post.py", "slope.py", "pipeline.py"))


@functools.lru_cache(maxsize=1)
def _post_modules_hash() -> str:
    """Hash of post.py and the modules its functions call (read once per process)."""
    h = hashlib.sha256()
    for f in POST_MODULES:
        if f.is_file():
            h.update(f.read_bytes())
    return h.hexdigest()[:16]


def _measure(bench, deck: Deck, folder: Path, log: str) -> tuple[dict, dict, str]:
    """Figures of a finished simulation: the NAZAP lines of its log, then the bench's post-processing of
    out.raw. Returns (scalars, Monte Carlo figures, error of the post-processing or '')."""
    scalars, mc = ngspice.parse_results(log)
    error = ""
    if bench.post and (folder / "out.raw").is_file():
        from .post import POST
        try:
            scalars.update(POST[bench.post](ngspice.read_raw(folder / "out.raw"), deck.context))
        except Exception as e:  # a broken raw file or analysis: this run fails, the others stand
            error = f"post-processing {bench.post} failed: {type(e).__name__}: {e}"
    return scalars, mc, error


def _run_locked(bench, deck: Deck, folder: Path, job: Job, use_cache: bool) -> JobResult:
    deck_path = folder / "deck.spice"
    key = _key(deck)
    post_version = _post_version(bench)
    result_path = folder / "result.json"
    log_path = folder / "ngspice.log"
    saved = _read_result(result_path) if use_cache else None
    if saved and saved.get("key") == key:
        if saved.get("ok") and saved.get("post_version", "") == post_version:
            return JobResult(job, True, saved["scalars"], saved["mc"], deck_path, saved["elapsed_s"], True,
                             raw=folder / "out.raw")
        # the simulation stands (same deck, models and netlists) and only its measurement changed or failed:
        # measure the kept log and waveforms again
        if saved.get("sim_ok") and bench.post and (folder / "out.raw").is_file() and log_path.is_file():
            scalars, mc, error = _measure(bench, deck, folder, log_path.read_text(errors="replace"))
            return _finish(folder, deck_path, job, key, post_version, scalars, mc, saved["elapsed_s"], True,
                           error, "", cached=True)
    write_atomic(deck_path, deck.text)
    (folder / "out.raw").unlink(missing_ok=True)
    done = ngspice.run_deck(deck_path, timeout_s=bench.timeout_s)
    log = done.log.read_text(errors="replace")
    sim_error = f"timeout after {bench.timeout_s} s" if done.timed_out else ""
    err_log = done.log.with_suffix(done.log.suffix + ".err")
    said = log + (err_log.read_text(errors="replace") if err_log.is_file() else "")
    for marker in ("doAnalyses: TRAN:  Timestep too small", "simulation(s) aborted", "Transient solution failed"):
        if marker in said and not sim_error:  # named before the exit code it causes
            sim_error = f"non-convergence ({marker.strip()})"
    if not sim_error and dc_fallback(deck.text, said):
        sim_error = ("non-convergence (the DC operating point came from ngspice's transient-op fallback after gmin "
                     "and source stepping failed: an unsettled state, not a DC solution)")
    if done.returncode != 0 and not sim_error:
        sim_error = f"ngspice exit code {done.returncode}"
    scalars, mc, post_error = _measure(bench, deck, folder, log) if not done.timed_out else ({}, {}, "")
    return _finish(folder, deck_path, job, key, post_version, scalars, mc, done.elapsed_s, not sim_error,
                   post_error, sim_error, cached=False, tail=done.tail(12))


_TRAN = re.compile(r"^\s*\.?tran\s", re.IGNORECASE | re.MULTILINE)


def dc_fallback(deck_text: str, log_text: str) -> bool:
    """True when a deck with no transient analysis took its operating point from ngspice's transient-op
    fallback ("Transient op started", after gmin and source stepping failed): its capacitors may still carry
    current and Kirchhoff's law need not hold, so a DC figure read from it is not one (seen: a 100 uA "leakage"
    of a clamp whose true leakage is 20 pA). A transient bench starts from whatever operating point it is given
    and settles on its own, so there the fallback is no error."""
    return "Transient op started" in log_text and not _TRAN.search(deck_text)


def _finish(folder: Path, deck_path: Path, job: Job, key: str, post_version: str, scalars: dict, mc: dict,
            elapsed_s: float, sim_ok: bool, post_error: str, sim_error: str, cached: bool,
            tail: str = "") -> JobResult:
    """Judge a run's figures, save its result.json atomically and return it."""
    error = sim_error or post_error
    if not error and not scalars and not mc:
        error = "no NAZAP figures in the log"
    failed_meas = [k for k, v in scalars.items() if v != v]
    if failed_meas and not error:
        error = f"measure failed: {', '.join(failed_meas)}"
    if error:
        if not tail:
            try:
                tail = "\n".join((folder / "ngspice.log").read_text(errors="replace").splitlines()[-12:])
            except OSError:
                tail = ""
        error += f"\n  deck: {deck_path}\n  log tail:\n    " + tail.replace("\n", "\n    ")
    ok = not error
    write_atomic(folder / "result.json", json.dumps({"key": key, "ok": ok, "sim_ok": sim_ok, "post_version": post_version,
                                                     "scalars": scalars, "mc": mc, "elapsed_s": elapsed_s,
                                                     "error": error}, indent=1))
    raw = folder / "out.raw"
    return JobResult(job, ok, scalars, mc, deck_path, elapsed_s, cached, error,
                     raw=raw if raw.is_file() else None)


def default_jobs() -> int:
    """One worker per core this process may run on (its CPU affinity: `taskset` and container limits
    count, not the machine's total)."""
    try:
        return max(1, len(os.sched_getaffinity(0)))
    except AttributeError:  # no sched_getaffinity on this platform
        return max(1, os.cpu_count() or 1)


@dataclass
class Task:
    """One run of one block's view, as the shared run queue holds it."""
    spec: Spec
    view: str
    job: Job
    tag: str = ""
    dut: Path | None = None
    overrides: dict | None = None

    @property
    def target(self) -> tuple[str, str]:
        """(block and tag, view): the run set this task's result belongs to."""
        return (self.spec.block + self.tag, self.view)

    @property
    def label(self) -> str:
        return f"{self.spec.block}{self.tag} {self.view} {self.job.label}"


def expected_s(task: Task) -> float:
    """Expected wall seconds of a run, to start the longest first: the time its folder's last run took,
    else a guess from the bench (its timeout, more for the extracted view and for Monte Carlo chunks)."""
    folder = run_dir(task.spec, task.view, task.job, task.tag)
    saved = _read_result(folder / "result.json")
    if saved and isinstance(saved.get("elapsed_s"), (int, float)):
        return float(saved["elapsed_s"])
    if task.job.mc_runs:  # another chunking of the same bench and corner: its time per run
        for other in folder.parent.glob(f"{task.job.corner.name}_mc*/result.json"):
            m = re.search(r"_mc(\d+)s", other.parent.name)
            saved = _read_result(other)
            if m and saved and isinstance(saved.get("elapsed_s"), (int, float)):
                return float(saved["elapsed_s"]) / int(m.group(1)) * task.job.mc_runs
    # a cold cache (CI's clean clone): the bench's timeout, which its author sets from the longest run it has seen
    # on either view, ranks the runs; the extracted view breaks ties (no more than that: a factor of 10 put the
    # extracted clamp's 10-100 s runs ahead of half-hour schematic sweeps, which then started last)
    guess = task.spec.benches[task.job.bench].timeout_s / 100.0
    return guess * (2.0 if task.view == "extracted" else 1.0) * (1.0 + task.job.mc_runs / 20.0)


def _run_task(task: Task, use_cache: bool) -> JobResult:
    return run_one(task.spec, task.view, task.job, use_cache, task.tag, task.dut, task.overrides)


def run_tasks(tasks: list[Task], n_jobs: int | None = None, use_cache: bool = True, quiet: bool = False,
              what: str = "") -> dict[tuple[str, str], RunSet]:
    """Run tasks of any blocks and views in one queue, longest first, over the chosen executor (n_jobs
    local workers, or a dask cluster); return a run set per (block and tag, view), failed runs included."""
    unique = list({t.label: t for t in tasks}.values())
    unique.sort(key=expected_s, reverse=True)
    out: dict[tuple[str, str], RunSet] = {}
    for t in unique:
        out.setdefault(t.target, RunSet(t.spec, t.view))
    progress = Progress(len(unique), what, enabled=not quiet)
    executor = make_executor(n_jobs or default_jobs())
    try:
        futures = {executor.submit(_run_task, t, use_cache): t for t in unique}
        for fut in executor.as_completed(futures):
            task = futures[fut]
            try:
                res = fut.result()
            except Exception as e:  # a rendering or OS error, or a run lost with its worker: keep the others
                res = JobResult(task.job, False, {}, {}, Path("-"), 0.0, False, f"{type(e).__name__}: {e}")
            out[task.target].results[task.job.label] = res
            state = "cached" if res.cached else ("ok" if res.ok else "FAILED")
            name = task.label if len(out) > 1 else task.job.label
            progress.done(f"{name}: {state} ({res.elapsed_s:.2f} s)", res.error if not res.ok else "")
    finally:
        executor.close()
        progress.close()
    return out


def run_jobs(spec: Spec, view: str, jobs: list[Job], n_jobs: int | None = None, use_cache: bool = True,
             quiet: bool = False, tag: str = "", dut: Path | None = None,
             overrides: dict | None = None) -> RunSet:
    """Run all jobs of one block's view over n_jobs workers; return every result, failed ones included."""
    tasks = [Task(spec, view, j, tag, dut, overrides) for j in jobs]
    sets = run_tasks(tasks, n_jobs, use_cache, quiet, what=f"{spec.block} {view}")
    return sets.get((spec.block + tag, view), RunSet(spec, view))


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
            step = bench.mc_chunk or runs  # a bench may split a row's runs over several processes
            for c in row_corners(row, corners, montecarlo=True):
                for first in range(0, runs, step):
                    jobs.append(Job(row.bench, canonical_corner(bench, c), min(step, runs - first), seed, first))
        else:
            for c in row_corners(row, corners):
                jobs.append(Job(row.bench, canonical_corner(bench, c)))
    return jobs
