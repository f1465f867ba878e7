"""Independent checks of reported figures: plain ngspice decks (tests/independent/decks/*.spice), written apart
from benches/ (no jinja, no shared template, their own stimulus and measurement), run at a corner and view and
compared with the kit's figure for the same row, corner and view.

A deck is plain ngspice. It includes `corner.spice`, which the harness writes beside it in a run folder of its
own: the corner's model library (the kit's model layer: nazap.pdk.corner_lib), the block's netlist for the view,
`.temp`, and `.param vdd=<V>` (the corner's supply). It prints each figure as a line `RESULT <name> <value>` (SI
units) from its .control section.
"""
from __future__ import annotations

import math
import re
import shutil
import subprocess
from dataclasses import dataclass
from pathlib import Path

from nazap import pdk
from nazap.bench import dut_netlist
from nazap.blocks import load_block
from nazap.corners import by_name

DECKS = Path(__file__).parent / "decks"
RESULT = re.compile(r"^RESULT[ \t]+(\S+)[ \t]+(\S+)", re.M)


@dataclass(frozen=True)
class Run:
    """One run of an independent deck: its figures by name (SI units) and its folder."""
    figures: dict[str, float]
    folder: Path


def run_deck(deck: str, block: str, corner: str, view: str = "schematic", extra: str = "") -> Run:
    """Run tests/independent/decks/<deck> for `block` at `corner` (a corner name) on `view`; `extra` is appended to
    corner.spice (e.g. a second netlist the deck needs). Raises AssertionError when ngspice fails or prints no
    RESULT line. Each run has a folder of its own under build/independent/."""
    spec = load_block(block)
    c = by_name(corner)
    folder = pdk.BUILD / "independent" / f"{block}_{view}" / f"{Path(deck).stem}_{corner}"
    shutil.rmtree(folder, ignore_errors=True)
    folder.mkdir(parents=True)
    (folder / "corner.spice").write_text(
        f"* corner {corner}, {view} view of {block}, written by tests/independent/harness.py\n"
        f".include {pdk.corner_lib(c.section)}\n.include {dut_netlist(spec, view)}\n.temp {c.temp_C}\n"
        f".param vdd={c.vdd_V(spec.vdd_nominal_V)}\n{extra}\n")
    shutil.copy(DECKS / deck, folder / "deck.spice")
    (folder / ".spiceinit").write_text("set ngbehavior=hsa\nset ng_nomodcheck\nset num_threads=1\n")
    done = subprocess.run(["ngspice", "-b", "deck.spice"], cwd=folder, capture_output=True, text=True)
    (folder / "ngspice.log").write_text(done.stdout + done.stderr)
    figures = {k: float(v) for k, v in RESULT.findall(done.stdout)}
    assert done.returncode == 0 and figures, f"{deck} at {corner} ({view}): ngspice failed or printed no RESULT " \
                                             f"(log {folder / 'ngspice.log'})"
    return Run(figures, folder)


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
