"""Hand check of a net's wiring capacitance from the layout (run with KLayout's Python: $PYTHON_EXE).

Traces the net from its top-metal shapes down the via stack, then adds up, with the per-layer
coefficients of the PDK's Magic technology file (aF/µm², and aF/µm over (spacing + offset) for
sidewalls): lateral coupling of each edge to the nearest facing edge of another net on the same
layer, overlap of the net over other nets (shielding by any metal in between removed), and area to
the substrate where nothing lies under it. Fringe (side-overlap) terms are left out, so the figure is
a lower estimate. Prints each term in fF.

Usage: $PYTHON_EXE signoff/cap_terms.py build/layout/esd_in_1v8/esd_in_1v8.gds [top-metal layer, default m5]
"""
import sys

import klayout.db as db

GDS = {"diff": (65, 20), "tap": (65, 44), "poly": (66, 20), "licon": (66, 44), "li": (67, 20), "mcon": (67, 44),
       "m1": (68, 20), "via": (68, 44), "m2": (69, 20), "via2": (69, 44), "m3": (70, 20), "via3": (70, 44),
       "m4": (71, 20), "via4": (71, 44), "m5": (72, 20)}
STACK = [("diff", "licon", "li"), ("poly", "licon", "li"), ("li", "mcon", "m1"), ("m1", "via", "m2"),
         ("m2", "via2", "m3"), ("m3", "via3", "m4"), ("m4", "via4", "m5")]
METALS = ["li", "m1", "m2", "m3", "m4", "m5"]
# sky130A.tech (extract style, nominal): sidewall (aF/µm · µm, offset µm), area to substrate (aF/µm²),
# overlap of an upper metal over a lower one (aF/µm²)
SIDEWALL = {"li": (25.5, 0.14), "m1": (44, 0.25), "m2": (50, 0.3), "m3": (74, 0.4), "m4": (94, 0.57),
            "m5": (155, 0.5)}
AREA_SUB = {"li": 36.99, "m1": 25.78, "m2": 17.5, "m3": 12.37, "m4": 8.42, "m5": 6.32}
OVERLAP = {("m1", "li"): 114.2, ("m2", "li"): 37.56, ("m2", "m1"): 133.86, ("m3", "li"): 20.79,
           ("m3", "m1"): 34.54, ("m3", "m2"): 86.19, ("m4", "li"): 11.67, ("m4", "m1"): 15.03,
           ("m4", "m2"): 20.33, ("m4", "m3"): 84.03, ("m5", "li"): 8.03, ("m5", "m1"): 9.48,
           ("m5", "m2"): 11.34, ("m5", "m3"): 19.63, ("m5", "m4"): 68.33}
HALO_UM = 2.5


def main(gds: str, seed_layer: str = "m5") -> None:
    ly = db.Layout()
    ly.read(gds)
    top = ly.top_cell()
    shapes = {k: db.Region(top.begin_shapes_rec(ly.layer(*v))).merged() for k, v in GDS.items()}
    net = {k: db.Region() for k in GDS}
    net[seed_layer] = shapes[seed_layer].dup()
    for _ in range(len(STACK) * 2):  # follow the vias up and down until nothing more is reached
        for lo, via, hi in STACK:
            v = shapes[via].interacting(net[lo]) + shapes[via].interacting(net[hi])
            net[via] = (net[via] + v).merged()
            net[lo] = (net[lo] + shapes[lo].interacting(v)).merged()
            net[hi] = (net[hi] + shapes[hi].interacting(v)).merged()
    other = {k: shapes[k] - net[k] for k in GDS}
    um2 = lambda r: r.area() * ly.dbu ** 2  # noqa: E731
    lateral = 0.0
    for k in METALS:
        nearest = {}
        pairs = net[k].separation_check(other[k], int(HALO_UM / ly.dbu), False, db.Metrics.Projection)
        for e in pairs.each():
            key = (e.first.p1.x, e.first.p1.y, e.first.p2.x, e.first.p2.y)
            d = e.distance() * ly.dbu
            if key not in nearest or d < nearest[key][0]:
                nearest[key] = (d, e.first.length() * ly.dbu)
        a, off = SIDEWALL[k]
        c = sum(length * a / (d + off) for d, length in nearest.values()) * 1e-3
        lateral += c
        print(f"lateral {k}: {sum(x[1] for x in nearest.values()):.0f} µm of edge facing other nets -> {c:.1f} fF")
    overlap = 0.0
    for i, up in enumerate(METALS):
        for lo in METALS[:i]:
            between = db.Region()
            for m in METALS[METALS.index(lo) + 1:i]:
                between += shapes[m]
            a = um2((net[up] & other[lo]) - between) + um2((other[up] & net[lo]) - between)
            c = a * OVERLAP[(up, lo)] * 1e-3
            overlap += c
            if c > 0.5:
                print(f"overlap {up}/{lo}: {a:.0f} µm² -> {c:.1f} fF")
    substrate = 0.0
    for i, m in enumerate(METALS):
        below = db.Region()
        for lo in METALS[:i]:
            below += shapes[lo]
        free = net[m] - below - (shapes["diff"] + shapes["tap"] if m == "li" else db.Region())
        substrate += um2(free) * AREA_SUB[m] * 1e-3
    print(f"area to substrate: {substrate:.1f} fF")
    print(f"total wiring capacitance: {lateral + overlap + substrate:.0f} fF "
          f"(lateral {lateral:.0f}, overlap {overlap:.0f}, substrate {substrate:.0f})")


if __name__ == "__main__":
    main(*sys.argv[1:])
