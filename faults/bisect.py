"""Bisect a planted netlist fault's threshold: the largest cut still caught by the named rows.

Usage: python -m faults.bisect FAULT ROWS LO HI [--corners all] [--steps 6] [-j 3] [--base NETLIST] [--block B]
  FAULT  cap_scale | width_scale | res_scale (faults.netlist)
  ROWS   comma-separated row ids that must catch the fault
  LO     a factor that is caught (check fails), HI a factor that passes
Each step plants the fault at the midpoint on a copy of the block's schematic and runs
`nazap check --rows ROWS --corners CORNERS`; it prints every step and the final bracket.
"""
from __future__ import annotations

import argparse
import contextlib
import io
import sys
import tempfile
from pathlib import Path

from faults.netlist import FAULTS
from nazap.blocks import load_block
from nazap.cli import main as nazap_main

BLOCK = "esd_clamp_1v8"


def caught(fault: str, factor: float, rows: str, corners: str, jobs: int, block: str = BLOCK,
           base: Path | None = None) -> tuple[bool, str]:
    """Whether the fault at factor fails the rows over the corners; and the check's report."""
    spec = load_block(block)
    with tempfile.TemporaryDirectory() as d:
        faulty = FAULTS[fault](base or spec.design, Path(d) / f"{fault}_{factor:.4f}.spice", factor)
        out = io.StringIO()
        with contextlib.redirect_stdout(out):
            code = nazap_main(["check", block, "--corners", corners, "--rows", rows, "-q",
                               "-j", str(jobs), "--design", str(faulty)])
    if code not in (0, 1):
        raise RuntimeError(f"check exited {code}:\n{out.getvalue()}")
    return code == 1, out.getvalue()


def bisect(fault: str, rows: str, lo: float, hi: float, corners: str = "all", steps: int = 6,
           jobs: int = 3, base: Path | None = None, block: str = BLOCK) -> tuple[float, float]:
    """Narrow [lo caught, hi passes] by halving `steps` times; return the final (lo, hi) factors."""
    for end, want in ((lo, True), (hi, False)):
        got, rep = caught(fault, end, rows, corners, jobs, block, base)
        print(f"{fault} x{end:.4f}: {'caught' if got else 'passes'}")
        if got != want:
            raise SystemExit(f"bracket end x{end} is not {'caught' if want else 'passing'}:\n{rep}")
    for _ in range(steps):
        mid = 0.5 * (lo + hi)
        got, rep = caught(fault, mid, rows, corners, jobs, block, base)
        fails = [ln.strip() for ln in rep.splitlines() if "failing corners" in ln or "error:" in ln]
        print(f"{fault} x{mid:.4f}: {'caught' if got else 'passes'} {' | '.join(fails)[:300]}")
        lo, hi = (mid, hi) if got else (lo, mid)
    print(f"{fault}: caught at x{lo:.4f}, passes at x{hi:.4f} (rows {rows}, corners {corners})")
    return lo, hi


if __name__ == "__main__":
    ap = argparse.ArgumentParser(description=__doc__, formatter_class=argparse.RawDescriptionHelpFormatter)
    ap.add_argument("fault", choices=[k for k in FAULTS if k != "remove"])
    ap.add_argument("rows")
    ap.add_argument("lo", type=float)
    ap.add_argument("hi", type=float)
    ap.add_argument("--corners", default="all")
    ap.add_argument("--steps", type=int, default=6)
    ap.add_argument("-j", "--jobs", type=int, default=3)
    ap.add_argument("--base", type=Path, default=None, help="netlist to plant into (default: the block's design)")
    ap.add_argument("--block", default=BLOCK, help=f"block whose schematic is faulted (default {BLOCK})")
    a = ap.parse_args()
    bisect(a.fault, a.rows, a.lo, a.hi, a.corners, a.steps, a.jobs, a.base, a.block)
    sys.exit(0)
