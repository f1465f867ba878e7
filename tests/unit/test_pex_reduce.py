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


def test_fast_node_folded_with_capacitance_kept_slow_node_stays():
    # A.n1: 1 fF behind 2 x 10 ohm (tau 5e-16 s) is folded; A.n2: 1 pF behind 2 x 1 Mohm stays
    body = "R0 A A.n1 10\nR1 A.n1 B 10\nC0 A.n1 B 1f\nR2 A A.n2 1meg\nR3 A.n2 B 1meg\nC1 A.n2 B 1p"
    out, st = reduce_netlist(_net(body), tau_max_s=1e-12)
    _, c = _rc(out)
    assert st.eliminated_with_c == 1
    assert any("A.n2" in (x, y) for x, y, _ in c)
    assert st.c_total_after_F + st.c_dropped_F == pytest.approx(st.c_total_before_F)
    # half of A.n1's capacitor lands on its neighbour B itself (dropped), half between A and B
    assert st.c_dropped_F == pytest.approx(0.5e-15)
    exact, st0 = reduce_netlist(_net(body), tau_max_s=0)
    assert st0.eliminated_with_c == 0 and st0.c_total_after_F == pytest.approx(st0.c_total_before_F)
