"""Layout of esd_clamp_1v8 with laygo2 (rev C): the clamp as a 2 × 2 array, drivers above it, the detector and the
keeper's timer beside.

Floorplan (hand analysis §13 gives the series-resistance budget it was drawn to):
  the clamp FET as 2 rows × 2 columns of cells (each cell its own substrate guard ring); the upper row is
    mirrored, so both rows' drains meet in one middle VDD band and the sources lie in a VSS band below
    and one above; every cell's met2 bars reach met3 plates through via2 arrays, the plates reach met4
    bands across the array through via3 arrays;
  met5 split over the array: VSS plate over the left column, VDD plate over the right, each with via4
    arrays onto its own met4 bands; the plates are the block's pins (a pad ring's buses land on them);
  the drivers (N1 P1 PK N2 P2 N3 P3) in a row above the array on a met3 VSS rail that joins the upper
    VSS band, their routing channel (met2 tracks NDET N1 N2 GATE VDD, met3 risers) above them;
  the drivers' VDD track reaches the VDD met5 plate through a via stack above the channel, where no
    stress current flows: the gate is driven from the pin's potential, so the drain-side metal drop
    costs only the FET's output conductance (hand analysis §13);
  the detector at the right: the xhigh_po resistor upright, the MIM over its lower part, the MIM's
    bottom plate joined to the VSS met3 rail under the array.
The keeper's timer (rev C; drawn only when the netlist has XPKT, XNKT, XRtim and XCtim, so esd_clamp_3v3 is
unchanged):
  XPKT joins the driver row beside the keeper (N1 P1 PK PKT N2 P2 N3 P3, the gaps closed so that the row still
    ends left of the array's gate riser); the keeper's source is nk, so its guard ring is not tied to its
    source: its n-well joins XPKT's (source and well on VDD); XNKT sits above P3, its source riser down to the
    VSS rail over P3;
  the serpentine XRtim (one Magic snake, both ends low) under the detector MIM at its right edge; its ends
    (mcon and met1 drawn here) reach the NTIM and VDD tracks by met2 runs;
  the timer MIM above the detector MIM over the serpentine's upper part, its met3 bottom plate joined to the
    detector's (VSS), its top plate (met4) down to the NTIM track through a via3/via2 jog;
  two more tracks, NTIM (just above NDET: both run right past the detector resistor) and NK; N1 and GATE
    share one track (their spans do not overlap).
Device sizes come from the schematic netlist (primitive_specs): a size change needs no edit here.
"""
from __future__ import annotations

from dataclasses import dataclass

import numpy as np
from laygo2.object.database import Design
from laygo2.object.physical import Pin

from ...errors import NazapError
from ..magfile import um
from ..primitives import LIBNAME, Prim, PrimSpec, serpentine_params
from ..tech.sky130 import (MIM_MET3_SPACE, PLACE_PITCH, add_all, channel_grid, placement_grid, rect, snap,
                           via_rects)
from .mosrow import GATE_RISER_DX, VIA2, V2PAD, MosPorts, strap_mos

BLOCK = "esd_clamp_1v8"
CLAMP_ROWS, CLAMP_COLS = 2, 2
CLAMP_CELLS = CLAMP_ROWS * CLAMP_COLS  # netgen adds the parallel cells' widths


@dataclass(frozen=True)
class ClampPlan:
    """What differs between the RC clamps drawn by this generator: block name, the supply pin's net name and
    the clamp FET's array (CLAMP_ROWS is 2: a lower row and a mirrored upper one sharing the VDD band)."""
    block: str = BLOCK
    vdd_pin: str = "VDD"
    cols: int = CLAMP_COLS

    @property
    def cells(self) -> int:
        return CLAMP_ROWS * self.cols


PLAN = ClampPlan()
DRIVERS = ("xn1", "xp1", "xpk", "xn2", "xp2", "xn3", "xp3")
NETS_OF = {  # (source, drain, gate) nets per driver device
    "xn1": ("VSS", "N1", "NDET"), "xp1": ("VDD", "N1", "NDET"), "xpk": ("VDD", "N1", "N2"),
    "xn2": ("VSS", "N2", "N1"), "xp2": ("VDD", "N2", "N1"),
    "xn3": ("VSS", "GATE", "N2"), "xp3": ("VDD", "GATE", "N2"),
}
M5_SPACE = um(1.7)  # met5 spacing 1.6 µm
DRIVER_GAP = um(3.0)       # between the drivers' cells
DRIVER_GAP_MIN = um(2.6)   # the gate riser of one and the source riser of the next 0.4 um apart (met3 0.3)
TRACK_PITCH = um(1.2)      # channel tracks: met2 0.6 um wide
TRACK_CLEAR = um(1.0)      # least gap between two nets' spans sharing a track
RES_PWELL = um(0.3)        # a poly resistor's p-well beyond its generated cell's box (0.27 um)
MIM_MIM_SPACE = um(1.6)    # capm to capm: their bottom plates (capm + 0.14) 1.2 um apart (capm.2b)
MIM_MAX_UM = 30.0   # sky130 cap_mim_m3_1 generator: w, l ≤ 30 µm (a larger value is silently clipped)
# the keeper's timer (optional: drawn when the netlist has it): its inverter joins the drivers, the keeper's
# source becomes the inverter's output nk
TIMER = ("XPKT", "XNKT", "XRtim", "XCtim")
DRIVERS_TIMER = ("xn1", "xp1", "xpk", "xpkt", "xn2", "xp2", "xn3", "xp3")  # xnkt sits above xp3
NETS_OF_TIMER = {**NETS_OF, "xpk": ("NK", "N1", "N2"), "xpkt": ("VDD", "NK", "NTIM"), "xnkt": ("VSS", "NK", "NTIM")}


def _mim_spec(cell: str, cp: dict) -> PrimSpec:
    if max(cp["w"], cp["l"]) > MIM_MAX_UM:
        raise NazapError(f"{cell.upper()} {cp['w']:g} x {cp['l']:g} um: Magic's MIM generator draws at most "
                         f"{MIM_MAX_UM:g} um a side (a larger capacitor needs an array, not drawn here)")
    return PrimSpec(cell, cp["model"], {"w": cp["w"], "l": cp["l"]}, "cap")


def _mos_spec(cell: str, d: dict) -> PrimSpec:
    return PrimSpec(cell, d["model"], {"w": round(d["w"] / d["nf"], 3), "l": d["l"], "nf": int(d["nf"])}, "mos")


def primitive_specs(netlist_devices: dict[str, dict], plan: ClampPlan = PLAN) -> list[PrimSpec]:
    """Primitive cells from the schematic's device sizes (W total, nf) — one source of the sizes.

    The keeper's timer (XPKT, XNKT, XRtim, XCtim: rev C of the 1.8 V clamp) is drawn when the netlist has it,
    all four or none; its resistor as one serpentine (primitives.serpentine_params)."""
    specs = [_mos_spec(name.lower(), netlist_devices[name])
             for name in ("XN1", "XP1", "XPK", "XN2", "XP2", "XN3", "XP3")]
    c = netlist_devices["XMclamp"]
    if int(c["nf"]) % plan.cells:
        raise NazapError(f"XMclamp nf={int(c['nf'])} does not split into {plan.cells} equal cells")
    nf = int(c["nf"]) // plan.cells
    specs.append(PrimSpec("xmclamp", c["model"], {"w": round(c["w"] / c["nf"], 3), "l": c["l"], "nf": nf}, "mos"))
    r = netlist_devices["XRdet"]
    specs.append(PrimSpec("xrdet", r["model"], {"l": r["l"]}, "res"))
    specs.append(_mim_spec("xcdet", netlist_devices["XCdet"]))
    have = [name for name in TIMER if name in netlist_devices]
    if have and len(have) != len(TIMER):
        raise NazapError(f"{plan.block}: the keeper's timer needs {', '.join(TIMER)}; the netlist has only "
                         f"{', '.join(have)}")
    if have:
        specs += [_mos_spec("xpkt", netlist_devices["XPKT"]), _mos_spec("xnkt", netlist_devices["XNKT"])]
        rt = netlist_devices["XRtim"]
        specs.append(PrimSpec("xrtim", rt["model"], serpentine_params(rt["l"]), "res"))
        specs.append(_mim_spec("xctim", netlist_devices["XCtim"]))
    return specs


def _place_mos(dsn, pg, p: Prim, ring_x: int, ring_y: int, name: str, flip: bool = False,
               tie_bulk: bool = True) -> MosPorts:
    """Place a MOS primitive with its guard ring's lower-left corner at (ring_x, ring_y) and strap it."""
    ox, oy = snap(ring_x - int(p.ring[0])), snap(ring_y - int(p.ring[1]))
    dsn.place(inst=p.template.generate(name=name), grid=pg, mn=pg.mn([ox, oy]))
    return strap_mos(dsn, p, (ox, oy), p.spec.cell, flip=flip, tie_bulk=tie_bulk)


def _clamp_array(dsn, pg, p: Prim, cols: int = CLAMP_COLS) -> list[list[MosPorts]]:
    """The clamp cells, rows[0] (sources low) and rows[1] (mirrored: drains low), each left to right."""
    cw = int(p.ring[2] - p.ring[0])
    rows: list[list[MosPorts]] = []
    ring_y = 0
    for r in range(CLAMP_ROWS):
        row = [_place_mos(dsn, pg, p, um(1.0) + c * (cw + um(3.0)), ring_y, f"I_clamp_r{r}c{c}", flip=r == 1)
               for c in range(cols)]
        rows.append(row)
        ring_y = row[0].ring[3] + um(1.0)  # the lower row's upper gate stub (met2) runs in this gap
    return rows


def _driver_gap(prims: dict[str, Prim], drivers: tuple[str, ...], x_g_max: int) -> int:
    """Gap between the drivers' cells that keeps the row's last gate riser 1.2 um left of x_g_max (the clamp
    array's gate riser), within DRIVER_GAP_MIN..DRIVER_GAP: a longer row then costs no block width."""
    last = prims[drivers[-1]]
    widths = sum(int(prims[c].bbox[1, 0] - prims[c].bbox[0, 0]) for c in drivers)
    room = x_g_max - um(1.2) - GATE_RISER_DX - int(last.ring[2] - last.bbox[1, 0]) - um(1.0) - widths
    gap = room // (len(drivers) - 1) // PLACE_PITCH * PLACE_PITCH
    return max(DRIVER_GAP_MIN, min(DRIVER_GAP, gap))


def _track_order(risers: list, extra: dict[str, list[int]], timer: bool) -> dict[str, int]:
    """Channel track (0 = lowest) of each signal net. Without the timer: NDET, N1, N2, GATE. With it: NDET,
    then NTIM (both run on right, past the detector resistor, to the MIMs and the serpentine), then N1, NK,
    N2, GATE each on the lowest track free along its span (left-edge packing: N1 and GATE share one)."""
    if not timer:
        return {net: k for k, net in enumerate(("NDET", "N1", "N2", "GATE"))}
    span: dict[str, list[int]] = {}
    for net, x_, _, _ in risers:
        span.setdefault(net, []).append(int(x_))
    for net, xs_ in extra.items():
        span.setdefault(net, []).extend(xs_)
    order = {"NDET": 0, "NTIM": 1}
    used: dict[int, list[tuple[int, int]]] = {}
    for net in sorted(("N1", "NK", "N2", "GATE"), key=lambda n: min(span[n])):
        lo, hi = min(span[net]) - TRACK_CLEAR, max(span[net]) + TRACK_CLEAR
        k = 2
        while any(lo < b and a < hi for a, b in used.get(k, [])):
            k += 1
        used.setdefault(k, []).append((lo, hi))
        order[net] = k
    return order


def _m4_to_track(dsn, x_m4: int, x_v2: int, y_from: int | None, y_track: int) -> None:
    """A met4 line down (from y_from, if given) to a via3 at (x_m4, y_track), a met3 jog left to x_v2 and a
    via2 onto the met2 track there (via2 and via3 not stacked)."""
    if y_from is not None:
        dsn.append(rect("metal4", x_m4 - um(0.4), y_from, x_m4 + um(0.4), y_track + um(0.4)))
    add_all(dsn, via_rects("metal3", "metal4", x_m4 - um(0.16), y_track - um(0.16), x_m4 + um(0.16),
                           y_track + um(0.16)))
    dsn.append(rect("metal3", x_v2 - um(0.2), y_track - um(0.2), x_m4, y_track + um(0.2)))
    add_all(dsn, via_rects("metal2", "metal3", x_v2 - VIA2 // 2, y_track - VIA2 // 2, x_v2 + VIA2 // 2,
                           y_track + VIA2 // 2))


def generate(prims: dict[str, Prim], plan: ClampPlan = PLAN) -> tuple[Design, dict]:
    """Place and route the block; return the laygo2 design and a summary (area, pins, fault sites, and the ports in
    the cell's order: the supply, then VSS, as a parent instantiates it)."""
    dsn = Design(name=plan.block, libname=LIBNAME)
    pg = placement_grid()
    low, high = _clamp_array(dsn, pg, prims["xmclamp"], plan.cols)
    y_bot = low[0].ring[1] - um(2.0)  # bottom of the VSS rail under the array
    arr_x2 = max(p.ring[2] for p in high) + um(0.6)
    y_above = {id(p): p.ring[3] + um(0.3) for p in low + high}  # each cell's upper gate stub (mosrow)
    rail_y1 = high[0].ring[3] + um(1.0)  # the drivers' VSS rail (met3) above the array
    rail_y2 = rail_y1 + um(2.0)
    # --- per column: met3 plates over the bars (via2 arrays), the gate risers joined ---
    for a, b in zip(low, high):
        px1, px2 = a.ring[0] - um(0.6), a.ring[2] + um(0.6)
        for bar in (a.s_bar, a.d_bar, b.d_bar, b.s_bar):
            add_all(dsn, via_rects("metal2", "metal3", px1 + um(0.1), bar[1] + um(0.06), px2 - um(0.1),
                                   bar[3] - um(0.06)))
        dsn.append(rect("metal3", px1, y_bot, px2, a.s_bar[3] - um(0.01)))          # VSS, lower row
        dsn.append(rect("metal3", px1, a.d_bar[1], px2, b.d_bar[3]))               # VDD, both rows
        dsn.append(rect("metal3", px1, b.s_bar[1] + um(0.01), px2, rail_y2))        # VSS, upper row
        dsn.append(rect("metal3", a.x_g - um(0.2), y_above[id(a)], a.x_g + um(0.2), b.y_g))
    # the upper gate stubs of each row run on to the right column's riser (met2)
    for row in (low, high):
        ya = y_above[id(row[0])]
        dsn.append(rect("metal2", row[0].x_g, ya - um(0.21), row[-1].x_g, ya + um(0.21)))
    # --- met4 bands across the array: VSS (low), VDD (middle), VSS (high); via3 over each plate ---
    a0, b0 = low[0], high[0]
    bands = {"VSS_low": (y_bot, a0.s_bar[3]), "VDD": (a0.d_bar[1], b0.d_bar[3]),
             "VSS_high": (b0.s_bar[1], b0.s_bar[3])}
    for y1, y2 in bands.values():
        dsn.append(rect("metal4", 0, y1, arr_x2, y2))
        for a in low:
            dsn.append(rect("via3", a.ring[0] - um(0.4), y1 + um(0.2), a.ring[2] + um(0.4), y2 - um(0.2)))
    # --- met5: VSS over the left column, VDD over the right; via4 onto their own bands ---
    xm = (low[0].ring[2] + low[1].ring[0]) // 2
    m5 = {"VSS": (0, y_bot, xm - M5_SPACE // 2, b0.s_bar[3]), "VDD": (xm + M5_SPACE // 2, y_bot, arr_x2, b0.s_bar[3])}
    for net, (x1, y1_, x2, y2_) in m5.items():
        for band, (y1, y2) in bands.items():
            if band.startswith(net):
                dsn.append(rect("via4", x1 + um(0.4), y1 + um(0.4), x2 - um(0.4), y2 - um(0.4)))
    # --- drivers in a row above the array, sources of the nfets on the VSS rail ---
    timer = "xrtim" in prims
    drivers, nets_of = (DRIVERS_TIMER, NETS_OF_TIMER) if timer else (DRIVERS, NETS_OF)
    gap = _driver_gap(prims, drivers, high[-1].x_g) if timer else DRIVER_GAP
    drv: list[MosPorts] = []
    x = um(1.0)
    for k, cell in enumerate(drivers):
        p = prims[cell]
        drv.append(_place_mos(dsn, pg, p, x + int(p.ring[0] - p.bbox[0, 0]), rail_y2 + um(1.0), f"I{k}_{cell}",
                              tie_bulk=nets_of[cell][0] in ("VDD", "VSS")))
        x = drv[-1].ring[2] + int(p.bbox[1, 0] - p.ring[2]) + gap
    for a, b in zip(drv, drv[1:]):
        if nets_of[a.name][0] not in ("VDD", "VSS"):
            # a pfet whose source is not VDD (the keeper on nk): its n-well joins the next pfet's (source and
            # well on VDD), which is its bulk connection
            if not (prims[a.name].spec.device.startswith("sky130_fd_pr__pfet") and nets_of[b.name][0] == "VDD"
                    and prims[b.name].spec.device.startswith("sky130_fd_pr__pfet")):
                raise NazapError(f"{plan.block} layout: {a.name} (source {nets_of[a.name][0]}) needs a pfet with "
                                 "its source on VDD to its right for its n-well")
            dsn.append(rect("nwell", a.ring[2] - um(0.1), max(a.ring[1], b.ring[1]), b.ring[0] + um(0.1),
                            min(a.ring[3], b.ring[3])))
    if timer:
        # the timer's weak nfet above the widest driver (the last), where no riser runs; its source reaches the
        # VSS rail through a met3 riser over that driver (met1/met2 only under it)
        p, q3 = prims["xnkt"], drv[-1]
        nk_x = snap((q3.ring[0] + q3.ring[2] - int(p.ring[2] - p.ring[0])) // 2)
        drv.append(_place_mos(dsn, pg, p, nk_x, q3.ring[3] + um(0.8), f"I{len(drivers)}_xnkt"))
    rail_x2 = max([arr_x2 - um(0.6)] + [q.x_s + um(0.6) for q in drv])
    dsn.append(rect("metal3", 0, rail_y1, rail_x2, rail_y2))
    rail_y = (rail_y1 + rail_y2) // 2
    risers: list[tuple[str, int, int, bool]] = []  # (net, x, y_from, via at the lower end)
    for q in drv:
        s_net, d_net, g_net = nets_of[q.name]
        s_y = (q.s_bar[1] + q.s_bar[3]) // 2
        if s_net == "VSS":
            dsn.append(rect("metal3", q.x_s - um(0.2), rail_y, q.x_s + um(0.2), s_y + VIA2 // 2 + V2PAD))
            add_all(dsn, via_rects("metal2", "metal3", q.x_s - VIA2 // 2, s_y - VIA2 // 2,
                                   q.x_s + VIA2 // 2, s_y + VIA2 // 2))
        else:
            risers.append((s_net, q.x_s, s_y, True))
        risers.append((d_net, q.x_d, (q.d_bar[1] + q.d_bar[3]) // 2, True))
        risers.append((g_net, q.x_g, q.y_g, False))
    # the clamp gate: the upper row's gate line runs right, past the rail and the drivers, to its riser
    x_gate = max(high[-1].x_g, max(r_[1] for r_ in risers) + um(1.2), rail_x2 + um(0.8))
    ya = y_above[id(high[0])]
    dsn.append(rect("metal2", high[-1].x_g, ya - um(0.21), x_gate, ya + um(0.21)))
    risers.append(("GATE", x_gate, ya, True))
    # --- detector: the MIM right of the gate riser (its keep-out), the resistor under its left part ---
    r, c = prims["xrdet"], prims["xcdet"]
    capm0 = c.plates["capm"]
    c_ox = snap(x_gate + um(0.2) + MIM_MET3_SPACE + um(0.3) - int(capm0[0]))
    c_oy = snap(y_bot - int(c.plates["bottom_m3"][1]))
    dsn.place(inst=c.template.generate(name="I_cdet"), grid=pg, mn=pg.mn([c_ox, c_oy]))
    mv = lambda b, dx, dy: (b[0] + dx, b[1] + dy, b[2] + dx, b[3] + dy)  # noqa: E731
    plate, capm, top = (mv(c.plates[k], c_ox, c_oy) for k in ("bottom_m3", "capm", "top_m4"))
    r_ox = snap(capm[0] + um(1.0) - int(r.bbox[0, 0]))
    r_xc = r_ox + (int(r.ends[0][0]) + int(r.ends[0][2])) // 2  # both ends of the upright resistor
    x_nd = r_xc + um(1.5)      # lower end -> NDET: met2 run up on the resistor's right
    x_m4 = x_nd + um(2.5)      # MIM top plate -> NDET: met4 up out of the MIM
    x_v2 = x_m4 - um(1.0)      # ... and a met3 jog to a via2 onto the NDET track
    extra = {"NDET": [x_v2 + um(0.05)]}  # points the signal tracks must reach beyond the risers
    if timer:
        # --- timer: the serpentine under the detector MIM at its right edge, both ends low; its left end
        # (ntim) and right end (VDD) reach their tracks by met2 runs; the timer MIM above the detector MIM,
        # over the serpentine's upper part, right of the ntim run's via3 (its met3 keep-out) ---
        rt, ct = prims["xrtim"], prims["xctim"]
        rt_ox = snap(plate[2] - RES_PWELL - int(rt.bbox[1, 0]))  # its p-well reaches past its cell's box
        rt_oy = snap(y_bot + RES_PWELL - int(rt.bbox[0, 1]))
        t_ends = sorted([mv(e, rt_ox, rt_oy) for e in rt.ends], key=lambda b: b[0])
        x_tl, x_tr = ((e[0] + e[2]) // 2 for e in t_ends)
        x_tv3 = x_tl + um(1.0)  # the ntim track's via3 up to the timer MIM's top plate (met4)
        extra["NTIM"] = [x_tl]
    # --- channel tracks above the drivers and the MIM's met3 keep-out (bottom to top); VDD last: the
    # resistor reaches it from above ---
    chan0 = max(max(q.ring[3] for q in drv) + um(2.0), capm[3] + MIM_MET3_SPACE + um(0.5))
    order = _track_order(risers, extra, timer)
    tracks = {net: chan0 + um(0.3) + k * TRACK_PITCH for net, k in order.items()}
    y = chan0 + (max(order.values()) + 1) * TRACK_PITCH
    vdd_w = um(1.0)
    tracks["VDD"] = y + um(0.3) + vdd_w // 2
    chan_top = tracks["VDD"] + vdd_w // 2
    # the VSS rail under the array runs on to the MIM's bottom plate (met3)
    dsn.append(rect("metal3", 0, y_bot, plate[0] + um(1.0), low[0].ring[1] - um(0.3)))
    # bottom on the array's; a shorter resistor moves up so that its upper end clears the channel
    upper_end_y1 = max(int(e[1]) for e in r.ends)
    r_oy = snap(max(low[0].ring[1] - int(r.bbox[0, 1]), chan_top + um(1.5) - upper_end_y1))
    dsn.place(inst=r.template.generate(name="I_rdet"), grid=pg, mn=pg.mn([r_ox, r_oy]))
    ends = sorted([mv(e, r_ox, r_oy) for e in r.ends], key=lambda b: b[1])
    if ends[0][3] + um(1.0) > chan0:
        raise NazapError(f"{plan.block} layout: the detector resistor is too short for its ends to reach "
                         "the channel from below and above")
    # lower end -> NDET: met2 stub right, then a met2 run up under the MIM to the NDET track
    e = ends[0]
    xc, ylo = (e[0] + e[2]) // 2, e[1] + um(0.05)
    dsn.append(rect("metal1", xc - um(0.16), ylo, xc + um(0.16), ylo + um(0.5)))
    dsn.append(rect("via1", xc - um(0.13), ylo + um(0.12), xc + um(0.13), ylo + um(0.38)))
    dsn.append(rect("metal2", xc - um(0.25), ylo + um(0.04), x_nd + um(0.25), ylo + um(0.46)))
    dsn.append(rect("metal2", x_nd - um(0.25), ylo + um(0.04), x_nd + um(0.25), tracks["NDET"] + um(0.3)))
    # MIM top plate -> NDET: met4 up out of the MIM, via3, a met3 jog, via2 onto the NDET track
    _m4_to_track(dsn, x_m4, x_v2, top[3] - um(1.0), tracks["NDET"])
    # upper end -> VDD: met2 stub left, met3 riser down to the VDD track
    e = ends[1]
    xc, ylo = (e[0] + e[2]) // 2, e[3] - um(0.55)
    dsn.append(rect("metal1", xc - um(0.16), ylo, xc + um(0.16), ylo + um(0.5)))
    dsn.append(rect("via1", xc - um(0.13), ylo + um(0.12), xc + um(0.13), ylo + um(0.38)))
    r_pad = (xc - um(0.16), ylo, xc + um(0.16), ylo + um(0.5))
    x_rv = xc - um(1.5)
    dsn.append(rect("metal2", x_rv - um(0.25), ylo + um(0.04), xc + um(0.25), ylo + um(0.46)))
    risers.append(("VDD", x_rv, ylo + um(0.25), True))
    vdd_x2 = x_rv
    if timer:
        dsn.place(inst=rt.template.generate(name="I_rtim"), grid=pg, mn=pg.mn([rt_ox, rt_oy]))
        for layer, b in rt.end_pads:  # mcon and met1 on the serpentine's li ends
            dsn.append(rect(layer, *mv(b, rt_ox, rt_oy)))
        # each end: via1 at the pad's top, a met2 run up to its track (left: ntim, right: VDD)
        for e, y_to in zip(t_ends, (tracks["NTIM"] + um(0.3), tracks["VDD"])):
            xc = (e[0] + e[2]) // 2
            dsn.append(rect("metal1", xc - um(0.16), e[3] - um(0.5), xc + um(0.16), e[3]))
            dsn.append(rect("via1", xc - um(0.13), e[3] - um(0.38), xc + um(0.13), e[3] - um(0.12)))
            dsn.append(rect("metal2", xc - um(0.25), e[3] - um(0.42), xc + um(0.25), y_to))
        vdd_x2 = max(vdd_x2, x_tr)
        # the timer MIM: capm 1.6 um above the detector's (capm.2b: the plates 1.2 um apart) and clear of the
        # ntim via3's met3 (capm.11); its met3 bottom plate joined to the detector's (VSS) by a met3 strip
        t_plate, t_capm = ct.plates["bottom_m3"], ct.plates["capm"]
        ct_ox = snap(x_tv3 + um(0.2) + MIM_MET3_SPACE + um(0.1) - int(t_capm[0]))
        ct_oy = snap(capm[3] + MIM_MIM_SPACE - int(t_capm[1]))
        dsn.place(inst=ct.template.generate(name="I_ctim"), grid=pg, mn=pg.mn([ct_ox, ct_oy]))
        t_plate, t_capm = mv(t_plate, ct_ox, ct_oy), mv(t_capm, ct_ox, ct_oy)
        if t_plate[2] > plate[2] or t_plate[0] < plate[0]:
            raise NazapError(f"{plan.block} layout: the timer MIM ({(t_plate[2] - t_plate[0]) * 0.005:.2f} um) "
                             "does not fit over the detector MIM beside the timer resistor's ntim run")
        dsn.append(rect("metal3", t_plate[0], plate[3] - um(0.1), t_plate[2], t_plate[1] + um(0.1)))
        # timer MIM top plate -> NTIM: met4 from the plate left to a via3, a met3 jog, via2 onto the track
        # (where the serpentine's ntim run lands); the met4 enters the plate at a height inside the capm
        y_t = tracks["NTIM"]
        y_in = min(max(y_t, t_capm[1] + um(0.6)), t_capm[3] - um(0.6))
        dsn.append(rect("metal4", x_tv3 - um(0.4), min(y_t, y_in) - um(0.4), x_tv3 + um(0.4),
                        max(y_t, y_in) + um(0.4)))
        dsn.append(rect("metal4", x_tv3 - um(0.4), y_in - um(0.4), t_capm[0] + um(1.0), y_in + um(0.4)))
        _m4_to_track(dsn, x_tv3, x_tl, None, y_t)
    # --- route: risers to their tracks on the channel grid, then each signal track along its span ---
    xs = [x_ for _, x_, _, _ in risers]
    ys = sorted(set([y_ for _, _, y_, _ in risers] + list(tracks.values())))
    widths = [vdd_w if y_ == tracks["VDD"] else um(0.6) for y_ in ys]
    grid = channel_grid(xs, ys, um(0.4), widths)
    gx = {x_: i for i, x_ in enumerate(sorted(set(int(v) for v in xs)))}
    gy = {y_: j for j, y_ in enumerate(ys)}
    spans: dict[str, list[int]] = {n: [] for n in tracks}
    for net, rx, ry, via_low in risers:
        i, j0, j1 = gx[int(rx)], gy[ry], gy[tracks[net]]
        dsn.route(grid=grid, mn=[[i, min(j0, j1)], [i, max(j0, j1)]],
                  via_tag=[via_low if j0 < j1 else True, True if j0 < j1 else via_low])
        spans[net].append(int(rx))
    for net, xs_ in extra.items():
        spans[net] += xs_
    for net in order:
        x1, x2 = min(spans[net]), max(spans[net])
        dsn.append(rect("metal2", x1 - um(0.2), tracks[net] - um(0.3), x2 + um(0.2), tracks[net] + um(0.3)))
    # --- the drivers' VDD: track, then a via stack up to the VDD met5 plate (no stress current there) ---
    drv_vdd_x = max(x_ for n_, x_, _, _ in risers if n_ == "VDD" and x_ < x_gate)
    x_tap = drv_vdd_x + um(2.0)
    vdd_x1 = min(x_ for n_, x_, _, _ in risers if n_ == "VDD") - um(0.3)
    dsn.append(rect("metal2", vdd_x1, tracks["VDD"] - vdd_w // 2, max(vdd_x2, x_tap) + um(0.3),
                    tracks["VDD"] + vdd_w // 2))
    yt = chan_top + um(0.6)
    dsn.append(rect("metal2", x_tap - um(0.21), tracks["VDD"], x_tap + um(0.21), yt + um(0.21)))
    add_all(dsn, via_rects("metal2", "metal3", x_tap - VIA2 // 2, yt - VIA2 // 2, x_tap + VIA2 // 2, yt + VIA2 // 2))
    dsn.append(rect("metal3", x_tap - um(0.21), yt - um(0.21), x_tap + um(1.0), yt + um(0.21)))
    add_all(dsn, via_rects("metal3", "metal4", x_tap + um(0.64), yt - um(0.16), x_tap + um(0.96), yt + um(0.16)))
    v4 = (x_tap + um(1.6), yt - um(0.65), x_tap + um(2.9), yt + um(0.65))
    dsn.append(rect("metal4", x_tap + um(0.5), v4[1] - um(0.2), v4[2] + um(0.2), v4[3] + um(0.2)))
    dsn.append(rect("via4", *v4))
    # --- met5 plates (the pins: each labelled over the array, where the stress current enters) ---
    vx1 = m5["VDD"][0]
    dsn.append(rect("metal5", *m5["VSS"]))
    dsn.append(rect("metal5", vx1, y_bot, max(arr_x2, v4[2] + um(0.35)), v4[3] + um(0.35)))
    if v4[0] - um(0.35) < vx1:
        # drivers narrower than the left column (a wider clamp array): a met5 strip above the array, clear of
        # the VSS plate, carries the plate over to the drivers' via stack
        dsn.append(rect("metal5", v4[0] - um(0.35), v4[1] - um(0.35), vx1 + M5_SPACE, v4[3] + um(0.35)))
    for net, (x1, y1_, x2, y2_) in m5.items():
        pin = plan.vdd_pin if net == "VDD" else net
        dsn.append(Pin(xy=np.array([[x1, y1_], [x2, y2_]]), layer=["metal5", "pin"], netname=pin, name=pin))
    # net labels (not ports) so that the extracted netlist keeps the names the benches probe
    labels = [(net.lower(), "metal2", min(spans[net]), tracks[net])
              for net in ("GATE", "N2", "N1", "NDET") + (("NTIM", "NK") if timer else ())]
    bbox = dsn.bbox
    area_um2 = float((bbox[1][0] - bbox[0][0]) * (bbox[1][1] - bbox[0][1])) * (0.005 ** 2)
    first = low[0]
    sites = {  # places the planted layout faults use (faults/layout.py): internal units
        "met1_pad": r_pad,  # an isolated met1 landing pad (the resistor's VDD end)
        "gate_riser": (first.x_g - um(0.2), first.y_g, first.x_g + um(0.2), first.y_g + um(1.0)),
        "vss_plate_x2": first.ring[2] + um(0.6),
        # the VDD track between the drivers' last VDD riser and the via stack to the pin
        "vdd_track_cut": (drv_vdd_x + um(0.5), tracks["VDD"] - vdd_w // 2 - um(0.1), x_tap - um(0.5),
                          tracks["VDD"] + vdd_w // 2 + um(0.1)),
    }
    fet_cells_um = [[v * 0.005 for v in p.ring] for p in low + high]
    return dsn, {"area_um2": area_um2, "bbox": np.asarray(bbox).tolist(), "labels": labels, "sites": sites,
                 "fet_cells_um": fet_cells_um, "ports": [plan.vdd_pin, "VSS"]}
