"""Independent checks of reported figures: plain ngspice decks (tests/independent/decks/*.spice), written apart
from benches/ (no jinja, no shared template, their own stimulus and measurement), run at a corner and view and
compared with the kit's figure for the same row, corner and view.

A deck is plain ngspice. It includes `corner.spice`, which the harness writes beside it in a run folder of its
own: the corner's model library (the kit's model layer: nazap.pdk.corner_lib), the block's netlist for the view,
`.temp`, and `.param vdd=<V>` (the corner's supply). It prints each figure as a line `RESULT <name> <value>` (SI
units) from its .control section.
"""
from __future__ import annotations

import fcntl
import hashlib
import itertools
import json
import math
import os
import re
import shutil
import subprocess
import time
from dataclasses import dataclass
from pathlib import Path

from nazap import pdk
from nazap.bench import dut_netlist
from nazap.blocks import load_block
from nazap.corners import by_name, corner_set
from nazap.runner import write_atomic

DECKS = Path(__file__).parent / "decks"
RESULT = re.compile(r"^RESULT[ \t]+(\S+)[ \t]+(\S+)", re.M)


@dataclass(frozen=True)
class Run:
    """One run of an independent deck: its figures by name (SI units), its folder, what ngspice printed, and its
    wall time in s (recorded, never a limit)."""
    figures: dict[str, float]
    folder: Path
    stdout: str = ""
    seconds: float = 0.0


_HELD: dict[Path, int] = {}  # run folders this process holds: {folder: the open lock file's descriptor}


def own_folder(base: Path) -> Path:
    """A run folder for this process alone (one run folder per worker): `base`, or `base-2`, `base-3` ... when
    another process holds it. A folder is held through an exclusive lock on `<folder>.lock` beside it, kept until
    the process ends, so that no other process empties it while this one runs in it or reads what it wrote (two
    pytest processes running the same deck at the same corner side by side, as the bench-break copies do)."""
    base.parent.mkdir(parents=True, exist_ok=True)
    for k in itertools.count(1):
        folder = base if k == 1 else base.with_name(f"{base.name}-{k}")
        if folder in _HELD:
            return folder
        fd = os.open(folder.with_name(f"{folder.name}.lock"), os.O_CREAT | os.O_RDWR, 0o644)
        try:
            fcntl.flock(fd, fcntl.LOCK_EX | fcntl.LOCK_NB)
        except BlockingIOError:
            os.close(fd)
            continue
        _HELD[folder] = fd
        return folder


def run_deck(deck: str, block: str, corner: str, view: str = "schematic", extra: str = "", section: str = "",
             tag: str = "") -> Run:
    """Run tests/independent/decks/<deck> for `block` at `corner` (a corner name: temperature and supply; its model
    section unless `section` names another, e.g. a Monte Carlo one) on `view`; `extra` is appended to corner.spice
    (e.g. a second netlist the deck needs, or .csparam lines). Raises AssertionError when ngspice fails or prints
    no RESULT line. Each run has a folder of its own under build/independent/ (`tag` tells two runs apart), which
    no other process uses while this one lives (own_folder). A finished run is kept by what it simulates
    (run_key) under build/independent/cache/, and the same deck, corner text and included files give that run
    again, its folder read only (a copy of the project seeded with the checkout's cache, seed_cache, re-runs only
    what it changed)."""
    spec = load_block(block)
    c = by_name(corner)
    corner_text = (
        f"* corner {corner}{' (' + section + ')' if section else ''}, {view} view of {block}, written by "
        f"tests/independent/harness.py\n"
        f".include {pdk.corner_lib(section or c.section)}\n.include {dut_netlist(spec, view)}\n.temp {c.temp_C}\n"
        f".param vdd={c.vdd_V(spec.vdd_nominal_V)}\n{extra}\n")
    kept = pdk.BUILD / "independent" / CACHE / run_key(deck, corner_text)
    if (kept / RUN_JSON).is_file():
        saved = json.loads((kept / RUN_JSON).read_text())
        return Run(saved["figures"], kept, saved["stdout"], saved["seconds"])
    folder = own_folder(pdk.BUILD / "independent" / f"{block}_{view}" / f"{Path(deck).stem}{'_' + tag if tag else ''}"
                                                                         f"_{corner}")
    shutil.rmtree(folder, ignore_errors=True)
    folder.mkdir(parents=True)
    (folder / "corner.spice").write_text(corner_text)
    shutil.copy(DECKS / deck, folder / "deck.spice")
    (folder / ".spiceinit").write_text("set ngbehavior=hsa\nset ng_nomodcheck\nset num_threads=1\n")
    t0 = time.perf_counter()
    done = subprocess.run(["ngspice", "-b", "deck.spice"], cwd=folder, capture_output=True, text=True)
    elapsed = time.perf_counter() - t0
    (folder / "ngspice.log").write_text(done.stdout + done.stderr)
    figures = {k: float(v) for k, v in RESULT.findall(done.stdout)}
    assert done.returncode == 0 and figures, f"{deck} at {corner} ({view}): ngspice failed or printed no RESULT " \
                                             f"(log {folder / 'ngspice.log'})"
    run = Run(figures, folder, done.stdout, elapsed)
    keep(run, kept)
    return run


CACHE = "cache"  # build/independent/cache/<run_key>/: finished runs by what they simulate
RUN_JSON = "run.json"  # a kept run's figures, ngspice's output and wall time


def run_key(deck: str, corner_text: str) -> str:
    """What a run of tests/independent/decks/<deck> simulates, as a hash: the deck's bytes, its corner.spice and every
    file corner.spice includes, wherever the project lies (nazap.runner.portable and hash_included, as the kit's run
    cache)."""
    from nazap.runner import hash_included, portable
    h = hashlib.sha256((DECKS / deck).read_bytes())
    h.update(portable(corner_text).encode())
    hash_included(h, corner_text)
    return h.hexdigest()


def _link_or_copy(src: str, dst: str) -> None:
    """A file of a kept run: a hard link where the file system allows one, else a copy."""
    try:
        os.link(src, dst)
    except OSError:
        shutil.copy2(src, dst)


def keep(run: Run, kept: Path) -> None:
    """Keep a finished run under `kept` (its files linked, run.json beside them), whole or not at all: a process that
    finds the folder finds a finished run. Another process keeping the same run first wins."""
    tmp = kept.with_name(f".{kept.name}.{os.getpid()}.tmp")
    shutil.rmtree(tmp, ignore_errors=True)
    shutil.copytree(run.folder, tmp, copy_function=_link_or_copy)
    (tmp / RUN_JSON).write_text(json.dumps({"figures": run.figures, "stdout": run.stdout, "seconds": run.seconds}))
    try:
        os.rename(tmp, kept)
    except OSError:  # kept already (the same run, finished by another process)
        shutil.rmtree(tmp, ignore_errors=True)


def seed_cache(src_build: Path, dst_build: Path) -> int:
    """Give a project copy's build folder the kept runs of another build (the checkout's): the independent runs
    (build/independent/cache/<key>, each a symbolic link to the other build's, read only: a kept run is never written
    again) and the kit's run results (build/runs/**/result.json, copied; a run whose deck or included files differ
    misses, nazap.runner's key). Returns how many runs were seeded."""
    n = 0
    src = src_build / "independent" / CACHE
    if src.is_dir():
        dst = dst_build / "independent" / CACHE
        dst.mkdir(parents=True, exist_ok=True)
        for run in src.iterdir():
            if not run.name.startswith(".") and (run / RUN_JSON).is_file() and not (dst / run.name).exists():
                (dst / run.name).symlink_to(run.resolve(), target_is_directory=True)
                n += 1
    for result in (src_build / "runs").glob("**/result.json") if (src_build / "runs").is_dir() else ():
        to = dst_build / result.relative_to(src_build)
        to.parent.mkdir(parents=True, exist_ok=True)
        shutil.copy2(result, to)
        n += 1
    return n


def run_mc_deck(deck: str, block: str, row: str, corner: str, view: str, runs: int, extra: str = "") -> Run:
    """run_deck on the kit's own Monte Carlo draws of a row: the row's Monte Carlo model section (its bench's
    mc_section, or the corner's mismatch section) and `.csparam seed0` (the kit's first seed for the row's bench at
    the corner, nazap.bench.chunk_seed; the kit's run k draws with seed0 + k: `setseed`, then `mc_source`) and
    `.csparam nruns` (how many of the kit's runs the deck repeats). The run's folder is tagged with the row."""
    from nazap.bench import canonical_corner, chunk_seed
    spec = load_block(block)
    r = next(r for r in spec.rows if r.id == row)
    bench = spec.benches[r.bench]
    c = by_name(corner)
    section = bench.params.get("mc_section") or c.mismatch_section()
    cc = canonical_corner(bench, c)
    seed0 = chunk_seed(int(r.montecarlo.get("seed", 1)), spec.block, bench.name, cc.name)
    return run_deck(deck, block, cc.name, view, extra=f".csparam seed0 = {seed0}\n.csparam nruns = {runs}\n{extra}",
                    section=section, tag=row)


def agree(independent: float, kit: float, rel: float, abs_: float = 0.0) -> bool:
    """True when the kit's figure lies within rel (a fraction) or abs_ (the figure's unit) of the independent one;
    both finite. rel ≤ 0.25 catches a factor of 2; a sign flip fails whenever |figure| > abs_."""
    if not (math.isfinite(independent) and math.isfinite(kit)):
        return False
    return abs(kit - independent) <= max(rel * abs(independent), abs_)


def assert_agree(name: str, independent: float, kit: float, rel: float, abs_: float = 0.0) -> None:
    """Assert `agree`, naming the figure and both values."""
    assert rel <= 0.25, f"{name}: a tolerance of {rel:.0%} would not catch a factor of 2"
    assert agree(independent, kit, rel, abs_), f"{name}: independent {independent:.6g} against the kit's {kit:.6g} " \
                                               f"(tolerance {rel:.1%} or {abs_:g})"


def span_consistent(per_corner: dict[str, float], span: tuple[float, float, float], typical: str = "tt_27C_nom",
                    rel: float = 1e-9) -> bool:
    """A datasheet's (min, typ, max) recomputed from the per-corner figures: min and max are the extremes, typ the
    typical corner's figure (when it ran), min ≤ typ ≤ max; `rel` allows for the printed digits."""
    vals = [v for v in per_corner.values() if math.isfinite(v)]
    if not vals:
        return False
    lo, typ, hi = span
    ok = math.isclose(lo, min(vals), rel_tol=rel) and math.isclose(hi, max(vals), rel_tol=rel)
    if typical in per_corner:
        ok = ok and math.isclose(typ, per_corner[typical], rel_tol=rel)
    return ok and lo <= typ <= hi


class Ledger:
    """One file's independent checks of a block: the kit's figures (measured once per rows, corner, view and run
    count), every comparison and every deck's time, written to build/independent/<name>_checks.json by `fixture()`
    (`name`: the block's, or the file's own where a block's checks lie in two files)."""

    def __init__(self, block: str, tolerances: dict | None = None, name: str = ""):
        self.block = block
        self.name = name or block
        self.tolerances = tolerances or {}  # row or (row, view) -> (rel, abs_)
        self.checks: list[dict] = []
        self.times: list[tuple[str, str, str, float]] = []
        self._kit: dict[tuple, dict] = {}

    def kit_rows(self, rows: tuple[str, ...], corner: str, view: str, mc_runs: int | None = None) -> dict:
        """{row: RowResult} of the kit for these rows at a corner and view (tests.faultcheck.measure in CI's form:
        the figures CI's short form reports, found in its run cache under `make test`), cached."""
        from tests.faultcheck import measure
        key = (tuple(rows), corner, view, mc_runs)
        if key not in self._kit:
            self._kit[key] = measure(self.block, list(rows), corner, view=view, mc_runs=mc_runs, ci_form=True)
        return self._kit[key]

    def kit(self, row: str, corner: str, view: str, group: tuple[str, ...] = ()) -> float:
        """The kit's figure of a (non Monte Carlo) row at a corner and view; `group`: rows measured in one call."""
        rr = self.kit_rows(tuple(sorted(set(group) | {row})), corner, view)[row]
        assert not rr.errors, f"kit {row} at {corner} ({view}): {rr.errors}"
        return rr.values[corner]

    def check(self, row: str, view: str, corner: str, independent: float, kit_value: float, note: str = "") -> None:
        """Record and assert the agreement of an independent figure with the kit's, at the row's tolerance."""
        rel, abs_ = self.tolerances.get((row, view), self.tolerances[row])
        self.checks.append({"row": row, "view": view, "corner": corner, "independent": independent,
                            "kit": kit_value, "rel": rel, "abs": abs_,
                            "ok": bool(agree(independent, kit_value, rel, abs_)), "note": note})
        assert_agree(f"{self.block} {row} at {corner} ({view})", independent, kit_value, rel, abs_)

    def record(self, row: str, view: str, corner: str, independent: float, kit_value: float, ok: bool,
               note: str) -> None:
        """Record and assert a comparison judged by the caller (`ok`), e.g. a figure inside a predicted range."""
        self.checks.append({"row": row, "view": view, "corner": corner, "independent": independent,
                            "kit": kit_value, "ok": bool(ok), "note": note})
        assert ok, f"{self.block} {row} at {corner} ({view}): independent {independent:.6g}, kit {kit_value:.6g}: " \
                   f"{note}"

    def deck(self, name: str, corner: str, view: str, extra: str = "") -> Run:
        """run_deck for this block; its CPU time (the children's user + system, in s) goes into the ledger."""
        import resource
        before = resource.getrusage(resource.RUSAGE_CHILDREN)
        run = run_deck(name, self.block, corner, view, extra)
        after = resource.getrusage(resource.RUSAGE_CHILDREN)
        self.times.append((name, corner, view, (after.ru_utime - before.ru_utime) + (after.ru_stime - before.ru_stime)))
        return run

    def fixture(self):
        """A module-scoped autouse pytest fixture that writes the ledger after the module's tests."""
        import json

        import pytest

        @pytest.fixture(scope="module", autouse=True)
        def _write_ledger():
            yield
            out = pdk.BUILD / "independent" / f"{self.name}_checks.json"
            out.parent.mkdir(parents=True, exist_ok=True)
            # whole, whichever process writes last
            write_atomic(out, json.dumps({"checks": self.checks, "deck_seconds": self.times}, indent=1))
        return _write_ledger


def cases(table, check: str) -> list:
    """pytest params (view, corner, rows) of a check from a table of (check, view, corner, rows)."""
    import pytest
    return [pytest.param(v, c, rows, id=f"{v}-{c}") for k, v, c, rows in table if k == check]


def coverage_problems(block: str, covered: dict[str, str], table, namespace: dict, has_rule,
                      views: tuple[str, ...] = ("schematic", "extracted")) -> list[str]:
    """What the coverage test of a block's file finds missing: a spec row with a bench without a check (or a check
    of no row), a named test that does not exist, a row not checked on each of `views` (the block's: both for a
    laid-out block, the schematic alone for one without a layout) or checked at a corner it is not measured at (a
    Monte Carlo row: at one of its Monte Carlo corners), a row without a tolerance (has_rule(row) False)."""
    spec = load_block(block)
    rows = {r.id: r for r in spec.rows if r.bench is not None}
    out = []
    if set(covered) != set(rows):
        out.append(f"rows without a check: {sorted(set(rows) - set(covered))}; "
                   f"checks of no row: {sorted(set(covered) - set(rows))}")
    for row, test in covered.items():
        if row not in rows:
            continue
        for name in (t.strip() for t in test.split(",")):
            if not callable(namespace.get(name)):
                out.append(f"{row}: no test {name}")
        r = rows[row]
        own = {c.name for c in (corner_set(r.corners) if not r.montecarlo else
                                [x for s in r.montecarlo["corners"] for x in corner_set(s)])}
        for view in views:
            where = [c for _, v, c, rs in table if v == view and row in rs]
            if not where:
                out.append(f"{row}: no check on the {view} view")
            elif not set(where) <= own:
                out.append(f"{row} ({view}): {sorted(set(where) - own)} not among the row's corners")
        if not has_rule(row):
            out.append(f"{row}: no tolerance")
    return out


def outside_ci_corners(block: str, view: str, table) -> list[tuple[str, str]]:
    """(row, corner) of each check in a table of (check, view, corner, rows) on `view` run at a corner where CI's
    short form does not measure the row (nazap.short_form.ci_corners; a Monte Carlo row: the corners its short
    Monte Carlo runs at), so that the kit's figure there would not be CI's."""
    from nazap import short_form
    ci = short_form.ci_corners(block, view)
    mc = short_form.held(block, view, montecarlo=True)
    return [(row, c) for _, v, c, rows in table if v == view for row in rows
            if c not in (mc[row] if row in mc else ci[row])]


def block_checks(block: str) -> dict[str, list[str]]:
    """{row: the pytest node ids (tests/independent/<file>::<test>) that check it} over the block's files of
    independent checks, tests/independent/test_<block>.py and test_<block>_*.py (each names its rows in COVERED,
    row -> test names separated by commas); {} when the block has none."""
    import importlib
    out: dict[str, list[str]] = {}
    here = Path(__file__).parent
    for path in sorted([*here.glob(f"test_{block}.py"), *here.glob(f"test_{block}_*.py")]):
        module = importlib.import_module(f"tests.independent.{path.stem}")
        if getattr(module, "BLOCK", block) != block:
            continue
        for row, names in module.COVERED.items():
            names = names.split(",") if isinstance(names, str) else names
            out.setdefault(row, []).extend(f"tests/independent/{path.name}::{t.strip()}" for t in names)
    return out
