"""Layout of esd_clamp_1v8 with laygo2: one device row, a routing channel above it, R and C on top.

Floorplan (bottom to top):
  VSS rail (met3, block pin VSS) under the whole row;
  the device row: N1 P1 PK (keeper) N2 P2 N3 P3, then the clamp FET as 4 cells of 50 fingers, each with its guard ring;
    NMOS sources drop onto the VSS rail, the clamp's sources through a full-width met3 plate;
  the channel: met2 tracks VDD (wide, block pin VDD), GATE, N2, N1, NDET, VSS, reached by met3 risers;
    the clamp's drains rise to the VDD track through wide met3 plates with via2 arrays;
  the detector: the xhigh_po resistor (vertical) and the MIM capacitor beside it.
Current density: the stress current (1.33 A) enters the clamp through met3 plates as wide as the
clamp (~100 µm), i.e. ~13 mA/µm of met3, and is spread over 200 fingers (~7 mA each) by via arrays.
"""
from __future__ import annotations

import numpy as np
from laygo2.object.database import Design
from laygo2.object.physical import Pin

from ..magfile import um
from ..primitives import LIBNAME, Prim, PrimSpec
from ..tech.sky130 import MIM_MET3_SPACE, add_all, channel_grid, placement_grid, rect, snap, via_rects
from .mosrow import VIA2, V2PAD, MosPorts, strap_mos

BLOCK = "esd_clamp_1v8"
CLAMP_CELLS = 4  # the 200-finger clamp is drawn as 4 cells of 50 fingers (netgen adds parallel devices)


def primitive_specs(netlist_devices: dict[str, dict]) -> list[PrimSpec]:
    """Primitive cells from the schematic's device sizes (W total, nf) — one source of the sizes."""
    specs = []
    for name in ("XN1", "XP1", "XPK", "XN2", "XP2", "XN3", "XP3"):
        d = netlist_devices[name]
        specs.append(PrimSpec(name.lower(), d["model"].replace("sky130_fd_pr__", "sky130_fd_pr__"),
                              {"w": round(d["w"] / d["nf"], 3), "l": d["l"], "nf": int(d["nf"])}, "mos"))
    c = netlist_devices["XMclamp"]
    nf = int(c["nf"]) // CLAMP_CELLS
    specs.append(PrimSpec("xmclamp", c["model"], {"w": round(c["w"] / c["nf"], 3), "l": c["l"], "nf": nf}, "mos"))
    r = netlist_devices["XRdet"]
    specs.append(PrimSpec("xrdet", r["model"], {"l": r["l"]}, "res"))
    cp = netlist_devices["XCdet"]
    specs.append(PrimSpec("xcdet", cp["model"], {"w": cp["w"], "l": cp["l"]}, "cap"))
    return specs


def generate(prims: dict[str, Prim]) -> tuple[Design, dict]:
    """Place and route the block; return the laygo2 design and a summary (area, pins)."""
    dsn = Design(name=BLOCK, libname=LIBNAME)
    pg = placement_grid()
    gap = um(3.0)
    # the clamp next to the pins (left edge): the stress current runs the shortest way
    order = ["xmclamp"] * CLAMP_CELLS + ["xn1", "xp1", "xpk", "xn2", "xp2", "xn3", "xp3"]
    ports: list[MosPorts] = []
    x = um(4.0)
    for k, cell in enumerate(order):
        p = prims[cell]
        ox = snap(x - int(p.bbox[0, 0]))
        oy = snap(-int(p.ring[1]))  # guard rings' bottoms on y = 0 (to the placement grid)
        inst = p.template.generate(name=f"I{k}_{cell}")
        dsn.place(inst=inst, grid=pg, mn=pg.mn([ox, oy]))
        ports.append(strap_mos(dsn, p, (ox, oy), cell))
        x = ox + int(p.bbox[1, 0]) + gap
    row_x2 = x - gap
    nets_of = {  # (source, drain, gate) nets per device
        "xn1": ("VSS", "N1", "NDET"), "xp1": ("VDD", "N1", "NDET"), "xpk": ("VDD", "N1", "N2"),
        "xn2": ("VSS", "N2", "N1"), "xp2": ("VDD", "N2", "N1"),
        "xn3": ("VSS", "GATE", "N2"), "xp3": ("VDD", "GATE", "N2"),
    }
    # --- VSS rail under the row (block pin VSS) ---
    rail = (0, -um(5.0), row_x2 + um(2.0), -um(1.0))
    dsn.append(rect("metal3", *rail))
    rail_y = (rail[1] + rail[3]) // 2
    # --- channel tracks ---
    chan0 = max(p.ring[3] for p in ports) + um(2.0)
    vdd_w = um(4.0)
    tracks = {"VDD": chan0 + vdd_w // 2}
    y = chan0 + vdd_w + um(0.6)
    for net in ("GATE", "N2", "N1", "NDET", "VSS"):
        tracks[net] = y + um(0.3)
        y += um(1.2)
    chan_top = y
    risers: list[tuple[str, int, int, bool]] = []  # (net, x, y_from, via at the lower end)
    for p in ports:
        if p.name == "xmclamp":
            continue
        s_net, d_net, g_net = nets_of[p.name]
        s_y = (p.s_bar[1] + p.s_bar[3]) // 2
        d_y = (p.d_bar[1] + p.d_bar[3]) // 2
        if s_net == "VSS":
            dsn.append(rect("metal3", p.x_s - um(0.2), rail_y, p.x_s + um(0.2), s_y + VIA2 // 2 + V2PAD))
            add_all(dsn, via_rects("metal2", "metal3", p.x_s - VIA2 // 2, s_y - VIA2 // 2,
                                 p.x_s + VIA2 // 2, s_y + VIA2 // 2))
        else:
            risers.append((s_net, p.x_s, s_y, True))
        risers.append((d_net, p.x_d, d_y, True))
        risers.append((g_net, p.x_g, p.y_g, False))
    # --- clamp cells: full-width met3 plates for VSS (down) and VDD (up), gate risers ---
    for p in ports:
        if p.name != "xmclamp":
            continue
        risers.append(("GATE", p.x_g, p.y_g, False))
        x1, x2 = p.ring[0] - um(0.6), p.ring[2] + um(0.6)
        # sources: via2 array over the source bar, met3 plate down to the rail
        sb = p.s_bar
        add_all(dsn, via_rects("metal2", "metal3", x1 + um(0.1), sb[1] + um(0.06), x2 - um(0.1), sb[3] - um(0.06)))
        dsn.append(rect("metal3", x1, rail_y, x2, sb[3] - um(0.01)))
        # drains: via2 array over the drain bar, met3 plate, two risers beside the gate riser to the VDD track
        db = p.d_bar
        add_all(dsn, via_rects("metal2", "metal3", x1 + um(0.1), db[1] + um(0.06), x2 - um(0.1), db[3] - um(0.06)))
        for rx1, rx2 in ((x1, x2),):
            dsn.append(rect("metal3", rx1, db[1], rx2, chan0 + vdd_w))
            add_all(dsn, via_rects("metal2", "metal3", rx1 + um(0.1), chan0 + um(0.3), rx2 - um(0.1),
                                 chan0 + vdd_w - um(0.3)))
    # --- power buses over the clamp: met4 + met5 for VSS (low band) and VDD (high band), left to the pins ---
    clamp_ports = [p for p in ports if p.name == "xmclamp"]
    cx2 = max(p.ring[2] for p in clamp_ports) + um(0.6)
    s_top = min(p.s_bar[3] for p in clamp_ports)
    d_bot = max(p.d_bar[1] for p in clamp_ports)
    buses = {"VSS": (0, rail[1], cx2, s_top), "VDD": (0, d_bot, cx2, chan0 + vdd_w)}
    for net, (bx1, by1, bx2, by2) in buses.items():
        dsn.append(rect("metal4", bx1, by1, bx2, by2))
        # met5 needs 1.6 µm between the buses: pull both back from the edges where they face
        m5y1, m5y2 = (by1, by2 - um(0.55)) if net == "VSS" else (by1 + um(0.55), by2)
        dsn.append(rect("metal5", bx1, m5y1, bx2, m5y2))
        dsn.append(rect("via4", bx1 + um(0.3), m5y1 + um(0.3), bx2 - um(0.3), m5y2 - um(0.3)))
        for p in clamp_ports:
            px1, px2 = p.ring[0] - um(0.6), p.ring[2] + um(0.6)
            dsn.append(rect("via3", px1 + um(0.2), by1 + um(0.2), px2 - um(0.2), by2 - um(0.2)))
    dsn.append(rect("via3", um(0.2), rail[1] + um(0.2), um(1.1), rail[3] - um(0.2)))
    # --- detector: resistor and capacitor above the channel ---
    r, c = prims["xrdet"], prims["xcdet"]
    # right of the drivers: the detector node's track stays short (its routing capacitance adds to
    # the detector's C: ≈ 0.1 pF when the detector sat at the far end); no riser shares its x
    last_small = max(p.x_g for p in ports if p.name != "xmclamp")
    r_ox = snap(last_small + um(4.0) - int(r.bbox[0, 0]))
    r_oy = snap(chan_top + um(3.0) - int(r.bbox[0, 1]))
    dsn.place(inst=r.template.generate(name="I_rdet"), grid=pg, mn=pg.mn([r_ox, r_oy]))
    ends = sorted([(e[0] + r_ox, e[1] + r_oy, e[2] + r_ox, e[3] + r_oy) for e in r.ends], key=lambda b: b[1])
    for e, net, side in ((ends[0], "VDD", -1), (ends[1], "NDET", +1)):
        xc = (e[0] + e[2]) // 2
        ylo = e[1] + um(0.05) if side < 0 else e[3] - um(0.05) - um(0.5)
        dsn.append(rect("metal1", xc - um(0.16), ylo, xc + um(0.16), ylo + um(0.5)))
        dsn.append(rect("via1", xc - um(0.13), ylo + um(0.12), xc + um(0.13), ylo + um(0.38)))
        rx = xc + side * um(1.5)  # bottom end's riser left of the resistor, top end's right of it
        dsn.append(rect("metal2", min(xc, rx) - um(0.25), ylo + um(0.04), max(xc, rx) + um(0.25), ylo + um(0.46)))
        vy = ylo + um(0.25)
        risers.append((net, rx, vy, True))
        if net == "VDD":
            r_pad = (xc - um(0.16), ylo, xc + um(0.16), ylo + um(0.5))
    c_ox = snap(r_ox + int(r.bbox[1, 0]) + um(8.0) - int(c.bbox[0, 0]))
    c_oy = snap(chan_top + um(3.0) - int(c.bbox[0, 1]))
    dsn.place(inst=c.template.generate(name="I_cdet"), grid=pg, mn=pg.mn([c_ox, c_oy]))
    plate = c.plates["bottom_m3"]
    plate = (plate[0] + c_ox, plate[1] + c_oy, plate[2] + c_ox, plate[3] + c_oy)
    capm = c.plates["capm"]
    capm = (capm[0] + c_ox, capm[1] + c_oy, capm[2] + c_ox, capm[3] + c_oy)
    top = c.plates["top_m4"]
    top = (top[0] + c_ox, top[1] + c_oy, top[2] + c_ox, top[3] + c_oy)
    # bottom plate to VSS: a met3 riser from the plate's lower edge
    risers.append(("VSS", plate[0] + um(3.0), plate[1] + um(0.5), False))
    # top plate to NDET: met4 out to the left, via3, met3 riser at MIM_MET3_SPACE from the cap
    tx = capm[0] - MIM_MET3_SPACE - um(0.5)
    ty = (top[1] + top[3]) // 2
    dsn.append(rect("metal4", tx - um(0.3), ty - um(0.5), top[0] + um(1.0), ty + um(0.5)))
    add_all(dsn, via_rects("metal3", "metal4", tx - um(0.16), ty - um(0.16), tx + um(0.16), ty + um(0.16)))
    risers.append(("NDET", tx, ty, False))
    # the VSS track joins the rail at the left edge of the block
    vss_x = um(1.5)
    dsn.append(rect("metal3", vss_x - um(0.3), rail[1], vss_x + um(0.3), tracks["VSS"]))
    add_all(dsn, via_rects("metal2", "metal3", vss_x - VIA2 // 2, tracks["VSS"] - VIA2 // 2,
                         vss_x + VIA2 // 2, tracks["VSS"] + VIA2 // 2))
    # --- route on the channel grid: risers to their tracks, then each track along its span ---
    xs = [x for _, x, _, _ in risers] + [vss_x, um(0.5)]
    ys = sorted(set([y for _, _, y, _ in risers] + list(tracks.values())))
    widths = [vdd_w if y == tracks["VDD"] else um(0.6) for y in ys]
    grid = channel_grid(xs, ys, um(0.4), widths)
    gx_index = {x: i for i, x in enumerate(sorted(set(int(v) for v in xs)))}
    gy_index = {y: j for j, y in enumerate(ys)}
    spans: dict[str, list[int]] = {n: [] for n in tracks}
    for net, rx, ry, via_low in risers:
        i, j0, j1 = gx_index[int(rx)], gy_index[ry], gy_index[tracks[net]]
        dsn.route(grid=grid, mn=[[i, min(j0, j1)], [i, max(j0, j1)]],
                  via_tag=[via_low if j0 < j1 else True, True if j0 < j1 else via_low])
        spans[net].append(i)
    spans["VSS"].append(gx_index[vss_x])
    spans["VDD"].append(gx_index[um(0.5)])
    for net, idx in spans.items():
        if net != "VDD" and len(idx) >= 1:
            dsn.route(grid=grid, mn=[[min(idx), gy_index[tracks[net]]], [max(idx), gy_index[tracks[net]]]])
    # the VDD track is a power strap over the whole row (the clamp's drain plates land on it)
    vdd_x2 = max([row_x2] + [x for n_, x, _, _ in risers if n_ == "VDD"]) + um(0.6)
    dsn.append(rect("metal2", 0, tracks["VDD"] - vdd_w // 2, vdd_x2, tracks["VDD"] + vdd_w // 2))
    # --- pins on the left edge, on the met5 buses ---
    for net, (bx1, by1, bx2, by2) in buses.items():
        m5y1, m5y2 = (by1, by2 - um(0.55)) if net == "VSS" else (by1 + um(0.55), by2)
        dsn.append(Pin(xy=np.array([[0, m5y1], [um(1.6), m5y2]]), layer=["metal5", "pin"], netname=net, name=net))
    # net labels (not ports) so that the extracted netlist keeps the names the benches probe
    x_of = sorted(gx_index, key=gx_index.get)
    labels = [(net.lower(), "metal2", x_of[min(spans[net])], tracks[net]) for net in ("GATE", "N2", "N1", "NDET")]
    bbox = dsn.bbox
    area_um2 = float((bbox[1][0] - bbox[0][0]) * (bbox[1][1] - bbox[0][1])) * (0.005 ** 2)
    # places the planted layout faults use (faults/layout.py): internal units
    first = clamp_ports[0]
    small = [p for p in ports if p.name != "xmclamp"]
    sites = {
        "met1_pad": r_pad,  # an isolated met1 landing pad (resistor end)
        "gate_riser": (first.x_g - um(0.2), first.y_g, first.x_g + um(0.2), first.y_g + um(1.0)),
        "vss_plate_x2": first.ring[2] + um(0.6),
        "vdd_track_cut": (cx2 + um(0.5), tracks["VDD"] - vdd_w // 2 - um(0.1),
                          min(p.x_s for p in small) - um(0.6), tracks["VDD"] + vdd_w // 2 + um(0.1)),
    }
    return dsn, {"area_um2": area_um2, "bbox": np.asarray(bbox).tolist(), "labels": labels, "sites": sites}
