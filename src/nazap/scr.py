"""The stacked-SCR option, behavioural and compared only (never a pass mark).

- fits nazap_scr's parameters (models/scr/nazap_scr.spice) to the single NCLSCR holding figures of
  000_da145cfa8b1bb1fe.txt (1.44 V / 9.85 mA at 25 °C, 1.07 V / 5.1 mA at 150 °C) and to its turn-on
  resistance of three cascoded 30 µm NCLSCRs (slope from 20 to 200 mA at room temperature, same file),
  scipy least squares;
- compares the holding voltage of the model's DC sweep with equation (1) of 001_343e2a2c80351562.txt;
- chooses the stack count N so that V_hold stays above VDD max (1.98 V) with a margin at 150 °C, the
  reference's own hot measurement point (the kit's corners end at 125 °C, where N is also reported);
- runs esd_clamp_1v8's turn-on, TLP and powered-overshoot benches on the triggered stack;
- writes datasheets/scr_stack.md with the comparison table and plots.
"""
from __future__ import annotations

import json
import math
import sys
import tempfile
from dataclasses import dataclass
from pathlib import Path

import jinja2
import numpy as np
from scipy.optimize import least_squares

from . import pdk
from .ngspice import SPICEINIT, read_raw
from .run import require_tool, run

CELL = pdk.ROOT / "models" / "scr" / "nazap_scr.spice"
STACK_TMPL = pdk.ROOT / "models" / "scr" / "scr_stack.spice.j2"
OUT = pdk.BUILD / "scr"
# the reference's single-device and 3-stack holding figures (000_da145cfa8b1bb1fe.txt), compared only
REF_SINGLE = {25.0: (1.44, 9.85e-3), 150.0: (1.07, 5.1e-3)}
REF_STACK3 = {25.0: 4.74, 150.0: 3.62}
# turn-on resistance (ohm) of 3 cascoded NCLSCRs of 30 um, slope between 20 and 200 mA, room temperature
REF_RON3_OHM = 9.8
REF_RON_I_A = (20e-3, 200e-3)
REF_CELL_W_UM = 30.0
VDD_MAX_V = 1.98
MARGIN = 0.10  # V_hold ≥ VDD max · (1 + MARGIN) at the hot corner
T_HOT_C = 150.0  # the reference's hot point; 125 °C (the kit's hottest corner) is reported beside it
T_CORNER_HOT_C = 125.0
FIT_KEYS = ("rsub", "rs2", "rwell", "isn", "ron")
ISB_A = 1e-12  # saturation current of the bypass junction (fixed; ron is fitted)


@dataclass
class Hold:
    v_hold_V: float
    i_hold_A: float
    v_cep_V: float = math.nan
    v_ben_V: float = math.nan


def v_hold_eq1(v_cep_V: float, v_ben_V: float, rs2_ohm: float, rsub_ohm: float, rext_ohm: float = math.inf) -> float:
    """Holding voltage (V) from equation (1): V_cep + V_ben · (1 + R_s2 / (R_sub ∥ R_ext))."""
    shunt = rsub_ohm if math.isinf(rext_ohm) else rsub_ohm * rext_ohm / (rsub_ohm + rext_ohm)
    return v_cep_V + v_ben_V * (1 + rs2_ohm / shunt)


def _params(p: dict) -> str:
    return " ".join(f"{k}={v:.6g}" for k, v in p.items())


def _sweep(params: dict, temp_C: float, n_stack: int, tag: str, i_max_A: float = 0.25) -> dict | None:
    """Raw data of the forced-current DC sweep (from i_max_A down) of a stack of n cells, or None. Each sweep runs
    in a folder of its own (a fresh one under build/scr/<tag>/), so two processes fitting at once (a test beside
    `nazap run scr_stack`) never read each other's decks or results."""
    env = jinja2.Environment(loader=jinja2.FileSystemLoader(str(pdk.ROOT / "benches")))
    parent = OUT / tag
    parent.mkdir(parents=True, exist_ok=True)
    with tempfile.TemporaryDirectory(prefix=f"n{n_stack}_{temp_C:g}C_", dir=parent) as name:
        folder = Path(name)
        (folder / ".spiceinit").write_text(SPICEINIT)
        (folder / "deck.spice").write_text(env.get_template("scr_hold_sweep.spice.j2").render(
            n_stack=n_stack, temp_C=temp_C, i_max_A=i_max_A, i_min_A=2e-5, i_step_A=2e-5, scr_cell=str(CELL),
            params=_params(params), raw="out.raw"))
        done = run(["ngspice", "-b", "deck.spice"], folder, folder / "ngspice.log", 120, separate_stderr=True)
        if done.returncode != 0 or not (folder / "out.raw").is_file():
            return None
        return read_raw(folder / "out.raw")


def on_resistance(params: dict, n_stack: int = 3, temp_C: float = 25.0, tag: str = "ron") -> float:
    """Turn-on resistance (ohm) of a stack of n cells: slope ΔV/ΔI of the latched branch between the
    reference's two currents (20 and 200 mA), as 000_da145cfa8b1bb1fe.txt defines it."""
    d = _sweep(params, temp_C, n_stack, tag)
    if d is None:
        return math.nan
    i = np.real(next(v for k, v in d.items() if "sweep" in k))
    v = np.real(d["v(n0)"])
    k = int(np.argmin(v))  # the latched branch runs from the sweep's start (high current) to the holding point
    ib, vb = i[:k + 1][::-1], v[:k + 1][::-1]  # increasing current
    lo, hi = REF_RON_I_A
    if ib[0] > lo or ib[-1] < hi:
        return math.nan
    return float((np.interp(hi, ib, vb) - np.interp(lo, ib, vb)) / (hi - lo))


def simulate_hold(params: dict, temp_C: float, n_stack: int = 1, tag: str = "fit") -> Hold:
    """Holding voltage (V) and current (A) of a stack of n cells from a forced-current DC sweep."""
    d = _sweep(params, temp_C, n_stack, tag)
    if d is None:
        return Hold(math.nan, math.nan)
    i = np.real(next(v for k, v in d.items() if "sweep" in k))
    v = np.real(d["v(n0)"])
    k = int(np.argmin(v))
    h = Hold(float(v[k]), float(i[k]))
    if "v(g0)" in d:  # single cell: the bias of equation (1) at the holding point
        g = np.real(d["v(g0)"])
        ke = np.real(d["v(x0.ke)"])
        h.v_ben_V = float(g[k] - ke[k])
        h.v_cep_V = float(v[k] - g[k])
    return h


def _unpack(x, fixed) -> dict:
    return dict(fixed, rsub=x[0], rs2=x[1], rwell=x[2], isn=10 ** x[3], isp=10 ** x[3], ron=x[4])


def _residuals(x, fixed):
    p = _unpack(x, fixed)
    res = []
    for t, (v_ref, i_ref) in REF_SINGLE.items():
        h = simulate_hold(p, t)
        if not math.isfinite(h.v_hold_V):
            return [10.0] * 5
        res += [(h.v_hold_V - v_ref) / v_ref, math.log(max(h.i_hold_A, 1e-9) / i_ref)]
    ron = on_resistance(p)
    res.append(math.log(ron / REF_RON3_OHM) if math.isfinite(ron) and ron > 0 else 10.0)
    return res


def fit() -> dict:
    """Fit rsub, rs2, rwell, the saturation currents and the bypass resistance ron to the reference's
    single-cell holding figures (25 and 150 °C) and its 3-cell turn-on resistance (25 °C)."""
    fixed = {"rs1": 1.0, "rext": 1e12, "bfn": 50.0, "bfp": 10.0, "tcr": 2e-3, "vt1": 10.0, "isb": ISB_A}
    x0 = [60.0, 30.0, 300.0, -15.0, 3.0]
    r = least_squares(_residuals, x0, args=(fixed,), bounds=([5, 0.1, 20, -18, 0.05], [2000, 500, 5000, -12, 50]),
                      diff_step=0.05, max_nfev=80)
    p = _unpack(r.x, fixed)
    return {"params": p, "residuals": list(map(float, r.fun)), "cost": float(r.cost), "nfev": int(r.nfev),
            "ron3_ohm": on_resistance(p)}


def choose_n(params: dict, vdd_max_V: float = VDD_MAX_V, margin: float = MARGIN, t_hot_C: float = T_HOT_C,
             n_max: int = 8) -> tuple[int, float, float]:
    """Smallest stack count with V_hold(t_hot) ≥ vdd_max·(1+margin): (N, V_hold of N, V_hold of N−1) in V."""
    prev = 0.0
    for n in range(1, n_max + 1):
        v = simulate_hold(params, t_hot_C, n, tag="choose").v_hold_V
        if v >= vdd_max_V * (1 + margin):
            return n, v, prev
        prev = v
    raise RuntimeError(f"no stack of up to {n_max} cells holds above {vdd_max_V * (1 + margin):.2f} V")


# the corner set both columns of the comparison are quoted over (printed beside every figure)
COMPARE_CORNERS = "extreme"
# fitted cells (each the reference's 30 um NCLSCR) in parallel per stage: the clamp FET's 2000 um of width
M_CELLS = round(2000.0 / REF_CELL_W_UM)


def render_stack(params: dict, n: int, m_cells: int = M_CELLS) -> Path:
    """Write the triggered stack's netlist (build/scr/scr_stack.spice) for N stages of m_cells cells."""
    env = jinja2.Environment(loader=jinja2.FileSystemLoader(str(STACK_TMPL.parent)))
    out = OUT / "scr_stack.spice"
    out.write_text(env.get_template(STACK_TMPL.name).render(n_stack=n, scr_cell=str(CELL), params=_params(params),
                                                                     m_cells=m_cells))
    return out


def run_scr_stack(quiet: bool = False) -> int:
    """`nazap run scr_stack`: fit, equation (1), N, the stack's benches, datasheets/scr_stack.md."""
    from .blocks import load_block
    from .datasheet.scr_sheet import write_scr_datasheet
    from .session import characterize

    require_tool("ngspice")
    OUT.mkdir(parents=True, exist_ok=True)
    f = fit()
    p = f["params"]
    holds = {t: simulate_hold(p, t) for t in (25.0, 125.0, 150.0)}
    n, v_n, v_n1 = choose_n(p)
    n_125, v_n_125, _ = choose_n(p, t_hot_C=T_CORNER_HOT_C)
    trend = {(k, t): simulate_hold(p, t, k, tag="trend").v_hold_V for k in (1, 2, 3, 4) for t in (25.0, 150.0)}
    stack = render_stack(p, n)
    spec = load_block("scr_stack")
    stack_runs, stack_rows = characterize(spec, COMPARE_CORNERS, "schematic", quiet=quiet, dut=stack, tag=f"_n{n}")
    clamp = load_block("esd_clamp_1v8")
    _, clamp_rows = characterize(clamp, COMPARE_CORNERS, "schematic", quiet=True,
                                 rows=[r.id for r in spec.rows if r.bench])
    summary = {"fit": f, "n": n, "v_hold_n_V": v_n, "v_hold_n_minus_1_V": v_n1, "n_at_125C": n_125,
               "v_hold_n_at_125C_V": v_n_125, "ron3_ohm": f["ron3_ohm"],
               "holds": {str(t): h.__dict__ for t, h in holds.items()},
               "trend": {f"{k}@{t:g}": v for (k, t), v in trend.items()}}
    (OUT / "summary.json").write_text(json.dumps(summary, indent=1))
    tlp_bench = spec.benches["clamp_tlp"]
    tlp = ({r.job.corner.name: (r.scalars.get("v_clamp_V", math.nan), r.scalars.get("t_end_s", math.nan))
            for r in stack_runs.results.values() if r.job.bench == "clamp_tlp" and r.ok},
           float(tlp_bench.params["v_guard_V"]), float(tlp_bench.params["width_s"]))
    md = write_scr_datasheet(summary, stack_rows, clamp_rows, holds, trend, tlp, COMPARE_CORNERS)
    print(f"scr_stack: N = {n} (V_hold at {T_HOT_C:g} °C {v_n:.3f} V; N-1: {v_n1:.3f} V; "
          f"VDD max {VDD_MAX_V} V + {MARGIN:.0%}); compared only, never a pass mark; wrote {md}")
    missing = missing_figures(stack_rows, "scr_stack") + missing_figures(clamp_rows, "esd_clamp_1v8")
    for m in missing:
        print(f"scr_stack: no result: {m}", file=sys.stderr)
    return 1 if missing else 0


def missing_figures(rows, name: str) -> list[str]:
    """The comparison's figures that are missing: each row with a run error, or without a finite figure, at the
    corners it ran at (a compared model passes or fails nothing, but a comparison with a hole is no comparison)."""
    out = []
    for rr in rows:
        if rr.row.bench is None:
            continue
        bad = [e.split(":", 1)[0] for e in rr.errors] + [c for c, v in rr.values.items() if not math.isfinite(v)]
        if bad or not rr.values:
            out.append(f"{name} {rr.row.id} at {', '.join(sorted(set(bad))) or 'every corner (not run)'}")
    return out
