"""Reduce an extracted R+C netlist: eliminate internal nodes of the parasitic network.

Magic's `extresist` writes every metal/contact segment as its own resistor: the clamp's extracted view
has ~1,900 nodes and ~2,000 R for 248 devices, the input protection ~2,100 nodes and ~3,600 R for 59.
Most of these nodes carry nothing but resistors and a few fF; they enlarge the matrix that ngspice
factors at every Newton iteration of every time point.

Two eliminations, both standard (TICER, Sheehan 1999):
- a node with only resistors on it (no capacitor, no device terminal, not a port, not a named net) is
  removed by the star-mesh transform: neighbours i, j get g_ij = g_i g_j / sum g. Exact (Gaussian
  elimination of the node's KCL row): DC and every frequency unchanged.
- a node that also has capacitors, whose time constant tau = C_node / G_node is below `tau_max_s`
  (default 1 ps, four orders below the benches' fastest edge: 6 ns rise, 0.1 ns steps), is removed the
  same way and each of its capacitors C(n, m) is split over its neighbours j as C · g_j / G (TICER's
  first-order rule). Total capacitance is kept (a part landing between a node and itself is dropped
  and counted); the error is of order tau / (signal time), below 1e-3 here.
Device terminals (Magic's `.tN` nodes on a transistor), ports and named nets (no `.tN`/`.nN` suffix,
which the benches probe as x1.<net>) are never removed. Parallel resistors and capacitors merge.
"""
from __future__ import annotations

import heapq
import re
from dataclasses import dataclass, asdict

SUFFIX = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12,
          "f": 1e-15, "a": 1e-18}
_NUM = re.compile(r"^([+-]?(?:\d+\.?\d*|\.\d+)(?:[eE][+-]?\d+)?)(meg|[tgkmunpfa])?", re.IGNORECASE)
_INTERNAL = re.compile(r"\.[tn]\d+$")


def spice_number(tok: str) -> float:
    """A SPICE number with an optional scale suffix (1.5f, 22.2, 3k, 2meg) as a float."""
    m = _NUM.match(tok)
    if not m:
        raise ValueError(f"not a SPICE number: {tok}")
    return float(m.group(1)) * SUFFIX.get((m.group(2) or "").lower(), 1.0)


@dataclass
class ReduceStats:
    nodes_before: int
    nodes_after: int
    r_before: int
    r_after: int
    c_before: int
    c_after: int
    eliminated_r_only: int
    eliminated_with_c: int
    c_total_before_F: float
    c_total_after_F: float
    c_dropped_F: float


def _is_rc(tok: list[str], kind: str) -> bool:
    return len(tok) >= 4 and tok[0][0].upper() == kind and tok[0][1:].isdigit()


def reduce_netlist(text: str, tau_max_s: float = 1e-12, max_degree: int = 6) -> tuple[str, ReduceStats]:
    """Reduce the parasitic R and C of the (single) subcircuit in an extracted netlist; return the new
    text and the counts. tau_max_s = 0 keeps every node with a capacitor (exact reduction only)."""
    lines = text.splitlines()
    g: dict[str, dict[str, float]] = {}
    caps: dict[frozenset, float] = {}
    keep: set[str] = set()
    other: list[tuple[int, str]] = []
    ends_at = None
    n_r = n_c = 0
    for i, line in enumerate(lines):
        t = line.split()
        if not t or t[0].startswith("*"):
            other.append((i, line))
            continue
        head = t[0].lower()
        if head == ".subckt":
            keep.update(t[2:])
        elif head == ".ends":
            ends_at = len(other)
        if _is_rc(t, "R"):
            a, b, r = t[1], t[2], spice_number(t[3])
            n_r += 1
            if a == b:
                continue
            if r <= 0:
                raise ValueError(f"resistor of {r} ohm: {line}")
            g.setdefault(a, {})
            g.setdefault(b, {})
            g[a][b] = g[a].get(b, 0.0) + 1.0 / r
            g[b][a] = g[b].get(a, 0.0) + 1.0 / r
            continue
        if _is_rc(t, "C"):
            a, b, c = t[1], t[2], spice_number(t[3])
            n_c += 1
            if a != b and c != 0.0:
                key = frozenset((a, b))
                caps[key] = caps.get(key, 0.0) + c
            continue
        if head.startswith("x") or head[0] in "mdq":
            # device terminals: every token before the model name
            model = next((k for k, tk in enumerate(t) if k > 0 and tk.startswith("sky130_")), len(t))
            keep.update(t[1:model])
        other.append((i, line))
    keep.update(n for n in list(g) + [x for k in caps for x in k] if not _INTERNAL.search(n))
    cap_of: dict[str, set[frozenset]] = {}
    for key in caps:
        for n in key:
            cap_of.setdefault(n, set()).add(key)
    c_before = sum(caps.values())
    nodes_before = len(set(g) | set(cap_of))
    dropped = 0.0
    n_ronly = n_withc = 0

    def c_node(n: str) -> float:
        return sum(caps[k] for k in cap_of.get(n, ()))

    def eligible(n: str) -> bool:
        if n in keep or n not in g or not g[n] or len(g[n]) > max_degree:
            return False
        cn = c_node(n)
        return cn == 0.0 or cn / sum(g[n].values()) <= tau_max_s

    heap = [(len(nb), n) for n, nb in g.items()]
    heapq.heapify(heap)
    while heap:
        d, n = heapq.heappop(heap)
        if n not in g or len(g[n]) != d:
            if n in g:
                heapq.heappush(heap, (len(g[n]), n))
            continue
        if not eligible(n):
            continue
        nb = g.pop(n)
        total = sum(nb.values())
        names = list(nb)
        for j in names:
            del g[j][n]
        for a_i, a in enumerate(names):
            for b in names[a_i + 1:]:
                gab = nb[a] * nb[b] / total
                g[a][b] = g[a].get(b, 0.0) + gab
                g[b][a] = g[b].get(a, 0.0) + gab
        moved = False
        for key in list(cap_of.pop(n, ())):
            c = caps.pop(key)
            m = next(iter(key - {n}))
            cap_of[m].discard(key)
            moved = True
            for j in names:
                share = c * nb[j] / total
                if j == m:
                    dropped += share
                    continue
                k2 = frozenset((j, m))
                caps[k2] = caps.get(k2, 0.0) + share
                cap_of.setdefault(j, set()).add(k2)
                cap_of.setdefault(m, set()).add(k2)
        n_withc += moved
        n_ronly += not moved
        for j in names:
            heapq.heappush(heap, (len(g[j]), j))
    r_out = sorted({tuple(sorted((a, b))) for a in g for b in g[a]})
    c_out = sorted((tuple(sorted(k)), c) for k, c in caps.items())
    body = [f"R{k} {a} {b} {1.0 / g[a][b]:.9g}" for k, (a, b) in enumerate(r_out)]
    body += [f"C{k} {a} {b} {c:.9g}" for k, ((a, b), c) in enumerate(c_out)]
    out_lines = [ln for _, ln in other]
    if ends_at is None:
        raise ValueError("netlist has no .ends")
    out_lines[ends_at:ends_at] = body
    stats = ReduceStats(nodes_before, len(set(g) | set(cap_of)), n_r, len(r_out), n_c, len(c_out),
                        n_ronly, n_withc, c_before, sum(caps.values()), dropped)
    return "\n".join(out_lines) + "\n", stats


def stats_dict(stats: ReduceStats) -> dict:
    return asdict(stats)
