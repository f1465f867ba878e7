"""Undo Magic extresist's second copy of the coupling capacitance in an R+C netlist.

When extresist splits a net into a resistor network it adds every coupling
capacitor of the net to the net's own capacitance (moving it to the substrate)
and spreads that over the new nodes (`rnode` records of the `.res.ext` file),
while ext2spice still writes the original coupling capacitor: the coupling is
counted twice, once to the other net and once to the substrate. Measured on
esd_in_1v8: PAD's rnode capacitance summed to 441.7 fF against its coupling of
441.7 fF (PAD–VDD 441.6 fF, PAD–CORE 0.06 fF), which lifted the extracted pad
capacitance from 1.44 pF to 1.96 pF. For every net whose rnode capacitance
equals its coupling capacitance, the rnode-to-substrate copies are dropped; a
net where the two differ is left alone and reported. What was removed is
returned so that sign-off reports it (never dropped silently).
"""
from __future__ import annotations

import re
from collections import defaultdict
from pathlib import Path

_RNODE = re.compile(r'^rnode\s+"([^"]+)"\s+\S+\s+(\S+)')
_CAP = re.compile(r'^cap\s+"([^"]+)"\s+"([^"]+)"\s+(\S+)')
_SI = {"a": 1e-18, "f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3}


def spice_value(text: str) -> float:
    """A SPICE number with an optional scale suffix (4.73f -> 4.73e-15)."""
    m = re.match(r"^([-+\d.eE]+)([a-zA-Z]*)$", text)
    if not m:
        raise ValueError(f"not a SPICE number: {text}")
    suffix = m.group(2).lower()
    return float(m.group(1)) * (_SI.get(suffix[:1], 1.0) if suffix else 1.0)


def net_of(node: str) -> str:
    """The net an extresist node belongs to ('PAD.n3' -> 'PAD')."""
    return node.split(".")[0]


def rnode_caps_F(res_ext: Path) -> dict[str, float]:
    """Capacitance of each extresist node in F (the .res.ext file writes aF)."""
    caps = {}
    for line in res_ext.read_text().splitlines():
        m = _RNODE.match(line)
        if m:
            caps[m.group(1)] = float(m.group(2)) * 1e-18
    return caps


def coupling_F(ext: Path) -> dict[str, float]:
    """Total coupling capacitance of each net in F, from the .ext file's `cap` records (aF)."""
    total: dict[str, float] = defaultdict(float)
    for line in ext.read_text().splitlines():
        m = _CAP.match(line)
        if m:
            c = float(m.group(3)) * 1e-18
            total[m.group(1)] += c
            total[m.group(2)] += c
    return dict(total)


def drop_coupling_copies(netlist: str, res_ext: Path, ext: Path, rel_tol: float = 0.01) -> tuple[str, dict]:
    """Remove the substrate copies of coupling capacitance from an R+C netlist.

    Returns the corrected netlist and a report: per net the capacitance removed (F), and the nets
    whose rnode capacitance did not equal their coupling (left unchanged).
    """
    rnodes = rnode_caps_F(res_ext)
    coupling = coupling_F(ext)
    per_net: dict[str, float] = defaultdict(float)
    for node, c in rnodes.items():
        per_net[net_of(node)] += c
    duplicated = {n for n, c in per_net.items()
                  if coupling.get(n, 0.0) > 0 and abs(c - coupling[n]) <= rel_tol * coupling[n]}
    mismatched = {n: {"rnode_F": c, "coupling_F": coupling.get(n, 0.0)}
                  for n, c in per_net.items() if n not in duplicated and c > 0}
    removed: dict[str, float] = defaultdict(float)
    partners: set[tuple[str, str]] = set()
    out = []
    for line in netlist.splitlines():
        t = line.split()
        if len(t) >= 4 and t[0][:1] in "Cc" and t[0][1:].isdigit():
            for a, b in ((t[1], t[2]), (t[2], t[1])):
                if a in rnodes and net_of(a) in duplicated and net_of(b) != net_of(a):
                    c = spice_value(t[3])
                    if abs(c - rnodes[a]) <= 1e-3 * max(abs(rnodes[a]), 1e-21):
                        removed[net_of(a)] += c
                        partners.add((a, b))
                        break
            else:
                out.append(line)
                continue
            continue
        out.append(line)
    # the copy on a net's own main node (rnode named as the net) is folded by ext2spice into that
    # net's lumped capacitor to the substrate: take it out of that capacitor's value
    substrate = {b for _, b in partners} if partners else set()
    for k, line in enumerate(out):
        t = line.split()
        if len(t) >= 4 and t[0][:1] in "Cc" and t[0][1:].isdigit():
            for a, b in ((t[1], t[2]), (t[2], t[1])):
                if a in duplicated and a in rnodes and rnodes[a] and b in substrate:
                    c = spice_value(t[3]) - rnodes[a]
                    removed[a] += rnodes[a]
                    out[k] = " ".join([t[0], t[1], t[2], f"{c:.6e}"] + t[4:])
                    break
    report = {"removed_F": dict(removed), "left_unchanged": mismatched}
    return "\n".join(out) + "\n", report
