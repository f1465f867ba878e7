"""Device primitives: Magic's parametric generators at build time, wrapped as laygo2 templates.

`gencell_lines` lists the cells for signoff/tcl/prims.tcl; after Magic has run, `load_primitive`
reads the generated geometry and returns a laygo2 NativeInstanceTemplate whose pins are the
device's own terminals (source/drain stripes, gate pads, guard ring, resistor ends, cap plates).
"""
from __future__ import annotations

import math
from dataclasses import dataclass, field
from pathlib import Path

import numpy as np
from laygo2.object.physical import Pin
from laygo2.object.template import NativeInstanceTemplate

from .magfile import groups, read_mag

LIBNAME = "nazap"
# met1 on the guard ring's left and right sides only: metal on its top and bottom sides makes
# the generator's corner contacts break mcon rules (seen in Magic's full DRC).
MOS_OPTIONS = "guard 1 full_metal 1 viasrc 100 viadrn 100 viagate 100 viagl 100 viagr 100"
# diodes: mcon and met1 on every side of the rings (well tap, substrate guard), over 80 % of each side:
# at 100 % the generator's corner contacts break mcon.1/mcon.2 (seen in Magic's full DRC)
DIODE_OPTIONS = "guard 1 full_metal 1 viagl 80 viagr 80 viagt 80 viagb 80"
EXTRA_OPTIONS = {"mos": MOS_OPTIONS, "res": "guard 1", "diode": DIODE_OPTIONS, "cap": ""}
# serpentine (snake) poly resistors: Magic counts this length per bend at the 0.35 µm xhigh_po pitch
# (measured: nx 22 of 39.5 µm extracts as l = 872.93 = 22 * 39.5 + 21 * 0.187)
SNAKE_BEND_UM = 0.187
SNAKE_SEGMENT_MAX_UM = 40.0


def serpentine_params(l_um: float, segment_max_um: float = SNAKE_SEGMENT_MAX_UM) -> dict:
    """Gencell parameters of a poly resistor of total length l_um drawn as one Magic serpentine.

    nx (an even number of stripes: both ends on the generator's lower edge) is the fewest stripes no longer
    than segment_max_um; l is the stripe length such that the extracted length (nx stripes and nx - 1 bends)
    is l_um."""
    nx = max(2, math.ceil(l_um / segment_max_um))
    nx += nx % 2
    seg = (l_um - (nx - 1) * SNAKE_BEND_UM) / nx
    return {"l": round(seg, 2), "nx": nx, "snake": 1}


@dataclass
class PrimSpec:
    """One primitive cell: its Magic generator and parameters (µm)."""
    cell: str
    device: str
    params: dict
    kind: str  # mos, res, cap, diode

    def gencell_line(self) -> str:
        p = " ".join(f"{k} {v}" for k, v in self.params.items())
        extra = EXTRA_OPTIONS[self.kind]
        return f"{LIBNAME}_{self.cell} {self.device} {p} {extra}".strip()


@dataclass
class Prim:
    spec: PrimSpec
    template: NativeInstanceTemplate
    bbox: np.ndarray  # [[x1,y1],[x2,y2]] in wrapper coordinates
    stripes: list = field(default_factory=list)  # MOS: S/D stripe boxes, left to right
    gate_pads: list = field(default_factory=list)
    ring: tuple | None = None
    ends: list = field(default_factory=list)  # resistor end pads
    # resistor ends that Magic's generator leaves at li (the serpentine's): the mcon and met1 the cell must
    # draw over each end, [(layer, box), ...] in wrapper coordinates (empty when the generator drew them)
    end_pads: list = field(default_factory=list)
    plates: dict = field(default_factory=dict)  # cap: {"bottom_m3", "bottom_m4", "top_m4", "capm"}
    # diode: the junction's met1 plate, then the met1 rings from the inside out (well tap, guard)
    diode_plate: tuple | None = None
    rings: list = field(default_factory=list)


def _xform(t, box):
    a, b, c, d, e, f = t
    xs = [a * box[0] + b * box[1] + c, a * box[2] + b * box[3] + c]
    ys = [d * box[0] + e * box[1] + f, d * box[2] + e * box[3] + f]
    return (min(xs), min(ys), max(xs), max(ys))


def load_primitive(spec: PrimSpec, folder: Path) -> Prim:
    """Read a generated primitive (wrapper .mag and its device cell) into a laygo2 template."""
    wrapper = read_mag(folder / f"{LIBNAME}_{spec.cell}.mag")
    if not wrapper.uses:
        raise RuntimeError(f"{folder}/{LIBNAME}_{spec.cell}.mag holds no device: did Magic's generator run?")
    child_name, _, t = wrapper.uses[0]
    child = read_mag(folder / f"{child_name}.mag")
    bb = _xform(t, child.fixed_bbox)
    tiles = lambda *layers: [_xform(t, r) for ly in layers for r in child.rects.get(ly, [])]  # noqa: E731
    prim = Prim(spec, None, np.array([[bb[0], bb[1]], [bb[2], bb[3]]]))
    pins = {}
    if spec.kind == "mos":
        g = groups(tiles("metal1", "viali"))
        # thick-oxide (g5v0d10v5) devices: Magic's mv* types (they carry the hvi layer into GDS)
        taps = tiles("psubdiff", "psubdiffcont", "nsubdiff", "nsubdiffcont",
                     "mvpsubdiff", "mvpsubdiffcont", "mvnsubdiff", "mvnsubdiffcont")
        ring = (min(t_[0] for t_ in taps), min(t_[1] for t_ in taps), max(t_[2] for t_ in taps),
                max(t_[3] for t_ in taps))
        diff = tiles("ndiff", "pdiff", "ndiffc", "pdiffc", "mvndiff", "mvpdiff", "mvndiffc", "mvpdiffc")
        dx1, dx2 = min(t_[0] for t_ in diff), max(t_[2] for t_ in diff)
        dy1, dy2 = min(t_[1] for t_ in diff), max(t_[3] for t_ in diff)
        inner = [b for b in g if dx1 - 10 <= (b[0] + b[2]) // 2 <= dx2 + 10]
        height = max(b[3] - b[1] for b in inner)
        # S/D stripes: the tall contacts over the diffusion; gate pads: the rest (on the poly beyond it; at
        # W = 0.42 µm a gate pad is as tall as a stripe, so the diffusion's extent decides)
        is_sd = [b[3] - b[1] > 0.5 * height and dy1 <= (b[1] + b[3]) // 2 <= dy2 for b in inner]
        prim.ring = ring
        prim.stripes = sorted([b for b, sd in zip(inner, is_sd) if sd], key=lambda b: b[0])
        prim.gate_pads = sorted([b for b, sd in zip(inner, is_sd) if not sd], key=lambda b: b[0])
        for i, s in enumerate(prim.stripes):
            pins[f"SD{i}"] = s
        for i, s in enumerate(prim.gate_pads):
            pins[f"G{i}"] = s
        pins["B"] = ring
    elif spec.kind == "res":
        ends = sorted(groups(tiles("metal1", "viali")), key=lambda b: (b[0] + b[2], b[1] + b[3]))
        if not ends:
            # the serpentine generator stops its end contacts at li: mcon and met1 over each, inset as the
            # straight generator draws them (mcon 0.08 µm, met1 0.05 µm across and 0.02 µm along)
            ends = sorted(groups(tiles("xpolycontact")), key=lambda b: (b[0] + b[2], b[1] + b[3]))
            for e in ends:
                prim.end_pads.append(("viali", (e[0] + 16, e[1] + 16, e[2] - 16, e[3] - 16)))
                prim.end_pads.append(("metal1", (e[0] + 10, e[1] + 4, e[2] - 10, e[3] - 4)))
            ends = [(e[0] + 10, e[1] + 4, e[2] - 10, e[3] - 4) for e in ends]
        prim.ends = ends
        pins.update({"R0": ends[0], "R1": ends[-1]})
    elif spec.kind == "cap":
        m4 = sorted(groups(tiles("metal4", "via3", "mimcapcontact")), key=lambda b: (b[2] - b[0]) * (b[3] - b[1]))
        m3 = groups(tiles("metal3", "via3"))
        capm = groups(tiles("mimcap", "mimcapcontact"))
        prim.plates = {"top_m4": m4[-1], "bottom_m4": m4[0], "bottom_m3": max(m3, key=lambda b: b[2] - b[0]),
                       "capm": max(capm, key=lambda b: b[2] - b[0])}
        pins.update({"C0": m4[-1], "C1": m4[0]})
    elif spec.kind == "diode":
        # rings from their contact bands (li), inside out; the junction plate is the met1 at their centre
        rings = sorted(groups(tiles("nsubdiff", "nsubdiffcont")) + groups(tiles("psubdiff", "psubdiffcont")), key=lambda b: (b[2] - b[0]) * (b[3] - b[1]))
        xc, yc = (rings[0][0] + rings[0][2]) // 2, (rings[0][1] + rings[0][3]) // 2
        plate = min((b for b in groups(tiles("metal1")) if b[0] < xc < b[2] and b[1] < yc < b[3]),
                    key=lambda b: (b[2] - b[0]) * (b[3] - b[1]))
        prim.diode_plate, prim.rings = plate, rings
        pins["A" if "pd2nw" in spec.device else "K"] = plate
        for i, ring in enumerate(rings):
            pins[f"RING{i}"] = ring
    layer = {"mos": "metal1", "res": "metal1", "cap": "metal4", "diode": "metal1"}[spec.kind]
    prim.template = NativeInstanceTemplate(
        libname=LIBNAME, cellname=spec.cell, bbox=prim.bbox,
        pins={k: Pin(xy=np.array([[b[0], b[1]], [b[2], b[3]]]), layer=[layer, "pin"], netname=k)
              for k, b in pins.items()})
    return prim
