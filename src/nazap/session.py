"""One characterization pass of a block: plan the jobs, run them, evaluate, save a summary."""
from __future__ import annotations

import hashlib
import json
import math
import re
from dataclasses import dataclass
from pathlib import Path

from . import pdk
from .bench import VIEWS, dut_netlist
from .errors import NazapError
from .check import RowResult, evaluate
from .corners import corner_set
from .run import require_tool
from .runner import RunSet, Task, plan, run_tasks, write_atomic
from .spec import Spec


def characterize(spec: Spec, corners: str = "extreme", view: str = "schematic", mc_runs: int | None = None,
                 mc_seed: int | None = None, n_jobs: int | None = None, use_cache: bool = True,
                 quiet: bool = False, rows: list[str] | None = None, tag: str = "",
                 dut: Path | None = None) -> tuple[RunSet, list[RowResult]]:
    """Run every bench a spec needs over a corner set and evaluate each row; save the summary."""
    target = Target(spec, view, corners, tuple(rows) if rows else None, tag, dut)
    [(_, runs, results)] = characterize_many([target], mc_runs, mc_seed, n_jobs, use_cache, quiet,
                                             what=f"{spec.block} {view}")
    return runs, results


def design_tag(netlist: Path) -> str:
    """The run-folder tag of a netlist under test other than the committed one (e.g. a copy with a planted fault):
    '@' and the first 10 hex digits of its content's SHA-256, so that a changed copy never reads another's runs."""
    return "@" + hashlib.sha256(Path(netlist).read_bytes()).hexdigest()[:10]


@dataclass(frozen=True)
class Target:
    """One (block, view) to characterize over a corner set, all rows or the named ones; tag and dut name a
    copy of the block's netlist under test (e.g. with a planted fault) and its own run folders; bench_params
    replace some of a bench's parameters (CI's shorter form of a costly bench, under its own tag)."""
    spec: Spec
    view: str = "schematic"
    corners: str = "extreme"
    rows: tuple[str, ...] | None = None
    tag: str = ""
    dut: Path | None = None
    bench_params: dict | None = None  # {bench: {param: value}} over the spec's params (a bench's short form)
    full_monte_carlo: bool = False  # its Monte Carlo rows run the spec's count of runs, whatever the queue's


def characterize_many(targets: list[Target], mc_runs: int | None = None, mc_seed: int | None = None,
                      n_jobs: int | None = None, use_cache: bool = True, quiet: bool = False,
                      what: str = "queue") -> list[tuple[Target, RunSet, list[RowResult]]]:
    """Characterize several targets from one run queue, the longest runs first, so that no worker waits
    for one block's last run while another block's runs are queued. Each target is checked before any
    simulation (preflight), then evaluated and its summary saved."""
    tasks: list[Task] = []
    for t in targets:
        rows = list(t.rows) if t.rows else None
        jobs = plan(t.spec, corner_set(t.corners), None if t.full_monte_carlo else mc_runs, mc_seed, rows)
        if jobs:
            preflight(t.spec, t.view, jobs, t.dut)
        tasks += [Task(t.spec, t.view, j, t.tag, t.dut, (t.bench_params or {}).get(j.bench)) for j in jobs]
    sets = run_tasks(tasks, n_jobs, use_cache, quiet, what=what)
    out = []
    for t in targets:
        runs = sets.get((t.spec.block + t.tag, t.view), RunSet(t.spec, t.view))
        results = evaluate(t.spec, runs, corner_set(t.corners))
        if t.rows:
            results = [r for r in results if r.row.id in t.rows]
        save_summary(t.spec, t.view, t.corners, results, runs, t.tag)
        out.append((t, runs, results))
    return out


def parse_target(text: str, default_view: str) -> tuple[str, str]:
    """'block' or 'block:view' -> (block, view)."""
    block, sep, view = text.rpartition(":")
    if not sep:
        return text, default_view
    if view not in VIEWS:
        raise NazapError(f"{text}: unknown view '{view}' (one of {', '.join(VIEWS)})")
    return block, view


def preflight(spec: Spec, view: str, jobs: list, dut: Path | None = None) -> None:
    """Check once, before any simulation, what every run needs: ngspice, the PDK's model library and
    each section's one-section copy, the netlist of the view (the extracted one exists only after
    sign-off) and its definition of the block's subcircuit. Raises NazapError (exit 2) naming the
    missing file or product, instead of the same failure repeated for every run."""
    require_tool("ngspice")
    pdk.combined_lib()
    for section in sorted({j.corner.mismatch_section() if j.mc_runs else j.corner.section for j in jobs}):
        pdk.corner_lib(section)
    netlist = Path(dut) if dut else dut_netlist(spec, view)
    if not netlist.is_file():
        raise NazapError(f"netlist not found: {netlist}")
    if not re.search(rf"^\s*\.subckt\s+{re.escape(spec.subckt)}(\s|$)", netlist.read_text(errors="replace"),
                     re.IGNORECASE | re.MULTILINE):
        raise NazapError(f"{netlist}: defines no subcircuit '{spec.subckt}' (the 'subckt' of {spec.path})")


# a file name holds 255 bytes: a corner list longer than this is named by its count and a hash of the list
_LONGEST_CORNERS_NAME = 120


def summary_path(block: str, view: str, corners: str, tag: str = "") -> Path:
    """The JSON summary of a block's view over a corner set: named by the set, or, for a list too long for a file
    name (the short form's rows held at their recorded corners), by its length and a hash of it."""
    name = corners
    if len(name) > _LONGEST_CORNERS_NAME:
        name = f"{len(corners.split(','))}corners_{hashlib.sha256(corners.encode()).hexdigest()[:12]}"
    return pdk.BUILD / "results" / (block + tag) / f"{view}_{name}.json"


def _clean(x):
    if isinstance(x, float) and not math.isfinite(x):
        return None
    return x


def save_summary(spec: Spec, view: str, corners: str, results: list[RowResult], runs: RunSet, tag: str = ""):
    out = {"block": spec.block, "view": view, "corners": corners, "rows": {}, "raws": {}}
    for rr in results:
        out["rows"][rr.row.id] = {
            "values": {k: _clean(v) for k, v in rr.values.items()},
            "failures": rr.failures, "errors": rr.errors, "passed": rr.passed,
            "mc_values": {k: [_clean(v) for v in vs] for k, vs in rr.mc_values.items()},
        }
    for label, res in runs.results.items():
        if res.raw is not None:
            out["raws"][label] = str(res.raw)
    p = summary_path(spec.block, view, corners, tag)
    p.parent.mkdir(parents=True, exist_ok=True)
    write_atomic(p, json.dumps(out, indent=1))
    return p
