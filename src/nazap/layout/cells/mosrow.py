"""Strap one multi-finger MOS primitive drawn by Magic's generator.

The generator alternates gate contacts top and bottom at L = 0.18 µm, so each side gets a met1
gate bar; both join a met3 gate riser right of the guard ring. Sources and drains get met2 bars
(sources low, drains high) fed by via1 arrays on widened met1 landing pads; the guard ring
(bulk) is tied to the source bar through a via1 on a widened ring pad. Returned are the landing
points the cell generator routes from (internal units, 5 nm).
"""
from __future__ import annotations

from dataclasses import dataclass

from ..magfile import um
from ..primitives import Prim
from ..tech.sky130 import rect, shift, via_rects

PAD_HALF = um(0.16)      # met1 landing pad on a 0.23 µm stripe: 0.32 µm wide
VIA1 = um(0.26)
VIA2 = um(0.32)
V2PAD = um(0.05)
BAR_EXT = um(0.60)       # S/D bars reach past the guard ring to their met3 risers
GATE_BAR = um(0.35)
GATE_RISER_DX = um(1.3)  # gate riser centre right of the ring
RING_TOP = um(0.25)      # upper bound of the ring's met1 width
MIN_BAR = um(0.32)       # least height of a S/D landing pad (via1 with its surround)


@dataclass
class MosPorts:
    name: str
    s_bar: tuple   # met2 source bar (x1, y1, x2, y2)
    d_bar: tuple   # met2 drain bar
    ring: tuple
    x_s: int       # x centre of the source riser (left, outside the ring)
    x_d: int       # x centre of the drain riser (right, outside the ring)
    x_g: int       # x centre of the gate riser (right of the drain riser)
    y_g: int       # lowest point of the gate riser (the bottom gate stub)


def _gate_bar(dsn, pads, y1, y2):
    """A met1 bar over a row of gate contacts, from y1 to y2; returns the via1 box at its right end."""
    gx1 = min(min(p[0] for p in pads), (pads[0][0] + pads[0][2]) // 2 - PAD_HALF)
    gx2 = max(max(p[2] for p in pads), (pads[-1][0] + pads[-1][2]) // 2 + PAD_HALF)
    dsn.append(rect("metal1", gx1, y1, gx2, y2))
    vx2 = gx2 - um(0.03)
    vy1 = (y1 + y2) // 2 - VIA1 // 2
    v = (vx2 - VIA1, vy1, vx2, vy1 + VIA1)
    dsn.append(rect("via1", *v))
    return v


def strap_mos(dsn, prim: Prim, origin: tuple[int, int], name: str, flip: bool = False,
              tie_bulk: bool = True) -> MosPorts:
    """Draw the straps of a placed MOS primitive and return its ports (absolute coordinates).

    flip: the source bar in the upper half and the drain bar in the lower half (a mirrored row whose
    drains face the row below). tie_bulk=False leaves the guard ring off the source bar (a device whose
    source is not its bulk: the caller connects the ring)."""
    dx, dy = origin
    stripes = [shift(s, dx, dy) for s in prim.stripes]
    ring = shift(prim.ring, dx, dy)
    pads = [shift(p, dx, dy) for p in prim.gate_pads]
    y1 = min(s[1] for s in stripes)
    y2 = max(s[3] for s in stripes)
    end = um(0.1) if y2 - y1 > um(2.0) else um(0.03)
    gap = max(um(0.2), (y2 - y1) // 10)
    yc = (y1 + y2) // 2
    s_reg = (y1 + end, yc - gap // 2)
    d_reg = (yc + gap // 2, y2 - end)
    if flip:
        s_reg, d_reg = d_reg, s_reg
    if s_reg[1] - s_reg[0] < MIN_BAR and len(stripes) == 2:
        # one finger too narrow to split (W = 0.42 µm): the source bar (left) and the drain bar (right) do not
        # overlap, so each takes the stripe's full height
        s_reg = d_reg = (y1 + end, y2 - end)
    xs = {"S": [], "D": []}
    for i, s in enumerate(stripes):
        term = "S" if i % 2 == 0 else "D"
        r = s_reg if term == "S" else d_reg
        xc = (s[0] + s[2]) // 2
        dsn.append(rect("metal1", xc - PAD_HALF, r[0], xc + PAD_HALF, r[1]))
        dsn.append(rect("via1", xc - VIA1 // 2, r[0] + um(0.03), xc + VIA1 // 2, r[1] - um(0.03)))
        xs[term].append(xc)
    x_s = ring[0] - BAR_EXT + VIA2 // 2 + V2PAD
    x_d = ring[2] + BAR_EXT - VIA2 // 2 - V2PAD
    x_g = ring[2] + GATE_RISER_DX
    s_bar = (ring[0] - BAR_EXT, s_reg[0], max(xs["S"]) + PAD_HALF, s_reg[1])
    d_bar = (min(xs["D"]) - PAD_HALF, d_reg[0], ring[2] + BAR_EXT, d_reg[1])
    dsn.append(rect("metal2", *s_bar))
    dsn.append(rect("metal2", *d_bar))
    # bulk: widened pad on the ring's left side under the source bar, via1 up to it
    ry1, ry2 = s_reg[0], s_reg[1]
    if tie_bulk:
        dsn.append(rect("metal1", ring[0] - um(0.06), ry1, ring[0] + um(0.26), ry2))
        dsn.append(rect("via1", ring[0] - um(0.03), ry1 + um(0.03), ring[0] + um(0.23), ry2 - um(0.03)))
    top_pads = [p for p in pads if p[1] > yc]
    bot_pads = [p for p in pads if p[1] < yc]
    y_above = ring[3] + um(0.3)  # centre line of the top gate's met2 run above the ring
    y_g = y_above
    if top_pads:
        gy1 = min(p[1] for p in top_pads)
        v = _gate_bar(dsn, top_pads, gy1, min(gy1 + GATE_BAR, ring[3] - RING_TOP - um(0.14)))
        # met2 up over the ring, then right to the gate riser
        dsn.append(rect("metal2", v[0] - um(0.04), v[1], v[2] + um(0.04), y_above + um(0.21)))
        dsn.append(rect("metal2", v[0] - um(0.04), y_above - um(0.21), x_g, y_above + um(0.21)))
        for r_ in via_rects("metal2", "metal3", x_g - VIA2 // 2, y_above - VIA2 // 2, x_g + VIA2 // 2,
                            y_above + VIA2 // 2):
            dsn.append(r_)
    if bot_pads:
        gy2 = max(p[3] for p in bot_pads)
        v = _gate_bar(dsn, bot_pads, max(gy2 - GATE_BAR, ring[1] + RING_TOP + um(0.14)), gy2)
        yv = (v[1] + v[3]) // 2
        # met2 stub right, under the source bar level and past the ring, via2 onto the gate riser
        dsn.append(rect("metal2", v[0] - um(0.04), v[1], x_g, v[3]))
        for r_ in via_rects("metal2", "metal3", x_g - VIA2 // 2, yv - VIA2 // 2, x_g + VIA2 // 2,
                            yv + VIA2 // 2):
            dsn.append(r_)
        dsn.append(rect("metal3", x_g - um(0.2), yv, x_g + um(0.2), y_above))
        y_g = yv
    return MosPorts(name, s_bar, d_bar, ring, x_s, x_d, x_g, y_g)
