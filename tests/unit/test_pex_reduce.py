"""nazap.pex_reduce: exact star-mesh elimination of resistor-only nodes, TICER folding of fast nodes,
kept nodes (ports, named nets, device terminals)."""
import re

import numpy as np
import pytest

from nazap.pex_reduce import reduce_netlist, spice_number


def _net(body: str) -> str:
    return ".subckt top A B\n" + body.strip() + "\n.ends top\n"


def _rc(text):
    r = [(t[1], t[2], spice_number(t[3])) for t in (ln.split() for ln in text.splitlines()) if t and re.fullmatch(r"R\d+", t[0])]
    c = [(t[1], t[2], spice_number(t[3])) for t in (ln.split() for ln in text.splitlines()) if t and re.fullmatch(r"C\d+", t[0])]
    return r, c


def _r_between(text, a, b):
    """Resistance between nodes a and b of the netlist's resistor network (Laplacian pseudo-inverse)."""
    r, _ = _rc(text)
    nodes = sorted({n for x, y, _ in r for n in (x, y)})
    ix = {n: k for k, n in enumerate(nodes)}
    L = np.zeros((len(nodes), len(nodes)))
    for x, y, v in r:
        i, j = ix[x], ix[y]
        L[i, i] += 1 / v
        L[j, j] += 1 / v
        L[i, j] -= 1 / v
        L[j, i] -= 1 / v
    e = np.zeros(len(nodes))
    e[ix[a]], e[ix[b]] = 1, -1
    return float(e @ np.linalg.pinv(L) @ e)


def test_spice_numbers():
    assert spice_number("1.5f") == pytest.approx(1.5e-15)
    assert spice_number("2meg") == pytest.approx(2e6)
    assert spice_number("22.2289") == pytest.approx(22.2289)


def test_series_chain_becomes_one_resistor():
    out, st = reduce_netlist(_net("R0 A A.n1 10\nR1 A.n1 A.n2 20\nR2 A.n2 B 30"))
    r, _ = _rc(out)
    assert r == [("A", "B", pytest.approx(60.0))]
    assert st.eliminated_r_only == 2


def test_mesh_reduction_keeps_port_resistance():
    body = "\n".join(["R0 A A.n1 3", "R1 A.n1 A.n2 5", "R2 A.n1 A.n3 7", "R3 A.n2 A.n3 2", "R4 A.n2 B 11",
                      "R5 A.n3 B 13", "R6 A.n3 A.n4 17", "R7 A.n4 B 19"])
    full = _net(body)
    out, st = reduce_netlist(full)
    assert st.nodes_after < st.nodes_before
    assert _r_between(out, "A", "B") == pytest.approx(_r_between(full, "A", "B"), rel=1e-7)  # values written to 9 digits


def test_device_terminals_and_named_nets_are_kept():
    body = ("XM1 A.t1 gate.t3 B B sky130_fd_pr__nfet_01v8 w=1 l=0.18\n"
            "R0 A A.n1 1\nR1 A.n1 A.t1 1\nR2 gate gate.n0 5\nR3 gate.n0 gate.t3 5\nR4 gate A 1e6")
    out, _ = reduce_netlist(_net(body))
    r, _ = _rc(out)
    nodes = {n for x, y, _ in r for n in (x, y)}
    assert {"A.t1", "gate.t3", "gate", "A"} <= nodes
    assert "A.n1" not in nodes and "gate.n0" not in nodes


def _c_total(text, node=None):
    """Sum of the capacitors of a netlist as written (parsed from its text), or of those on `node` only."""
    _, c = _rc(text)
    return sum(v for x, y, v in c if node is None or node in (x, y))


def test_fast_node_folded_with_capacitance_kept_slow_node_stays():
    # A.n1: 1 fF behind 2 x 10 ohm (tau 5e-16 s) is folded; A.n2: 1 pF behind 2 x 1 Mohm stays
    body = "R0 A A.n1 10\nR1 A.n1 B 10\nC0 A.n1 B 1f\nR2 A A.n2 1meg\nR3 A.n2 B 1meg\nC1 A.n2 B 1p"
    full = _net(body)
    out, st = reduce_netlist(full, tau_max_s=1e-12)
    _, c = _rc(out)
    assert st.eliminated_with_c == 1
    assert any("A.n2" in (x, y) for x, y, _ in c)
    assert "A.n1" not in out
    # read from the written netlist: A.n2's 1 pF untouched; of A.n1's 1 fF (to B) the half routed to A lands
    # between A and B, the half routed to B would sit between B and itself and is dropped
    assert sorted(c) == [("A", "B", pytest.approx(0.5e-15, rel=1e-9, abs=0)),
                         ("A.n2", "B", pytest.approx(1e-12, rel=1e-9, abs=0))]
    assert _c_total(out) == pytest.approx(_c_total(full) - 0.5e-15, rel=1e-9, abs=0)
    assert _r_between(out, "A", "B") == pytest.approx(_r_between(full, "A", "B"), rel=1e-7)
    exact, st0 = reduce_netlist(full, tau_max_s=0)
    assert st0.eliminated_with_c == 0
    assert _c_total(exact) == pytest.approx(_c_total(full), rel=1e-9, abs=0) and "A.n1" in exact


def _ladder(n: int, seed: int = 7) -> str:
    """A synthetic extracted net: a resistor mesh from port A to port B over n internal rnodes (a chain with
    random cross links), each rnode with a capacitor to ground (VSS, a port) of 0.1-2 fF, at R of 1-50 ohm
    (tau of fs: each is folded unless the fill-in has raised its degree past max_degree); a device terminal
    A.t1 and the named net mid stay."""
    rng = np.random.default_rng(seed)
    nodes = ["A"] + [f"A.n{k}" for k in range(n)] + ["B"]
    lines, k = [], 0
    for a, b in zip(nodes, nodes[1:]):
        lines.append(f"R{k} {a} {b} {rng.uniform(1, 50):.6g}")
        k += 1
    for _ in range(n // 2):
        i, j = sorted(rng.choice(len(nodes), 2, replace=False))
        lines.append(f"R{k} {nodes[i]} {nodes[j]} {rng.uniform(1, 50):.6g}")
        k += 1
    lines += [f"R{k} A.n{n // 3} A.t1 2", f"R{k + 1} A.n{2 * n // 3} mid 3", f"R{k + 2} mid A.n{n - 1} 4"]
    caps = [f"C{i} {nd} VSS {rng.uniform(0.1, 2.0):.6g}f" for i, nd in enumerate(nodes[1:-1])]
    caps.append(f"C{n} mid VSS 5f")
    dev = "XM1 A.t1 mid VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15"
    return ".subckt net A B VSS\n" + "\n".join([dev] + lines + caps) + "\n.ends net\n"


@pytest.mark.parametrize("tau_max_s", [0.0, 1e-12])
def test_reduced_netlist_keeps_capacitance_to_ground_and_port_resistance(tau_max_s):
    """Conservation, read from the netlist text before and after (not from the reducer's own counts): the
    capacitance to ground (no resistor reaches VSS, so no share lands on a node and itself) and the DC
    resistance between the ports A and B, between A and the device terminal A.t1 and between A and the net mid
    (the R network solved with numpy)."""
    full = _ladder(40)
    out, _ = reduce_netlist(full, tau_max_s=tau_max_s)
    r_in, _ = _rc(full)
    r_out, _ = _rc(out)
    internal = {n for x, y, _ in r_out for n in (x, y) if re.search(r"\.n\d+$", n)}
    if tau_max_s:  # most rnodes went (a node past max_degree stays) and their capacitors moved to kept nodes
        assert len(internal) < 40 // 2 and len(r_out) < len(r_in)
        assert _c_total(full, "A") == 0 and _c_total(out, "A") > 0
    else:  # every rnode has a capacitor: none goes
        assert len(internal) == 40 and len(_rc(out)[1]) == len(_rc(full)[1])
    assert {"A", "B", "A.t1", "mid"} <= {n for x, y, _ in r_out for n in (x, y)}
    assert _c_total(out, "VSS") == pytest.approx(_c_total(full, "VSS"), rel=1e-7, abs=0)  # written to 9 digits
    assert _c_total(out) == pytest.approx(_c_total(full), rel=1e-7, abs=0)
    assert _c_total(out, "mid") >= 5e-15  # mid's own capacitor stays on it
    for a, b in (("A", "B"), ("A", "A.t1"), ("A", "mid"), ("B", "A.t1")):
        assert _r_between(out, a, b) == pytest.approx(_r_between(full, a, b), rel=1e-7), (a, b)


def test_conservation_check_sees_a_lost_capacitor_or_resistor():
    """The two conservation measures above tell a netlist that lost one capacitor or changed one resistor."""
    full = _ladder(40)
    out, _ = reduce_netlist(full)
    lines = out.splitlines()
    c_line = next(ln for ln in lines if ln.startswith("C") and "VSS" in ln)
    no_c = "\n".join(ln for ln in lines if ln != c_line)
    assert _c_total(no_c, "VSS") != pytest.approx(_c_total(full, "VSS"), rel=1e-7, abs=0)
    r_line = next(ln for ln in lines if ln.startswith("R") and "A" in ln.split()[1:3])
    name, a, b, v = r_line.split()
    bent = out.replace(r_line, f"{name} {a} {b} {float(v) * 1.01:.9g}")
    assert any(_r_between(bent, x, y) != pytest.approx(_r_between(full, x, y), rel=1e-7)
               for x, y in (("A", "B"), ("A", "A.t1"), ("A", "mid")))
