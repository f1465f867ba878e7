"""laygo2 technology for SKY130, written for nazap (the laygo2 examples' technology is not used).

All coordinates are Magic internal units (5 nm), so the Magic export runs with scale 1
after `snap internal`. Layer names are Magic's, painted as they are by the export.
Rules used here (from the PDK's Magic tech file, in nm): via1 contact ≥ 260 with a
30 directional metal surround; via2 ≥ 280 (met2 surround 45 directional); via3 ≥ 320;
met1/met2 width and spacing 140; met3/met4 width and spacing 300; met3 must stay
1340 from a MIM cap it does not belong to; via4 ≥ 1180, met5 width and spacing 1600.
"""
from __future__ import annotations

import numpy as np
from laygo2.object.grid import CircularMapping as CM
from laygo2.object.grid import CircularMappingArray as CMA
from laygo2.object.grid import OneDimGrid, PlacementGrid, RoutingGrid
from laygo2.object.physical import Rect, VirtualInstance
from laygo2.object.template import UserDefinedTemplate

from ..magfile import um

METALS = ("metal1", "metal2", "metal3", "metal4")
VIAS = {("metal1", "metal2"): "via1", ("metal2", "metal3"): "via2", ("metal3", "metal4"): "via3",
        ("metal4", "metal5"): "via4"}
VIA_SIZE = {"via1": um(0.26), "via2": um(0.32), "via3": um(0.32), "via4": um(1.18)}
PAD_MARGIN = {"via1": um(0.04), "via2": um(0.05), "via3": um(0.04), "via4": um(0.13)}
WIDTH = {"metal1": um(0.14), "metal2": um(0.14), "metal3": um(0.30), "metal4": um(0.30)}
SPACE = {"metal1": um(0.14), "metal2": um(0.14), "metal3": um(0.30), "metal4": um(0.30)}
MIM_MET3_SPACE = um(1.34)


def rect(layer: str, x1, y1, x2, y2) -> Rect:
    """A laygo2 rectangle on a Magic layer (coordinates in internal units)."""
    return Rect(xy=np.array([[min(x1, x2), min(y1, y2)], [max(x1, x2), max(y1, y2)]]), layer=[layer, "drawing"])


def via_rects(lower: str, upper: str, x1, y1, x2, y2) -> list[Rect]:
    """Rectangles of a via (array) filling [x1,y1,x2,y2] with metal pads around it on both layers."""
    v = VIAS[(lower, upper)]
    m = PAD_MARGIN[v]
    return [rect(v, x1, y1, x2, y2), rect(lower, x1 - m, y1 - m, x2 + m, y2 + m),
            rect(upper, x1 - m, y1 - m, x2 + m, y2 + m)]


def _via_template(lower: str, upper: str) -> UserDefinedTemplate:
    v = VIAS[(lower, upper)]
    s = VIA_SIZE[v]

    def bbox(params=None):
        w = (params or {}).get("w", s)
        h = (params or {}).get("h", s)
        return np.array([[-w // 2, -h // 2], [w - w // 2, h - h // 2]])

    def pins(params=None):
        return {}

    def generate(name=None, shape=None, pitch=np.array([0, 0]), transform="R0", params=None):
        (x1, y1), (x2, y2) = bbox(params)
        elems = {f"{name}_{i}": r for i, r in enumerate(via_rects(lower, upper, x1, y1, x2, y2))}
        return VirtualInstance(name=name, libname="nazap_tech", cellname=v, xy=np.array([0, 0]),
                               native_elements=elems, shape=shape, pitch=pitch,
                               unit_size=bbox(params)[1] - bbox(params)[0], pins={}, transform=transform,
                               params=params)

    return UserDefinedTemplate(bbox_func=bbox, pins_func=pins, generate_func=generate, name=v)


VIA_TEMPLATES = {v: _via_template(lo, up) for (lo, up), v in VIAS.items()}


PLACE_PITCH = um(0.05)


def add_all(dsn, objs) -> None:
    """Append each laygo2 object (e.g. the rectangles of via_rects) to a design."""
    for o in objs:
        dsn.append(o)


def shift(box, dx: int, dy: int) -> tuple:
    """A box (x1, y1, x2, y2) moved by (dx, dy)."""
    return (box[0] + dx, box[1] + dy, box[2] + dx, box[3] + dy)


def snap(v: int) -> int:
    """Round a coordinate to the placement grid."""
    return int(round(v / PLACE_PITCH)) * PLACE_PITCH


def placement_grid() -> PlacementGrid:
    """Placement grid: 0.05 µm in x and y (device rows are placed by their bounding boxes)."""
    g = OneDimGrid(name="place_x", scope=[0, PLACE_PITCH], elements=[0])
    h = OneDimGrid(name="place_y", scope=[0, PLACE_PITCH], elements=[0])
    return PlacementGrid(name="placement", vgrid=g, hgrid=h)


def channel_grid(xs: list[int], ys: list[int], wv: int, wh: list[int]) -> RoutingGrid:
    """Routing grid of a cell's channel: met3 verticals at xs, met2 horizontals at ys (widths wv, wh).

    Wires on it end with via2 from the via templates. xs and ys are absolute coordinates.
    """
    xs = sorted(set(int(x) for x in xs))
    ys = sorted(set(int(y) for y in ys))
    top_x, top_y = xs[-1] + 1, ys[-1] + 1
    gv = OneDimGrid(name="chan_x", scope=[0, top_x], elements=xs)
    gh = OneDimGrid(name="chan_y", scope=[0, top_y], elements=ys)
    width_of = dict(zip(sorted(set(ys)), wh)) if len(wh) == len(ys) else {y: wh[0] for y in ys}
    viamap = CMA(elements=np.array([[VIA_TEMPLATES["via2"]] * len(ys)] * len(xs)), dtype=object)
    return RoutingGrid(
        name="channel", vgrid=gv, hgrid=gh,
        vwidth=CM([wv] * len(xs)), hwidth=CM([width_of[y] for y in ys]),
        vextension=CM([wv // 2] * len(xs)), hextension=CM([wv // 2] * len(ys)),
        vlayer=CM([["metal3", "drawing"]] * len(xs), dtype=object),
        hlayer=CM([["metal2", "drawing"]] * len(ys), dtype=object),
        pin_vlayer=CM([["metal3", "pin"]] * len(xs), dtype=object),
        pin_hlayer=CM([["metal2", "pin"]] * len(ys), dtype=object),
        viamap=viamap, primary_grid="horizontal",
    )
