"""Layout of esd_in_1v8 with laygo2: two diode pairs drawn as fingers on shared rails, the series
resistor between them.

Floorplan (left to right), every finger inside its own rings from Magic's generator:
  primary pair    25 DUP fingers (pd2nw lvt, 0.8 × 20 µm, top row) over 25 DDN fingers (pw2nd nvt, bottom);
  series resistor RS (poly, 4 × 16 µm), upright, between the pairs;
  secondary pair  4 D2UP fingers over 4 D2DN fingers.
Each finger's inner ring (n-well tap of an up-finger, p-tap of a down-finger) carries a met2 ring
with via2 rows on all four sides up to met3: upright met3 straps over the rings' long sides run from
the met3+met4 VDD rail (top) down over the up-fingers and from the VSS rail (bottom) up over the
down-fingers. A narrow via stack up the middle of each junction reaches a met4 strip; PAD is a met5
plate over the primary strips (pin on the left edge), CORE a met4 plate over the secondary's (pin on
the right edge), with the VDD and VSS pins beside it (the primary current passes the secondary's
taps only in the last few µm of rail). Current at 1.33 A: ≈ 53 mA per finger, ≈ 1.3 mA per µm of
ring side; ≈ 0.11 A per µm across a 12 µm rail (met3 and met4 together). The open PDK gives no
ESD-time metal limits; these are to be checked against the foundry's.
"""
from __future__ import annotations

import numpy as np
from laygo2.object.database import Design
from laygo2.object.physical import Pin

from ...errors import NazapError
from ..magfile import um
from ..primitives import LIBNAME, Prim, PrimSpec
from ..tech.sky130 import add_all, placement_grid, rect, shift, snap, via_rects

BLOCK = "esd_in_1v8"
RING_BAND = um(0.17)   # width of a ring's contact band (li) as the generator draws it
RAIL_W = um(12.0)      # met3 + met4 rails: the primary current runs their whole length to the pins
# every diode is drawn as fingers, each in its own rings (the schematic holds one instance with the
# fingers' summed area and perimeter): more tap ring per junction, less well resistance
# fingers: each pair is drawn as one row of up-fingers over one row of down-fingers, so a count is
# per pair (the up- and the down-diode of a pair get the same number)
PAIR_FINGERS = {"primary": 25, "secondary": 4}
PAIR_OF = {"XDUP": "primary", "XDDN": "primary", "XD2UP": "secondary", "XD2DN": "secondary"}
FINGER_GAP = um(0.5)   # between two fingers' guard rings (n-wells of two fingers stay 1.27 µm apart)
STRAP_HALF = um(0.19)  # met3 strap edge from a ring band's centre line (via2 row 0.28 + 0.05 surround)
FINGER_STACK_W = um(0.6)  # met2/met3 up a finger's junction: 0.56 µm from the straps on either side
PAIR_GAP = um(1.0)     # between the up-diode's guard ring and the down-diode's ring
DEVICES = {"XDUP": "dup", "XDDN": "ddn", "XRS": "rs", "XD2UP": "d2up", "XD2DN": "d2dn"}


def primitive_specs(netlist_devices: dict[str, dict]) -> list[PrimSpec]:
    """Primitive cells from the schematic's sizes: diodes from area and perimeter, the resistor's W and L."""
    specs = []
    for inst, cell in DEVICES.items():
        d = netlist_devices[inst]
        if "diode" in d["model"]:
            # w·l = area and 2(w + l) = perim per finger; w (along x) is the long side of a single
            # diode, the short side of a finger (fingers stand upright side by side)
            n = PAIR_FINGERS[PAIR_OF[inst]] if inst in PAIR_OF else 1
            s, p = d["area"] / n, d["perim"] / 2 / n
            if p * p < 4 * s:
                raise NazapError(f"{inst}: area {d['area']} µm² and perimeter {d['perim']} µm make no "
                                 f"rectangle in {n} finger(s)")
            disc = (p * p - 4 * s) ** 0.5
            long_, short = round((p + disc) / 2, 3), round((p - disc) / 2, 3)
            w, l_ = (short, long_) if n > 1 else (long_, short)
            specs.append(PrimSpec(cell, d["model"], {"w": w, "l": l_}, "diode"))
        else:
            specs.append(PrimSpec(cell, d["model"], {"w": d["w"], "l": d["l"]}, "res"))
    return specs


def _place(dsn: Design, prim: Prim, name: str, x: int, y: int, anchor: str) -> tuple[int, int]:
    """Place a primitive with its outer ring's left edge at x and its top (anchor 'top') or bottom at y."""
    ring = prim.rings[-1] if prim.rings else tuple(prim.bbox.flatten())
    ox = snap(x - ring[0])
    oy = snap(y - (ring[3] if anchor == "top" else ring[1]))
    pg = placement_grid()
    dsn.place(inst=prim.template.generate(name=name), grid=pg, mn=pg.mn([ox, oy]))
    return ox, oy


def _band(ring, side: str) -> tuple:
    """The centre line box of one side of a ring's contact band (x1, y1, x2, y2), corners excluded."""
    x1, y1, x2, y2 = ring
    c = RING_BAND // 2
    inner = um(0.6)  # the generator's mcon rows cover the middle 80 % of each side
    return {"top": (x1 + inner, y2 - c, x2 - inner, y2 - c), "bottom": (x1 + inner, y1 + c, x2 - inner, y1 + c),
            "left": (x1 + c, y1 + inner, x1 + c, y2 - inner), "right": (x2 - c, y1 + inner, x2 - c, y2 - inner)}[side]


def _ring_strap(dsn: Design, ring, via2_sides=(), via2_half: int = um(0.14)) -> dict:
    """A met2 ring over a device ring: on each side a met1 band over the generator's mcon row, a via1
    row and a met2 band; the met2 bands meet at the corners. via2_sides: the sides that also get a via2
    row up to met3 (a rail or a strap), via2_half wide on each side of the band's centre line.
    Returns the met2 band of each side."""
    half_m1, half_v1, half_m2 = um(0.13), um(0.13), um(0.18)  # Magic's drawn via1 holds its own enclosure
    x1, y1, x2, y2 = ring
    c = RING_BAND // 2
    bands = {}
    for side in ("top", "bottom", "left", "right"):
        bx1, by1, bx2, by2 = _band(ring, side)
        horiz = side in ("top", "bottom")

        def box(h, ext=0):
            return ((bx1 - ext, by1 - h, bx2 + ext, by1 + h) if horiz else (bx1 - h, by1 - ext, bx1 + h, by2 + ext))
        dsn.append(rect("metal1", *box(half_m1)))
        dsn.append(rect("via1", *box(half_v1, -um(0.1))))
        # met2 runs the full side (to the ring's corners) so that the four bands close the ring
        full = (x1 + c - half_m2, by1 - half_m2, x2 - c + half_m2, by1 + half_m2) if horiz else \
            (bx1 - half_m2, y1 + c - half_m2, bx1 + half_m2, y2 - c + half_m2)
        dsn.append(rect("metal2", *full))
        bands[side] = full
        if side in via2_sides:
            dsn.append(rect("via2", *box(via2_half, -um(0.1))))
    return bands


def _finger_stack(dsn: Design, plate, via4: bool = True) -> tuple:
    """A narrow via stack up the middle of a finger's junction plate to a met4 strip with a via4 row
    (PAD's met5 plate lands on it); narrow so that met2 and met3 keep ≥ 0.5 µm from the ring straps
    (PAD's coupling to VDD and VSS). Returns the met4 strip."""
    xc = (plate[0] + plate[2]) // 2
    y1, y2 = plate[1], plate[3]
    h = FINGER_STACK_W // 2
    dsn.append(rect("via1", xc - h + um(0.05), y1 + um(0.22), xc + h - um(0.05), y2 - um(0.22)))
    dsn.append(rect("metal2", xc - h, y1 + um(0.15), xc + h, y2 - um(0.15)))
    dsn.append(rect("via2", xc - h + um(0.05), y1 + um(0.53), xc + h - um(0.05), y2 - um(0.53)))
    dsn.append(rect("metal3", xc - h, y1 + um(0.45), xc + h, y2 - um(0.45)))
    dsn.append(rect("via3", xc - h + um(0.06), y1 + um(0.51), xc + h - um(0.06), y2 - um(0.51)))
    strip = (xc - um(0.72), y1 + um(0.45), xc + um(0.72), y2 - um(0.45))
    dsn.append(rect("metal4", *strip))
    if via4:
        dsn.append(rect("via4", xc - um(0.59), strip[1] + um(0.13), xc + um(0.59), strip[3] - um(0.13)))
    return strip


def _finger_rows(dsn: Design, up: Prim, dn: Prim, n: int, x0: int, y_top: int, y_bot: int | None = None,
                 tag: str = "p", via4: bool = True) -> dict:
    """A diode pair as n fingers each: a row of up-diode fingers over a row of down-diode fingers,
    every finger in its own rings, with met3 straps over the rings' long sides down from the VDD rail
    (n-well taps) and up from the VSS rail (p-taps). y_top: top of the up-fingers' guard rings;
    y_bot: bottom of the down-fingers' (default: PAIR_GAP under the up-fingers). via4: the fingers'
    met4 strips also get a via4 row (for a met5 plate). Returns the junctions, their met4 strips and
    the rails' y."""
    pitch = snap(max(up.rings[-1][2] - up.rings[-1][0], dn.rings[-1][2] - dn.rings[-1][0]) + FINGER_GAP)
    c = RING_BAND // 2
    ups, dns, plates, junctions = [], [], [], {"dup": [], "ddn": []}
    for i in range(n):
        x = x0 + i * pitch
        uo = _place(dsn, up, f"I_{tag}up{i}", x, y_top, "top")
        u = [shift(r, *uo) for r in up.rings]                # [n-well tap (VDD), guard (VSS)]
        do = (_place(dsn, dn, f"I_{tag}dn{i}", x, u[-1][1] - PAIR_GAP, "top") if y_bot is None else
              _place(dsn, dn, f"I_{tag}dn{i}", x, y_bot, "bottom"))
        d = [shift(r, *do) for r in dn.rings]                # [p-tap (VSS, the anode's ring), guard (VSS)]
        # the inner rings (the junctions' own taps) go up to met3 on all four sides: the long sides
        # into the straps, the short sides into met3 bands between them (the top of the up-finger
        # under the VDD rail)
        for ring, outer, rail_on_top in ((u[0], u[-1], True), (d[0], d[-1], False)):
            _ring_strap(dsn, ring, via2_sides=("top", "bottom", "left", "right"))
            x1, x2 = ring[0] + c - STRAP_HALF, ring[2] - c + STRAP_HALF
            # the band on the rail's side runs out under the rail (over the guard ring)
            top_y2 = outer[3] if rail_on_top else ring[3] - c + STRAP_HALF
            bot_y1 = ring[1] + c - STRAP_HALF if rail_on_top else outer[1]
            dsn.append(rect("metal3", x1, ring[3] - c - STRAP_HALF, x2, top_y2))
            dsn.append(rect("metal3", x1, bot_y1, x2, ring[1] + c + STRAP_HALF))
        a = _ring_strap(dsn, u[-1])["bottom"]
        b = _ring_strap(dsn, d[-1], via2_sides=("bottom", "left", "right"))["top"]
        # the up-finger's guard ring to the down-finger's guard ring (VSS), a met2 plate across the gap
        dsn.append(rect("metal2", max(a[0], b[0]), b[1], min(a[2], b[2]), a[3]))
        for p, o, key in ((up, uo, "dup"), (dn, do, "ddn")):
            j = shift(p.diode_plate, *o)
            junctions[key].append(j)
            plates.append(_finger_stack(dsn, j, via4))
        ups.append(u)
        dns.append(d)
    # straps: each spans from one finger's inner ring band to the next one's (over the guard rings
    # between them); the outermost reach the outer guard band
    for rows, top in ((ups, True), (dns, False)):
        inner = [r[0] for r in rows]
        edges = [rows[0][-1][0] + c] + [r[2] - c for r in inner]
        starts = [r[0] + c for r in inner] + [rows[-1][-1][2] - c]
        for xl, xr in zip(edges, starts):
            if top:  # from the n-well tap's bottom band up to the VDD rail over the ring's top
                y1, y2 = inner[0][1] + c - STRAP_HALF, inner[0][3]
            else:    # from the p-tap's top band down to the VSS rail under the guard ring's bottom
                y1, y2 = rows[0][-1][1], inner[0][3] - c + STRAP_HALF
            dsn.append(rect("metal3", xl - STRAP_HALF, y1, xr + STRAP_HALF, y2))
    u0, d0 = ups[0], dns[0]
    return {"plates": plates, "junctions": junctions, "vdd_y": u0[0][3] - c, "vss_y": d0[-1][1] + c,
            "x2": max(ups[-1][-1][2], dns[-1][-1][2]), "up_ring": u0[-1], "dn_ring": d0[-1]}


def _res_end_stack(dsn: Design, end) -> tuple:
    """A resistor end's met1 up to met4 (via arrays on widened pads); returns the met4 pad."""
    xc, yc = (end[0] + end[2]) // 2, (end[1] + end[3]) // 2
    h = um(0.3)
    dsn.append(rect("metal1", xc - um(0.25), yc - um(0.3), xc + um(0.25), yc + um(0.3)))
    stack = []
    for lo, up in (("metal1", "metal2"), ("metal2", "metal3"), ("metal3", "metal4")):
        stack += via_rects(lo, up, xc - um(0.16), yc - h // 2 - um(0.01), xc + um(0.16), yc + h // 2 + um(0.01))
    add_all(dsn, stack)
    dsn.append(rect("metal3", xc - um(0.35), yc - um(0.35), xc + um(0.35), yc + um(0.35)))  # met3 minimum area
    return (xc - um(0.4), yc - um(0.4), xc + um(0.4), yc + um(0.4))


def generate(prims: dict[str, Prim], block: str = BLOCK, vdd_pin: str = "VDD") -> tuple[Design, dict]:
    """Place and strap the block; return the laygo2 design and a summary (area, pins, fault sites, and the ports in
    the cell's order: PAD, CORE, the supply, VSS, as a parent instantiates it).

    block and vdd_pin name the cell and its supply pin (esd_in_3v3 is drawn by this generator with VDD3)."""
    dsn = Design(name=block, libname=LIBNAME)
    x0, y_top = um(3.0), 0
    prim_pair = _finger_rows(dsn, prims["dup"], prims["ddn"], PAIR_FINGERS["primary"], x0, y_top)
    # the resistor between the pairs, centred on the gap between the primary diodes
    r = prims["rs"]
    y_mid = (prim_pair["up_ring"][1] + prim_pair["dn_ring"][3]) // 2
    r_ox = snap(prim_pair["x2"] + um(3.0) - int(r.bbox[0, 0]))
    r_oy = snap(y_mid - (int(r.bbox[0, 1]) + int(r.bbox[1, 1])) // 2)
    pg = placement_grid()
    dsn.place(inst=r.template.generate(name="I_rs"), grid=pg, mn=pg.mn([r_ox, r_oy]))
    ends = sorted([shift(e, r_ox, r_oy) for e in r.ends], key=lambda b: b[1])
    r_x2 = r_ox + int(r.bbox[1, 0])
    sec = _finger_rows(dsn, prims["d2up"], prims["d2dn"], PAIR_FINGERS["secondary"], r_x2 + um(3.0), y_top,
                       y_bot=prim_pair["dn_ring"][1], tag="s", via4=False)
    x_end = sec["x2"] + um(3.0)
    # rails (met3 and met4, via3 between) along the whole block
    rails = {"VDD": (0, prim_pair["vdd_y"] - um(0.22), x_end, prim_pair["vdd_y"] - um(0.22) + RAIL_W),
             "VSS": (0, prim_pair["vss_y"] + um(0.22) - RAIL_W, x_end, prim_pair["vss_y"] + um(0.22))}
    for box in rails.values():
        dsn.append(rect("metal3", *box))
        dsn.append(rect("via3", box[0] + um(0.1), box[1] + um(0.1), box[2] - um(0.1), box[3] - um(0.1)))
        dsn.append(rect("metal4", *box))
    # PAD: a met5 plate on the fingers' met4 strips, to the left edge; the last up-finger's strip to
    # the resistor's upper end in met4
    strips = prim_pair["plates"]
    pad = (0, min(p[1] for p in strips), max(p[2] for p in strips), max(p[3] for p in strips))
    dsn.append(rect("metal5", *pad))
    top_end = _res_end_stack(dsn, ends[1])
    last_up = max((p for p in strips if p[1] <= top_end[1] and top_end[3] <= p[3]), key=lambda p: p[0])
    dsn.append(rect("metal4", last_up[0], top_end[1], top_end[2], top_end[3]))
    # CORE: met4 over the secondary junctions, to the right edge and to the resistor's lower end
    strips = sec["plates"]
    core = (min(p[0] for p in strips), min(p[1] for p in strips), x_end, max(p[3] for p in strips))
    dsn.append(rect("metal4", *core))
    bot_end = _res_end_stack(dsn, ends[0])
    dsn.append(rect("metal4", bot_end[0], bot_end[1], core[0] + um(1.0), bot_end[3]))
    dsn.append(rect("metal4", core[0], min(bot_end[1], core[1]), core[0] + um(1.0), core[3]))
    # the supply pins on the right edge, beside the secondary pair: the primary's 1.33 A runs along the
    # rails from the fingers to the pins and past the secondary only in the last few µm, so the rails'
    # IR drop does not lift the secondary's VDD (and CORE with it)
    pins = {"VDD": ("metal3", (x_end - um(1.6), rails["VDD"][1], x_end, rails["VDD"][3])),
            "VSS": ("metal3", (x_end - um(1.6), rails["VSS"][1], x_end, rails["VSS"][3])),
            "PAD": ("metal5", (0, pad[1], um(1.6), pad[3])),
            "CORE": ("metal4", (x_end - um(1.6), core[1], x_end, core[3]))}
    for net, (layer, b) in pins.items():
        pin = vdd_pin if net == "VDD" else net
        dsn.append(Pin(xy=np.array([[b[0], b[1]], [b[2], b[3]]]), layer=[layer, "pin"], netname=pin, name=pin))
    bbox = dsn.bbox
    area_um2 = float((bbox[1][0] - bbox[0][0]) * (bbox[1][1] - bbox[0][1])) * (0.005 ** 2)
    # places the planted layout faults use (faults/layout.py): internal units
    grow = um(0.2)
    sites = {f"{name}_junction": (min(j[0] for j in js) - grow, min(j[1] for j in js) - grow,
                                  max(j[2] for j in js) + grow, max(j[3] for j in js) + grow)
             for name, js in prim_pair["junctions"].items()}
    return dsn, {"area_um2": area_um2, "bbox": np.asarray(bbox).tolist(), "labels": [], "sites": sites,
                 "ports": ["PAD", "CORE", vdd_pin, "VSS"]}
