"""The CI short form of a block's check on one view: typical and the extreme corners, a short Monte Carlo,
with the costly rows of a view held at the corners that are worst for them (argued below, never dropped).

Every row of the spec runs. A row listed in COSTLY for the view runs at its listed corners; every other
row at the `extreme` set. The complement is computed from the spec, so a row added later runs at
`extreme` unless someone lists it here with an argument.

Why (docs/benchmarks.md §8 has the per-corner figures):
- esd_in_1v8, extracted view, the four ADC code-test rows (adc_code_test_protected: ~150-300 CPU s per
  corner, most of the extracted short form). Over the five extreme corners (extracted, full and reduced
  network): code errors and missing codes are 0 everywhere, on both views; INL is worst at ff_125C_high on
  both views by more than one ramp step (0.23-0.24 LSB against 0.14-0.17 LSB: the protection's leakage,
  largest hot, flows in the source resistance); DNL stays within 0.075-0.158 LSB at every corner, a spread
  of one ramp step (0.083 LSB, the bench's resolution), highest at ll_27C_nom in the unaccelerated run.
  So the extracted short form runs them at ff_125C_high and ll_27C_nom; the schematic short form and
  `make all` still run every corner.
"""
from __future__ import annotations

import argparse
import sys

from .blocks import load_block
from .cli import main as nazap_main

COSTLY: dict[tuple[str, str], dict[str, str]] = {
    ("esd_in_1v8", "extracted"): {
        row: "ff_125C_high,ll_27C_nom"
        for row in ("code_errors_protected", "missing_codes_protected", "dnl_protected", "inl_protected")},
}


def groups(block: str, view: str) -> list[tuple[str, list[str] | None]]:
    """(corners, rows) invocations covering every row with a bench: the costly rows at their corners,
    all the others at `extreme` (rows None: the whole spec)."""
    costly = COSTLY.get((block, view), {})
    if not costly:
        return [("extreme", None)]
    spec = load_block(block)
    ids = [r.id for r in spec.rows if r.bench is not None]
    unknown = sorted(set(costly) - set(ids))
    if unknown:
        raise SystemExit(f"nazap.short_form: {block} has no row(s) {', '.join(unknown)} (update COSTLY)")
    out = [("extreme", [r for r in ids if r not in costly])]
    by_corners: dict[str, list[str]] = {}
    for row, corners in costly.items():
        by_corners.setdefault(corners, []).append(row)
    out += [(c, rows) for c, rows in by_corners.items()]
    return out


def main(argv=None) -> int:
    ap = argparse.ArgumentParser(prog="nazap.short_form", description=__doc__.splitlines()[0])
    ap.add_argument("block")
    ap.add_argument("--view", default="schematic", choices=["schematic", "extracted"])
    ap.add_argument("--mc-runs", default="20")
    ap.add_argument("-j", "--jobs", default=None)
    ap.add_argument("-q", "--quiet", action="store_true")
    args = ap.parse_args(argv)
    status = 0
    for corners, rows in groups(args.block, args.view):
        cmd = ["check", args.block, "--view", args.view, "--corners", corners, "--mc-runs", args.mc_runs]
        cmd += ["--rows", ",".join(rows)] if rows else []
        cmd += ["-j", args.jobs] if args.jobs else []
        cmd += ["-q"] if args.quiet else []
        status = max(status, nazap_main(cmd))
    return status


if __name__ == "__main__":
    sys.exit(main())
