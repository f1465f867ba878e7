"""Series-resistance budget of a power clamp from its R+C extraction (Magic extresist).

For each supply net the parasitic resistor network is solved (DC) with the stress current split
equally over the clamp's finger terminals and drawn from the net's port node:
R_eff = mean finger-terminal voltage / I (in Ω), which equals Σ I_k² R_k / I² and so splits into a
contribution per resistor. Resistors are grouped by where they lie (node coordinates from the
extraction's .res.ext file): inside a box the generator names (e.g. the FET cells) or outside it.
Usage: python -m nazap.layout.series_r PEX.spice RES.ext [--gate-net gate] [--w 10] [--box x1,y1,x2,y2 ...]
       [--vdd-net VDD] [--model nfet_01v8]   (esd_clamp_3v3: --vdd-net VDD3 --model nfet_g5v0d10v5 --w 28)
"""
from __future__ import annotations

import argparse
import re
import sys
from dataclasses import dataclass, field
from pathlib import Path

import numpy as np
import scipy.sparse as sp
import scipy.sparse.linalg as sla

UNIT_UM = 0.005  # .res.ext coordinates: Magic internal units


@dataclass
class SideBudget:
    net: str
    fingers: int
    r_eff_ohm: float
    r_in_boxes_ohm: float
    r_outside_ohm: float
    top: list = field(default_factory=list)  # (mΩ, node a, node b, R Ω) largest contributions
    classes: dict = field(default_factory=dict)  # Ω per class of resistor (see classify)


CLASSES = ("finger terminals (diffusion, licon spread)", "finger stripes (licon, li, mcon, met1, via1)",
           "bars, via arrays, plates, bands, pin plate (R <= 1 ohm)")


def classify(a: str, b: str, r_ohm: float) -> str:
    """Class of an extracted resistor: touching a device terminal (Magic's .tN nodes), a stripe's
    series element (> 1 Ω: a licon column is ≈ 6 Ω), or wide metal and via arrays (≤ 1 Ω)."""
    if ".t" in a or ".t" in b:
        return CLASSES[0]
    return CLASSES[1] if r_ohm > 1.0 else CLASSES[2]


def node_coords(res_ext: Path) -> dict[str, tuple[float, float]]:
    """Node positions (µm) from the `rnode` lines of an extresist .res.ext file."""
    out = {}
    for line in Path(res_ext).read_text().splitlines():
        t = line.split()
        if t and t[0] == "rnode":
            out[t[1].strip('"')] = (int(t[4]) * UNIT_UM, int(t[5]) * UNIT_UM)
    return out


def read_pex(pex: Path, gate_net: str, w_um: float, vdd_net: str = "VDD", model: str = "nfet_01v8") -> tuple[list, list]:
    """Parasitic resistors (a, b, Ω) and the clamp fingers' (drain, source) terminal nodes.

    A finger is a `model` FET (default nfet_01v8) whose gate is on gate_net and whose w is w_um; its drain
    is the terminal on the vdd_net net, whichever way round Magic wrote it."""
    rs, fingers = [], []
    for line in Path(pex).read_text().splitlines():
        t = line.split()
        if not t:
            continue
        if t[0][0] in "Rr" and t[0][1:].isdigit() and len(t) >= 4:
            rs.append((t[1], t[2], float(t[3])))
        elif t[0][0] in "Xx" and len(t) > 5 and model in line and t[2].split(".")[0] == gate_net:
            w = re.search(r"\bw=([0-9.eE+-]+)", line)
            if w and abs(float(w.group(1)) - w_um) < 1e-6:
                d, s = (t[1], t[3]) if t[1].split(".")[0].upper() == vdd_net.upper() else (t[3], t[1])
                fingers.append((d, s))
    return rs, fingers


def _inside(p, boxes) -> bool:
    return any(b[0] <= p[0] <= b[2] and b[1] <= p[1] <= b[3] for b in boxes)


def solve_side(net: str, rs: list, terms: list[str], coords: dict, boxes: list, current_A: float) -> SideBudget:
    """R_eff (Ω) of one net from its port node to the finger terminals, and its split by boxes."""
    rr = [r for r in rs if r[0].split(".")[0] == net and r[1].split(".")[0] == net]
    nodes = sorted({n for r in rr for n in r[:2]} | set(terms) | {net})
    idx = {n: i for i, n in enumerate(nodes)}
    rows, cols, vals = [], [], []
    for a, b, r in rr:
        g = 1.0 / max(r, 1e-9)
        i, j = idx[a], idx[b]
        rows += [i, j, i, j]
        cols += [i, j, j, i]
        vals += [g, g, -g, -g]
    n = len(nodes)
    G = sp.csr_matrix((vals, (rows, cols)), shape=(n, n))
    b = np.zeros(n)
    for tn in terms:
        b[idx[tn]] += current_A / len(terms)
    keep = np.array([i for i in range(n) if i != idx[net]])
    v = np.zeros(n)
    v[keep] = sla.spsolve(G[keep][:, keep].tocsc(), b[keep])
    r_eff = float(np.mean([v[idx[t]] for t in terms])) / current_A
    contrib = [((v[idx[a]] - v[idx[b_]]) ** 2 / max(r, 1e-9) / current_A ** 2, a, b_, r) for a, b_, r in rr]
    inside = sum(c for c, a, b_, _ in contrib
                 if a in coords and b_ in coords and _inside(coords[a], boxes) and _inside(coords[b_], boxes))
    classes = {k: 0.0 for k in CLASSES}
    for c, a, b_, r in contrib:
        classes[classify(a, b_, r)] += c
    contrib.sort(reverse=True)
    return SideBudget(net, len(terms), r_eff, inside, r_eff - inside,
                      [(round(c * 1e3, 2), a, b_, r) for c, a, b_, r in contrib[:8]], classes)


def budget(pex: Path, res_ext: Path, boxes_um: list, gate_net: str = "gate", w_um: float = 10.0,
           current_A: float = 1.33, vdd_net: str = "VDD", model: str = "nfet_01v8") -> dict[str, SideBudget]:
    """Series-resistance budget of both rails (Ω): {vdd_net: SideBudget, "VSS": SideBudget}."""
    rs, fingers = read_pex(pex, gate_net, w_um, vdd_net, model)
    if not fingers:
        raise ValueError(f"{pex}: no finger with gate on {gate_net} and w={w_um}")
    coords = node_coords(res_ext)
    return {net: solve_side(net, rs, [f[k] for f in fingers], coords, boxes_um, current_A)
            for k, net in enumerate((vdd_net, "VSS"))}


def main(argv=None) -> int:
    ap = argparse.ArgumentParser(prog="nazap.layout.series_r", description=__doc__.splitlines()[0])
    ap.add_argument("pex")
    ap.add_argument("res_ext")
    ap.add_argument("--gate-net", default="gate")
    ap.add_argument("--w", type=float, default=10.0, help="finger width, µm")
    ap.add_argument("--box", action="append", default=[], help="x1,y1,x2,y2 in µm (repeatable): the FET cells")
    ap.add_argument("--vdd-net", default="VDD")
    ap.add_argument("--model", default="nfet_01v8", help="the clamp FET's model (substring)")
    a = ap.parse_args(argv)
    boxes = [tuple(float(v) for v in b.split(",")) for b in a.box]
    for side in budget(Path(a.pex), Path(a.res_ext), boxes, a.gate_net, a.w, 1.33, a.vdd_net, a.model).values():
        print(f"{side.net}: {side.fingers} fingers, R_eff {side.r_eff_ohm * 1e3:.1f} mΩ "
              f"(inside the boxes {side.r_in_boxes_ohm * 1e3:.1f} mΩ, outside {side.r_outside_ohm * 1e3:.1f} mΩ)")
        for k, v in side.classes.items():
            print(f"   {v * 1e3:7.1f} mΩ  {k}")
        for c, x, y, r in side.top:
            print(f"   {c:7.2f} mΩ  {x} – {y}  ({r:.4g} Ω)")
    return 0


if __name__ == "__main__":
    sys.exit(main())
