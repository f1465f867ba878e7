"""Command line: `nazap run|check|datasheet BLOCK` with corner set, Monte Carlo, view and job options."""
from __future__ import annotations

import argparse
import sys
from pathlib import Path

from .errors import NazapError


def _common(p: argparse.ArgumentParser, many: bool = False) -> None:
    if many:
        p.add_argument("block", nargs="+", metavar="BLOCK[:VIEW]",
                       help="block name (specs/<block>.yaml) or the path of a spec YAML file; several blocks "
                            "(each with an optional :schematic or :extracted) share one run queue")
    else:
        p.add_argument("block", help="block name (specs/<block>.yaml) or the path of a spec YAML file")
    p.add_argument("--corners", default="extreme",
                   help="corner set: typical, extreme (short form) or all; or comma-separated corner names")
    p.add_argument("--view", default="schematic", choices=["schematic", "extracted"],
                   help="netlist of the block under test")
    p.add_argument("--mc-runs", type=int, default=None, help="Monte Carlo runs per corner (default: the spec's)")
    p.add_argument("--seed", type=int, default=None, help="Monte Carlo seed (default: the spec's)")
    p.add_argument("--jobs", "-j", type=int, default=None, help="parallel ngspice processes (default: cores)")
    p.add_argument("--no-cache", action="store_true", help="re-simulate even when the deck is unchanged")
    p.add_argument("--quiet", "-q", action="store_true", help="no progress lines")
    p.add_argument("--rows", default=None, help="comma-separated row ids: run and check only these rows")
    p.add_argument("--design", default=None,
                   help="netlist to test in place of the block's own (e.g. a copy with a planted fault)")
    p.add_argument("--executor", default=None, choices=["local", "dask"],
                   help="where runs execute: local worker processes (default) or a dask.distributed cluster")
    p.add_argument("--scheduler", default=None, help="address of the dask scheduler (--executor dask)")


def main(argv: list[str] | None = None) -> int:
    ap = argparse.ArgumentParser(prog="nazap", description="Characterize pad-protection blocks on SKY130.")
    sub = ap.add_subparsers(dest="cmd", required=True)
    p_run = sub.add_parser("run", help="run every bench of a block and print the table (exit 0)")
    _common(p_run, many=True)
    p_check = sub.add_parser("check", help="run and hold each figure against the spec (exit 1 on a failing row)")
    _common(p_check, many=True)
    p_ds = sub.add_parser("datasheet", help="write datasheets/<block>.md and build/datasheets/<block>.html")
    _common(p_ds)
    p_ds.add_argument("--out", default=None,
                      help="folder for the Markdown datasheet (default: datasheets/ for --corners all, the "
                           "committed coverage; build/datasheets/partial/ for fewer corners)")
    p_un = sub.add_parser("unmet", help="print the list of unmet figures (docs/unmet.yaml)")
    p_un.add_argument("--gate", action="store_true", help="exit 1 while the list holds an entry without an analysis and three "
                                                               "recorded attempts (the release gate)")
    p_rel = sub.add_parser("release", help="refuse (exit 1, printing the list) while docs/unmet.yaml holds an "
                                           "entry without an analysis and three recorded attempts; else print "
                                           "each entry with its best figure, write release notes, tag the version")
    p_rel.add_argument("--no-tag", action="store_true", help="write the notes only")
    args = ap.parse_args(argv)
    try:
        if args.cmd == "unmet":
            return _unmet(args.gate)
        if args.cmd == "release":
            from .release import make_release
            return make_release(tag=not args.no_tag)
        _check_options(args)
        from .executor import configure
        configure(args.executor, args.scheduler)
        if isinstance(args.block, list):
            if len(args.block) > 1:
                return _dispatch_many(args)
            from .session import parse_target
            args.block, args.view = parse_target(args.block[0], args.view)
        return _dispatch(args)
    except NazapError as e:
        print(f"nazap: error: {e}", file=sys.stderr)
        return 2


def _unmet(gate: bool) -> int:
    from .unmet import gate_text, load_unmet, text
    entries = load_unmet()
    print(text(entries))
    allowed, message = gate_text(entries)
    if gate and not allowed:
        print(message, file=sys.stderr)
        return 1
    return 0


def _check_options(args) -> None:
    """Bad option values are bad input (exit 2), named by their option."""
    from .corners import corner_set
    from .spec import MC_RUNS_MAX
    if args.mc_runs is not None and not 1 <= args.mc_runs <= MC_RUNS_MAX:
        raise NazapError(f"--mc-runs: {args.mc_runs} is out of range (1 to {MC_RUNS_MAX} runs per corner)")
    if args.jobs is not None and args.jobs < 1:
        raise NazapError(f"--jobs: {args.jobs} is out of range (at least 1 parallel ngspice process)")
    try:
        corner_set(args.corners)
    except NazapError as e:
        raise NazapError(f"--corners: {e}") from None


def _dispatch(args) -> int:
    from .blocks import load_block
    from .check import report
    from .session import characterize, design_tag

    spec = load_block(args.block)
    if spec.kind == "compared":  # a compared-only model: its runner does the whole comparison
        import importlib
        module, _, func = spec.runner.partition(":")
        try:
            run_model = getattr(importlib.import_module(module), func)
        except (ImportError, AttributeError) as e:
            raise NazapError(f"{spec.path}: runner: cannot load '{spec.runner}' ({e})") from None
        return run_model(quiet=args.quiet)
    if args.cmd == "datasheet":
        from .datasheet.render import write_datasheet
        out = write_datasheet(spec, corners=args.corners, mc_runs=args.mc_runs, mc_seed=args.seed,
                              n_jobs=args.jobs, quiet=args.quiet, out_dir=args.out)
        print(f"wrote {out}")
        return 0
    dut, tag = None, ""
    if args.design:
        dut = Path(args.design).resolve()
        if not dut.is_file():
            raise NazapError(f"--design: file not found: {dut}")
        tag = design_tag(dut)
    rows = args.rows.split(",") if args.rows else None
    if rows:
        unknown = [r for r in rows if r not in {x.id for x in spec.rows}]
        if unknown:
            raise NazapError(f"{spec.path}: no row(s) {', '.join(unknown)}")
    _, results = characterize(spec, args.corners, args.view, args.mc_runs, args.seed, args.jobs,
                              not args.no_cache, args.quiet, rows=rows, tag=tag, dut=dut)
    print(report(spec, results, args.view))
    if args.cmd == "check":
        from .check import check_exit
        return check_exit(spec, results, args.view)
    return 0


def _dispatch_many(args) -> int:
    """run/check of several blocks and views from one run queue; compared-only models run after it."""
    from .blocks import load_block
    from .check import check_exit, report
    from .session import Target, characterize_many, parse_target

    if args.design or args.rows:
        raise NazapError("--design and --rows apply to one block: name a single block with them")
    targets, compared = [], []
    for text in args.block:
        name, view = parse_target(text, args.view)
        spec = load_block(name)
        (compared if spec.kind == "compared" else targets).append((spec, view, name))
    status = 0
    queue = [Target(spec, view, args.corners) for spec, view, _ in targets]
    for t, _, results in characterize_many(queue, args.mc_runs, args.seed, args.jobs, not args.no_cache, args.quiet):
        spec = t.spec
        print(report(spec, results, t.view))
        print()
        if args.cmd == "check":
            status = max(status, check_exit(spec, results, t.view))
    for _, _, name in compared:
        args.block = name
        status = max(status, _dispatch(args))
    return status


if __name__ == "__main__":
    sys.exit(main())
